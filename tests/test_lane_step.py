import pytest

from dovetail.block import lanes
from dovetail.block.defread import parse_def
from dovetail.block.lanes import LaneError

HEADER = """VERSION 5.8 ;
DESIGN dovetail_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 240000 45360 ) ;
"""

NETS = {
    "D[0]": """    - D[0] ( PIN D[0] ) ( lane0/levelup A ) + USE SIGNAL
      + ROUTED Metal2 ( 13750 18690 0 ) ( * 45150 0 ) ;
""",
    "D[1]": """    - D[1] ( PIN D[1] ) ( lane1/levelup A ) + USE SIGNAL
      + ROUTED Metal2 ( 93750 18690 0 ) ( * 45150 0 ) ;
""",
    "lane0/shifted": """    - lane0/shifted ( lane0/taper_hv A ) ( lane0/levelup Y ) + USE SIGNAL
      + ROUTED Metal2 ( 15750 25830 ) ( 16250 * 0 )
      NEW Metal3 ( 15750 21210 ) ( 52250 * )
      NEW Metal2 ( 15750 21210 ) Via2_YX
      NEW Metal2 ( 52250 21630 ) RECT ( -100 -570 100 0 ) ;
""",
    "lane1/shifted": """    - lane1/shifted ( lane1/taper_hv A ) ( lane1/levelup Y ) + USE SIGNAL
      + ROUTED Metal2 ( 131750 24570 ) ( * 25830 0 )
      NEW Metal3 ( 92750 24570 ) ( 131750 * )
      NEW Metal2 ( 131750 24570 ) Via2_YX ;
""",
    "observe/shifted": """    - observe/shifted ( observe/inv_hv A ) ( observe/levelup Y ) + USE SIGNAL
      + ROUTED Metal2 ( 170000 20000 ) ( * 25000 ) ;
""",
}


def routed(nets):
    return HEADER + f"NETS {len(nets)} ;\n" + "".join(nets) + "END NETS\nEND DESIGN\n"


def stepped(nets, lane_numbers=(0, 1)):
    return parse_def(lanes.step(routed(nets), 80000, lane_numbers, "case.def"), "case.def")


def test_lane_one_takes_lane_zero_wires():
    design = stepped(NETS.values())
    zero, one = design.nets["lane0/shifted"], design.nets["lane1/shifted"]
    assert one.segments == [(layer, x1 + 80000, y1, x2 + 80000, y2) for layer, x1, y1, x2, y2 in zero.segments]
    assert one.vias == [("Via2_YX", 95750, 21210)]
    assert one.patches == [("Metal2", 132150, 21060, 132350, 21630)]
    assert one.connections == [("lane1/taper_hv", "A"), ("lane1/levelup", "Y")]
    assert design.nets["D[1]"].segments == [("Metal2", 93750, 18690, 93750, 45150)]


def test_other_nets_and_the_order_stay():
    text = lanes.step(routed(NETS.values()), 80000, (0, 1), "case.def")
    before = routed(NETS.values())
    assert text.startswith(before[:before.index("    - lane1/shifted")])
    assert [line.split()[1] for line in text.splitlines() if line.startswith("    - ")] == list(NETS)
    assert NETS["observe/shifted"] in text and NETS["lane0/shifted"] in text


def test_lanes_in_either_order_step_alike():
    forward = lanes.step(routed(NETS.values()), 80000, (0, 1), "case.def")
    assert lanes.step(routed(NETS.values()), 80000, (1, 0), "case.def") == forward
    assert lanes.step(routed(list(reversed(NETS.values()))), 80000, (0, 1), "case.def") \
        .count("( 95750 25830 ) ( 96250 * 0 )") == 1


def test_stepping_twice_changes_nothing():
    once = lanes.step(routed(NETS.values()), 80000, (0, 1), "case.def")
    assert lanes.step(once, 80000, (0, 1), "case.def") == once


def test_lane_net_names():
    assert lanes.lane_name("lane0/matched", 3) == "lane3/matched"
    assert lanes.lane_name("PU[0]", 2) == "PU[2]"
    assert lanes.lane_name("PU[1]", 2) is None
    assert lanes.lane_name("observe/shifted", 2) is None


@pytest.mark.parametrize("nets, message", [
    ([NETS["D[0]"], NETS["lane0/shifted"], NETS["lane1/shifted"]], "lane 1 has no net D\\[1\\]"),
    ([NETS["D[0]"], NETS["D[1]"].replace("lane1/levelup", "lane1/taper_lv"), NETS["lane0/shifted"],
      NETS["lane1/shifted"]], "lane 1 has no net D\\[1\\] joining"),
    ([NETS["observe/shifted"]], "lane 0 has no nets to step"),
    ([NETS["D[0]"].replace("+ USE SIGNAL\n      + ROUTED Metal2 ( 13750 18690 0 ) ( * 45150 0 )",
                           "+ ROUTED Metal2 ( 13750 18690 0 ) ( * 45150 0 ) + USE SIGNAL"), NETS["D[1]"]],
     "net D\\[0\\] has attributes after its wiring"),
])
def test_what_cannot_be_stepped_fails(nets, message):
    with pytest.raises(LaneError, match=message):
        lanes.step(routed(nets), 80000, (0, 1), "case.def")


def test_a_def_without_nets_fails():
    with pytest.raises(LaneError, match="no NETS section"):
        lanes.step(HEADER + "END DESIGN\n", 80000, (0, 1), "case.def")
