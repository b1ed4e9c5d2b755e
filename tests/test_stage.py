"""The stand-in stage's study, and the skew bench's crowbar lines against charges worked out from made-up currents."""

import pytest

from dovetail import spice
from dovetail.study import stage

BENCH = stage.BENCH.read_text()


def crowbar_lines(text=BENCH):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("* Crowbar charge"))
    end = next(index for index, line in enumerate(lines) if line.startswith("print crowbar_rise_pc"))
    return lines[start:end + 1]


def pulse(start, stop, amps):
    """A current of amps from start to stop in ns, with 1 ps edges."""
    return (f"PWL(0 0 {start}n 0 {start + 0.001}n {amps} {stop}n {amps} {stop + 0.001}n 0)")


def charges(tmp_path, pull_up, pull_down):
    """crowbar_rise_pc and crowbar_fall_pc of the bench's lines on two made-up source currents."""
    deck = "\n".join([
        "* crowbar lines on made-up currents",
        "Vvdd vdd 0 1.2",
        "Vd d 0 PWL(0 0 1n 0 1.01n 1.2 11n 1.2 11.01n 0)",
        f"Ipu 0 a {pull_up}",
        "Vpu_source a 0 0",
        f"Ipd 0 b {pull_down}",
        "Vpd_source b 0 0",
        "Rpu a 0 1",
        "Rpd b 0 1",
        ".tran 1p 21n 0 5p",
        ".control",
        "run",
        "let half_vdd = v(vdd)[0] / 2",
        *crowbar_lines(),
        "quit",
        ".endc",
        ".end"])
    log = spice.run(deck, tmp_path / "run")
    values = spice.parse_measures(log, ("crowbar_rise_pc", "crowbar_fall_pc"))
    return values["crowbar_rise_pc"], values["crowbar_fall_pc"]


def test_crowbar_is_the_overlap_of_the_smaller_current(tmp_path):
    # 1 mA and 2 mA overlap for 1 ns after the rising edge: 1 pC, nothing on the falling edge
    rise, fall = charges(tmp_path, pulse(2, 4, "1m"), pulse(3, 5, "2m"))
    assert rise == pytest.approx(1.0, abs=0.01)
    assert fall == pytest.approx(0.0, abs=0.001)


def test_crowbar_takes_the_smaller_current_in_either_order(tmp_path):
    rise, _ = charges(tmp_path, pulse(2, 4, "2m"), pulse(3, 5, "1m"))
    assert rise == pytest.approx(1.0, abs=0.01)


def test_crowbar_counts_each_edge_in_its_own_window(tmp_path):
    # 0.5 mA for 1.5 ns after the falling edge; an overlap before the first edge counts nowhere
    up = "PWL(0 0 0.2n 0 0.201n 1m 0.5n 1m 0.501n 0 12n 0 12.001n 0.5m 13.5n 0.5m 13.501n 0)"
    down = "PWL(0 0 0.2n 0 0.201n 1m 0.5n 1m 0.501n 0 11.5n 0 11.501n 0.5m 14n 0.5m 14.001n 0)"
    rise, fall = charges(tmp_path, up, down)
    assert rise == pytest.approx(0.0, abs=0.001)
    assert fall == pytest.approx(0.75, abs=0.01)


def test_crowbar_is_zero_where_either_current_is_negative(tmp_path):
    rise, _ = charges(tmp_path, pulse(2, 4, "-1m"), pulse(2, 4, "2m"))
    assert rise == pytest.approx(0.0, abs=0.001)


def test_bench_reads_the_crowbar_at_the_sources_and_not_at_the_pad():
    assert "Vpu_source vddio pu_source 0" in BENCH
    assert "Xpull_up out pu pu_source vddio sg13_hv_pmos" in BENCH
    assert "Vpd_source pd_source vss 0" in BENCH
    assert "Xpull_down mid pd pd_source vss sg13_lv_nmos" in BENCH
    assert "let i_pu = i(vpu_source)" in crowbar_lines()


