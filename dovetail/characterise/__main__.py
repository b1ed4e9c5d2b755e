"""python -m dovetail.characterise: Liberty for every corner from the extracted netlists."""

import argparse
import os
import sys
import time
from pathlib import Path

from dovetail import catalog, spice
from dovetail.characterise import bench, run
from dovetail.views import liberty

LIMITS = "signoff/dovetail.limits.toml"


def _pairs(items, what):
    found = {}
    for item in items or []:
        name, equals, value = item.partition("=")
        if not equals:
            raise SystemExit(f"--{what} takes CELL=VALUE, not {item!r}")
        found[name] = value
    return found


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m dovetail.characterise")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=["all"])
    parser.add_argument("--limits", default=LIMITS, help="TOML file with the [[corner]] tables")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--netlist", action="append", metavar="CELL=PATH",
                        help="a netlist for one cell, in place of the folder's")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef, for the area")
    parser.add_argument("--area", action="append", metavar="CELL=UM2",
                        help="a cell's area, in place of the LEF's")
    parser.add_argument("--out", default="lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    if options.jobs < 1:
        raise SystemExit("--jobs must be at least 1")

    cells = [catalog.cell(name) for name in options.cells]
    corners = bench.read_corners(options.limits)
    ranges = {"VDD": (min(c.vdd for c in corners), max(c.vdd for c in corners)),
              "VDDIO": (min(c.vddio for c in corners), max(c.vddio for c in corners))}
    if options.corners != ["all"]:
        known = {corner.name: corner for corner in corners}
        unknown = [name for name in options.corners if name not in known]
        if unknown:
            raise SystemExit(f"unknown corners: {' '.join(unknown)}")
        corners = [known[name] for name in options.corners]

    netlists = {cell.name: Path(options.netlists) / f"{cell.name}.spice" for cell in cells}
    netlists.update({name: Path(path) for name, path in _pairs(options.netlist, "netlist").items()})
    given = {name: float(value) for name, value in _pairs(options.area, "area").items()}
    areas = {cell.name: given.get(cell.name) or run.area_from_lef(Path(options.lef) / f"{cell.name}.lef")
             for cell in cells}

    started = time.monotonic()
    groups = run.plan(cells, corners, netlists, options.work)
    count = sum(len(group) for group in groups.values())
    print(f"characterising {len(cells)} cells at {len(corners)} corners: "
          f"{count} ngspice runs on {options.jobs} workers", flush=True)
    run.execute(groups, options.jobs)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    source = Path(options.netlists).as_posix()
    for corner in corners:
        views = [run.assemble(cell, corner, groups.get((corner.name, cell.name), []),
                              areas[cell.name]) for cell in cells]
        path = out / f"dovetail_{corner.name}.lib"
        liberty.write(path, corner, views, source, ranges)
        print(f"wrote {path}")
    print(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.CharacterisationError, spice.MeasureError, liberty.LibertyError, ValueError, KeyError,
            OSError) as problem:
        print(f"characterisation failed: {problem}", file=sys.stderr)
        sys.exit(1)
