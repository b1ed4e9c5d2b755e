"""The supply detectors' study: agreement, the feed's netlist surgery, the log reader and the choice."""

import shutil

import pytest

from dovetail import spice
from dovetail.study import detectors
from dovetail.study.levelup import Corner, load_corners

NAMES = ("typ_27C", "typ_m40C", "typ_125C", "slow_125C", "fast_m40C", "sf_m40C", "fs_125C")
CONVERTER = """* dovetail_levelup, extracted
.subckt dovetail_levelup A Y VDD VDDIO VSS
X0 xb A VSS VSS sg13_hv_nmos ad=0.468p pd=2.79u w=2.4u l=0.45u
X1 VDDIO VDD f1 VDDIO sg13_hv_pmos ad=0.1p pd=1u w=0.3u l=5u
X2 f1 VDD f2 VDDIO sg13_hv_pmos w=300n l=5u
X3 f3 VDD f2 VDDIO sg13_hv_pmos w=0.30u l=5.00u
X4 f3 VDD f4 VDDIO sg13_hv_pmos w=0.3u l=5u
X5 miss VDD f4 VDDIO sg13_hv_pmos w=0.3u l=5u
X6 miss VDD VSS VSS sg13_hv_nmos w=1u l=0.45u
X7 sx an VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.45u
X8 VDDIO VDD n9 VDDIO sg13_hv_pmos w=0.6u l=0.45u
C0 miss VSS 1e-15
.ends dovetail_levelup
"""
FEED_LINE = "X5 miss VDD f4 VDDIO sg13_hv_pmos w=0.3u l=5u"


# agreement

@pytest.mark.parametrize("first, second", [(1.02, 1.0), (1.0, 1.02)])
def test_trip_levels_2_percent_apart_agree(first, second):
    assert detectors.agree(first, second)
    assert detectors.agree(second, first)


@pytest.mark.parametrize("first, second", [(1.06, 1.0), (2.0, 1.0), (0.6194, 1.2388)])
def test_trip_levels_6_percent_or_a_factor_of_2_apart_disagree(first, second):
    assert not detectors.agree(first, second)
    assert not detectors.agree(second, first)


def test_a_trip_level_that_is_not_a_number_disagrees():
    assert not detectors.agree(float("nan"), 1.0)


# the choice

def candidate(length, current=0.5, lowest=99.0, **changes):
    """A candidate with the same figures at every corner, but for changes {corner: (current, lowest)}."""
    found = detectors.Candidate(length)
    for name in NAMES:
        at_current, at_lowest = changes.get(name, (current, lowest))
        found.static[name] = (at_current, at_current * 0.99)
        found.lowest_pu[name] = at_lowest
    return found


def picks(candidates):
    return {name: pick and pick.length for name, pick in detectors.choose(candidates, NAMES).items()}


def test_choice_is_the_same_whatever_the_order():
    candidates = [candidate(2.0, current=2.2), candidate(3.0, current=1.4), candidate(5.0, current=0.9),
                  candidate(7.0, current=0.6)]
    for order in (candidates, candidates[::-1], candidates[1::2] + candidates[::2]):
        assert picks(order) == {"internal": 5.0, "shared": 2.0}


def test_a_candidate_that_misses_one_corner_is_refused():
    misses = candidate(2.0, sf_m40C=(0.5, 89.9))
    for order in ([misses, candidate(4.0)], [candidate(4.0), misses]):
        assert picks(order) == {"internal": 4.0, "shared": 4.0}


def test_a_current_just_past_the_bound_is_refused_and_just_under_passes():
    assert picks([candidate(2.0, fast_m40C=(1.001, 99.0)), candidate(7.0)])["internal"] == 7.0
    assert picks([candidate(2.0, fast_m40C=(0.999, 99.0)), candidate(7.0)])["internal"] == 2.0
    assert picks([candidate(2.0, fast_m40C=(4.004, 99.0)), candidate(7.0)])["shared"] == 7.0
    assert picks([candidate(2.0, fast_m40C=(3.996, 99.0)), candidate(7.0)])["shared"] == 2.0


