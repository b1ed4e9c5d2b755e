"""The skew study: the pre-driver's skew on KLayout-PEX netlists, beside Magic's, the kit's
pre-driver and a pull-down path built from the kit's delay gates.

    python -m dovetail.study.skew_study [--jobs N] [--check]

extracts the four path cells with KLayout-PEX (dovetail.study.kpex), runs benches/skew.sp with
lane 0's wires on those netlists and on the Magic netlists that signoff extract wrote
(build/extracted) at the seven corners, runs benches/skew_kit.sp for the kit's
sg13g2_GateLevelUpInv, tunes a pull-down path of the kit's delay gates to our typical skew and
runs it at every corner, sets dovetail_levelup beside the kit's sg13g2_LevelUp, works out the
wiring capacitance of the matching delay's Y from the kit's layer stack (dovetail.study.hand_cap),
and writes build/study/skew/ and doc/skew_study.rst.

With --check, as `make test` runs it, it exits 1 when a netlist is missing or garbled, when
KLayout-PEX's LVS did not match, when a run fails, or when a skew row of the specification misses
on the KLayout-PEX netlists at a corner that signoff/pending does not list with that value. The
extraction ratios and the kit comparisons are figures, not gates.
"""

import argparse
import csv
import itertools
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dovetail import spice
from dovetail.kit import KIT
from dovetail.progress import run_all
from dovetail.study import kpex, levelup_kit, pu_kit, stage
from dovetail.study.levelup import LIMITS, load_corners
from dovetail.study import skew_report
from dovetail.study.skew_runs import (CELLS, KIT_FIGURES, OURS_FIGURES, SKEWS, SOURCES, TYPICAL, Results,
                                      StudyError, signal_nets, tuning_error)

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "skew"
PAGE = REPO / "doc" / "skew_study.rst"
PENDING = REPO / "signoff" / "pending"
STDCELL_NETLIST = Path(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# a KLayout-PEX run's LVS takes several threads whatever --threads says (it passes thr=22)
KPEX_CORES = 4

SKEW_ROWS = ("skew_rise", "skew_fall", "skew_rise_typ", "skew_fall_typ")

# The delay-gate variant: the pull-down path from D through a chain of the kit's delay gates into
# dovetail_taper_lv, in place of the converter and the matching delay. Every chain of one to four
# gates is tried at typ_27C (34 chains, a fixed count), longest gate first.
GATES = ("sd3", "sd2", "sd1")
GATE_CELL = "sg13g2_dlygate4{gate}_1"
MAX_CHAIN = 4
DELAY_LINE = re.compile(r"^Xdelay\s+(\S+)\s+(\S+)\s+.*\bdovetail_delay_fixed\s*$", re.M)

# limits

@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    low: float
    high: float
    corners: tuple         # empty for every corner


def skew_limits(path=LIMITS):
    """The skew rows of the specification, each with its bounds and corners."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    found = []
    for name in SKEW_ROWS:
        row = rows.get(name)
        if row is None or "min" not in row or "max" not in row:
            raise StudyError(f"{path} has no row {name} with a min and a max")
        figure = row["figure"].split(".")[-1]
        if figure not in SKEWS:
            raise StudyError(f"row {name} judges {row['figure']}, not a skew of benches/skew.sp")
        found.append(Limit(name, figure, float(row["min"]), float(row["max"]), tuple(row.get("corners", ()))))
    return found


@dataclass(frozen=True)
class Miss:
    row: str
    corner: str
    value: float
    low: float
    high: float


def misses(values, limits):
    """Every (row, corner) whose skew lies outside the row's bounds; values is corner -> figures."""
    found = []
    for limit in limits:
        for corner, figures in values.items():
            if limit.corners and corner not in limit.corners:
                continue
            value = figures[limit.figure]
            if not limit.low <= value <= limit.high:
                found.append(Miss(limit.row, corner, value, limit.low, limit.high))
    return found


def pending_rows(path=PENDING):
    """Row name -> reason of signoff/pending."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            name, _, reason = line.strip().partition(" ")
            rows[name] = reason.strip()
    return rows


PENDING_ROW = "study:skew_kpex_{row}"


def unlisted(found, rows):
    """The misses that signoff/pending does not list with their corner and value (to 0.1 ps)."""
    missing = []
    for miss in found:
        reason = rows.get(PENDING_ROW.format(row=miss.row), "")
        if f"{miss.corner} ({miss.value:+.1f} ps)" not in reason:
            missing.append(miss)
    return missing


# benches

def delay_gate_deck(text, chain):
    """benches/skew.sp with the matching delay replaced by a chain of the kit's delay gates.

    The chain runs from the D side of the converter's input wire (d_in) to the matching delay's
    output node, so the 1.2 V taper, PD and the stage are those of the bench. The converter's
    output wire stays, and its branch to the matching delay ends open.
    """
    if not chain or any(gate not in GATES for gate in chain):
        raise StudyError(f"not a chain of {', '.join(GATES)}: {chain!r}")
    found = DELAY_LINE.findall(text)
    if len(found) != 1:
        raise StudyError("the bench must instantiate dovetail_delay_fixed once, as Xdelay")
    output = found[0][1]
    nodes = ["d_in"] + [f"gate{index}" for index in range(1, len(chain))] + [output]
    lines = [f"* the kit's delay gates from D in place of the converter and the matching delay: {' '.join(chain)}"]
    lines += [f"Xgate{index} {nodes[index + 1]} {nodes[index]} vdd vss {GATE_CELL.format(gate=gate)}"
              for index, gate in enumerate(chain)]
    return DELAY_LINE.sub("\n".join(lines), text)


def chains():
    """Every chain of one to MAX_CHAIN gates, longest gate first."""
    return [chain for length in range(1, MAX_CHAIN + 1)
            for chain in itertools.combinations_with_replacement(GATES, length)]


def pick_chain(tried, target):
    """The chain whose typical skews lie nearest the target's on the worse edge; on a tie the
    shorter chain, then the first in chains()'s order."""
    if not tried:
        raise StudyError("no chain was run")
    order = {chain: index for index, chain in enumerate(chains())}
    return min(tried, key=lambda chain: (round(tuning_error(tried[chain], target), 6), len(chain),
                                        order.get(chain, len(order))))


def check_delays(values, where):
    """Every path delay must be above zero; a crowbar charge must be at least zero."""
    bad = [name for name, value in values.items()
           if (name.startswith("t_") and value <= 0) or (name.startswith("crowbar") and value < 0)]
    if bad:
        raise spice.MeasureError(f"{where}: no figure for {', '.join(bad)}")
    return values


def simulate(text, corner, folder, netlists, names):
    return check_delays(stage.simulate(text, corner, folder, netlists, names), folder)


# extraction ratios

@dataclass(frozen=True)
class Netlists:
    """One extraction of the path cells: its source label and each cell's netlist."""
    source: str
    paths: dict           # cell -> Path


def by_source(first, second):
    """(KLayout-PEX, Magic) of two extractions given in either order."""
    found = {item.source: item for item in (first, second)}
    if set(found) != {"kpex", "magic"}:
        raise StudyError(f"the ratios need one KLayout-PEX and one Magic extraction, not "
                         f"{first.source} and {second.source}")
    return found["kpex"], found["magic"]


def capacitance_ratios(first, second, cells_dir=REPO / "cells"):
    """(cell, net, KLayout-PEX fF, Magic fF, ratio) of every signal net of the path cells."""
    kpex_netlists, magic_netlists = by_source(first, second)
    rows = []
    for cell in CELLS:
        nets = signal_nets(cell, Path(cells_dir, f"{cell}.spice").read_text())
        totals = {}
        for label, netlists in (("kpex", kpex_netlists), ("magic", magic_netlists)):
            path = netlists.paths.get(cell)
            if path is None or not Path(path).is_file():
                raise StudyError(f"no {SOURCES[label]} netlist of {cell}")
            totals[label] = kpex.net_capacitance(Path(path).read_text(), cell)
        for net in nets:
            missing = [label for label in totals if net not in totals[label]]
            if missing:
                raise StudyError(f"{cell}: net {net} carries no capacitance in the "
                                 f"{' and '.join(SOURCES[label] for label in missing)} netlist")
            ours, theirs = totals["kpex"][net], totals["magic"][net]
            rows.append((cell, net, ours * 1e15, theirs * 1e15, ours / theirs))
    return rows


# the study's runs

def run_benches(corners, magic, kpex_netlists, jobs, folder=BUILD):
    """The bench runs of the study, on a pool of jobs workers; every failure raises."""
    ours_text = pu_kit.OURS_DECK.read_text()
    kit_text = pu_kit.KIT_DECK.read_text()
    kit_netlist = spice.pdk_root() / KIT / pu_kit.KIT_IO_NETLIST
    stdcells = spice.pdk_root() / STDCELL_NETLIST
    for path in (kit_netlist, stdcells):
        if not path.is_file():
            raise StudyError(f"no kit netlist {path}")
    typical = next(corner for corner in corners if corner.name == TYPICAL)
    magic_paths = [magic.paths[cell] for cell in CELLS]
    kpex_paths = [kpex_netlists.paths[cell] for cell in CELLS]

    work = []
    for corner in corners:
        work.append(("magic", corner, ours_text, magic_paths, OURS_FIGURES))
        work.append(("kpex", corner, ours_text, kpex_paths, OURS_FIGURES))
        work.append(("kit", corner, kit_text, [kit_netlist], KIT_FIGURES))
    for chain in chains():
        work.append((("chain",) + chain, typical, delay_gate_deck(ours_text, chain), magic_paths + [stdcells],
                     OURS_FIGURES))

    def one(item):
        key, corner, text, netlists, names = item
        name = "_".join(key) if isinstance(key, tuple) else f"{key}/{corner.name}"
        return key, corner.name, simulate(text, corner, folder / name, netlists, names)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = run_all(pool, one, work, "skew study")
    runs = {source: {} for source in ("magic", "kpex", "kit", "gates")}
    tuning = {}
    for key, corner, values in done:
        if isinstance(key, tuple):
            tuning[key[1:]] = values
        else:
            runs[key][corner] = values
    chain = pick_chain(tuning, runs["magic"][TYPICAL])

    # the picked chain at every corner; its typical run is the tuning run
    deck = delay_gate_deck(ours_text, chain)
    others = [corner for corner in corners if corner.name != TYPICAL]

    def gates(corner):
        return corner.name, simulate(deck, corner, folder / "gates" / corner.name, magic_paths + [stdcells],
                                     OURS_FIGURES)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = run_all(pool, gates, others, "skew study gates")
    runs["gates"] = {TYPICAL: tuning[chain], **dict(done)}
    runs["gates"] = {corner.name: runs["gates"][corner.name] for corner in corners}
    return runs, tuning, chain


def extract_all(cells, folder, jobs):
    workers = max(1, jobs // KPEX_CORES)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = run_all(pool, lambda cell: kpex.extract(cell, folder / cell), cells, "skew study extraction")
    return done


def run_study(jobs, magic_dir=REPO / "build" / "extracted", folder=BUILD):
    corners = load_corners()
    if TYPICAL not in [corner.name for corner in corners]:
        raise StudyError(f"no corner {TYPICAL}")
    magic = Netlists("magic", {cell: Path(magic_dir, f"{cell}.spice") for cell in CELLS})
    for path in magic.paths.values():
        if not path.is_file():
            raise StudyError(f"no Magic netlist {path} (make extract)")
    extractions = extract_all(CELLS, folder / "extract", jobs)
    kpex_netlists = Netlists("kpex", {item.cell: item.netlist for item in extractions})
    caps = capacitance_ratios(kpex_netlists, magic)
    runs, tuning, chain = run_benches(corners, magic, kpex_netlists, jobs, folder)

    # the converter beside the kit's, on both extractions; levelup_kit runs under build/study/levelup
    figures = levelup_kit.compare("skew_study/kpex", kpex_netlists.paths["dovetail_levelup"], corners)
    figures += levelup_kit.compare("skew_study/magic", magic.paths["dovetail_levelup"], corners, with_kit=False)
    failed = [f"{cell.label} at {name}: {error}" for cell in figures for name, error in cell.errors.items()]
    if failed:
        raise StudyError("; ".join(failed))
    levelup = {"kpex": figures[0], "kit": figures[1], "magic": figures[2]}
    return Results(runs, tuning, chain, levelup, caps, extractions)


def write_csv(results, folder=BUILD):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("source", "corner") + OURS_FIGURES)
        for source, corners in results.runs.items():
            for corner, values in corners.items():
                writer.writerow([source, corner] + [f"{values[name]:.6g}" if name in values else ""
                                                    for name in OURS_FIGURES])
    with open(folder / "nets.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("cell", "net", "kpex_ff", "magic_ff", "ratio"))
        for cell, net, ours, theirs, ratio in results.caps:
            writer.writerow([cell, net, f"{ours:.4f}", f"{theirs:.4f}", f"{ratio:.4f}"])
    with open(folder / "chains.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("chain",) + SKEWS)
        for chain, values in results.tuning.items():
            writer.writerow([" ".join(chain)] + [f"{values[name]:.2f}" for name in SKEWS])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.skew_study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--check", action="store_true")
    options = parser.parse_args(argv)

    start = time.monotonic()
    try:
        limits = skew_limits()
        results = run_study(options.jobs)
        hand = skew_report.hand_figures(results, options.jobs)
    except (StudyError, kpex.ExtractionError, spice.MeasureError, FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"skew_study: {error}", file=sys.stderr)
        return 1
    write_csv(results)
    skew_report.write_hand_csv(hand)
    found = misses(results.runs["kpex"], limits)
    print(skew_report.write_page(results, limits, found, hand))
    for miss in found:
        print(f"miss on the KLayout-PEX netlists: {miss.row} at {miss.corner}: {miss.value:+.1f} ps "
              f"(from {miss.low:g} to {miss.high:g})")
    missing = unlisted(found, pending_rows())
    for miss in missing:
        print(f"skew_study: {miss.row} at {miss.corner} ({miss.value:+.1f} ps) is not in signoff/pending "
              f"under {PENDING_ROW.format(row=miss.row)}", file=sys.stderr)
    print(f"skew study: {time.monotonic() - start:.0f} s with {options.jobs} workers")
    return 1 if options.check and missing else 0


if __name__ == "__main__":
    sys.exit(main())
