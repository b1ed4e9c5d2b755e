"""Skew that the supply detectors cost, on the extracted pre-driver at every corner."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dovetail.cells import schematic
from dovetail.progress import run_all
from dovetail.study import delay_checks, skew_fit
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "detector_skew"
EXTRACTED = REPO / "build" / "extracted"
PATH_CELLS = ("dovetail_levelup", "dovetail_taper_hv", "dovetail_delay_fixed", "dovetail_taper_lv")
LIMIT_PS = 3.0

# The hold devices are the detectors' only devices on the signal path: XHOLD on the converter's
# node x and XHOLD_Y on the latch output. Taking them out leaves each detector's sensing part
# with no load to drive, and the wiring that the detectors added stays in.
HOLDS = {
    "dovetail_levelup": ("XHOLD",),
    "dovetail_delay_fixed": ("XHOLD_Y",),
}
FIELDS = ("corner", "edge", "with_ps", "without_ps", "cost_ps")


def schematic_devices(cell):
    """{name: (model, drain, gate, source)} of the cell's schematic."""
    return {name: (device.model, *device.nodes[:3]) for name, device in schematic.read(cell).items()}


def without_holds(text, cell, devices=None):
    """The extracted netlist of cell with its hold devices taken out; each must be found exactly once."""
    devices = devices or schematic_devices(cell)
    missing = [name for name in HOLDS[cell] if name not in devices]
    if missing:
        raise ValueError(f"the schematic of {cell} has no {', '.join(missing)}")
    return delay_checks.without_devices(text, {name: devices[name] for name in HOLDS[cell]})


def costs(with_runs, without_runs):
    """(corner, edge, with, without, cost) for every corner and edge; the two sets must match."""
    if sorted(with_runs) != sorted(without_runs):
        raise ValueError("the runs with and without the detectors are not at the same corners")
    rows = []
    for corner in with_runs:
        for edge in skew_fit.EDGES:
            full, bare = with_runs[corner].skew(edge), without_runs[corner].skew(edge)
            rows.append((corner, edge, full, bare, full - bare))
    return rows


def worst(rows):
    """The row with the largest cost in magnitude; the first found wins a tie."""
    if not rows:
        raise ValueError("no skew costs")
    found = rows[0]
    for row in rows[1:]:
        if abs(row[4]) > abs(found[4]):
            found = row
    return found


def run(jobs, folder=EXTRACTED):
    netlists = {cell: Path(folder) / f"{cell}.spice" for cell in PATH_CELLS}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no extracted netlist at {', '.join(missing)} (make extract)")
    BUILD.mkdir(parents=True, exist_ok=True)
    stripped = dict(netlists)
    for cell in HOLDS:
        stripped[cell] = BUILD / f"{cell}_without_holds.spice"
        stripped[cell].write_text(without_holds(netlists[cell].read_text(), cell))

    corners = load_corners()
    cases = [(label, corner, paths) for corner in corners
             for label, paths in (("with", netlists), ("without", stripped))]

    def one(case):
        label, corner, paths = case
        return label, corner.name, skew_fit.simulate(corner, BUILD / label / corner.name,
                                                     [paths[cell] for cell in PATH_CELLS])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = run_all(pool, one, cases, "detector skew")
    with_runs = {corner: result for label, corner, result in results if label == "with"}
    without_runs = {corner: result for label, corner, result in results if label == "without"}
    return costs(with_runs, without_runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", type=Path, default=EXTRACTED)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--check", action="store_true", help=f"exit 1 if a cost passes {LIMIT_PS:g} ps")
    args = parser.parse_args(argv)
    rows = run(args.jobs, args.netlists)
    skew_fit.write_rows(BUILD / "figures.csv", FIELDS,
                        [[corner, edge, f"{full:.3f}", f"{bare:.3f}", f"{cost:.3f}"]
                         for corner, edge, full, bare, cost in rows],
                        note="written by python -m dovetail.study.detector_skew")
    for corner, edge, full, bare, cost in rows:
        print(f"{corner:10s} skew_{edge:4s} with {full:8.2f} without {bare:8.2f} cost {cost:+6.2f} ps")
    corner, edge, _, _, cost = worst(rows)
    print(f"largest cost {cost:+.2f} ps at {corner}, skew_{edge} (run {BUILD})")
    if args.check and abs(cost) > LIMIT_PS:
        print(f"the detectors cost more than {LIMIT_PS:g} ps of skew")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
