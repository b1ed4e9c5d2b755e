"""Selection code of the levelup sizing study."""

import ast
import dataclasses
import subprocess
import sys

import pytest

from dovetail.study import levelup, levelup_common
from dovetail.study.levelup import Corner, Point, Sizing, imbalance, select, worst_delay
from dovetail.study.levelup_common import Device

CORNERS = [Corner("typ_27C", "tt", 1.2, 3.3, 27), Corner("slow_125C", "ss", 1.08, 3.0, 125)]
CHECK = Corner("sf_m40C_0v9", "sf", 0.9, 3.6, -40)


# worst case

def test_worst_delay_either_edge():
    assert worst_delay({"a": (1e-10, 2e-10)}, ["a"]) == 2e-10
    assert worst_delay({"a": (2e-10, 1e-10)}, ["a"]) == 2e-10


def test_worst_delay_either_corner():
    assert worst_delay({"a": (1e-10, 1e-10), "b": (3e-10, 1e-10)}, ["a", "b"]) == 3e-10
    assert worst_delay({"a": (3e-10, 1e-10), "b": (1e-10, 1e-10)}, ["a", "b"]) == 3e-10


def test_worst_delay_missing_is_none():
    assert worst_delay({"a": (1e-10, None)}, ["a"]) is None
    assert worst_delay({"a": (1e-10, 1e-10)}, ["a", "b"]) is None


def test_imbalance_sign():
    assert imbalance(1.1, 0.9) == pytest.approx(0.2)
    assert imbalance(0.9, 1.1) == pytest.approx(-0.2)


# selection

def point(label, delay, check_switches=True):
    result = Point(None, label)
    for corner in CORNERS:
        result.delays[corner.name] = (delay, delay * 0.9)
        result.levels[corner.name] = (corner.vddio, 0.0)
    if check_switches:
        result.delays[CHECK.name] = (5 * delay, 5 * delay)
        result.levels[CHECK.name] = (CHECK.vddio, 0.0)
    else:
        result.delays[CHECK.name] = (None, None)
        result.levels[CHECK.name] = (0.0, 0.0)
    return result


def test_select_fastest():
    slow, fast = point("slow", 5e-10), point("fast", 3e-10)
    assert select([slow, fast], CORNERS, CHECK) is fast
    assert select([fast, slow], CORNERS, CHECK) is fast


def test_select_passes_over_a_candidate_that_fails_to_switch():
    slow, stuck = point("slow", 5e-10), point("stuck", 1e-10, check_switches=False)
    assert select([stuck, slow], CORNERS, CHECK) is slow
    assert select([slow, stuck], CORNERS, CHECK) is slow


def test_unsettled_output_does_not_switch():
    weak = point("weak", 1e-10)
    weak.levels[CHECK.name] = (0.85 * CHECK.vddio, 0.0)
    assert not weak.switches(CHECK)
    assert select([weak], CORNERS, CHECK) is None


def test_error_at_one_corner_does_not_switch():
    broken = point("broken", 1e-10)
    broken.errors["slow_125C"] = "measure delay_rise missing from the ngspice log"
    assert select([broken, point("slow", 4e-10)], CORNERS, CHECK).label == "slow"


# devices and decks

def test_fingers_follow_the_bands():
    hv = Device("leg", "hv", "n", "x", "an", "VSS", "VSS", 4.8)
    assert (hv.fingers, hv.finger_width) == (2, 2.4)
    lv = Device("in", "lv", "n", "an", "A", "VSS", "VSS", 4.8)
    assert (lv.fingers, lv.finger_width) == (3, 1.6)
    assert "ng=3" in lv.spice()
    odd = Device("p", "hv", "p", "x", "xb", "VDDIO", "VDDIO", 0.3333)
    assert odd.total_width == 0.335


def test_every_width_on_the_grid():
    for sizing in levelup.sweep():
        for device in levelup.devices(sizing):
            steps = device.finger_width / 0.005
            assert abs(steps - round(steps)) < 1e-6
            assert device.finger_width <= levelup_common.FINGER_MAX[device.flavour] + 1e-9


def test_deck_title_first():
    sizing = Sizing("stacked", 3.0, 0.6, 0.6)
    deck = levelup.delay_deck(sizing.label, CORNERS[0])
    assert deck[0].startswith("* ")
    assert ".lib cornerMOShv.lib mos_tt" in deck
    assert "set num_threads=1" in deck


