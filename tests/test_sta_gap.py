"""The STA study's reading of OpenSTA's report, its Liberty arithmetic and its checks, on small fixtures."""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from dovetail.study import gate_hand, sta_gap
from dovetail.study.levelup import Corner
from dovetail.views import liberty

CASES = Path(__file__).parent / "cases" / "sta_gap"
REPORT = (CASES / "report.txt").read_text()
LIBRARY = liberty.read(CASES / "small.lib")
CORNERS = [Corner("typ_27C", "tt", 1.2, 3.3, 27), Corner("slow_125C", "ss", 1.08, 3.0, 125)]


def blocks(text):
    head, *paths = re.split(r"^(?=Startpoint:)", text, flags=re.M)
    return head, paths


def delays(paths):
    return {key: path.delay for key, path in paths.items()}


def result(name, pu_rise, pd_rise, pu_fall, pd_fall, bench_skew):
    """A corner whose bench delays are all 1 ns and whose converter gap is nil."""
    sta = {("PU", "rise"): pu_rise, ("PD", "rise"): pd_rise, ("PU", "fall"): pu_fall, ("PD", "fall"): pd_fall}
    sta = {key: 1e-9 + value * 1e-12 for key, value in sta.items()}
    bench = {key: 1e-9 for key in sta}
    shared = {"rise": 0.3e-9, "fall": 0.4e-9}
    return sta_gap.CornerResult(name, {}, sta, dict(sta), shared, bench, dict(shared),
                                {edge: value * 1e-12 for edge, value in zip(("rise", "fall"), bench_skew)})


# reading the report

def test_report_gives_four_paths_with_their_delays():
    paths = sta_gap.read_report(REPORT)
    assert set(paths) == set(sta_gap.PATHS)
    assert paths[("PU", "rise")].delay == pytest.approx(1.0043e-9)
    assert paths[("PU", "rise")].end_edge == "fall"
    assert paths[("PD", "fall")].end_edge == "rise"
    assert paths[("PD", "rise")].points[-2].cap == pytest.approx(0.07e-12)


@pytest.mark.parametrize("order", [(1, 0, 3, 2), (3, 2, 1, 0), (2, 3, 0, 1)])
def test_paths_in_any_order_give_the_same_result(order):
    head, paths = blocks(REPORT)
    shuffled = head + "".join(paths[index] for index in order)
    assert delays(sta_gap.read_report(shuffled)) == delays(sta_gap.read_report(REPORT))


def test_missing_report_fails():
    with pytest.raises(sta_gap.StaError, match="no path"):
        sta_gap.read_report("")


def test_missing_path_fails():
    head, paths = blocks(REPORT)
    with pytest.raises(sta_gap.StaError, match="no path for D\\[0\\] fall to PD"):
        sta_gap.read_report(head + "".join(paths[:3]))


def test_path_given_twice_fails():
    head, paths = blocks(REPORT)
    with pytest.raises(sta_gap.StaError, match="two paths"):
        sta_gap.read_report(head + "".join(paths + paths[:1]))


def test_report_cut_short_fails():
    text = REPORT[:REPORT.index("lane0/taper_lv/Y", REPORT.index("Endpoint: PD[0]"))]
    with pytest.raises(sta_gap.StaError, match="garbled"):
        sta_gap.read_report(text)


def test_point_with_a_garbled_number_fails():
    text = REPORT.replace("0.206000   0.206300 ^ lane0/levelup/Y", "0.2O6000   0.206300 ^ lane0/levelup/Y", 1)
    with pytest.raises(sta_gap.StaError, match="garbled line"):
        sta_gap.read_report(text)


def test_untimed_path_fails():
    with pytest.raises(sta_gap.StaError, match="untimed"):
        sta_gap.read_report((CASES / "untimed.txt").read_text())


def test_unconstrained_path_fails():
    with pytest.raises(sta_gap.StaError, match="unconstrained"):
        sta_gap.read_report((CASES / "unconstrained.txt").read_text())


