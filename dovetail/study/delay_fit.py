"""Fit of dovetail_delay_fixed on the netlists that signoff extract writes.

Every grid point is drawn by the cell's own generator, abutted to dovetail_taper_lv with the
short Metal2 link between the facing pins, and extracted with `signoff extract` as one pair. The
pair then runs in benches/skew.sp behind the extracted converter and 3.3 V taper at every
corner, and the point with the smallest worst skew is kept (dovetail.study.skew_fit.choose).

    python -m dovetail.study.delay_fit [--jobs N]

writes build/study/delay_fit/figures.csv and chosen.csv, and the figures of every point to
doc/matching_delay_fit.csv; the grid and the corners are fixed, and only the worker count follows
the cores found.
"""

import argparse
import itertools
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from dovetail import slice as sl
from dovetail.slice import snap
from dovetail import spice
from dovetail.cells import delay, taper
from dovetail.pcells import rules as r
from dovetail.study import skew_fit
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "delay_fit"
FIGURES = REPO / "doc" / "matching_delay_fit.csv"
EXTRACTED = REPO / "build" / "extracted"
NEIGHBOURS = ("dovetail_levelup.spice", "dovetail_taper_hv.spice")
TYPICAL_BOUND = 15.0
SKEW_BOUND = 50.0

# largest finger of each band
LARGEST = {"hvn": 2.50, "hvp": 2.50, "lvp": 2.20, "lvn": 1.90}

# Total widths in um; L is 0.45 um for the 3.3 V devices and 0.13 um for the 1.2 V ones.
# The centre came from a search on the schematic behind the extracted converter and taper.
# preset is the 3.3 V PMOS that the committed figures were run with; the VDDIO-low detector has
# taken its place and it is no longer written.
CENTRE = {
    "n1": 0.45, "p1": 0.89, "n2": 1.94, "p2": 1.37, "n3": 3.70, "p3": 5.92,
    "lnyb": 6.00, "lny": 9.00, "lpy": 3.00, "lpyb": 2.46, "preset": 0.30, "set": 0.30,
}

# The grid: each parameter takes every value listed, the others stay at the centre. lpy sets
# how much of the rising-D edge the 1.2 V latch PMOS takes, and so its spread over the corners;
# lnyb and p1 then move the rising-D and falling-D skews.
GRID = {
    "lpy": (3.00, 3.60, 4.32),
    "lnyb": (6.00, 7.20, 8.64),
    "p1": (0.89, 1.07, 1.28),
}

# the VDDIO-low detector and its hold on Y, outside the fit
DETECTOR = (
    "XSENSE VDD VDDIO s VSS sg13_hv_nmos w=0.60u l=0.45u",
    "XSENSE_PD s VDD VSS VSS sg13_hv_nmos w=0.30u l=5.00u",
    "XOK1_N sn s VSS VSS sg13_lv_nmos w=0.30u l=0.13u",
    "XOK1_P sn s VDD VDD sg13_lv_pmos w=0.30u l=0.13u",
    "XOK2_N ok sn VSS VSS sg13_lv_nmos w=0.30u l=0.13u",
    "XOK2_P ok sn VDD VDD sg13_lv_pmos w=0.30u l=0.13u",
    "XHOLD_Y Y ok VDD VDD sg13_lv_pmos w=1.00u l=0.13u",
)

# the pin-to-pin link of the abutted pair, on Metal2 across the shared edge
LINK_Y = (11.05, 11.45)
LINK_REACH = 0.35


def fingers(width, band, even=False):
    """Fingers and the width of one finger for a total width."""
    count = max(1, math.ceil(width / LARGEST[band] - 1e-9))
    if even and count % 2:
        count += 1
    finger = snap(width / count)
    if finger < r.MIN_WIDTH - 1e-9:
        raise ValueError(f"{width} um in {count} fingers is under the least width {r.MIN_WIDTH} um")
    return count, finger


def _device(name, drain, gate, source, bulk, model, width, length, count):
    text = f"{name} {drain} {gate} {source} {bulk} {model} w={width:.3f}u l={length:.2f}u"
    return text + (f" m={count}" if count > 1 else "")


