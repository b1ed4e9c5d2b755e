"""Fit of dovetail_delay_fixed on the netlists that signoff extract writes.

Every grid point is drawn by the cell's own generator, abutted to dovetail_taper_lv with the
short Metal2 link between the facing pins, and extracted with `signoff extract` as one pair. The
pair then runs in benches/skew.sp behind the extracted converter and 3.3 V taper, at every
corner and at every point of the supply box at each corner, and the point with the smallest
worst skew is kept (dovetail.study.skew_fit.choose). The point kept and its neighbours then run
mismatch samples at typ_27C.

    python -m dovetail.study.delay_fit [--jobs N]

writes build/study/delay_fit/figures.csv, chosen.csv and mismatch.csv, and the figures of every
point to doc/matching_delay_fit.csv and doc/matching_delay_mismatch.csv; the grid, the supply
points and the seeds are fixed, and only the worker count follows the cores found.
"""

import argparse
import dataclasses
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
from dovetail.progress import run_all
from dovetail.study import skew_fit
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "delay_fit"
FIGURES = REPO / "doc" / "matching_delay_fit.csv"
MISMATCH = REPO / "doc" / "matching_delay_mismatch.csv"
EXTRACTED = REPO / "build" / "extracted"
NEIGHBOURS = ("dovetail_levelup.spice", "dovetail_taper_hv.spice")
TYPICAL_BOUND = 15.0
SKEW_BOUND = 50.0

# largest finger of each band
LARGEST = {"hvn": 2.50, "hvp": 2.50, "lvp": 2.20, "lvn": 1.90}

# Total widths in um; L is 0.45 um for the 3.3 V devices and 0.13 um for the 1.2 V ones. up is
# the boost XUP_Y, 0 where the cell has none. The centre came from a search on the schematic
# behind the extracted converter and taper, over the corners and the supply box, and from a first
# run of this fit whose best points sat on the edges of its grids.
CENTRE = {
    "n1": 0.45, "p1": 1.35, "n2": 1.94, "p2": 1.43, "n3": 3.70, "p3": 5.92,
    "lnyb": 7.20, "lny": 7.50, "lpy": 4.32, "lpyb": 2.46, "set": 0.30, "up": 2.25,
}

# The grid: each parameter takes every value listed, the others stay at the centre. up sets how
# much of Y's rise comes from VDDIO rather than VDD, and so the skew's spread over the supply
# box; p2 then moves the rising-D skew and p1 the falling-D skew.
GRID = {
    "up": (2.00, 2.25, 2.50),
    "p2": (1.38, 1.43, 1.48),
    "p1": (1.25, 1.35, 1.45),
}

# The same latch without the boost, fitted on its own grid for comparison; lpy then carries Y's
# rise alone. lny is 7.5 um with the boost, three fingers, so that the cell stays 43 sites wide
# and both of the lane's outputs stay over the pad's c2p.
PLAIN = {"up": 0.0, "p1": 1.07, "lny": 9.00}
PLAIN_GRID = {
    "lpy": (3.60, 4.32, 5.20),
    "p2": (1.27, 1.32, 1.37),
}
FAMILIES = (("p", {}, GRID), ("q", PLAIN, PLAIN_GRID))

# the supply box of the skew_rise_box and skew_fall_box rows, at every corner
BOX_VDD = (1.08, 1.32)
BOX_VDDIO = (3.0, 3.6)

# mismatch samples at typ_27C of the point kept and its neighbours
SEEDS = tuple(range(1, 31))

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
    if sizes["up"] > 0:
        lines.append(_device("XUP_Y", "VDD", "a2", "Y", "VSS", "sg13_hv_nmos", snap(sizes["up"]), 0.45, 1))
    lines += DETECTOR
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def points():
    """Every point of both grids, labelled p00, p01, ... and q00, q01, ... in a fixed order."""
    found = []
    for prefix, base, grid in FAMILIES:
        keys = list(grid)
        for index, values in enumerate(itertools.product(*(grid[key] for key in keys))):
            sizes = dict(CENTRE)
            sizes.update(base)
            sizes.update(zip(keys, values))
            found.append(skew_fit.Point(f"{prefix}{index:02d}", sizes))
    return found


def family(point):
    """The grid that a point belongs to."""
    for prefix, _, grid in FAMILIES:
        if point.label.startswith(prefix):
            return grid
    raise ValueError(f"{point.label} is in no grid")


def neighbours(point, grid_points):
    """The points of the same grid one step away from point in one parameter."""
    grid = family(point)
    keys = list(grid)
    place = {p.label: tuple(grid[key].index(p.sizes[key]) for key in keys)
             for p in grid_points if p.label[0] == point.label[0]}
    here = place[point.label]
    return [p for p in grid_points if p.label in place
            and sum(abs(a - b) for a, b in zip(place[p.label], here)) == 1]


