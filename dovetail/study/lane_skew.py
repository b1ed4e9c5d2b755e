"""Skew of the extracted pre-driver with lane 0's routed wires and with ideal wires, at every corner.

A third run adds BOUND_FF on the converter's output to the routed wires, a bound worked out from
the kit's overlap capacitance for the coupling to the cells' own metal that OpenRCX does not see there.

    python -m dovetail.study.lane_skew [--run NAME] [--jobs N]

writes build/study/lane_skew/NAME/figures.csv and prints the table.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dovetail import spice
from dovetail.block import lanewires
from dovetail.progress import run_all
from dovetail.study import pu_kit, skew_fit
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "lane_skew"
EXTRACTED = REPO / "build" / "extracted"
WIRES = REPO / "build" / "lane" / "lane_wires.sp"
WIRES_LINE = ".include ../build/lane/lane_wires.sp"
BOUND_FF = 1.8
BOUND_NODE = "y"
FIELDS = ("corner", "edge", "routed_ps", "ideal_ps", "wires_ps", "bound_ps")


def benches(text, ideal):
    """{label: bench} with the routed wires, with the ideal ones, and with the routed wires and
    the bound; the bench must include the routed wires exactly once and have one .tran line."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == WIRES_LINE]
    if len(found) != 1:
        raise ValueError(f"the bench has '{WIRES_LINE}' {len(found)} times, not once")
    swapped = list(lines)
    swapped[found[0]] = f".include {Path(ideal).resolve()}"
    bound = skew_fit.before_analysis(text, [f"Cbound {BOUND_NODE} vss {BOUND_FF:g}f"])
    return {"routed": text, "ideal": "\n".join(swapped) + "\n", "bound": bound}


def table(runs):
    """(corner, edge, routed, ideal, routed - ideal, bound - routed) per corner and edge of D."""
    if not sorted(runs["routed"]) == sorted(runs["ideal"]) == sorted(runs["bound"]):
        raise ValueError("the three sets of runs are not at the same corners")
    rows = []
    for corner in runs["routed"]:
        for edge in skew_fit.EDGES:
            routed, ideal, bound = (runs[label][corner].skew(edge) for label in ("routed", "ideal", "bound"))
            rows.append((corner, edge, routed, ideal, routed - ideal, bound - routed))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.lane_skew")
    parser.add_argument("--run", default="extracted")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)

    netlists = [EXTRACTED / f"{cell}.spice" for cell in pu_kit.OUR_CELLS]
    for path in netlists + [WIRES]:
        if not path.is_file():
            print(f"lane_skew: no {path} (make extract wires)", file=sys.stderr)
            return 1
    out = BUILD / options.run
    out.mkdir(parents=True, exist_ok=True)
    ideal = out / "ideal_wires.sp"
    ideal.write_text(lanewires.ideal_fragment())
    decks = benches(skew_fit.BENCH.read_text(), ideal)
    corners = load_corners()

    def one(job):
        label, corner = job
        return label, corner.name, skew_fit.simulate(corner, out / label / corner.name, netlists, decks[label])

    runs = {label: {} for label in decks}
    try:
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            done = run_all(pool, one, [(label, corner) for label in decks for corner in corners], "lane skew")
            for label, corner, run in done:
                runs[label][corner] = run
    except (spice.MeasureError, OSError) as error:
        print(f"lane_skew: {error}", file=sys.stderr)
        return 1

    rows = table(runs)
    skew_fit.write_rows(out / "figures.csv", FIELDS,
                        [(corner, edge) + tuple(f"{value:.2f}" for value in values) for corner, edge, *values in rows],
                        note=f"written by python -m dovetail.study.lane_skew --run {options.run}")
    print(f"{'corner':10} {'edge':5} {'routed (ps)':>12} {'ideal (ps)':>11} {'wires (ps)':>11} "
          f"{f'+{BOUND_FF:g} fF (ps)':>12}")
    for corner, edge, routed, bare, change, bound in rows:
        print(f"{corner:10} {edge:5} {routed:12.2f} {bare:11.2f} {change:11.2f} {bound:12.2f}")
    print(f"wrote {out / 'figures.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