def schematic(sizes, name=delay.NAME):
    """The matching delay's subcircuit at these total widths."""
    missing = sorted(set(CENTRE) - set(sizes))
    if missing:
        raise ValueError(f"sizes lack {', '.join(missing)}")
    lines = [f".subckt {name} A Y VDD VDDIO VSS"]
    nets = ("A", "a1", "a2", "a3")
    for stage in (1, 2, 3):
        wn, wp = sizes[f"n{stage}"], sizes[f"p{stage}"]
        count = max(fingers(wn, "hvn")[0], fingers(wp, "hvp")[0])
        gate, out = nets[stage - 1], nets[stage]
        lines.append(_device(f"XN{stage}", out, gate, "VSS", "VSS", "sg13_hv_nmos",
                             snap(wn / count), 0.45, count))
        lines.append(_device(f"XP{stage}", out, gate, "VDDIO", "VDDIO", "sg13_hv_pmos",
                             snap(wp / count), 0.45, count))
    for key, drain, gate in (("lnyb", "yb", "a2"), ("lny", "Y", "a3")):
        count, finger = fingers(sizes[key], "hvn")
        lines.append(_device(f"XL{'N_YB' if key == 'lnyb' else 'N_Y'}", drain, gate, "VSS", "VSS",
                             "sg13_hv_nmos", finger, 0.45, count))
    for key, drain, gate in (("lpy", "Y", "yb"), ("lpyb", "yb", "Y")):
        count, finger = fingers(sizes[key], "lvp", even=True)
        lines.append(_device(f"XLP_{'Y' if key == 'lpy' else 'YB'}", drain, gate, "VDD", "VDD",
                             "sg13_lv_pmos", finger, 0.13, count))
    lines.append(_device("XSET", "yb", "Y", "VSS", "VSS", "sg13_hv_nmos", snap(sizes["set"]), 0.45, 1))
    lines += DETECTOR
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def points():
    """Every grid point, labelled p00, p01, ... in a fixed order."""
    found = []
    keys = list(GRID)
    for index, values in enumerate(itertools.product(*(GRID[key] for key in keys))):
        sizes = dict(CENTRE)
        sizes.update(zip(keys, values))
        found.append(skew_fit.Point(f"p{index:02d}", sizes))
    return found


def neighbours(point, grid_points):
    """The points one grid step away from point in one parameter."""
    keys = list(GRID)
    place = {p.label: tuple(GRID[key].index(p.sizes[key]) for key in keys) for p in grid_points}
    here = place[point.label]
    return [p for p in grid_points
            if sum(abs(a - b) for a, b in zip(place[p.label], here)) == 1]


# layout and extraction

def cell_names(label):
    return f"{delay.NAME}_{label}", f"dovetail_delay_pair_{label}"


def write_pair(folder, label, sizes):
    """Schematic and GDS of one grid point and of its pair with dovetail_taper_lv."""
    single, pair = cell_names(label)
    cells, gds = folder / "cells", folder / "gds"
    cells.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    text = schematic(sizes, single)
    (cells / f"{single}.spice").write_text(f"* {single}: a grid point of {delay.NAME}\n" + text)
    taper_lv = (REPO / "cells" / f"{taper.LV}.spice").read_text()
    (cells / f"{pair}.spice").write_text(
        f"* {pair}: {single} abutted to {taper.LV}\n"
        f".subckt {pair} A PD VDD VDDIO VSS\n"
        f"Xd A yd VDD VDDIO VSS {single}\n"
        f"Xt yd PD VDD VDDIO VSS {taper.LV}\n"
        f".ends {pair}\n" + text + taper_lv)

    layout = db.Layout()
    layout.dbu = 0.001
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    matching = delay.draw(layout, cells / f"{single}.spice", single)
    layout.write(str(gds / f"{single}.gds"), options)
    stage = taper.draw_lv(layout)
    edge = matching.dbbox().right
    top = layout.create_cell(pair)
    top.insert(db.DCellInstArray(matching.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(db.DVector(edge, 0))))
    top.shapes(layout.layer(*r.LAYERS["metal2"])).insert(
        db.DBox(edge - LINK_REACH, LINK_Y[0], edge + LINK_REACH, LINK_Y[1]))
    ports = (("A", "metal2_text", (sl.ROUTE_OFFSET, delay.TRACKS["A"])),
             ("PD", "metal2_text", (edge + stage.dbbox().right - sl.ROUTE_OFFSET, 5.0)),
             ("VDD", "metal1_text", (1.0, sl.HEIGHT)), ("VSS", "metal1_text", (1.0, 0.0)),
             ("VDDIO", "metal3_text", (1.0, sl.VDDIO_Y)))
    for net, layer, where in ports:
        top.shapes(layout.layer(*r.LAYERS[layer])).insert(db.DText(net, db.DTrans(db.DVector(*where))))
    top_only = db.SaveLayoutOptions()
    top_only.write_context_info = False
    top_only.select_cell(top.cell_index())
    layout.write(str(gds / f"{pair}.gds"), top_only)


def write_config(folder, names):
    shutil.copy(REPO / "build" / "gds" / "dovetail_tap.gds", folder / "gds")
    shutil.copy(REPO / "cells" / "dovetail_tap.spice", folder / "cells")
    relative = folder.relative_to(REPO)
    listed = ", ".join(f'"{name}"' for name in list(names) + ["dovetail_tap"])
    path = folder / "fit.toml"
    path.write_text(
        "# written by dovetail.study.delay_fit\n"
        'include = "signoff/dovetail.limits.toml"\n'
        'name = "delay_fit"\n\n'
        "[library]\n"
        f"cells = [{listed}]\n"
        f'layout = "{relative}/gds/{{cell}}.gds"\n'
        f'schematic = "{relative}/cells/{{cell}}.spice"\n'
        'tap = "dovetail_tap"\n'
        'joined = ["VSS", "VDD", "VDDIO"]\n'
        'bias = {VDDIO = "vddio"}\n')
    return path


