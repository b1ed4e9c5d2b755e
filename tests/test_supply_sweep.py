"""The supply sweep's grid, log reading, misses, worst points and comparison with signoff."""

from dataclasses import replace
from pathlib import Path

import pytest

from dovetail import spice
from dovetail.study import supply_sweep as sweep
from dovetail.study.levelup import load_corners
from dovetail.study.skew_study import pending_rows

CASES = Path(__file__).parent / "cases" / "supply_sweep"
LOG = (CASES / "ngspice.log").read_text()
BENCH = "* skew bench stand-in\n.end\n"
CORNERS = load_corners()


def rows(**skews):
    """A row at every grid point, each skew 0 ps but those given as folder name -> (rise, fall)."""
    found = []
    for point in sweep.grid():
        rise, fall = skews.get(point.name, (0.0, 0.0))
        found.append(sweep.Row(point, {"skew_rise_ps": rise, "skew_fall_ps": fall,
                                       "crowbar_rise_pc": 0.001, "crowbar_fall_pc": 0.001}))
    return found


def at_corners(values):
    """Rows with signoff's printed skews at the seven corners."""
    skews = {}
    for corner in CORNERS:
        name = sweep.folder_name(corner.process, corner.temp, corner.vdd, corner.vddio)
        skews[name] = (float(values["skew_rise", corner.name]), float(values["skew_fall", corner.name]))
    return rows(**skews)


def ran(monkeypatch, tmp_path, log, code=0):
    monkeypatch.setattr(spice, "ngspice", lambda deck, folder, files=None: (log, code))
    point = sweep.grid()[0]
    return sweep.run_point(point, BENCH, [], tmp_path)


# grid

def test_the_grid_has_135_distinct_points():
    points = sweep.grid()
    assert len(points) == 135
    assert len({sweep.key(point) for point in points}) == 135
    assert len({point.name for point in points}) == 135


def test_every_named_corner_lies_on_the_grid():
    keys = {sweep.key(point) for point in sweep.grid()}
    assert len(CORNERS) == 7
    assert all(sweep.key(corner) in keys for corner in CORNERS)


def test_folder_names_spell_the_point():
    assert sweep.folder_name("ss", -40.0, 1.08, 3.6) == "ss_m40C_1.08V_3.6V"
    assert sweep.folder_name("tt", 27.0, 1.2, 3.3) == "tt_27C_1.20V_3.3V"


def test_a_missing_or_doubled_point_fails():
    every = rows()
    assert len(sweep.complete(list(reversed(every)))) == 135
    with pytest.raises(sweep.SweepError, match="no figures at"):
        sweep.complete(every[:-1])
    with pytest.raises(sweep.SweepError, match="two runs"):
        sweep.complete(every + every[:1])
    stray = sweep.Row(replace(every[0].point, vdd=0.9), every[0].values)
    with pytest.raises(sweep.SweepError, match="off the grid"):
        sweep.complete(every + [stray])


# logs

def test_a_clean_log_gives_the_figures(monkeypatch, tmp_path):
    row = ran(monkeypatch, tmp_path, LOG)
    assert row.skew("rise") == 0.4424
    assert row.skew("fall") == -8.6861
    assert row.values["crowbar_fall_pc"] == pytest.approx(5.326799e-3)


def test_a_garbled_log_fails(monkeypatch, tmp_path):
    garbled = LOG.replace("skew_rise_ps = 4.424000e-01", "skew_rise_ps = 4.42#000e-01")
    with pytest.raises(spice.MeasureError, match="not a number"):
        ran(monkeypatch, tmp_path, garbled)
    cut = LOG[:LOG.index("crowbar_fall_pc")]
    with pytest.raises(spice.MeasureError, match="crowbar_fall_pc missing"):
        ran(monkeypatch, tmp_path, cut)
    with pytest.raises(spice.MeasureError, match="ngspice reports"):
        ran(monkeypatch, tmp_path, LOG + "Error: no such vector out\n")


def test_a_missing_log_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.MeasureError, match="missing from the ngspice log"):
        ran(monkeypatch, tmp_path, "")
    with pytest.raises(spice.MeasureError, match="exited with 1"):
        ran(monkeypatch, tmp_path, LOG, code=1)


def test_a_failed_measure_fails(monkeypatch, tmp_path):
    failed = LOG.replace("skew_fall_ps = -8.68610e+00",
                         ".meas tran skew_fall_ps when v(pu)=1.65 failed!")
    with pytest.raises(spice.MeasureError, match="skew_fall_ps"):
        ran(monkeypatch, tmp_path, failed)


# misses and the worst point

