import math
import subprocess
import sys
from pathlib import Path

import pytest

from dovetail import spice
from dovetail.catalog import Cell, Pin
from dovetail.characterise import bench, logic, measure, run
from dovetail.characterise.__main__ import main
from dovetail.views import liberty
from dovetail.views.liberty import Conditions

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = Conditions("typ_27C", "tt", 1.2, 3.3, 27)

# rc_cells.spice: 10 kohm up, 4 kohm down, 5 fF on A, 1 Mohm from VDD to VSS
R_UP, R_DOWN = 10e3, 4e3
SMALL_GRID = bench.Grid(slews=(0.02, 0.1), loads=(0.01, 0.02), window=1.0, step=0.001)


def rc_cell(name, function):
    return Cell(name, function, (Pin("A", "input", "VDD"), Pin("Y", "output", "VDDIO")))


def characterise(cell, work):
    netlists = {cell.name: CASES / "rc_cells.spice"}
    groups = run.plan([cell], [TYPICAL], netlists, work, grids={cell.name: SMALL_GRID})
    run.execute(groups, jobs=2)
    return run.assemble(cell, TYPICAL, groups[(TYPICAL.name, cell.name)], area=1.0)


def table(view, kind):
    (arc,) = view.arcs
    return arc.tables[kind] if kind in arc.tables else arc.energy[kind]


# Closed form against ngspice

@pytest.fixture(scope="module")
def buffer_view(tmp_path_factory):
    return characterise(rc_cell("rc_buffer", "A"), tmp_path_factory.mktemp("char"))


@pytest.fixture(scope="module")
def inverter_view(tmp_path_factory):
    return characterise(rc_cell("rc_inverter", "!A"), tmp_path_factory.mktemp("char"))


@pytest.mark.parametrize("column, load", list(enumerate(SMALL_GRID.loads)))
def test_rc_delays_match_closed_form(buffer_view, column, load):
    # The switch closes as A crosses VDD/2, so each delay is that of a step into RC.
    rise = table(buffer_view, "cell_rise").values[0][column]
    fall = table(buffer_view, "cell_fall").values[0][column]
    assert rise == pytest.approx(R_UP * load * 1e-12 * math.log(2) * 1e9, rel=0.02)
    assert fall == pytest.approx(R_DOWN * load * 1e-12 * math.log(2) * 1e9, rel=0.02)

    rise_slew = table(buffer_view, "rise_transition").values[0][column]
    fall_slew = table(buffer_view, "fall_transition").values[0][column]
    assert rise_slew == pytest.approx(R_UP * load * 1e-12 * math.log(4) * 1e9, rel=0.02)
    assert fall_slew == pytest.approx(R_DOWN * load * 1e-12 * math.log(4) * 1e9, rel=0.02)


def test_rc_delays_do_not_depend_on_the_input_slew(buffer_view):
    values = table(buffer_view, "cell_rise").values
    assert values[1][0] == pytest.approx(values[0][0], rel=0.02)


def test_inverting_cell_takes_its_edges_from_the_other_input_edge(inverter_view):
    (arc,) = inverter_view.arcs
    assert arc.sense == "negative_unate"
    load = SMALL_GRID.loads[0]
    assert arc.tables["cell_rise"].values[0][0] == pytest.approx(
        R_UP * load * 1e-12 * math.log(2) * 1e9, rel=0.02)
    assert arc.tables["cell_fall"].values[0][0] == pytest.approx(
        R_DOWN * load * 1e-12 * math.log(2) * 1e9, rel=0.02)


def test_rc_energy_leaves_nothing_beyond_the_load(buffer_view):
    # VDDIO gives exactly C*V^2 on a rise and nothing on a fall, so both internal energies are zero.
    load = SMALL_GRID.loads[-1]
    load_energy = load * 3.3 ** 2
    for kind in ("rise_power", "fall_power"):
        for row in table(buffer_view, kind).values:
            assert abs(row[-1]) < 0.02 * load_energy


def test_rc_capacitance_and_leakage(buffer_view):
    pin = next(pin for pin in buffer_view.pins if pin.name == "A")
    assert pin.capacitance == pytest.approx((0.005, 0.005), rel=0.02)
    assert dict(buffer_view.leakage) == pytest.approx({"!A": 1.44e6, "A": 1.44e6}, rel=0.01)


def test_rc_library_reads_back(buffer_view, inverter_view, tmp_path):
    path = tmp_path / "rc.lib"
    liberty.write(path, TYPICAL, [buffer_view, inverter_view], "tests/cases/characterise")
    parsed = liberty.read(path)
    rise = liberty.arc_table(parsed, "rc_inverter", "Y", "A", "cell_rise")
    assert rise.values[0][0] == pytest.approx(table(inverter_view, "cell_rise").values[0][0], rel=1e-5)


