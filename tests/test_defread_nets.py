from pathlib import Path

import pytest

from dovetail.block.defread import DefError, parse_def, read_def

CASE = Path(__file__).resolve().parent / "cases" / "block" / "two_lanes.def"

HEADER = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN dovetail_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 160000 45360 ) ;
"""

D0 = """    - D[0] ( PIN D[0] ) ( lane0/levelup A ) + USE SIGNAL
      + ROUTED Metal2 ( 13750 18690 0 ) ( * 45150 0 ) ;
"""

SHIFTED = """    - lane0/shifted ( lane0/taper_hv A ) ( lane0/levelup Y ) ( lane0/delay A ) + USE SIGNAL
      + ROUTED Metal2 ( 15750 25830 ) ( 16250 * 0 )
      NEW Metal2 ( 15750 21210 ) ( * 25830 )
      NEW Metal3 ( 15750 21210 ) ( 23250 * )
      NEW Metal3 ( 23250 21210 ) ( * 21630 )
      NEW Metal3 ( 23250 21630 ) ( 52250 * )
      NEW Metal2 ( 52250 21630 ) ( * 25830 )
      NEW Metal2 ( 51750 25830 0 ) ( 52250 * )
      NEW Metal3 ( 13250 21630 ) ( 15750 * )
      NEW Metal3 ( 15750 21210 ) ( * 21630 )
      NEW Metal2 ( 15750 21210 ) Via2_YX
      NEW Metal2 ( 52250 21630 ) Via2_YX
      NEW Metal2 ( 13250 21630 ) Via2_YX ;