def test_wrong_kit_raises(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(ValueError, match="nokit"):
        levelup.load_corners(limits)


# labels

def test_label_names_the_input_inverter():
    base = Sizing("stacked", 3.0, 0.6, 0.6)
    assert dataclasses.replace(base, in_n=1.2).label != base.label
    assert dataclasses.replace(base, in_p=2.4).label != base.label


def test_label_leaves_out_the_default_input_inverter():
    sizing = Sizing("stacked", 4.8, 0.6, 2.4, out_n=1.6, out_p=2.0, series_x=0.3, guard=True)
    assert sizing.label == "stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3_guard"
    assert dataclasses.replace(sizing, in_n=1.92, in_p=3.84).label == \
        "stacked_l4p8_p0p6_s2p4_o1p6-2_i1p92-3p84_sx0p3_guard"


LABEL_BASES = [Sizing("kit", 3.0, 0.6), Sizing("cascode", 2.0, 0.3, cascode=2.0),
               Sizing("stacked", 3.0, 0.6, 1.2)]


def other_value(sizing, name):
    value = getattr(sizing, name)
    if name == "family":
        return next(family for family in levelup_common.FAMILIES if family != value)
    if isinstance(value, bool):
        return not value
    return value + 0.5


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(Sizing)])
def test_every_field_that_changes_the_devices_changes_the_label(name):
    pairs = [(base, dataclasses.replace(base, **{name: other_value(base, name)}))
             for base in LABEL_BASES]
    pairs = [(base, other) for base, other in pairs
             if levelup.devices(other) != levelup.devices(base)]
    assert pairs, f"{name} changes no device of any family"
    for base, other in pairs:
        assert other.label != base.label, f"{base} and {other}"


# balance, power-up and supply loss

def test_pick_balanced_prefers_the_limit_then_speed():
    lopsided = point("lopsided", 2e-10)
    lopsided.delays["typ_27C"] = (2e-10, 4e-10)
    even, faster_even = point("even", 4e-10), point("faster_even", 3e-10)
    picked = levelup.pick_balanced([lopsided, even, faster_even], CORNERS, CHECK, "typ_27C")
    assert picked is faster_even
    picked = levelup.pick_balanced([faster_even, even, lopsided], CORNERS, CHECK, "typ_27C")
    assert picked is faster_even


def test_pick_balanced_passes_over_a_stuck_variant():
    stuck = point("stuck", 3e-10, check_switches=False)
    lopsided = point("lopsided", 2e-10)
    lopsided.delays["typ_27C"] = (2e-10, 4e-10)
    assert levelup.pick_balanced([stuck, lopsided], CORNERS, CHECK, "typ_27C") is lopsided


def test_powerup_needs_both_figures_low():
    good = levelup.Check("a", "tt", 27, 1e-7, {"y_peak_pct": 0.1, "y_final_pct": 0.0})
    glitch = levelup.Check("a", "tt", 27, 1e-7, {"y_peak_pct": 80.0, "y_final_pct": 0.0})
    missing = levelup.Check("a", "tt", 27, 1e-7, {"y_peak_pct": 0.1, "y_final_pct": None})
    assert good.passed and not glitch.passed and not missing.passed


def brownout(highest, final=0.0, start=100.0):
    return levelup.Brownout("a", "tt", 27, {"y_start_pct": start, "y_max_pct": highest,
                                            "y_final_pct": final})


def test_brownout_needs_y_low_once_vddio_is_back():
    assert brownout(9.9).passed
    assert not brownout(10.1).passed
    assert not brownout(0.0, final=10.1).passed
    assert not brownout(None).passed
    assert not brownout(0.0, final=None).passed


def test_brownout_that_never_started_high_fails():
    assert not brownout(0.0, start=None).passed
    assert not brownout(0.0, start=5.0).passed
    failed_run = levelup.Brownout("a", "tt", 27, {}, "measure y_max_pct missing")
    assert not failed_run.passed


def test_brownout_deck_window_and_step():
    deck = levelup.brownout_deck("a", "tt", 27)
    analysis = next(line for line in deck if line.startswith(".tran"))
    assert analysis.split()[3:] == ["0", "1e-08"]
    window = next(line for line in deck if line.startswith(".meas tran y_max_pct"))
    start = float(window.split("FROM=")[1].split()[0])
    # VDDIO ramps from 1 V at 1.3 us to 3.3 V at 11.3 us
    assert start == pytest.approx(1.3e-6 + 10e-6 * 0.5 / 2.3)


def test_guard_matches_the_committed_cell():
    cell = levelup.REPO / "cells" / "dovetail_levelup.spice"
    committed = {}
    for line in cell.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith(("XFEED", "XDET", "XHOLD")):
            sizes = dict(field.split("=") for field in fields[6:])
            committed[fields[0].upper()] = (fields[1:5], fields[5], float(sizes["w"][:-1]),
                                            float(sizes["l"][:-1]))
    ours = {f"X{device.name}".upper(): ([device.drain, device.gate, device.source, device.bulk],
                                        device.model, device.total_width, device.gate_length)
            for device in levelup_common.guard_devices()}
    assert ours == committed
    sizing = Sizing("stacked", 4.8, 0.6, 2.4, guard=True)
    hold = next(device for device in levelup.devices(sizing) if device.name == "hold")
    assert (hold.drain, hold.gate) == ("x", "miss")


