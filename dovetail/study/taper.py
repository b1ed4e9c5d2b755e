"""Sizing study of dovetail_taper_hv: the pull-up path against the kit's pre-driver.

Each variant is a schematic of the three-stage taper behind the extracted converter
(build/extracted/dovetail_levelup.spice), run in benches/skew.sp with the extracted pull-down
path beside it; the kit's
sg13g2_GateLevelUpInv runs in benches/skew_kit.sp, as in dovetail.study.pu_kit. A grid of the
widths that set the falling-D path (XP1, XN2, XP3) and two that load it (XP2, XN3) is run at the
two corners where the plan's taper missed pu_vs_kit_fall by most (fs_125C, fast_m40C). The
variant with the least worst ratio over both edges is kept, the smaller total width breaking a
tie, and it and the plan's taper then run at all seven corners.

    python -m dovetail.study.taper [--jobs N]

writes build/study/taper/grid.csv, build/study/taper/corners.csv and doc/taper_study.rst.
"""

import argparse
import csv
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dovetail.progress import follow
from dovetail.spice import MeasureError
from dovetail.study import pu_kit
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "taper"
DOC = REPO / "doc" / "taper_study.rst"
CONVERTER = REPO / "build" / "extracted" / "dovetail_levelup.spice"
PULL_DOWN = [REPO / "build" / "extracted" / f"{cell}.spice" for cell in ("dovetail_delay_fixed", "dovetail_taper_lv")]
EXTRACTED_RUN = pu_kit.BUILD / "extracted" / "figures.csv"

BAND = 2.5                    # um, the height of the 3.3 V device bands
MIN_FINGER = 0.30             # um, a contact row inside Activ
GRID_CORNERS = ("fs_125C", "fast_m40C")


@dataclass(frozen=True)
class Sizing:
    """Total widths in um: stage 1 NMOS is the least width, 0.30 um."""
    p1: float
    n2: float
    p2: float
    n3: float
    p3: float
    n1: float = 0.30

    @property
    def label(self):
        return "_".join(f"{value:g}" for value in (self.n1, self.p1, self.n2, self.p2, self.n3, self.p3))

    @property
    def total(self):
        return self.n1 + self.p1 + self.n2 + self.p2 + self.n3 + self.p3

    def stages(self):
        """(wn, wp, fingers) of each stage, one finger at most one band high, widths on 5 nm."""
        found = []
        for n, p in ((self.n1, self.p1), (self.n2, self.p2), (self.n3, self.p3)):
            fingers = max(1, math.ceil(max(n, p) / BAND - 1e-9))
            wn, wp = _snap(n / fingers), _snap(p / fingers)
            if min(wn, wp) < MIN_FINGER - 1e-9:
                raise ValueError(f"{self.label}: a finger of {min(wn, wp):g} um is under {MIN_FINGER} um")
            found.append((wn, wp, fingers))
        return found


def _snap(value):
    return round(round(value / 0.005) * 0.005, 3)


PLAN = Sizing(p1=0.72, n2=1.5, p2=3.6, n3=7.5, p3=18.0)
GRID = [Sizing(p1, n2, p2, 7.5, p3) for p1, n2, p2, p3 in
        itertools.product((0.72, 1.8, 2.4), (1.5, 2.5, 3.5), (2.4, 3.6), (18.0, 22.5))]


def subckt(sizing):
    lines = [f"* dovetail_taper_hv variant {sizing.label}",
             ".subckt dovetail_taper_hv A Y VDD VDDIO VSS"]
    nets = ("A", "n1", "n2", "Y")
    for index, (wn, wp, fingers) in enumerate(sizing.stages(), 1):
        gate, out = nets[index - 1], nets[index]
        lines.append(f"XN{index} {out} {gate} VSS VSS sg13_hv_nmos w={wn:.2f}u l=0.45u m={fingers}")
        lines.append(f"XP{index} {out} {gate} VDDIO VDDIO sg13_hv_pmos w={wp:.2f}u l=0.45u m={fingers}")
    lines.append(".ends dovetail_taper_hv")
    return "\n".join(lines) + "\n"


def worst_ratio(ratios):
    """The greatest of {corner: {edge: ratio}}, as (ratio, corner, edge)."""
    if not ratios:
        raise ValueError("no ratios")
    return max((value, corner, edge) for corner, edges in ratios.items() for edge, value in edges.items())