"""


def routed(*nets, count=None):
    count = len(nets) if count is None else count
    return HEADER + f"NETS {count} ;\n" + "".join(nets) + "END NETS\nEND DESIGN\n"


def net(text, name):
    return parse_def(routed(text), "case.def").nets[name]


# the routed nets

def test_shifted_lengths_per_layer():
    design = parse_def(routed(D0, SHIFTED), "case.def")
    lengths = design.net_lengths("lane0/shifted")
    assert list(lengths) == ["Metal2", "Metal3"]
    assert lengths["Metal2"] == pytest.approx(9.82, abs=1e-9)
    assert lengths["Metal3"] == pytest.approx(39.84, abs=1e-9)


def test_shifted_vias_and_connections():
    shifted = net(SHIFTED, "lane0/shifted")
    assert shifted.vias == [("Via2_YX", 15750, 21210), ("Via2_YX", 52250, 21630), ("Via2_YX", 13250, 21630)]
    assert shifted.connections == [("lane0/taper_hv", "A"), ("lane0/levelup", "Y"), ("lane0/delay", "A")]
    assert len(shifted.segments) == 9


def test_port_connection_and_star_in_y():
    d0 = net(D0, "D[0]")
    assert d0.connections == [("PIN", "D[0]"), ("lane0/levelup", "A")]
    assert d0.segments == [("Metal2", 13750, 18690, 13750, 45150)]
    assert d0.vias == []


def test_star_in_x_and_extension():
    text = "    - a ( u1 Y ) ( u2 A ) + ROUTED Metal3 ( 1000 2000 0 ) ( 4000 * 95 ) ;\n"
    assert net(text, "a").segments == [("Metal3", 1000, 2000, 4000, 2000)]


def test_path_of_several_points_and_a_via_at_its_end():
    text = "    - a ( u1 Y ) ( u2 A ) + ROUTED Metal2 ( 0 0 ) ( * 500 ) ( 800 * ) ( * 100 ) Via2_YX ;\n"
    a = net(text, "a")
    assert a.segments == [("Metal2", 0, 0, 0, 500), ("Metal2", 0, 500, 800, 500), ("Metal2", 800, 500, 800, 100)]
    assert a.vias == [("Via2_YX", 800, 100)]
    assert a.lengths(1000) == {"Metal2": pytest.approx(1.7, abs=1e-9)}


def test_via_alone_makes_no_segment():
    text = "    - a ( u1 Y ) + ROUTED Metal2 ( 15750 21210 ) Via2_YX NEW Metal3 ( 0 0 ) ;\n"
    a = net(text, "a")
    assert a.segments == []
    assert a.vias == [("Via2_YX", 15750, 21210)]
    assert a.lengths(1000) == {}


def test_other_wiring_keywords_and_attributes():
    text = ("    - a ( u1 Y ) ( u2 A ) + SOURCE NETLIST + WEIGHT 2 + FIXED Metal2 ( 0 0 ) ( * 300 )\n"
            "      + PROPERTY flavour sweet + COVER Metal3 STYLE 1 ( 0 300 ) ( 200 * ) + USE SIGNAL ;\n")
    assert net(text, "a").lengths(1000) == {"Metal2": pytest.approx(0.3), "Metal3": pytest.approx(0.2)}


def test_committed_case_nets():
    design = read_def(CASE)
    assert list(design.nets) == ["D[0]", "lane0/matched"]
    assert design.nets["D[0]"].connections == [("PIN", "D[0]"), ("lane0/levelup", "A")]
    assert design.net_lengths("D[0]") == {"Metal2": pytest.approx(26.46, abs=1e-9)}
    assert design.net_lengths("lane0/matched") == {"Metal2": pytest.approx(0.5, abs=1e-9)}


def test_a_patch_adds_no_length():
    patched = net(SHIFTED.replace("( 13250 21630 ) Via2_YX ;", "( 13250 21630 ) Via2_YX\n"
                                  "      NEW Metal2 ( 255750 24570 ) RECT ( -100 -570 100 0 ) ;"), "lane0/shifted")
    assert patched.patches == [("Metal2", 255650, 24000, 255850, 24570)]
    assert patched.lengths(1000) == net(SHIFTED, "lane0/shifted").lengths(1000)


def test_net_order_does_not_matter():
    forward = parse_def(routed(D0, SHIFTED), "case.def")
    backward = parse_def(routed(SHIFTED, D0), "case.def")
    for name in ("D[0]", "lane0/shifted"):
        assert forward.net_lengths(name) == backward.net_lengths(name)


# what the reader refuses

@pytest.mark.parametrize("text, message", [
    (SHIFTED.replace("( 16250 * 0 )", "( 16250 25000 0 )"), "lane0/shifted has a diagonal segment on Metal2"),
    (SHIFTED.replace("( 15750 25830 )", "( 12a 5 )"), "lane0/shifted needs a whole number, found '12a'"),
    (SHIFTED.replace("( 15750 25830 )", "( 15750 )"), "lane0/shifted has a malformed point"),
    (SHIFTED.replace("( 23250 * )", "( 23250 * ) RECT ( 0 0 100 )"), "lane0/shifted has a malformed RECT"),
    (SHIFTED.replace("NEW Metal2 ( 15750 21210 ) Via2_YX", "NEW Metal2 RECT ( 0 0 100 100 )"),
     "lane0/shifted: the path on Metal2 starts with RECT"),
    (SHIFTED.replace("( 23250 * )", "( 23250 * ) VIRTUAL ( 0 0 )"), "lane0/shifted has VIRTUAL"),
    (SHIFTED.replace("NEW Metal3 ( 15750 21210 ) ( 23250 * )", "NEW Metal3 ( * 21210 ) ( 23250 * )"),
     "lane0/shifted has '\\*' in the first point"),
    (SHIFTED.replace("( 15750 21210 ) Via2_YX", "( 15750 21210 ) Via2_YX ( * 100 )"), "past via Via2_YX"),
    (SHIFTED.replace(" Via2_YX ;", " Via2_YX"), "lane0/shifted has no ';' before END NETS"),
])
def test_garbled_net_fails(text, message):
    with pytest.raises(DefError, match=message):
        parse_def(routed(D0, text), "case.def")


def test_route_cut_short_before_the_next_net():
    with pytest.raises(DefError, match=r"D\[0\] has no ';' before the next net"):
        parse_def(routed(D0.replace("0 ) ;", "0 )"), SHIFTED), "case.def")


def test_wrong_count_fails():
    with pytest.raises(DefError, match="NETS declares 3 items and holds 2"):
        parse_def(routed(D0, SHIFTED, count=3), "case.def")


def test_net_named_twice_fails():
    with pytest.raises(DefError, match="NETS names lane0/shifted twice"):
        parse_def(routed(SHIFTED, D0, SHIFTED), "case.def")


def test_special_nets_are_passed_over():
    text = routed(D0).replace("NETS 1 ;", "SPECIALNETS 1 ;\n    - VDD ( * VDD ) + USE POWER\n"
                              "      + ROUTED Metal5 2000 + SHAPE STRIPE ( 0 27240 ) ( 160000 27240 ) ;\n"
                              "END SPECIALNETS\nNETS 1 ;")
    assert list(parse_def(text, "case.def").nets) == ["D[0]"]
