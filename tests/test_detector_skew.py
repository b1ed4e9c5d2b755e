import pytest

from dovetail.study import detector_skew, skew_fit

DEVICES = {"XHOLD_Y": ("sg13_lv_pmos", "Y", "ok", "VDD"), "XSET": ("sg13_hv_nmos", "yb", "Y", "VSS")}
NETLIST = """* extracted
.subckt dovetail_delay_fixed A Y VDD VDDIO VSS
X0 Y a3 VSS VSS sg13_hv_nmos w=2u l=0.45u
X1 VDD ok Y VDD sg13_lv_pmos w=1u l=0.13u
X2 yb Y VSS VSS sg13_hv_nmos w=0.3u l=0.45u
C0 Y VSS 1e-15
.ends dovetail_delay_fixed
"""


def run(corner, rise, fall):
    return skew_fit.Run(corner, {"skew_rise_ps": rise, "skew_fall_ps": fall})


def test_the_hold_device_is_taken_out_once_whichever_way_round():
    text = detector_skew.without_holds(NETLIST, "dovetail_delay_fixed", DEVICES)
    assert "X1 " not in text and "X0 " in text and "X2 " in text and "C0 " in text


def test_a_hold_device_found_twice_or_not_at_all_is_refused():
    twice = NETLIST.replace("C0 Y", "X3 Y ok VDD VDD sg13_lv_pmos w=1u l=0.13u\nC0 Y")
    with pytest.raises(ValueError, match="found 2 times"):
        detector_skew.without_holds(twice, "dovetail_delay_fixed", DEVICES)
    with pytest.raises(ValueError, match="found 0 times"):
        detector_skew.without_holds(NETLIST.replace("X1 VDD ok", "X1 VDD sn"), "dovetail_delay_fixed", DEVICES)
    with pytest.raises(ValueError, match="has no XHOLD_Y"):
        detector_skew.without_holds(NETLIST, "dovetail_delay_fixed", {"XSET": DEVICES["XSET"]})


def test_the_schematics_name_their_hold_devices():
    for cell, names in detector_skew.HOLDS.items():
        assert set(names) <= set(detector_skew.schematic_devices(cell))


def test_cost_keeps_the_sense_of_each_edge():
    rows = detector_skew.costs({"typ_27C": run("typ_27C", 5.0, -2.0)}, {"typ_27C": run("typ_27C", 4.0, 1.0)})
    assert rows == [("typ_27C", "rise", 5.0, 4.0, 1.0), ("typ_27C", "fall", -2.0, 1.0, -3.0)]


def test_runs_at_other_corners_are_refused():
    with pytest.raises(ValueError, match="same corners"):
        detector_skew.costs({"typ_27C": run("typ_27C", 0, 0)}, {"slow_125C": run("slow_125C", 0, 0)})


def test_worst_is_the_largest_cost_in_either_order():
    small = ("typ_27C", "rise", 1.0, 0.0, 1.0)
    large = ("slow_125C", "fall", -4.0, 0.0, -4.0)
    assert detector_skew.worst([small, large]) == large
    assert detector_skew.worst([large, small]) == large
    with pytest.raises(ValueError):
        detector_skew.worst([])


def test_a_cost_just_past_the_limit_fails_the_check(monkeypatch, tmp_path):
    monkeypatch.setattr(detector_skew, "BUILD", tmp_path)
    for cost, code in ((3.001, 1), (-3.001, 1), (2.999, 0)):
        monkeypatch.setattr(detector_skew, "run", lambda jobs, folder, cost=cost: [("typ_27C", "rise", cost, 0.0, cost)])
        assert detector_skew.main(["--check"]) == code


def test_missing_netlists_stop_the_run(tmp_path):
    with pytest.raises(FileNotFoundError, match="no extracted netlist"):
        detector_skew.run(1, tmp_path)
