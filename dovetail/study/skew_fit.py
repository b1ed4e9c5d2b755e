"""Skew figures of benches/skew.sp and the choice of a grid point by its worst skew.

The matching delay's fit and the 1.2 V chain that it is compared with share these, so both
are judged the same way: the smallest worst |skew| over every corner and both edges of D,
among the points whose skew at the typical corner is within the design-point bound.
"""

import csv
from dataclasses import dataclass, field
from pathlib import Path

from dovetail import spice
from dovetail.study import pu_kit

REPO = Path(__file__).resolve().parents[2]
BENCH = REPO / "benches" / "skew.sp"
TYPICAL = "typ_27C"
EDGES = ("rise", "fall")
DELAYS = ("t_y_rise", "t_y_fall", "t_pu_rise", "t_pu_fall", "t_pd_rise", "t_pd_fall")
SKEWS = ("skew_rise_ps", "skew_fall_ps")
MEASURES = DELAYS + SKEWS


@dataclass(frozen=True)
class Run:
    """One grid point at one corner: the six path delays in s and both skews in ps."""
    corner: str
    values: dict

    def skew(self, edge):
        return self.values[f"skew_{edge}_ps"]


@dataclass
class Point:
    label: str
    sizes: dict
    runs: list = field(default_factory=list)
    error: str = ""


def read_run(corner, log):
    """The measures of one run of benches/skew.sp; a missing, failed or garbled one raises."""
    values = spice.parse_measures(log, MEASURES)
    failed = [name for name, value in values.items() if value is None]
    if failed:
        raise spice.MeasureError(f"{corner}: no value for {', '.join(failed)}")
    short = [name for name in DELAYS if values[name] <= 0]
    if short:
        raise spice.MeasureError(f"{corner}: delay {', '.join(short)} is not positive")

    # the skews the bench prints must be the differences of its own delays
    for edge in EDGES:
        expected = (values[f"t_pu_{edge}"] - values[f"t_pd_{edge}"]) * 1e12
        if abs(values[f"skew_{edge}_ps"] - expected) > 0.01:
            raise spice.MeasureError(f"{corner}: skew_{edge}_ps of {values[f'skew_{edge}_ps']} "
                                     f"is not t_pu_{edge} - t_pd_{edge} ({expected:.3f} ps)")
    return Run(corner, values)


def instance(lines, cell):
    """(index, words) of the one line of a deck that instantiates cell on five nodes."""
    found = [index for index, line in enumerate(lines)
             if line[:1].lower() == "x" and line.split()[-1:] == [cell]]
    if len(found) != 1:
        raise ValueError(f"the bench instantiates {cell} {len(found)} times, not once")
    words = lines[found[0]].split()
    if len(words) != 7:
        raise ValueError(f"the bench's {cell} line is not an instance of five nodes: {lines[found[0]]}")
    return found[0], words


def before_analysis(text, extra):
    """The bench with extra lines just above its one .tran line."""
    lines = text.splitlines()
    at = [index for index, line in enumerate(lines) if line.startswith(".tran")]
    if len(at) != 1:
        raise ValueError("the bench must have one .tran line")
    return "\n".join(lines[:at[0]] + list(extra) + lines[at[0]:]) + "\n"


def simulate(corner, folder, netlists, bench=None):
    """benches/skew.sp (or another deck of the same measures) on the given netlists at one corner."""
    text = (bench or BENCH.read_text())
    log = spice.run(pu_kit.deck(text, corner, netlists), folder)
    spice.check_log(log, str(folder))
    return read_run(corner.name, log)


def worst(runs):
    """(|skew|, corner, edge) of the largest skew in magnitude; the first found wins a tie."""
    if not runs:
        raise ValueError("no runs")
    found = None
    for run in runs:
        for edge in EDGES:
            size = abs(run.skew(edge))
            if found is None or size > found[0]:
                found = (size, run.corner, edge)
    return found


def typical(runs):
    """The larger |skew| of the two edges at the typical corner."""
    matches = [run for run in runs if run.corner == TYPICAL]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} runs at {TYPICAL}")
    return max(abs(matches[0].skew(edge)) for edge in EDGES)


def choose(points, corners, bound):
    """The point with the smallest worst skew whose typical skew is within bound.

    Every point must have a run at every corner; a point whose runs failed voids the choice.
    """
    names = [corner.name for corner in corners]
    if not points:
        raise ValueError("no grid points")
    for point in points:
        if point.error:
            raise spice.MeasureError(f"{point.label}: {point.error}")
        have = sorted(run.corner for run in point.runs)
        if have != sorted(names):
            raise spice.MeasureError(f"{point.label}: runs at {', '.join(have)}, not at every corner")
    eligible = [point for point in points if typical(point.runs) <= bound]
    if not eligible:
        raise ValueError(f"no point holds the typical skew within {bound} ps")
    return min(eligible, key=lambda point: worst(point.runs)[0])


def misses(runs, bound):
    """(corner, edge, skew) of every skew beyond bound."""
    return [(run.corner, edge, run.skew(edge)) for run in runs for edge in EDGES
            if abs(run.skew(edge)) > bound]


# the studies' figure files

def write_rows(path, fields, rows, note=None):
    """A CSV with a header, and a first comment line when note is given."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        if note:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)


def read_rows(path, fields, what):
    """The rows of a CSV written by write_rows, as dicts; a missing file or another header raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {what} at {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if tuple(reader.fieldnames or ()) != tuple(fields):
            raise ValueError(f"{path}: the header is not that of the {what}")
        return list(reader)
