"""D-to-PU delay of our pull-up path against the kit's sg13g2_GateLevelUpInv, at every corner.

signoff cannot take the kit's I/O cells into a bench, so the rows pu_vs_kit_rise and
pu_vs_kit_fall are run here: benches/skew.sp with the netlists that signoff extract wrote for
our four path cells, and benches/skew_kit.sp with the kit's I/O netlist, each
with the corner's models, supplies and temperature in front, as signoff puts them. Both decks
drive the same pull-up and pad, so each run also gives the delay from D to the pad and the
crowbar charge of its output stage on each edge.

    python -m dovetail.study.pu_kit [--run NAME] [--jobs N] [--check]

writes build/study/pu_kit/NAME/figures.csv and prints the table and the corners that miss;
with --check, as `make test` runs it in place of the two rows, a miss exits 1. Only the
ratios are judged; the pad delays and crowbar charges are reported.
"""

import argparse
import csv
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from dovetail import spice
from dovetail.kit import KIT
from dovetail.progress import follow
from dovetail.study.levelup import KIT_IO_NETLIST, LIMITS, load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "pu_kit"
BENCHES = REPO / "benches"
OURS_DECK = BENCHES / "skew.sp"
KIT_DECK = BENCHES / "skew_kit.sp"
OUR_CELLS = ("dovetail_levelup", "dovetail_taper_hv", "dovetail_delay_fixed", "dovetail_taper_lv")
ROWS = {"rise": "pu_vs_kit_rise", "fall": "pu_vs_kit_fall"}
DELAYS = ("t_pu_rise", "t_pu_fall", "t_out_rise", "t_out_fall")
CROWBARS = ("crowbar_rise_pc", "crowbar_fall_pc")
FIELDS = ("corner", "ours_rise_ps", "ours_fall_ps", "kit_rise_ps", "kit_fall_ps",
          "ratio_rise", "ratio_fall",
          "ours_out_rise_ps", "ours_out_fall_ps", "kit_out_rise_ps", "kit_out_fall_ps",
          "ours_crowbar_rise_pc", "ours_crowbar_fall_pc", "kit_crowbar_rise_pc", "kit_crowbar_fall_pc")


def limits(path=LIMITS):
    """The greatest ratio of each edge, from the specification's rows."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for edge, name in ROWS.items():
        if name not in rows or "max" not in rows[name]:
            raise ValueError(f"{path} has no row {name} with a max")
        found[edge] = float(rows[name]["max"])
    return found


def deck(body, corner, includes, folder=BENCHES):
    """The bench's text with the corner's models, supplies, temperature and netlists after its title.

    The bench's own .include lines are taken from folder, where the bench lies, since the deck
    runs elsewhere; a file that is not there fails the deck.
    """
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("a bench deck starts with its title line")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(folder, words[1].strip("'\""))
            if not path.is_file():
                raise FileNotFoundError(f"the bench includes {path}, which is not there (make wires)")
            lines[index] = f".include {path.resolve()}"
    header = [f".lib cornerMOSlv.lib mos_{corner.process}",
              f".lib cornerMOShv.lib mos_{corner.process}",
              f".param vdd = {corner.vdd:g}",
              f".param vddio = {corner.vddio:g}",
              f".temp {corner.temp:g}"]
    header += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


class Figures(NamedTuple):
    """One deck's run: delays from D in s, crowbar charge in C."""
    pu_rise: float
    pu_fall: float
    out_rise: float
    out_fall: float
    crowbar_rise: float
    crowbar_fall: float


def read_figures(log, where):
    """The figures in a deck's log; a delay must be above zero, a crowbar charge at least zero.

    A crowbar charge of exactly zero is a real result, an edge on which the two devices never
    conduct together, so only an absent or garbled value voids the run.
    """
    try:
        values = spice.parse_measures(log, DELAYS + CROWBARS)
    except spice.MeasureError as error:
        raise spice.MeasureError(f"{where}: {error}") from None
    missing = [name for name in DELAYS if values[name] is None or values[name] <= 0]
    if missing:
        raise spice.MeasureError(f"{where}: no delay for {', '.join(missing)}")
    void = [name for name in CROWBARS if values[name] is None or values[name] < 0]
    if void:
        raise spice.MeasureError(f"{where}: no crowbar charge for {', '.join(void)}")
    return Figures(*(values[name] for name in DELAYS), *(values[name] * 1e-12 for name in CROWBARS))


def run_deck(text, folder):
    return read_figures(spice.run(text, folder), folder)