def pick(results):
    """The sizing with the least worst ratio; the smaller total width breaks a tie."""
    if not results:
        raise ValueError("no variant ran at every corner")
    return min(results, key=lambda sizing: (round(worst_ratio(results[sizing])[0], 3), sizing.total))


def run_variant(sizing, corner, kit):
    folder = BUILD / "runs" / sizing.label / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "taper.spice"
    netlist.write_text(subckt(sizing))
    ours = pu_kit.our_delays(corner, folder / "ours", [CONVERTER, netlist] + PULL_DOWN)
    return pu_kit.Row(corner.name, ours, kit).ratios, ours


def sweep(sizings, corners, kits, jobs):
    ratios, delays, errors = {}, {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(sizing, corner.name): pool.submit(run_variant, sizing, corner, kits[corner.name])
                   for sizing in sizings for corner in corners}
        follow(futures.values(), "taper sweep")
        for (sizing, corner), future in futures.items():
            try:
                ratio, ours = future.result()
            except MeasureError as error:
                errors.setdefault(sizing, []).append(f"{corner}: {error}")
                continue
            ratios.setdefault(sizing, {})[corner] = ratio
            delays.setdefault(sizing, {})[corner] = ours
    complete = {sizing: value for sizing, value in ratios.items()
                if sizing not in errors and len(value) == len(corners)}
    return complete, delays, errors


def kit_runs(corners, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(pu_kit.kit_delays, corner, BUILD / "kit" / corner.name)
                   for corner in corners}
        follow(futures.values(), "taper kit runs")
        return {name: future.result() for name, future in futures.items()}


def read_extracted(path=EXTRACTED_RUN):
    """The extracted cells' rows of dovetail.study.pu_kit, or None where that run is missing."""
    if not Path(path).is_file():
        return None
    with open(path, newline="") as handle:
        return {row["corner"]: row for row in csv.DictReader(handle)}


def write_page(grid, chosen, corners, kits, full, extracted, errors):
    lines = [".. generated by dovetail.study.taper from its runs; do not edit",
             "",
             "3.3 V taper sizing study",
             "========================",
             "",
             "The plan's pre-layout taper (n/p 0.30/0.72, 1.5/3.6 and 7.5/18 um) missed pu_vs_kit_fall, "
             "the limit on the falling-D delay of our pull-up path over that of the kit's "
             "sg13g2_GateLevelUpInv on the same PU load, at fs_125C and came near it at fast_m40C. "
             "On a falling D, PU rises through the stages that pull n1 up (XP1), n2 down (XN2) and PU up "
             "(XP3). This study widens those and the two that load them, behind the converter as "
             "signoff extracts it, with the taper as a schematic.",
             "",
             "Method",
             "------",
             "",
             f"Each variant runs in benches/skew.sp and the kit in benches/skew_kit.sp, with the corner's "
             f"models and supplies, as in dovetail.study.pu_kit. The grid of {len(GRID)} variants runs at "
             f"{' and '.join(GRID_CORNERS)}. The variant with the least worst ratio over both edges is "
             "kept, the smaller total width breaking a tie. Fingers are at most one 2.5 um band high, so "
             "a width is split into equal fingers on the 5 nm grid. The runs, their decks and logs are in "
             "build/study/taper/ (grid.csv and corners.csv hold every figure).",
             "",
             "Grid",
             "----",
             "",
             "Widths in um; ratios are ours over the kit's, rising and falling D. Best ten and the plan's taper:",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - XN1/XP1",
             "     - XN2/XP2",
             "     - XN3/XP3"] + [f"     - {corner} rise/fall" for corner in GRID_CORNERS] + ["     - worst"]
    ranked = sorted(grid, key=lambda sizing: (round(worst_ratio(grid[sizing])[0], 3), sizing.total))
    shown = ranked[:10] + ([PLAN] if PLAN in grid and PLAN not in ranked[:10] else [])
    for sizing in shown:
        mark = " (kept)" if sizing == chosen else " (plan)" if sizing == PLAN else ""
        lines += [f"   * - {sizing.n1:g}/{sizing.p1:g}{mark}", f"     - {sizing.n2:g}/{sizing.p2:g}",
                  f"     - {sizing.n3:g}/{sizing.p3:g}"]
        lines += [f"     - {grid[sizing][c]['rise']:.3f}/{grid[sizing][c]['fall']:.3f}" for c in GRID_CORNERS]
        lines.append(f"     - {worst_ratio(grid[sizing])[0]:.3f}")
    if errors:
        lines += ["", "Variants that failed to run:", ""]
        lines += [f"* {sizing.label}: {'; '.join(messages)}" for sizing, messages in sorted(
            errors.items(), key=lambda item: item[0].label)]
    fingers = ", ".join(f"{wn:.2f}/{wp:.2f} um x {m}" for wn, wp, m in chosen.stages())
    lines += ["", "Kept", "----", "",
              f"n/p {chosen.n1:g}/{chosen.p1:g}, {chosen.n2:g}/{chosen.p2:g} and {chosen.n3:g}/{chosen.p3:g} um "
              f"({fingers}), in cells/dovetail_taper_hv.spice.",
              "",
              "At every corner, before the taper's extraction (the converter extracted):",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Corner",
              "     - Kit rise/fall (ps)",
              "     - Plan's taper rise/fall (ps)",
              "     - Ratio",
              "     - Kept taper rise/fall (ps)",
              "     - Ratio"]
    for corner in corners:
        kit = kits[corner.name]
        lines += [f"   * - {corner.name}", f"     - {kit[0] * 1e12:.0f}/{kit[1] * 1e12:.0f}"]
        for sizing in (PLAN, chosen):
            ours = full[1].get(sizing, {}).get(corner.name)
            ratio = full[0].get(sizing, {}).get(corner.name)
            if ours is None or ratio is None:
                lines += ["     - failed", "     - failed"]
                continue
            lines += [f"     - {ours[0] * 1e12:.0f}/{ours[1] * 1e12:.0f}",
                      f"     - {ratio['rise']:.3f}/{ratio['fall']:.3f}"]
    lines += ["", "After extraction", "----------------", ""]
    if extracted is None:
        lines.append("No run of dovetail.study.pu_kit was found, so the extracted cells are not shown here.")
    else:
        lines += ["Both cells as signoff extracts them, from python -m dovetail.study.pu_kit "
                  "(run build/study/pu_kit/extracted/):",
                  "",
                  ".. list-table::",
                  "   :header-rows: 1",
                  "",
                  "   * - Corner",
                  "     - Ours rise/fall (ps)",
                  "     - Kit rise/fall (ps)",
                  "     - Ratio rise/fall"]
        for corner in corners:
            row = extracted.get(corner.name)
            if row is None:
                lines += [f"   * - {corner.name}", "     - missing", "     - missing", "     - missing"]
                continue
            lines += [f"   * - {corner.name}", f"     - {row['ours_rise_ps']}/{row['ours_fall_ps']}",
                      f"     - {row['kit_rise_ps']}/{row['kit_fall_ps']}",
                      f"     - {row['ratio_rise']}/{row['ratio_fall']}"]
    DOC.write_text("\n".join(lines) + "\n")


