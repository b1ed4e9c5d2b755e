from types import SimpleNamespace

import pytest

from dovetail import spice
from dovetail.study import skew_fit
from dovetail.study.skew_fit import Point, Run

CORNERS = [SimpleNamespace(name=name) for name in ("typ_27C", "slow_125C", "fast_m40C")]


def run(corner, rise, fall):
    return Run(corner, {"skew_rise_ps": rise, "skew_fall_ps": fall})


def point(label, typical, slow, fast=(0.0, 0.0)):
    return Point(label, {}, [run("typ_27C", *typical), run("slow_125C", *slow), run("fast_m40C", *fast)])


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


GOOD = dict(t_y_rise=2e-10, t_y_fall=3e-10, t_pu_rise=7.8e-10, t_pu_fall=7.1e-10,
            t_pd_rise=7.7e-10, t_pd_fall=7.2e-10, skew_rise_ps=10.0, skew_fall_ps=-10.0)


def test_worst_takes_the_largest_magnitude_in_either_order():
    runs = [run("typ_27C", 3.0, -4.0), run("slow_125C", -30.0, 20.0)]
    assert skew_fit.worst(runs) == (30.0, "slow_125C", "rise")
    assert skew_fit.worst(runs[::-1]) == (30.0, "slow_125C", "rise")
    runs = [run("typ_27C", 3.0, -31.0), run("slow_125C", -30.0, 20.0)]
    assert skew_fit.worst(runs[::-1]) == (31.0, "typ_27C", "fall")


def test_choice_takes_the_smaller_worst_in_either_order():
    wide = point("wide", (1.0, 1.0), (40.0, -5.0))
    narrow = point("narrow", (2.0, -3.0), (-25.0, 5.0))
    assert skew_fit.choose([wide, narrow], CORNERS, 15).label == "narrow"
    assert skew_fit.choose([narrow, wide], CORNERS, 15).label == "narrow"


def test_typical_bound_excludes_a_point_just_past_it():
    inside = point("inside", (15.0, -2.0), (40.0, 0.0))
    past = point("past", (1.0, -15.01), (20.0, 0.0))
    assert skew_fit.choose([past, inside], CORNERS, 15).label == "inside"
    with pytest.raises(ValueError, match="within 15"):
        skew_fit.choose([past], CORNERS, 15)


def test_a_point_short_of_a_corner_or_with_an_error_voids_the_choice():
    short = point("short", (1.0, 1.0), (2.0, 2.0))
    short.runs.pop()
    with pytest.raises(spice.MeasureError, match="every corner"):
        skew_fit.choose([short], CORNERS, 15)
    failed = point("failed", (1.0, 1.0), (2.0, 2.0))
    failed.error = "ngspice exited with 1"
    with pytest.raises(spice.MeasureError, match="exited"):
        skew_fit.choose([failed, point("fine", (1.0, 1.0), (2.0, 2.0))], CORNERS, 15)


def test_read_run_takes_the_bench_measures():
    result = skew_fit.read_run("typ_27C", log(**GOOD))
    assert result.skew("rise") == 10.0 and result.skew("fall") == -10.0


def test_read_run_refuses_missing_failed_garbled_and_inconsistent_measures():
    missing = dict(GOOD)
    del missing["t_pd_fall"]
    with pytest.raises(spice.MeasureError, match="missing"):
        skew_fit.read_run("typ_27C", log(**missing))
    with pytest.raises(spice.MeasureError):
        skew_fit.read_run("typ_27C", log(**dict(GOOD, t_pu_rise="1.0e-9x")))
    failed = log(**{k: v for k, v in GOOD.items() if k != "t_pd_rise"}) \
        + ".meas tran t_pd_rise trig v(d) val=0.6 rise=1 targ v(pd) val=0.6 fall=1 failed!\n"
    with pytest.raises(spice.MeasureError, match="no value"):
        skew_fit.read_run("typ_27C", failed)
    with pytest.raises(spice.MeasureError, match="not t_pu_rise"):
        skew_fit.read_run("typ_27C", log(**dict(GOOD, skew_rise_ps=-10.0)))


def test_misses_lists_each_skew_past_the_bound():
    runs = [run("typ_27C", 50.0, -50.01), run("slow_125C", -60.0, 1.0)]
    assert skew_fit.misses(runs, 50) == [("typ_27C", "fall", -50.01), ("slow_125C", "rise", -60.0)]