def test_path_that_does_not_invert_fails():
    head, paths = blocks(REPORT)
    paths[0] = paths[0].replace("v lane0/taper_hv/Y", "^ lane0/taper_hv/Y").replace("v PU[0] (out)", "^ PU[0] (out)")
    with pytest.raises(sta_gap.StaError, match="does not invert"):
        sta_gap.read_report(head + "".join(paths))


def test_converter_output_is_shared_by_both_paths_of_an_edge():
    paths = sta_gap.read_report(REPORT)
    assert sta_gap.shared_arrival(paths, "rise") == pytest.approx(0.2063e-9)
    head, blocks_ = blocks(REPORT)
    blocks_[1] = blocks_[1].replace("0.206000   0.206300 ^ lane0/levelup/Y", "0.207000   0.207300 ^ lane0/levelup/Y")
    with pytest.raises(sta_gap.StaError, match="different times"):
        sta_gap.shared_arrival(sta_gap.read_report(head + "".join(blocks_)), "rise")


# Liberty arithmetic

def taper_fall():
    return liberty.arc_table(LIBRARY, "dovetail_taper_hv", "Y", "A", "cell_fall")


def test_table_value_on_the_grid():
    assert liberty.lookup(taper_fall(), 0.25, 0.01, extrapolate=True) == pytest.approx(0.60)


def test_table_value_between_grid_points():
    # 0.25 * (0.50 + 0.80 + 0.60 + 1.00) at the middle of the cell
    assert liberty.lookup(taper_fall(), 0.15, 0.16, extrapolate=True) == pytest.approx(0.725)


def test_table_value_off_the_grid_continues_the_last_segment():
    # at load 0.01: 0.50 + 1.5 * 0.10 = 0.65; at 0.31: 0.80 + 1.5 * 0.20 = 1.10; then 1.5 of the way on in load
    assert liberty.lookup(taper_fall(), 0.35, 0.46, extrapolate=True) == pytest.approx(0.65 + 1.5 * (1.10 - 0.65))


def test_liberty_sum_matches_the_report():
    for path in sta_gap.read_report(REPORT).values():
        assert sta_gap.check_sum(path, LIBRARY) == pytest.approx(path.delay, abs=1e-15)


def test_sum_check_catches_a_factor_of_two():
    path = sta_gap.read_report(REPORT)[("PU", "rise")]
    doubled = replace(path, points=tuple(replace(point, delay=2 * point.delay, time=2 * point.time)
                                         for point in path.points))
    with pytest.raises(sta_gap.StaError, match="add up to"):
        sta_gap.check_sum(doubled, LIBRARY)


def test_sum_check_catches_a_swapped_edge():
    path = sta_gap.read_report(REPORT)[("PU", "rise")]
    flipped = replace(path, points=tuple(replace(point, edge=sta_gap.OPPOSITE[point.edge])
                                         for point in path.points))
    with pytest.raises(sta_gap.StaError, match="add up to"):
        sta_gap.check_sum(flipped, LIBRARY)


def test_sum_check_catches_a_load_read_in_the_wrong_unit():
    path = sta_gap.read_report(REPORT)[("PD", "fall")]
    scaled = replace(path, points=tuple(replace(point, cap=None if point.cap is None else point.cap * 1e3)
                                        for point in path.points))
    with pytest.raises(sta_gap.StaError, match="add up to"):
        sta_gap.check_sum(scaled, LIBRARY)


# corners, results and the pending row

def test_every_corner_needs_its_liberty(tmp_path):
    (tmp_path / "dovetail_typ_27C.lib").write_text("library (dovetail_typ_27C) { }\n")
    with pytest.raises(sta_gap.StaError, match="slow_125C"):
        sta_gap.liberty_files(CORNERS, tmp_path)
    (tmp_path / "dovetail_slow_125C.lib").write_text("library (dovetail_slow_125C) { }\n")
    assert set(sta_gap.liberty_files(CORNERS, tmp_path)) == {"typ_27C", "slow_125C"}


def test_study_stops_on_a_missing_liberty_corner(tmp_path, capsys):
    assert sta_gap.main(["--liberty", str(tmp_path), "--jobs", "1"]) == 1
    assert "no Liberty" in capsys.readouterr().err