def write_csv(path, results, delays):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["variant", "corner", "ours_rise_ps", "ours_fall_ps", "ratio_rise", "ratio_fall"])
        for sizing in sorted(results, key=lambda s: s.label):
            for corner, ratio in results[sizing].items():
                ours = delays[sizing][corner]
                writer.writerow([sizing.label, corner, f"{ours[0] * 1e12:.1f}", f"{ours[1] * 1e12:.1f}",
                                 f"{ratio['rise']:.3f}", f"{ratio['fall']:.3f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.taper")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)
    missing = [path for path in [CONVERTER] + PULL_DOWN if not path.is_file()]
    if missing:
        print(f"taper: no netlist {', '.join(map(str, missing))}; run make extract", file=sys.stderr)
        return 1
    corners = load_corners()
    jobs = max(1, options.jobs)
    try:
        kits = kit_runs(corners, jobs)
    except MeasureError as error:
        print(f"taper: the kit's path failed: {error}", file=sys.stderr)
        return 1
    grid_corners = [corner for corner in corners if corner.name in GRID_CORNERS]
    grid, grid_delays, errors = sweep(GRID, grid_corners, kits, jobs)
    chosen = pick(grid)
    full = sweep([PLAN, chosen] if chosen != PLAN else [PLAN], corners, kits, jobs)
    if chosen not in full[0]:
        print(f"taper: the kept variant {chosen.label} failed at some corner: {full[2]}", file=sys.stderr)
        return 1
    write_csv(BUILD / "grid.csv", grid, grid_delays)
    write_csv(BUILD / "corners.csv", full[0], full[1])
    write_page(grid, chosen, corners, kits, full, read_extracted(), errors)
    print(f"kept {chosen.label}: worst {worst_ratio(full[0][chosen])} over {len(corners)} corners")
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