def test_no_fit_candidate_is_no_pick():
    assert picks([candidate(2.0, current=5.0)]) == {"internal": None, "shared": None}


def test_a_candidate_without_every_corner_voids_the_choice():
    short = candidate(2.0)
    del short.lowest_pu["fs_125C"]
    with pytest.raises(spice.MeasureError, match="fs_125C"):
        detectors.choose([short, candidate(3.0)], NAMES)
    with pytest.raises(ValueError, match="same feed length"):
        detectors.choose([candidate(3.0), candidate(3.0)], NAMES)


def test_feed_gate_area():
    assert detectors.Candidate(5.0).gate_area == pytest.approx(7.5)


def test_corners_are_the_seven_of_the_specification():
    assert tuple(corner.name for corner in load_corners()) == NAMES


# the feed

def test_feed_is_found_by_model_gate_and_width_and_its_length_rewritten():
    assert detectors.feed_devices(CONVERTER) == [3, 4, 5, 6, 7]
    text = detectors.with_feed_length(CONVERTER, 3)
    lines = text.splitlines()
    assert [lines[index].split()[-1] for index in range(3, 8)] == ["l=3u"] * 5
    assert lines[3] == "X1 VDDIO VDD f1 VDDIO sg13_hv_pmos ad=0.1p pd=1u w=0.3u l=3u"
    assert lines[9] == "X7 sx an VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.45u"
    assert lines[10].endswith("w=0.6u l=0.45u")


def test_feed_of_four_or_six_is_refused():
    with pytest.raises(ValueError, match="found 4 feed devices"):
        detectors.feed_devices(CONVERTER.replace(FEED_LINE + "\n", ""))
    with pytest.raises(ValueError, match="found 6 feed devices"):
        detectors.feed_devices(CONVERTER.replace(FEED_LINE, FEED_LINE + "\nX9 n9 VDD n8 VDDIO sg13_hv_pmos w=0.3u l=5u"))


@pytest.mark.parametrize("line", [
    "X5 miss VDD f4 VDDIO sg13_hv_pmos w=0.3u l=five",
    "X5 miss VDD f4 VDDIO sg13_hv_pmos w=0.3u",
    "X5 miss VDD f4 sg13_hv_pmos w=0.3u l=5u",
    "X5 miss VDD f4 VDDIO sg13_hv_pmos w=0.3u l=5u 7",
])
def test_a_garbled_device_line_is_refused(line):
    with pytest.raises(ValueError, match="garbled device line"):
        detectors.feed_devices(CONVERTER.replace(FEED_LINE, line))


@pytest.mark.parametrize("width", ["300n", "0.30u", "3e-7"])
def test_feed_widths_in_any_unit_are_found(width):
    assert len(detectors.feed_devices(CONVERTER.replace("w=0.3u", f"w={width}"))) == 5


# the log

def test_crossing_is_read_from_the_log():
    log = "No. of Data Rows : 1201\ntrip_vdd_dc         =  6.194886e-01\n"
    assert detectors.read_figure(log, "trip_vdd_dc", "run") == pytest.approx(0.6194886)


@pytest.mark.parametrize("log, message", [
    ("No. of Data Rows : 1201\n", "missing"),
    ("trip_vdd_dc         =  6.19.4886e-01\n", "not a number"),
    ("trip_vdd_dc         =  nan\n", "not finite"),
    (" meas dc trip_vdd_dc find v(vdd) when v(xdut.miss)=1.65 rise=1 failed!\n", "failed"),
])
def test_a_missing_garbled_or_failed_crossing_is_refused(log, message):
    with pytest.raises(spice.MeasureError, match=message):
        detectors.read_figure(log, "trip_vdd_dc", "run")


def test_trip_pairs_need_both_runs():
    table = {("trip_vdd_transient", "typ_27C"): 0.62, ("trip_vdd_dc", "typ_27C"): 0.62,
             ("trip_vddio_dc", "typ_27C"): 1.4}
    with pytest.raises(spice.MeasureError, match="trip_vddio_transient"):
        detectors.trip_pairs(table)