# faster falling edge

def falling(label, leg, fall, switches=True):
    result = point(label, 2e-10, check_switches=switches)
    result.sizing = Sizing("stacked", leg, 0.6, 2.4, guard=True)
    for corner in CORNERS:
        result.delays[corner.name] = (2e-10, fall)
    return result


def test_rank_falling_fastest_first_in_either_order():
    slow, fast = falling("slow", 9.6, 5e-10), falling("fast", 7.2, 3e-10)
    assert [p.label for p in levelup.rank_falling([slow, fast], CORNERS, CHECK, 9.6)] == ["fast", "slow"]
    assert [p.label for p in levelup.rank_falling([fast, slow], CORNERS, CHECK, 9.6)] == ["fast", "slow"]


def test_rank_falling_takes_the_worst_corner():
    early, late = falling("early", 7.2, 3e-10), falling("late", 7.2, 3.5e-10)
    early.delays["slow_125C"] = (2e-10, 4e-10)
    assert [p.label for p in levelup.rank_falling([early, late], CORNERS, CHECK, 9.6)] == ["late", "early"]


def test_rank_falling_leaves_out_legs_past_the_limit():
    wide = falling("wide", 9.65, 1e-10)
    assert levelup.rank_falling([wide, falling("fit", 9.6, 3e-10)], CORNERS, CHECK, 9.6)[0].label == "fit"


def test_rank_falling_leaves_out_a_variant_that_fails_to_switch_or_lacks_a_delay():
    stuck = falling("stuck", 7.2, 1e-10, switches=False)
    missing = falling("missing", 7.2, 1e-10)
    missing.delays["typ_27C"] = (2e-10, None)
    ranked = levelup.rank_falling([stuck, missing, falling("ok", 7.2, 4e-10)], CORNERS, CHECK, 9.6)
    assert [p.label for p in ranked] == ["ok"]


def test_adopted_sizing_matches_the_committed_cell():
    """The faster variant the study adopts is the one drawn, device by device (total widths)."""
    sizing = Sizing("stacked", 9.6, 0.6, 2.4, out_n=1.6, out_p=1.6, in_n=1.92, in_p=3.84,
                    cross_xb=1.5, series_x=0.3, guard=True)
    assert sizing in levelup.falling_edge_variants(replace_guarded())
    committed = {}
    for line in (levelup.REPO / "cells" / "dovetail_levelup.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            sizes = dict(field.split("=") for field in fields[6:])
            total = float(sizes["w"][:-1]) * int(sizes.get("m", "1"))
            committed[fields[0].upper()] = (fields[1:5], fields[5], round(total, 3))
    ours = {f"X{device.name}".upper(): ([device.drain, device.gate, device.source, device.bulk],
                                        device.model, device.total_width)
            for device in levelup.devices(sizing)}
    assert ours == committed


def replace_guarded():
    return Sizing("stacked", 4.8, 0.6, 2.4, out_n=1.6, out_p=2.0, in_n=1.92, in_p=3.84,
                  series_x=0.3, guard=True)


# imports

STUDY = levelup.REPO / "dovetail" / "study"


@pytest.mark.parametrize("module", ["levelup", "levelup_report", "levelup_common"])
def test_module_imports_in_a_fresh_interpreter(module):
    run = subprocess.run([sys.executable, "-c", f"import dovetail.study.{module}"],
                         cwd=levelup.REPO, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def imported(path):
    """Every module a file imports, at module level or inside a function."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            package = "dovetail.study".split(".")
            parts = package[:len(package) - node.level + 1] if node.level else []
            base = ".".join(parts + ([node.module] if node.module else []))
            names.add(base)
            names.update(f"{base}.{alias.name}" for alias in node.names)
    return names


def test_study_and_report_import_one_way():
    study, report = "dovetail.study.levelup", "dovetail.study.levelup_report"
    assert report in imported(STUDY / "levelup.py")
    assert study not in imported(STUDY / "levelup_report.py")
    assert not {study, report} & imported(STUDY / "levelup_common.py")


# the process pool

def counted_run(job):
    return levelup.Result(job.run, {"lines": len(job.deck)})


def test_run_jobs_keeps_each_result_with_its_run(monkeypatch, capsys):
    monkeypatch.setattr(levelup, "run_job", counted_run)
    jobs = [levelup.Job(f"sweep/{count}", ("*",) * count, "", ()) for count in range(9)]
    results = levelup.run_jobs(jobs, workers=2, what="level converter sweep")
    assert list(results) == [job.run for job in jobs]
    assert [result.values["lines"] for result in results.values()] == list(range(9))
    assert capsys.readouterr().err.splitlines()[-1] == "level converter sweep: 9 of 9 runs done"