def keep(grid_points, supplies):
    """The best point of each grid by skew_fit.choose, and the better of them."""
    kept = {}
    for prefix, _, _ in FAMILIES:
        members = [point for point in grid_points if point.label.startswith(prefix)]
        kept[prefix] = skew_fit.choose(members, supplies, TYPICAL_BOUND)
    return kept, min(kept.values(), key=lambda point: skew_fit.worst(point.runs)[0])


def supply_points(corners):
    """Each corner at its own supplies, then at every point of the supply box that differs."""
    found = []
    for corner in corners:
        found.append(corner)
        for vdd, vddio in itertools.product(BOX_VDD, BOX_VDDIO):
            if (vdd, vddio) != (corner.vdd, corner.vddio):
                found.append(dataclasses.replace(corner, name=box_name(corner.name, vdd, vddio),
                                                 vdd=vdd, vddio=vddio))
    return found


def box_name(corner, vdd, vddio):
    return f"{corner}@{vdd:.2f}_{vddio:.1f}"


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
        done = run_all(pool, job, [(p, c) for p in grid_points for c in corners], "matching delay fit")
        for point, run, error in done:
            if run is None:
                point.error = point.error or error
            else:
                point.runs.append(run)
    return grid_points


def run_mismatch(grid_points, typical, folder, jobs):
    """(label, seed, skew_rise_ps, skew_fall_ps) of each point at typ_27C with the kit's mismatch
    models, one run for each seed; a failed run raises."""
    netlists = folder / "extracted"
    corner = dataclasses.replace(typical, process=f"{typical.process}_mismatch")

    def job(args):
        point, seed = args
        pair = cell_names(point.label)[1]
        includes = [EXTRACTED / name for name in NEIGHBOURS] + [netlists / f"{pair}.spice"]
        bench = skew_fit.before_analysis(pair_bench(pair), [f".option seed={seed}"])
        run = skew_fit.simulate(corner, folder / "mismatch" / point.label / f"seed{seed}", includes, bench)
        return point.label, seed, run.skew("rise"), run.skew("fall")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return run_all(pool, job, [(p, seed) for p in grid_points for seed in SEEDS], "matching delay mismatch")


MISMATCH_FIELDS = ("label", "seed", "skew_rise_ps", "skew_fall_ps")


def write_mismatch(rows, path):
    skew_fit.write_rows(path, MISMATCH_FIELDS,
                        [[label, seed, f"{rise:.2f}", f"{fall:.2f}"] for label, seed, rise, fall in rows],
                        f"generated by python -m dovetail.study.delay_fit (runs in "
                        f"{BUILD.relative_to(REPO)}/mismatch/)")


def read_mismatch(path):
    """{label: {edge: [skew, ...]}} from a mismatch.csv; a missing file or a garbled row raises."""
    found = {}
    for row in skew_fit.read_rows(path, MISMATCH_FIELDS, "mismatch results"):
        try:
            values = {"rise": float(row["skew_rise_ps"]), "fall": float(row["skew_fall_ps"])}
            int(row["seed"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {row}") from None
        for edge, value in values.items():
            found.setdefault(row["label"], {"rise": [], "fall": []})[edge].append(value)
    if not found:
        raise ValueError(f"{path} holds no sample")
    return found


def spread(values):
    """(mean, sigma, least, greatest) of samples; sigma with n - 1, and two samples at least."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, at least two are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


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
    supplies = supply_points(corners)
    grid_points = points()
    folder = BUILD
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run_points(grid_points, supplies, folder, args.jobs)
    write_csv(grid_points, folder / "figures.csv")
    write_csv(grid_points, FIGURES)

    kept, chosen = keep(grid_points, supplies)
    write_csv([chosen], folder / "chosen.csv")
    for point in kept.values():
        size, corner, edge = skew_fit.worst(point.runs)
        grid = family(point)
        print(f"best of its grid {point.label}: " + ", ".join(f"{key} {point.sizes[key]:g}" for key in grid)
              + f"; worst skew {size:.1f} ps ({corner}, {edge}), typical {skew_fit.typical(point.runs):.1f} ps")
    print(f"chosen {chosen.label}")
    for point in neighbours(chosen, grid_points):
        size, corner, edge = skew_fit.worst(point.runs)
        print(f"  neighbour {point.label}: worst {size:.1f} ps ({corner}, {edge})")
    for corner, edge, value in skew_fit.misses(chosen.runs, SKEW_BOUND):
        print(f"  miss: skew_{edge} {value:.1f} ps at {corner}")

    typical = next(corner for corner in corners if corner.name == skew_fit.TYPICAL)
    rows = run_mismatch([chosen] + neighbours(chosen, grid_points), typical, folder, args.jobs)
    write_mismatch(rows, folder / "mismatch.csv")
    write_mismatch(rows, MISMATCH)
    for label, samples in read_mismatch(MISMATCH).items():
        print(f"  mismatch {label}: " + ", ".join(
            "skew_{} mean {:.1f} sigma {:.1f} from {:.1f} to {:.1f} ps".format(edge, *spread(values))
            for edge, values in samples.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