def test_script_loads_each_port_on_its_own_edge():
    loads = {("PU", "rise"): 216e-15, ("PU", "fall"): 265e-15, ("PD", "rise"): 67e-15, ("PD", "fall"): 71e-15}
    script = sta_gap.sta_script(CASES / "small.lib", loads)
    # a rising D brings PU down, so its load goes on PU's falling edge
    assert "set_load -fall 0.216000 [get_ports {PU[0]}]" in script
    assert "set_load -rise 0.265000 [get_ports {PU[0]}]" in script
    assert "set_load -fall 0.067000 [get_ports {PD[0]}]" in script
    assert "set_input_transition 0.05 [get_ports {D[0]}]" in script
    assert script.count("report_checks") == 4


def test_skew_gap_and_the_worst_corner():
    results = [result("typ_27C", 2, -1, -8, 9, (0.4, -8.7)), result("fs_125C", -3, 4, -14, 13, (5.5, 2.0))]
    assert results[0].sta_skew("rise") == pytest.approx(3e-12)
    assert results[0].skew_gap("fall") == pytest.approx((-17 + 8.7) * 1e-12)
    corner, edge, gap = sta_gap.worst(results)
    assert (corner, edge) == ("fs_125C", "fall")
    assert gap == pytest.approx((-27 - 2.0) * 1e-12)


def test_branch_gap_leaves_out_the_converter():
    one = result("typ_27C", 0, 0, -8, 9, (0, 0))
    one.sta_shared["fall"] += 10e-12
    assert one.branch_gap(("PU", "fall")) == pytest.approx(-18e-12)
    assert one.branch_gap(("PD", "fall")) == pytest.approx(-1e-12)
    assert sta_gap.carrier([one], "fall")[0] == "PU"


def test_gaps_that_add_and_gaps_that_cancel():
    results = [result("typ_27C", 2, 3, -8, 9, (0, 0))]
    assert "add in skew_fall" in sta_gap.share_sentence(results, "fall")
    assert "cancel in skew_rise" in sta_gap.share_sentence(results, "rise")


def test_a_gap_past_the_limit_needs_the_pending_row():
    results = [result("typ_27C", 2, -1, -8, 9, (0.4, -8.7))]
    assert sta_gap.unlisted(results, {}) == ("typ_27C", "fall", pytest.approx(-8.3e-12))
    assert sta_gap.unlisted(results, {sta_gap.ROW: "measured"}) is None
    close = [result("typ_27C", 1, 0, -2, 1, (1.0, -3.0))]
    assert sta_gap.unlisted(close, {}) is None


# the gate loads against the model card

LV_CARD = """* two cards, so the reader must pick its own
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ lvaro         =  0.0                         lvarl         =  0.0                         lvarw         =  0.0
+ lap           =  2.9423e-08                  wvaro         =  0.0                         wvarl         =  0.0
+ wvarw         =  0.0                         wot           = -1e-08
+ dlq           = '-1.3721e-08 -((1-pre_layout)*2e-08 )'     dwq           = -1e-08
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'          epsroxo       =  3.9
+ toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '2.9423e-08 -((1-pre_layout)*9e-09 )'     lovd          =  0.0
+ cgbovl        =  4.4409e-28
+ cfrw          =  '2e-16 / ng'
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ lvaro         =  0.0                         lvarl         =  0.0                         lvarw         =  0.0
+ lap           =  2.5254e-08                  wvaro         =  0.0                         wvarl         =  0.0
+ wvarw         =  0.0                         wot           =  1.5e-08
+ dlq           = '-9.5922e-08 -((1-pre_layout)*3e-08 )'     dwq           =  1.5e-08
+ toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'          epsroxo       =  3.9
+ toxovo        =  '1.9704e-09*sg13g2_lv_pmos_toxovo'
+ lov           =  '2.5254e-08 -((1-pre_layout)*8.85e-09 ) ' cgbovl        =  2.186e-17
+ cfrw          =  '1e-16 / ng'
"""
HV_CARD = """.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ lvaro         = -1.735e-09                   lvarl         =  0.0                         lvarw         =  0.0
+ lap           =  3.471e-08                   wvaro         =  0.0                         wvarl         =  0.0
+ wvarw         =  0.0                         wot           =  0.0
+ dlq           =  '3.537e-08 -((1-pre_layout)*1e-07 )'       dwq           =  3e-08
+ toxo          =  '6.945e-09*sg13g2_hv_pmos_toxo'            epsroxo       =  3.9
+ toxovo        =  '6.945e-09*sg13g2_hv_pmos_toxovo'
+ lov           =  '3.471e-08 -((1-pre_layout)*2.4e-08 )'     cgbovl        = -4.669e-16
+ cfrw          =  'pre_layout * 0.0/ng'
"""
LV_CORNERS = """.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
  .param sg13g2_lv_nmos_toxovo = 1.0400
.ENDL mos_ss
"""
HV_CORNERS = LV_CORNERS.replace("lv_nmos", "hv_pmos")


