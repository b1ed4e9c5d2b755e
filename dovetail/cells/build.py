"""Writes the GDS of every row cell into build/gds."""

import argparse
import pathlib
import sys

import klayout.db as db

from dovetail.cells import delay, fill, levelup, tap, taper
from dovetail.pcells import inverter

GENERATORS = {
    levelup.NAME: levelup.draw,
    taper.HV: taper.draw_hv,
    taper.LV: taper.draw_lv,
    delay.NAME: delay.draw,
    "dovetail_inv_lv": lambda layout: inverter.draw_default(layout, "lv"),
    "dovetail_inv_hv": lambda layout: inverter.draw_default(layout, "hv"),
    tap.NAME: tap.draw,
    fill.NAME: fill.draw,
}


def build(name, out):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = GENERATORS[name](layout)
    path = pathlib.Path(out) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return cell, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in GENERATORS:
            print(f"no generator for {name}", file=sys.stderr)
            return 1
        _, path = build(name, args.out)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