@dataclass(frozen=True)
class Row:
    corner: str
    ours: Figures
    kit: Figures

    @property
    def ratios(self):
        return {"rise": self.ours.pu_rise / self.kit.pu_rise,
                "fall": self.ours.pu_fall / self.kit.pu_fall}


def worst(rows, edge):
    """The row with the greatest ratio on one edge."""
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda row: row.ratios[edge])


def misses(rows, bounds):
    """(corner, edge, ratio) of every ratio above its bound."""
    return [(row.corner, edge, row.ratios[edge]) for row in rows for edge in ("rise", "fall")
            if row.ratios[edge] > bounds[edge]]


def our_delays(corner, folder, netlists):
    """Figures of benches/skew.sp on our netlists."""
    return run_deck(deck(OURS_DECK.read_text(), corner, netlists), folder)


def kit_delays(corner, folder, kit_netlist=None):
    """Figures of benches/skew_kit.sp on the kit's I/O netlist."""
    kit_netlist = kit_netlist or spice.pdk_root() / KIT / KIT_IO_NETLIST
    return run_deck(deck(KIT_DECK.read_text(), corner, [kit_netlist]), folder)


def measure(corner, folder, netlists):
    folder = Path(folder)
    return Row(corner.name, our_delays(corner, folder / "ours", netlists), kit_delays(corner, folder / "kit"))


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for row in rows:
            ratios = row.ratios
            ours, kit = row.ours, row.kit
            delays = (ours.pu_rise, ours.pu_fall, kit.pu_rise, kit.pu_fall)
            pads = (ours.out_rise, ours.out_fall, kit.out_rise, kit.out_fall)
            crowbars = (ours.crowbar_rise, ours.crowbar_fall, kit.crowbar_rise, kit.crowbar_fall)
            # crowbar charge to 4 significant figures, so that a small charge does not read as 0
            writer.writerow([row.corner] + [f"{value * 1e12:.1f}" for value in delays]
                            + [f"{ratios['rise']:.3f}", f"{ratios['fall']:.3f}"]
                            + [f"{value * 1e12:.1f}" for value in pads]
                            + [f"{value * 1e12:.4g}" for value in crowbars])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.pu_kit")
    parser.add_argument("--run", default="extracted")
    parser.add_argument("--netlists", default=str(REPO / "build" / "extracted"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if any ratio is above its row's bound")
    options = parser.parse_args(argv)

    netlists = [Path(options.netlists) / f"{cell}.spice" for cell in OUR_CELLS]
    for path in netlists + [spice.pdk_root() / KIT / KIT_IO_NETLIST]:
        if not path.is_file():
            print(f"pu_kit: no netlist {path}", file=sys.stderr)
            return 1
    bounds = limits()
    corners = load_corners()
    out = BUILD / options.run
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        futures = [pool.submit(measure, corner, out / corner.name, netlists) for corner in corners]
        follow(futures, "pull-up against the kit")
        try:
            rows = [future.result() for future in futures]
        except spice.MeasureError as error:
            print(f"pu_kit: {error}", file=sys.stderr)
            return 1
    write_csv(rows, out / "figures.csv")
    print(f"{'corner':10} {'ours rise/fall (ps)':>20} {'kit rise/fall (ps)':>20} {'ratio rise/fall':>16}"
          f" {'ours crowbar (pC)':>20} {'kit crowbar (pC)':>20}")
    for row in rows:
        ratios = row.ratios
        ours, kit = row.ours, row.kit
        print(f"{row.corner:10} {ours.pu_rise * 1e12:9.0f}/{ours.pu_fall * 1e12:<9.0f} "
              f"{kit.pu_rise * 1e12:9.0f}/{kit.pu_fall * 1e12:<9.0f} "
              f"{ratios['rise']:7.3f}/{ratios['fall']:<7.3f} "
              f"{ours.crowbar_rise * 1e12:9.3g}/{ours.crowbar_fall * 1e12:<9.3g} "
              f"{kit.crowbar_rise * 1e12:9.3g}/{kit.crowbar_fall * 1e12:<9.3g}")
    for edge in ("rise", "fall"):
        row = worst(rows, edge)
        print(f"worst {edge}: {row.ratios[edge]:.3f} at {row.corner} (at most {bounds[edge]:g})")
    missed = misses(rows, bounds)
    for corner, edge, ratio in missed:
        print(f"miss: {ROWS[edge]} at {corner}: {ratio:.3f}")
    print(f"wrote {out / 'figures.csv'}")
    return 1 if options.check and missed else 0


if __name__ == "__main__":
    sys.exit(main())
