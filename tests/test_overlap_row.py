"""The overlap rows, on the pre-driver before the supply detectors (tests/cases/detectors/before) and after."""

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dovetail import spice
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches" / "vddio_dip.sp"
BEFORE = REPO / "tests" / "cases" / "detectors" / "before"
PATH_CELLS = ("dovetail_levelup", "dovetail_taper_hv", "dovetail_delay_fixed", "dovetail_taper_lv")
STEP = "10n"
FIGURE = "overlap_ns"


def _row(name):
    config = tomllib.loads((REPO / "signoff" / "dovetail.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == name)


def _netlists(folder):
    return "".join((folder / f"{cell}.spice").read_text() if (folder / f"{cell}.spice").is_file()
                   else (REPO / "cells" / f"{cell}.spice").read_text() for cell in PATH_CELLS)


def _deck(corner, dip, step, cells):
    lines = BENCH.read_text().splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith(".tran")]
    assert len(tran) == 1 and lines[tran[0]].endswith(f" {STEP}")
    lines[tran[0]] = lines[tran[0]][:-len(STEP)] + step
    lines = [re.sub(r"^\.param vddio_dip = .*", f".param vddio_dip = {dip}", line) for line in lines]
    head = [lines[0], f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerMOShv.lib mos_{corner.process}",
            f".temp {corner.temp:g}", f".param vdd = {corner.vdd:g} vddio = {corner.vddio:g}", cells]
    return "\n".join(head + lines[1:]) + "\n"


def overlap(corner, dip, step, folder, cells):
    log = spice.run(_deck(corner, dip, step, cells), folder)
    value = spice.parse_measures(log, (FIGURE,))[FIGURE]
    if value is None:
        raise spice.MeasureError(f"{folder}: no {FIGURE}")
    return value


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in load_corners() if corner.name == "typ_27C")


@pytest.fixture(scope="module")
def before_runs(typical, tmp_path_factory):
    root = tmp_path_factory.mktemp("overlap")
    cells = _netlists(BEFORE)
    cases = [(dip, step) for dip in (0.8, 1.6) for step in (STEP, "5n")]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        values = pool.map(lambda case: overlap(typical, *case, root / f"{case[0]}_{case[1]}", cells), cases)
    return dict(zip(cases, values))


def test_an_ordinary_edge_passes_and_a_stale_latch_fails(before_runs):
    limit = _row("vddio_dip_overlap")["max"]
    assert before_runs[(1.6, STEP)] <= limit
    assert before_runs[(0.8, STEP)] > limit


def test_halving_the_step_limit_moves_the_figure_by_less_than_ten_percent(before_runs):
    for dip in (0.8, 1.6):
        coarse, fine = before_runs[(dip, STEP)], before_runs[(dip, "5n")]
        assert abs(fine - coarse) <= 0.10 * max(abs(coarse), abs(fine)), (dip, coarse, fine)


# On the cells before the matching delay gained XUP_Y this case lasted about a nanosecond or not
# at all depending on the step limit, and stood as a listed miss; the refitted cells read 0 ns at
# both steps.
def test_an_ordinary_edge_at_a_shallow_dip_holds_within_ten_percent(tmp_path):
    corner = next(corner for corner in load_corners() if corner.name == "fast_m40C")
    cells = _netlists(REPO / "cells")
    coarse, fine = (overlap(corner, 1.6, step, tmp_path / step, cells) for step in (STEP, "5n"))
    assert max(coarse, fine) < _row("vddio_dip_overlap")["max"]
    assert abs(fine - coarse) <= 0.10 * max(abs(coarse), abs(fine)), (coarse, fine)


def test_the_case_holds_the_cells_before_the_detectors():
    for cell in ("dovetail_levelup", "dovetail_delay_fixed"):
        text = (BEFORE / f"{cell}.spice").read_text()
        assert text != (REPO / "cells" / f"{cell}.spice").read_text()
    assert "XPRESET" in (BEFORE / "dovetail_delay_fixed.spice").read_text()
    assert "XDIODE_1" in (BEFORE / "dovetail_levelup.spice").read_text()