def test_a_skew_just_past_50_ps_is_a_miss_on_either_side():
    found = sweep.misses(rows(**{"sf_125C_1.32V_3.0V": (50.01, 50.0), "ss_m40C_1.08V_3.6V": (-50.01, -50.0)}))
    assert [(miss.point.name, miss.edge, miss.value) for miss in found] == [
        ("ss_m40C_1.08V_3.6V", "rise", -50.01), ("sf_125C_1.32V_3.0V", "rise", 50.01)]


def test_the_worst_point_in_either_order():
    high, low = "fs_125C_1.32V_3.0V", "ss_m40C_1.08V_3.6V"
    every = rows(**{high: (61.2, 3.0), low: (-61.3, -3.1)})
    assert sweep.worst(every, "rise").point.name == low
    assert sweep.worst(list(reversed(every)), "rise").point.name == low
    every = rows(**{high: (61.3, 3.0), low: (-61.2, -3.1)})
    assert sweep.worst(every, "rise").point.name == high
    assert sweep.worst(list(reversed(every)), "rise").point.name == high
    assert sweep.worst(every, "fall").point.name == low


def test_a_miss_must_stand_in_pending_with_its_value(tmp_path):
    [miss] = sweep.misses(rows(**{"sf_125C_1.32V_3.0V": (54.34, 0.0)}))
    assert miss.entry == "skew_rise +54.3 ps at sf 125 C 1.32/3.0 V"
    pending = tmp_path / "pending"
    pending.write_text("review:skew_outside_corners   past 50 ps: skew_rise +54.3 ps at sf 125 C 1.32/3.0 V\n")
    assert sweep.unlisted([miss], pending_rows(pending)) == []
    pending.write_text("review:skew_outside_corners   past 50 ps: skew_rise +54.2 ps at sf 125 C 1.32/3.0 V\n")
    assert sweep.unlisted([miss], pending_rows(pending)) == [miss]
    pending.write_text("review:skew_other   past 50 ps: skew_rise +54.3 ps at sf 125 C 1.32/3.0 V\n")
    assert sweep.unlisted([miss], pending_rows(pending)) == [miss]


# signoff's figures

def test_the_corners_agree_with_signoff():
    values = sweep.signoff_values(CASES / "values.csv")
    sweep.check_signoff(at_corners(values), CORNERS, values)


def test_a_difference_in_the_last_printed_digit_fails():
    values = sweep.signoff_values(CASES / "values.csv")
    every = at_corners(values)
    changed = dict(values)
    changed["skew_rise", "typ_27C"] = "0.4425"
    with pytest.raises(sweep.SweepError, match="skew_rise at typ_27C"):
        sweep.check_signoff(every, CORNERS, changed)
    changed = dict(values)
    changed["skew_fall", "slow_125C"] = "-32.767"
    with pytest.raises(sweep.SweepError, match="skew_fall at slow_125C"):
        sweep.check_signoff(every, CORNERS, changed)


def test_digits_past_those_printed_round_to_the_printed_value():
    assert sweep.same(-30.58704, "-30.587")
    assert not sweep.same(-30.5876, "-30.587")
    assert sweep.same(2.0e-5, "2e-05")
    with pytest.raises(sweep.SweepError, match="not a number"):
        sweep.same(1.0, "n/a")


def test_a_missing_corner_fails(tmp_path):
    values = sweep.signoff_values(CASES / "values.csv")
    every = at_corners(values)
    lacking = {entry: value for entry, value in values.items() if entry[1] != "fs_125C"}
    with pytest.raises(sweep.SweepError, match="no skew_rise at fs_125C"):
        sweep.check_signoff(every, CORNERS, lacking)
    off = replace(CORNERS[0], vdd=0.9)
    with pytest.raises(sweep.SweepError, match="not in the sweep"):
        sweep.check_signoff(every, [off], values)
    with pytest.raises(sweep.SweepError, match="no signoff results"):
        sweep.signoff_values(tmp_path / "values.csv")


# the page

def test_the_page_names_its_generator_and_lists_each_miss(tmp_path):
    page = tmp_path / "supply_sweep.rst"
    sweep.write_page(rows(**{"sf_125C_1.32V_3.0V": (54.34, -7.6)}), CORNERS, page)
    text = page.read_text()
    assert text.splitlines()[0].startswith(".. generated by python -m dovetail.study.supply_sweep")
    assert "skew_rise lies between +0.0 and +54.3 ps, worst at sf 125 C 1.32/3.0 V" in text
    assert "Of the 270 skews, 1 passes that bound" in text
    assert "     - typ_27C" in text
    assert text.count("     - +54.3") == 2
