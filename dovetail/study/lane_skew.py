"""Skew of the extracted pre-driver with lane 0's routed wires and with ideal wires, at every corner.

    python -m dovetail.study.lane_skew [--run NAME] [--jobs N]

writes build/study/lane_skew/NAME/figures.csv and prints the table.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dovetail import lanewires, spice
from dovetail.study import pu_kit, skew_fit
from dovetail.study.levelup import load_corners

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "lane_skew"
EXTRACTED = REPO / "build" / "extracted"
WIRES = REPO / "build" / "lane" / "lane_wires.sp"
WIRES_LINE = ".include ../build/lane/lane_wires.sp"
FIELDS = ("corner", "edge", "routed_ps", "ideal_ps", "wires_ps")


def benches(text, ideal):
    """{label: bench} with the routed wires and with the ideal ones; the bench must include
    the routed wires exactly once."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == WIRES_LINE]
    if len(found) != 1:
        raise ValueError(f"the bench has '{WIRES_LINE}' {len(found)} times, not once")
    swapped = list(lines)
    swapped[found[0]] = f".include {Path(ideal).resolve()}"
    return {"routed": text, "ideal": "\n".join(swapped) + "\n"}


def table(runs):
    """(corner, edge, routed, ideal, routed - ideal) per corner and edge of D."""
    if sorted(runs["routed"]) != sorted(runs["ideal"]):
        raise ValueError("the runs with and without wires are not at the same corners")
    return [(corner, edge, runs["routed"][corner].skew(edge), runs["ideal"][corner].skew(edge),
             runs["routed"][corner].skew(edge) - runs["ideal"][corner].skew(edge))
            for corner in runs["routed"] for edge in skew_fit.EDGES]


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
            for label, corner, run in pool.map(one, [(label, corner) for label in decks for corner in corners]):
                runs[label][corner] = run
    except (spice.MeasureError, OSError) as error:
        print(f"lane_skew: {error}", file=sys.stderr)
        return 1

    rows = table(runs)
    skew_fit.write_rows(out / "figures.csv", FIELDS,
                        [(corner, edge, f"{routed:.2f}", f"{bare:.2f}", f"{change:.2f}")
                         for corner, edge, routed, bare, change in rows],
                        note=f"written by python -m dovetail.study.lane_skew --run {options.run}")
    print(f"{'corner':10} {'edge':5} {'routed (ps)':>12} {'ideal (ps)':>11} {'wires (ps)':>11}")
    for corner, edge, routed, bare, change in rows:
        print(f"{corner:10} {edge:5} {routed:12.2f} {bare:11.2f} {change:11.2f}")
    print(f"wrote {out / 'figures.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
