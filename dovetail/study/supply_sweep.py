"""The skew bench at every process and temperature with VDD and VDDIO crossed."""

import argparse
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from dovetail.progress import run_all
from dovetail.study import pu_kit, skew_fit, stage
from dovetail.study.delay_report import table
from dovetail.study.levelup import Corner, load_corners
from dovetail.study.skew_study import PENDING, pending_rows

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "supply_sweep"
PAGE = REPO / "doc" / "supply_sweep.rst"
EXTRACTED = REPO / "build" / "extracted"
WIRES = REPO / "build" / "lane" / "lane_wires.sp"
SIGNOFF_VALUES = REPO / "build" / "signoff" / "dovetail" / "spec" / "values.csv"
PENDING_ROW = "review:skew_outside_corners"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)
VDDS = (1.08, 1.2, 1.32)
VDDIOS = (3.0, 3.3, 3.6)
BOUND = 50.0

FIGURES = skew_fit.SKEWS + pu_kit.CROWBARS
FIELDS = ("process", "temperature", "vdd", "vddio") + FIGURES


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    point: Corner
    values: dict

    def skew(self, edge):
        return self.values[f"skew_{edge}_ps"]


@dataclass(frozen=True)
class Miss:
    point: Corner
    edge: str
    value: float

    @property
    def entry(self):
        """The words that list the miss in signoff/pending."""
        return f"skew_{self.edge} {self.value:+.1f} ps at {label(self.point)}"


# the grid

def key(point):
    return (point.process, point.temp, point.vdd, point.vddio)


def folder_name(process, temperature, vdd, vddio):
    degrees = f"m{-temperature:g}C" if temperature < 0 else f"{temperature:g}C"
    return f"{process}_{degrees}_{vdd:.2f}V_{vddio:.1f}V"


def label(point):
    return f"{point.process} {point.temp:g} C {point.vdd:.2f}/{point.vddio:.1f} V"


def grid():
    return [Corner(folder_name(process, temperature, vdd, vddio), process, vdd, vddio, temperature)
            for process in PROCESSES for temperature in TEMPERATURES for vdd in VDDS for vddio in VDDIOS]


def complete(rows):
    """The rows in grid order; a point missing, doubled or off the grid raises."""
    found = {}
    for row in rows:
        if key(row.point) in found:
            raise SweepError(f"two runs at {label(row.point)}")
        found[key(row.point)] = row
    points = grid()
    missing = [label(point) for point in points if key(point) not in found]
    if missing:
        raise SweepError(f"no figures at {', '.join(missing)}")
    extra = set(found) - {key(point) for point in points}
    if extra:
        raise SweepError(f"figures off the grid at {', '.join(label(found[point].point) for point in sorted(extra))}")
    return [found[key(point)] for point in points]


# runs

def run_point(point, text, netlists, folder=BUILD):
    return Row(point, stage.simulate(text, point, folder / point.name, netlists, FIGURES))


def sweep(netlists, jobs, folder=BUILD):
    text = skew_fit.BENCH.read_text()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = run_all(pool, lambda point: run_point(point, text, netlists, folder), grid(), "supply sweep")
    return complete(rows)


# figures

def misses(rows, bound=BOUND):
    return [Miss(row.point, edge, row.skew(edge)) for row in rows for edge in skew_fit.EDGES
            if abs(row.skew(edge)) > bound]


def worst(rows, edge):
    """The row with the largest |skew| on one edge; the first found wins a tie."""
    if not rows:
        raise SweepError("no rows")
    return max(rows, key=lambda row: abs(row.skew(edge)))


def spread(rows, edge):
    values = [row.skew(edge) for row in rows]
    return min(values), max(values)


def unlisted(found, rows):
    """The misses that the pending row does not list with their point and value (to 0.1 ps)."""
    reason = rows.get(PENDING_ROW, "")
    return [miss for miss in found if miss.entry not in reason]


# signoff's own figures