def test_figures_round_trip_and_garbled_rows_are_refused(tmp_path):
    path = tmp_path / "figures.csv"
    detectors.write_csv([detectors.Figure("trip_vdd_dc", "typ_27C", 0.6195, "V", "trip/typ_27C/trip_vdd_dc")],
                        path)
    assert detectors.read_csv(path) == {("trip_vdd_dc", "typ_27C"): 0.6195}
    path.write_text(path.read_text().replace("0.6195", "low"))
    with pytest.raises(ValueError, match="garbled"):
        detectors.read_csv(path)


# the command

def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    for cell in detectors.CELLS[:-1]:
        shutil.copy(detectors.REPO / "cells" / f"{cell}.spice", tmp_path)
    assert detectors.main(["--netlists", str(tmp_path)]) != 0
    assert "dovetail_taper_lv.spice" in capsys.readouterr().err


def test_a_converter_without_its_feed_fails_the_command(tmp_path, capsys):
    for cell in detectors.CELLS:
        shutil.copy(detectors.REPO / "cells" / f"{cell}.spice", tmp_path)
    path = tmp_path / "dovetail_levelup.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("XFEED_5")))
    assert detectors.main(["--netlists", str(tmp_path)]) != 0
    assert "found 4 feed devices" in capsys.readouterr().err


def test_the_schematics_carry_a_feed_of_five():
    assert len(detectors.feed_devices((detectors.REPO / "cells" / "dovetail_levelup.spice").read_text())) == 5


# ngspice: the trip pairs on the schematics, four runs of a second or two

def test_trip_levels_of_the_schematics(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    typical = [corner for corner in load_corners() if corner.name == detectors.TYPICAL]
    figures = detectors.trip_levels(detectors.REPO / "cells", tmp_path, 4, typical, levels=())
    pairs = detectors.trip_pairs({(figure.figure, figure.corner): figure.value for figure in figures})
    for transient, dc in pairs.values():
        assert detectors.agree(transient, dc)
    assert 0.2 < pairs["vdd"][1] < 0.9
    assert 1.1 < pairs["vddio"][1] < 1.7


def test_trip_deck_at_a_corner():
    corner = Corner("slow_125C", "ss", 1.08, 3.0, 125)
    vdd, vddio = detectors.DETECTORS
    text = detectors.trip_deck(vdd, "dc", corner)
    assert "dc Vvdd 1.08 0 -0.001" in text
    assert "WHEN v(xdut.miss)=1.5 RISE=1" in text and "set num_threads=1" in text
    text = detectors.trip_deck(vddio, "transient", corner)
    assert "Vvddio vddio 0 PWL(0 3 1u 3 0.000201 0)" in text
    assert "FIND v(vddio) WHEN v(xdut.ok)=0.54 FALL=1" in text


def test_the_lost_vdd_case_is_the_late_vdd_bench_at_one_volt(tmp_path):
    text = detectors.lost_vdd_deck()
    assert ".param vddio_wait = 1\n" in text and "pu_min_pct" in text
    bench = tmp_path / "late_vdd.sp"
    bench.write_text("* late\n.tran 2n 14u\n")
    with pytest.raises(ValueError, match="one .param line"):
        detectors.lost_vdd_deck(bench)


def test_run_jobs_keeps_each_value_with_its_run(monkeypatch, tmp_path, capsys):
    corner = load_corners()[0]
    jobs = [detectors.Job(f"trip/{index}", "trip", corner, "", ()) for index in range(12)]
    monkeypatch.setattr(detectors, "simulate", lambda job, out: float(job.run.split("/")[1]))
    values = detectors.run_jobs(jobs, tmp_path, 2, "detector trips")
    assert values == {f"trip/{index}": float(index) for index in range(12)}
    assert capsys.readouterr().err.splitlines()[-1] == "detector trips: 12 of 12 runs done"