@pytest.fixture
def models(tmp_path):
    for name, text in (("sg13g2_moslv_parm.lib", LV_CARD), ("cornerMOSlv.lib", LV_CORNERS),
                       ("sg13g2_moshv_parm.lib", HV_CARD), ("cornerMOShv.lib", HV_CORNERS)):
        (tmp_path / name).write_text(text)
    return tmp_path


def hands(folder):
    return {port: gate_hand.gate_capacitance(device, gate_hand.device_parameters(device, "tt", folder))
            for port, device in sta_gap.STAGE.items()}


def test_hand_figure_of_the_pull_down(models):
    hand = hands(models)["PD"]
    # 3.9 * 8.8542e-12 / 2.2404e-9 = 15.413 fF/um2 over a gate of 4.01 um (4 + 0.02 - 0.01)
    # by 0.057433 um (0.13 - 0.058846 - 0.013721): 3.5497 fF a finger
    assert hand.width == pytest.approx(4.01e-6)
    assert hand.length == pytest.approx(0.057433e-6)
    assert hand.channel * 1e15 == pytest.approx(35.497, abs=0.01)
    # two overlaps of 15.413 fF/um2 by 4.01 um by 0.029423 um, and 0.2 fF/um by 3.99 um on each side
    assert hand.overlap * 1e15 == pytest.approx(36.370, abs=0.01)
    assert hand.fringe * 1e15 == pytest.approx(15.96, abs=0.001)
    assert hand.total * 1e15 == pytest.approx(87.83, abs=0.01)


def test_hand_figure_of_the_pull_up(models):
    hand = hands(models)["PU"]
    # 4.9720 fF/um2 over 6.69 um by 0.564215 um (0.60 - 0.001735 - 0.06942 + 0.03537), and two
    # overlaps of 0.03471 um; no fringe, and the negative gate-bulk overlap counts nothing
    assert hand.channel * 1e15 == pytest.approx(16 * 4.9720 * 6.69 * 0.564215, rel=1e-4)
    assert hand.overlap * 1e15 == pytest.approx(16 * 2 * 4.9720 * 6.69 * 0.03471, rel=1e-4)
    assert hand.fringe == 0 and hand.bulk == 0
    assert hand.total * 1e15 == pytest.approx(337.23, abs=0.01)


def test_hand_figure_takes_the_corner_section(models):
    parameters = gate_hand.device_parameters(sta_gap.STAGE["PD"], "ss", models)
    assert parameters["toxo"] == pytest.approx(1.04 * 2.2404e-9)


def test_the_deck_runs_the_devices_of_the_hand_figure():
    deck = sta_gap.gate_deck(CORNERS[0], 240)
    for device in sta_gap.STAGE.values():
        line = f"{device.subckt} w={device.width * 1e6:g}u l={device.length * 1e6:.2f}u m={device.fingers}"
        assert deck.count(line) == 2


def loads_at(port, factor, hand):
    """The measured loads with one port's off its hand figure by factor, the other on it."""
    loads = {key: 0.0 for key in sta_gap.PATHS}
    for other, edge in sta_gap.HAND_EDGES.items():
        loads[(other, edge)] = hand[other].total * (factor if other == port else 1.0)
    return loads