def extract(folder, names):
    """signoff extract on the pairs; the netlists are moved into folder/extracted."""
    config = write_config(folder, names)
    completed = subprocess.run(["signoff", "extract", str(config.relative_to(REPO))] + list(names),
                               cwd=REPO, capture_output=True, text=True)
    (folder / "extract.log").write_text(completed.stdout + completed.stderr)
    target = folder / "extracted"
    target.mkdir(exist_ok=True)
    for name in names:
        source = EXTRACTED / f"{name}.spice"
        if completed.returncode != 0 or not source.is_file():
            raise RuntimeError(f"signoff extract failed on {name} (see {folder / 'extract.log'})")
        shutil.move(str(source), target / f"{name}.spice")
    return target


def pair_bench(pair):
    """benches/skew.sp with the extracted pair in place of the matching delay and the 1.2 V stage."""
    lines = skew_fit.BENCH.read_text().splitlines()
    at, delay_line = skew_fit.instance(lines, delay.NAME)
    stage_at, stage_line = skew_fit.instance(lines, taper.LV)
    dropped = [stage_at]

    # the pair carries its own link, so the lane's wire between the two cells goes
    if delay_line[2] != stage_line[1]:
        links = [index for index, line in enumerate(lines)
                 if line[:1].lower() == "x" and line.split()[1:3] == [delay_line[2], stage_line[1]]]
        if len(links) != 1:
            raise ValueError("the 1.2 V stage does not take the matching delay's output")
        dropped.append(links[0])
    lines[at] = f"Xpair {delay_line[1]} {stage_line[2]} {' '.join(delay_line[3:6])} {pair}"
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped) + "\n"


# the study

def run_points(grid_points, corners, folder, jobs):
    for point in grid_points:
        write_pair(folder, point.label, point.sizes)
    pairs = [cell_names(point.label)[1] for point in grid_points]
    netlists = extract(folder, pairs)

    def job(args):
        point, corner = args
        pair = cell_names(point.label)[1]
        includes = [EXTRACTED / name for name in NEIGHBOURS] + [netlists / f"{pair}.spice"]
        try:
            return point, skew_fit.simulate(corner, folder / "runs" / point.label / corner.name,
                                            includes, pair_bench(pair)), ""
        except (spice.MeasureError, OSError) as error:
            return point, None, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for point, run, error in pool.map(job, [(p, c) for p in grid_points for c in corners]):
            if run is None:
                point.error = point.error or error
            else:
                point.runs.append(run)
    return grid_points


FIELDS = ("label",) + tuple(CENTRE) + ("corner",) + tuple(f"{name}_ps" for name in skew_fit.DELAYS) \
    + skew_fit.SKEWS


def write_csv(grid_points, path):
    rows = [[point.label] + [f"{point.sizes[key]:g}" for key in CENTRE] + [run.corner]
            + [f"{run.values[name] * 1e12:.2f}" for name in skew_fit.DELAYS]
            + [f"{run.values[name]:.2f}" for name in skew_fit.SKEWS]
            for point in grid_points for run in point.runs]
    skew_fit.write_rows(path, FIELDS, rows,
                        f"generated by python -m dovetail.study.delay_fit (runs in {BUILD.relative_to(REPO)}/runs/)")


def read_csv(path):
    """Grid points from a figures.csv; a missing file or a garbled row raises."""
    found = {}
    for row in skew_fit.read_rows(path, FIELDS, "fit results"):
        try:
            sizes = {key: float(row[key]) for key in CENTRE}
            values = {name: float(row[f"{name}_ps"]) * 1e-12 for name in skew_fit.DELAYS}
            values.update({name: float(row[name]) for name in skew_fit.SKEWS})
        except (TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {row}") from None
        point = found.setdefault(row["label"], skew_fit.Point(row["label"], sizes))
        point.runs.append(skew_fit.Run(row["corner"], values))
    if not found:
        raise ValueError(f"{path} holds no grid point")
    return list(found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    corners = load_corners()
    grid_points = points()
    folder = BUILD
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run_points(grid_points, corners, folder, args.jobs)
    write_csv(grid_points, folder / "figures.csv")
    write_csv(grid_points, FIGURES)

    chosen = skew_fit.choose(grid_points, corners, TYPICAL_BOUND)
    write_csv([chosen], folder / "chosen.csv")
    size, corner, edge = skew_fit.worst(chosen.runs)
    print(f"chosen {chosen.label}: " + ", ".join(f"{key} {chosen.sizes[key]:g}" for key in GRID))
    print(f"worst skew {size:.1f} ps ({corner}, {edge}), typical {skew_fit.typical(chosen.runs):.1f} ps")
    for point in neighbours(chosen, grid_points):
        size, corner, edge = skew_fit.worst(point.runs)
        print(f"  neighbour {point.label}: worst {size:.1f} ps ({corner}, {edge})")
    for corner, edge, value in skew_fit.misses(chosen.runs, SKEW_BOUND):
        print(f"  miss: skew_{edge} {value:.1f} ps at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