def test_cascode_fingers_are_read_and_replaced():
    assert stage.bench_fingers(BENCH) == 240
    assert stage.bench_fingers(stage.with_fingers(BENCH, 60)) == 60


def test_a_bench_without_the_cascode_parameter_fails():
    with pytest.raises(ValueError, match="cascode_fingers once"):
        stage.bench_fingers("* title\n.end\n")


def test_channel_lines_go_between_run_and_quit():
    lines = stage.with_channel(BENCH).splitlines()
    assert lines.index(stage.SAVES) == lines.index("run") - 1
    assert lines.index("print channel_rise_pc channel_fall_pc") < lines.index("quit")


def test_channel_lines_need_one_run():
    with pytest.raises(ValueError, match="one run"):
        stage.with_channel("* title\n.control\nquit\n.endc\n")


def _sweep(*ratios):
    return {60 * (index + 1): {"pad_rise_ps": 1000.0, "pad_fall_ps": 1000.0 * ratio}
            for index, ratio in enumerate(ratios)}


def test_least_matched_takes_the_fewest_fingers_within_the_bound():
    assert stage.least_matched(_sweep(1.5, 1.10, 1.02)) == 120
    assert stage.least_matched(_sweep(1.5, 1.1001, 1.02)) == 180
    assert stage.least_matched(_sweep(1.02, 1.5)) == 60


def test_least_matched_holds_a_pad_that_falls_too_fast_too():
    assert stage.least_matched(_sweep(0.85, 0.91)) == 120


def test_least_matched_without_a_match_fails():
    with pytest.raises(ValueError, match="no cascode"):
        stage.least_matched(_sweep(1.5, 1.2))


def test_read_fails_on_a_missing_figure():
    with pytest.raises(spice.MeasureError, match="crowbar_fall_pc"):
        stage.read("crowbar_rise_pc = 1.0\n", ("crowbar_rise_pc", "crowbar_fall_pc"), "run")


def test_channel_current_is_the_source_current_when_the_gates_stand_still(tmp_path):
    # With both gates held, no displacement current flows, so the model's ids of each output
    # device must equal the current read at its source, sense and finger count included.
    from dovetail.study import pu_kit
    from dovetail.study.levelup import load_corners
    typical = next(corner for corner in load_corners() if corner.name == "typ_27C")
    body = "\n".join([
        "* output devices with their gates held",
        "Vvss vss 0 0",
        "Vvdd vdd 0 {vdd}",
        "Vvddio vddio 0 {vddio}",
        "Vpu pu 0 0",
        "Vpd pd 0 {vdd}",
        "Vpu_source vddio pu_source 0",
        "Xpull_up out pu pu_source vddio sg13_hv_pmos w=6.66u l=0.60u m=16",
        "Rpad out vss 200",
        "Rmid vddio mid 200",
        "Xpull_down mid pd pd_source vss sg13_lv_nmos w=4u l=0.13u m=10",
        "Vpd_source pd_source vss 0",
        ".tran 10p 1n",
        ".control",
        stage.SAVES,
        "run",
        "let c_pu = @n.xpull_up.nsg13_hv_pmos[ids]",
        "let c_pd = @n.xpull_down.nsg13_lv_nmos[ids]",
        "meas tran channel_pu FIND c_pu AT=0.9n",
        "meas tran source_pu FIND i(vpu_source) AT=0.9n",
        "meas tran channel_pd FIND c_pd AT=0.9n",
        "meas tran source_pd FIND i(vpd_source) AT=0.9n",
        "quit",
        ".endc",
        ".end"])
    log = spice.run(pu_kit.deck(body, typical, []), tmp_path / "run")
    values = spice.parse_measures(log, ("channel_pu", "source_pu", "channel_pd", "source_pd"))
    assert values["source_pu"] > 1e-3 and values["source_pd"] > 1e-3
    assert values["channel_pu"] == pytest.approx(values["source_pu"], rel=0.01)
    assert values["channel_pd"] == pytest.approx(values["source_pd"], rel=0.01)