def signoff_values(path=SIGNOFF_VALUES):
    """(row, where) -> the value as signoff printed it."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no signoff results at {path} (signoff run signoff/dovetail.toml)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise SweepError(f"{path} has no row, where and value columns")
        return {(entry["row"], entry["where"]): entry["value"] for entry in reader}


def same(value, printed):
    """Whether value rounds to printed at the last digit that printed shows."""
    try:
        target = Decimal(printed)
        return Decimal(repr(value)).quantize(target) == target
    except InvalidOperation:
        raise SweepError(f"signoff printed {printed!r}, which is not a number") from None


def check_signoff(rows, corners, values):
    """Each named corner's skews must equal signoff's skew rows there."""
    by_point = {key(row.point): row for row in rows}
    problems = []
    for corner in corners:
        row = by_point.get(key(corner))
        if row is None:
            problems.append(f"{corner.name} ({label(corner)}) is not in the sweep")
            continue
        for edge in skew_fit.EDGES:
            printed = values.get((f"skew_{edge}", corner.name))
            if printed is None:
                problems.append(f"signoff has no skew_{edge} at {corner.name}")
            elif not same(row.skew(edge), printed):
                problems.append(f"skew_{edge} at {corner.name} is {row.skew(edge)!r} ps here and {printed} ps "
                                "in signoff's run")
    if problems:
        raise SweepError("; ".join(problems))


# outputs

def write_csv(rows, path):
    skew_fit.write_rows(path, FIELDS, [
        (row.point.process, f"{row.point.temp:g}", f"{row.point.vdd:.2f}", f"{row.point.vddio:.1f}")
        + tuple(f"{row.values[name]:.6g}" for name in FIGURES) for row in rows],
        note="written by python -m dovetail.study.supply_sweep")


def write_page(rows, corners, page=PAGE, folder=BUILD, values=SIGNOFF_VALUES):
    run = folder.relative_to(REPO)
    values = values.relative_to(REPO) if values.is_relative_to(REPO) else values
    rise, fall = spread(rows, "rise"), spread(rows, "fall")
    found = misses(rows)
    out = [".. generated by python -m dovetail.study.supply_sweep from the runs named below; do not edit", "",
           "Skew over crossed supplies", "==========================", "",
           "D passes through the level converter, whose output feeds two paths. The 3.3 V taper drives PU, "
           "while the matching delay and the 1.2 V taper drive PD, so VDD and VDDIO pull the two edges apart "
           "in different ways. The seven corners tie each process and temperature to one pair of supplies, "
           "and the rows skew_rise_box and skew_fall_box add the ends of both supply ranges at each corner. "
           "We cross every process, temperature, VDD and VDDIO below to see how far the skew moves where no "
           "corner looks.", ""]
    out += table(["Swept", "Values"], [
        ["Process", ", ".join(PROCESSES)],
        ["Temperature (C)", ", ".join(f"{value:g}" for value in TEMPERATURES)],
        ["VDD (V)", ", ".join(f"{value:.2f}" for value in VDDS)],
        ["VDDIO (V)", ", ".join(f"{value:.1f}" for value in VDDIOS)]])
    out += [f"Each of the {len(rows)} points is one run of benches/skew.sp, as committed, on the extracted "
            f"cells with lane 0's routed wires (runs {run}/<point>/, table {run}/figures.csv). At the seven "
            f"corners the skews equal signoff's own skew rows to the digits it prints "
            f"({values}).", "",
            "Results", "-------", "",
            f"Over the sweep skew_rise lies between {rise[0]:+.1f} and {rise[1]:+.1f} ps, worst at "
            f"{label(worst(rows, 'rise').point)}, and skew_fall between {fall[0]:+.1f} and {fall[1]:+.1f} ps, "
            f"worst at {label(worst(rows, 'fall').point)}. The specification holds both within "
            f"{BOUND:g} ps either way at its corners.", ""]
    if found:
        out += [f"Of the {len(rows) * len(skew_fit.EDGES)} skews, {len(found)} {'passes' if len(found) == 1 else 'pass'} that bound. Each must stand "
                f"with its value in signoff/pending under {PENDING_ROW}.", ""]
        out += table(["Process", "Temperature (C)", "VDD (V)", "VDDIO (V)", "Figure", "Skew (ps)"],
                     [[miss.point.process, f"{miss.point.temp:g}", f"{miss.point.vdd:.2f}",
                       f"{miss.point.vddio:.1f}", f"skew_{miss.edge}", f"{miss.value:+.1f}"] for miss in found])
    else:
        out += ["No skew passes that bound.", ""]

    names = {key(corner): corner.name for corner in corners}
    out += ["Every point", "-----------", "",
            "The named corners are marked. Crowbar charges are read at the output devices' sources.", ""]
    out += table(["Process", "Temperature (C)", "VDD (V)", "VDDIO (V)", "Corner", "skew_rise (ps)",
                  "skew_fall (ps)", "Crowbar, rising D (pC)", "Crowbar, falling D (pC)"],
                 [[row.point.process, f"{row.point.temp:g}", f"{row.point.vdd:.2f}", f"{row.point.vddio:.1f}",
                   names.get(key(row.point), ""), f"{row.skew('rise'):+.1f}", f"{row.skew('fall'):+.1f}",
                   f"{row.values['crowbar_rise_pc']:.3g}", f"{row.values['crowbar_fall_pc']:.3g}"]
                  for row in rows])
    page.write_text("\n".join(out))
    return page


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.supply_sweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--signoff", type=Path, default=SIGNOFF_VALUES,
                        help="values.csv of the signoff run to compare the seven corners with")
    parser.add_argument("--check", action="store_true",
                        help=f"exit 1 if a skew past {BOUND:g} ps is not listed in signoff/pending")
    options = parser.parse_args(argv)

    netlists = [EXTRACTED / f"{cell}.spice" for cell in pu_kit.OUR_CELLS]
    for path in netlists + [WIRES]:
        if not path.is_file():
            print(f"supply_sweep: no {path} (make extract wires)", file=sys.stderr)
            return 1

    start = time.monotonic()
    try:
        corners = load_corners()
        values = signoff_values(options.signoff)
        rows = sweep(netlists, options.jobs)
        write_csv(rows, BUILD / "figures.csv")
        check_signoff(rows, corners, values)
    except (ValueError, OSError) as error:
        print(f"supply_sweep: {error}", file=sys.stderr)
        return 1
    print(write_page(rows, corners, values=options.signoff.resolve()))

    for edge in skew_fit.EDGES:
        low, high = spread(rows, edge)
        print(f"skew_{edge}: {low:+.1f} to {high:+.1f} ps, worst at {label(worst(rows, edge).point)}")
    found = misses(rows)
    for miss in found:
        print(f"past {BOUND:g} ps: {miss.entry}")
    missing = unlisted(found, pending_rows(PENDING))
    for miss in missing:
        print(f"supply_sweep: {miss.entry} is not in signoff/pending under {PENDING_ROW}", file=sys.stderr)
    print(f"supply sweep: {len(rows)} runs in {time.monotonic() - start:.0f} s with {max(1, options.jobs)} workers")
    return 1 if options.check and missing else 0


if __name__ == "__main__":
    sys.exit(main())