@pytest.mark.parametrize("port", ["PU", "PD"])
@pytest.mark.parametrize("factor", [1.249, 0.751])
def test_load_just_inside_the_tolerance_passes(models, port, factor):
    hand = hands(models)
    sta_gap.check_hand(loads_at(port, factor, hand), hand)


@pytest.mark.parametrize("port", ["PU", "PD"])
@pytest.mark.parametrize("factor", [1.251, 0.749, 2.0, 0.5])
def test_load_past_the_tolerance_fails(models, port, factor):
    hand = hands(models)
    with pytest.raises(sta_gap.StaError, match=rf"{re.escape(sta_gap.PORTS[port])} takes .* from the model card"):
        sta_gap.check_hand(loads_at(port, factor, hand), hand)


def test_load_that_is_not_a_number_fails(models):
    hand = hands(models)
    with pytest.raises(sta_gap.StaError, match="from the model card"):
        sta_gap.check_hand(loads_at("PD", float("nan"), hand), hand)


@pytest.mark.parametrize("name", ["lov", "toxo", "cfrw", "dlq"])
def test_card_without_a_parameter_fails(models, name):
    card = models / "sg13g2_moslv_parm.lib"
    card.write_text(re.sub(rf"\b{name}\s*=\s*('[^']*'|\S+)", "", LV_CARD))
    with pytest.raises(gate_hand.GateError, match=f"sg13g2_lv_nmos_psp has no {name}"):
        hands(models)


def test_missing_card_fails(models):
    (models / "sg13g2_moshv_parm.lib").unlink()
    with pytest.raises(gate_hand.GateError, match="no sg13g2_moshv_parm.lib"):
        hands(models)


def test_card_without_the_model_fails(models):
    (models / "sg13g2_moslv_parm.lib").write_text(LV_CARD.replace("sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_rf"))
    with pytest.raises(gate_hand.GateError, match="no .model sg13g2_lv_nmos_psp"):
        hands(models)


@pytest.mark.parametrize("name, text, garbled", [
    ("sg13g2_moslv_parm.lib", "'2.2404e-09*sg13g2_lv_nmos_toxo'", "'2.24O4e-09*sg13g2_lv_nmos_toxo'"),
    ("sg13g2_moslv_parm.lib", "epsroxo       =  3.9", "epsroxo       =  3,9"),
    ("sg13g2_moshv_parm.lib", "3.471e-08 -((1", "3.471e-08 -((1("),
    ("cornerMOSlv.lib", "sg13g2_lv_nmos_toxo   = 1.0000", "sg13g2_lv_nmos_toxo   = 1.00.00"),
])
def test_garbled_number_fails(models, name, text, garbled):
    original = (models / name).read_text()
    assert text in original
    (models / name).write_text(original.replace(text, garbled, 1))
    with pytest.raises(gate_hand.GateError, match="not a number"):
        hands(models)


def test_corner_without_the_factor_fails(models):
    (models / "cornerMOSlv.lib").write_text(LV_CORNERS.replace("sg13g2_lv_nmos_toxo ", "sg13g2_lv_nmos_tox "))
    with pytest.raises(gate_hand.GateError, match="needs sg13g2_lv_nmos_toxo"):
        hands(models)


def test_study_without_the_hand_corner_fails(models):
    with pytest.raises(sta_gap.StaError, match="no corner typ_27C"):
        sta_gap.hand_loads([CORNERS[1]], models)
    assert set(sta_gap.hand_loads(CORNERS, models)) == {"PU", "PD"}


@pytest.mark.parametrize("text, implausible", [
    ("'2.2404e-09*sg13g2_lv_nmos_toxo'", "'2.2404e-06*sg13g2_lv_nmos_toxo'"),
    ("epsroxo       =  3.9", "epsroxo       =  39"),
])
def test_implausible_oxide_fails(models, text, implausible):
    card = models / "sg13g2_moslv_parm.lib"
    original = card.read_text()
    assert text in original
    card.write_text(original.replace(text, implausible, 1))
    with pytest.raises(gate_hand.GateError, match="implausible oxide"):
        hands(models)
