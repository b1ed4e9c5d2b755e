"""A 1.2 V inverter chain from D in place of the matching delay, fitted as the matching delay is."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dovetail import spice
from dovetail.slice import snap
from dovetail.progress import run_all
from dovetail.study import skew_fit
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "chain_fit"
EXTRACTED = REPO / "build" / "extracted"
CELLS = ("dovetail_levelup", "dovetail_taper_hv", "dovetail_taper_lv")

NAME = "dovetail_chain"
DELAY = "dovetail_delay_fixed"
DATA = "d"
BOUND = 15.0                  # ps, typical skew on both edges

LEAST_WIDTH = 0.30
LEAST_LENGTH = 0.13
BASE_NMOS = 0.30
BASE_PMOS = 0.60

# Each gate length runs with every ratio. Four stages of about 0.4 um put the typical skew
# near zero on both edges, so the grid is centred there.
STAGES = 4
LENGTHS = (0.38, 0.39, 0.40, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46)
RATIOS = (1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.35)

SIZES = ("stages", "length_um", "ratio", "wn_odd_um", "wp_odd_um", "wn_even_um", "wp_even_um")
FIELDS = (("label",) + SIZES + ("corner",) + tuple(f"{name}_ps" for name in skew_fit.DELAYS)
          + skew_fit.SKEWS)
NUMBERS = tuple(name for name in FIELDS if name not in ("label", "corner"))


@dataclass(frozen=True)
class Chain:
    """An even number of 1.2 V inverters, every gate of one length.

    A rising D is carried by the NMOS of odd stages and the PMOS of even ones. Those devices
    are ratio times the base widths, and the devices that carry a falling D keep the base.
    """
    length: float
    ratio: float
    stages: int = STAGES

    def __post_init__(self):
        if self.stages < 2 or self.stages % 2:
            raise ValueError(f"{NAME}: {self.stages} stages, but PD must be the complement of D, "
                             "so the chain needs an even count")
        if snap(self.length) < LEAST_LENGTH:
            raise ValueError(f"{NAME}: gate length {snap(self.length):g} um is under {LEAST_LENGTH} um")
        least = min(self.widths())
        if least < LEAST_WIDTH:
            raise ValueError(f"{NAME}: width {least:g} um is under {LEAST_WIDTH} um")

    @property
    def label(self):
        return f"s{self.stages}_l{snap(self.length):.3f}_r{self.ratio:.2f}"

    def widths(self):
        """(wn, wp) of odd and even stages in um, on the grid."""
        return (snap(BASE_NMOS * self.ratio), snap(BASE_PMOS),
                snap(BASE_NMOS), snap(BASE_PMOS * self.ratio))

    def sizes(self):
        return dict(zip(SIZES, (self.stages, snap(self.length), self.ratio) + self.widths()))


GRID = [Chain(length, ratio) for length in LENGTHS for ratio in RATIOS]


def subckt(chain):
    wn_odd, wp_odd, wn_even, wp_even = chain.widths()
    length = snap(chain.length)
    nets = ["A"] + [f"n{index}" for index in range(1, chain.stages)] + ["Y"]
    lines = [f"* {NAME} {chain.label}", f".subckt {NAME} A Y VDD VDDIO VSS"]
    for index in range(1, chain.stages + 1):
        wn, wp = (wn_odd, wp_odd) if index % 2 else (wn_even, wp_even)
        gate, out = nets[index - 1], nets[index]
        lines.append(f"XN{index} {out} {gate} VSS VSS sg13_lv_nmos w={wn:g}u l={length:g}u")
        lines.append(f"XP{index} {out} {gate} VDD VDD sg13_lv_pmos w={wp:g}u l={length:g}u")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def deck(bench):
    """The bench with its matching delay swapped for the chain, fed from D."""
    lines = bench.splitlines()
    index, words = skew_fit.instance(lines, DELAY)
    lines[index] = " ".join(["Xchain", DATA] + words[2:6] + [NAME])
    return "\n".join(lines) + "\n"


# runs

def measure(chain, corner, bench, netlists):
    folder = BUILD / "runs" / chain.label
    return skew_fit.simulate(corner, folder / corner.name, netlists + [folder / "chain.spice"], bench=bench)


def sweep(chains, corners, netlists, jobs):
    """Every chain at every corner; the first run that fails stops the study."""
    bench = deck(skew_fit.BENCH.read_text())
    for chain in chains:
        folder = BUILD / "runs" / chain.label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "chain.spice").write_text(subckt(chain))

    work = [(chain, corner) for chain in chains for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = run_all(pool, lambda job: measure(*job, bench, netlists), work, "chain fit")

    points = {chain: skew_fit.Point(chain.label, chain.sizes()) for chain in chains}
    for (chain, _), run in zip(work, runs):
        points[chain].runs.append(run)
    return list(points.values())


def choose(points, corners):
    return skew_fit.choose(points, corners, BOUND)


# figures

def write_csv(points, path):
    skew_fit.write_rows(path, FIELDS, [
        [point.label] + [f"{point.sizes[name]:g}" for name in SIZES] + [run.corner]
        + [f"{run.values[name] * 1e12:.1f}" for name in skew_fit.DELAYS]
        + [f"{run.values[name]:.1f}" for name in skew_fit.SKEWS]
        for point in points for run in point.runs])


def read_chosen(path=BUILD / "chosen.csv", corners=None):
    """The chosen point's rows, one a corner, with the numbers as floats."""
    names = sorted(corner.name for corner in corners or load_corners())
    rows = skew_fit.read_rows(path, FIELDS, "chosen chain (python -m dovetail.study.chain_fit)")
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise ValueError(f"{path}:{number}: not {len(FIELDS)} fields")
        for name in NUMBERS:
            try:
                row[name] = float(row[name])
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is {row[name]!r}, not a number") from None
            if not math.isfinite(row[name]):
                raise ValueError(f"{path}:{number}: {name} is {row[name]}")

    labels = {row["label"] for row in rows}
    if len(labels) != 1 or "" in labels:
        raise ValueError(f"{path}: rows of {len(labels)} points, not of one")
    have = sorted(row["corner"] for row in rows)
    if have != names:
        raise ValueError(f"{path}: corners {', '.join(have)}, not {', '.join(names)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.chain_fit")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)

    netlists = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    for path in netlists:
        if not path.is_file():
            print(f"chain_fit: no netlist {path}; run signoff extract", file=sys.stderr)
            return 1

    # A stale choice must not outlive a study that fails.
    (BUILD / "chosen.csv").unlink(missing_ok=True)

    corners = load_corners()
    try:
        points = sweep(GRID, corners, netlists, options.jobs)
        write_csv(points, BUILD / "figures.csv")
        chosen = choose(points, corners)
    except (spice.MeasureError, ValueError, OSError) as error:
        print(f"chain_fit: {error}", file=sys.stderr)
        return 1
    write_csv([chosen], BUILD / "chosen.csv")

    sizes = chosen.sizes
    size, corner, edge = skew_fit.worst(chosen.runs)
    typical = next(run for run in chosen.runs if run.corner == skew_fit.TYPICAL)
    print(f"{len(points)} points at {len(corners)} corners, chosen {chosen.label}: "
          f"{sizes['stages']} stages, L {sizes['length_um']:g} um, "
          f"odd n/p {sizes['wn_odd_um']:g}/{sizes['wp_odd_um']:g} um, "
          f"even n/p {sizes['wn_even_um']:g}/{sizes['wp_even_um']:g} um")
    print(f"worst |skew| {size:.1f} ps at {corner}, {edge} of D")
    print(f"{skew_fit.TYPICAL} skew: rise {typical.skew('rise'):.1f} ps, fall {typical.skew('fall'):.1f} ps")
    print(f"wrote {BUILD / 'figures.csv'} and {BUILD / 'chosen.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