# Failures that must stop the run

def test_ngspice_run_without_its_netlist_fails(tmp_path):
    cell = rc_cell("rc_buffer", "A")
    sweep = run.Sweep(TYPICAL, cell, tmp_path / "absent.spice", cell.ports, "A", {},
                      {"Y": "positive_unate"}, SMALL_GRID, 0, tmp_path / "sweep")
    with pytest.raises(spice.MeasureError):
        sweep.run()


def test_output_that_never_settles_is_refused():
    record = {"end1_y": 1.0, "end2_y": 0.0}
    with pytest.raises(measure.NotSettled):
        measure.check_settled(record, {"Y": "positive_unate"}, {"Y": 3.3}, "deck")
    measure.check_settled({"end1_y": 3.29, "end2_y": 0.01}, {"Y": "positive_unate"}, {"Y": 3.3}, "deck")


def test_command_line_fails_without_a_netlist(tmp_path):
    with pytest.raises(run.CharacterisationError):
        main(["--cells", "dovetail_levelup", "--corners", "typ_27C", "--netlists", str(tmp_path),
              "--area", "dovetail_levelup=1", "--out", str(tmp_path / "lib"),
              "--work", str(tmp_path / "work"), "--limits", str(ROOT / "signoff/dovetail.limits.toml")])


def test_command_line_exits_non_zero(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "dovetail.characterise", "--cells", "dovetail_levelup",
         "--corners", "typ_27C", "--netlists", str(tmp_path), "--area", "dovetail_levelup=1",
         "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no netlist" in result.stderr
    assert not (tmp_path / "lib").exists()


# Worst side state

def _grid(rise, fall):
    return {"rise": [[measure.EdgePoint(rise, 0.1, 1.0)]],
            "fall": [[measure.EdgePoint(fall, 0.2, 2.0)]]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_each_edge_on_its_own(order):
    candidates = [_grid(0.3, 0.1), _grid(0.2, 0.4)]
    picked = measure.worst([candidates[index] for index in order])
    assert picked["rise"][0][0].delay == 0.3
    assert picked["fall"][0][0].delay == 0.4


# Logic, corners and area

@pytest.mark.parametrize("function, pin, sense", [
    ("A", "A", "positive_unate"),
    ("!A", "A", "negative_unate"),
    ("!(A & B)", "B", "negative_unate"),
    ("A' + B", "A", "negative_unate"),
    ("A ^ B", "A", "non_unate"),
])
def test_timing_sense(function, pin, sense):
    assert logic.timing_sense(function, pin, ["A", "B"]) == sense


def test_sensitising_states_of_an_and():
    assert logic.sensitising("A & B", "A", ["A", "B"]) == [({"B": True}, "positive_unate")]


def test_corners_of_the_limits_file():
    corners = {corner.name: corner for corner in bench.read_corners(ROOT / "signoff/dovetail.limits.toml")}
    assert len(corners) == 7
    assert (corners["sf_m40C"].process, corners["sf_m40C"].vdd, corners["sf_m40C"].vddio) == ("sf", 1.08, 3.6)


def test_unknown_process_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "xx"\nvdd = 1.2\ntemp = 27\nparams = {vddio = 3.3}\n')
    with pytest.raises(ValueError, match="unknown process"):
        bench.read_corners(limits)


def test_area_from_lef():
    assert run.area_from_lef(CASES / "sample.lef") == pytest.approx(2.5 * 15.12)


def test_ramp_is_slew_over_point_six():
    deck, _, times = bench.transient_deck(rc_cell("rc_buffer", "A"), TYPICAL, "x.spice",
                                          ["A", "Y", "VDD", "VDDIO", "VSS"], "A", {},
                                          {"Y": "positive_unate"}, 0.06, (0.01,), 1.0, 0.001)
    assert f"pwl(0 0 {times.rise:.9g}n 0 {times.rise + 0.1:.9g}n 1.2" in deck


# Windows that are too short

def _sweep(tmp_path, window):
    cell = rc_cell("rc_buffer", "A")
    grid = bench.Grid(slews=(0.02,), loads=(0.01,), window=window, step=0.001)
    return run.Sweep(TYPICAL, cell, CASES / "rc_cells.spice", cell.ports, "A", {},
                     {"Y": "positive_unate"}, grid, 0, tmp_path / "sweep")


def test_short_window_is_lengthened(tmp_path):
    sweep = _sweep(tmp_path, window=0.15).run()
    assert sweep.times.fall - sweep.times.rise > 0.6
    delay = sweep.records["0.01p"]["delay1_y"]
    assert delay == pytest.approx(R_UP * 0.01e-12 * math.log(2), rel=0.02)


def test_window_that_never_suffices_fails(tmp_path):
    with pytest.raises(measure.NotSettled):
        _sweep(tmp_path, window=0.005).run()
