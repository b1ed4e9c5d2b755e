"""Writes build/pcells/grid.gds, the dovetail PCells at their defaults and limits."""

import argparse
import pathlib
import sys

import klayout.db as db

from dovetail import slice as sl
from dovetail.pcells import library

TOP = "dovetail_pcell_grid"

# inverters on the slice, each between two taps
INVERTERS = [
    {"flavour": "lv"},
    {"flavour": "hv", "wn": 1.0, "wp": 2.0, "l": 0.45},
    {"flavour": "lv", "wn": 0.30, "wp": 0.30, "l": 0.13, "fingers": 1},
    {"flavour": "lv", "wn": 1.90, "wp": 2.20, "l": 0.13, "fingers": 1},
    {"flavour": "lv", "wn": 0.30, "wp": 0.30, "l": 0.13, "fingers": 4},
    {"flavour": "lv", "wn": 1.90, "wp": 2.20, "l": 1.00, "fingers": 5},
    {"flavour": "hv", "wn": 0.30, "wp": 0.30, "l": 0.45, "fingers": 1},
    {"flavour": "hv", "wn": 2.50, "wp": 2.50, "l": 0.45, "fingers": 1},
    {"flavour": "hv", "wn": 0.30, "wp": 0.30, "l": 0.45, "fingers": 3},
    {"flavour": "hv", "wn": 2.50, "wp": 2.50, "l": 2.00, "fingers": 4},
]

# taps standing alone, one row below the inverters
TAPS = [
    {},
    {"substrate": True, "lv_nwell": False, "hv_nwell": False},
    {"substrate": False, "lv_nwell": True, "hv_nwell": False},
    {"substrate": False, "lv_nwell": False, "hv_nwell": True},
    {"substrate": True, "lv_nwell": True, "hv_nwell": False},
    {"substrate": False, "lv_nwell": True, "hv_nwell": True},
    {"width": 2.5},
    {"width": 6.0},
]

# stacked pairs in a third row
PAIRS = [
    {},
    {"type": "nmos", "flavour1": "lv", "flavour2": "lv", "l1": 0.13, "l2": 0.13},
    {"type": "pmos", "flavour1": "lv", "flavour2": "lv", "l1": 0.13, "l2": 0.13, "middle_contact": True},
    {"type": "nmos", "flavour1": "hv", "flavour2": "hv", "middle_contact": True},
    {"type": "nmos", "flavour1": "hv", "flavour2": "lv", "l2": 0.13},
    {"type": "pmos", "flavour1": "lv", "flavour2": "hv", "l1": 0.13, "middle_contact": True},
    {"type": "nmos", "flavour1": "lv", "flavour2": "hv", "w1": 0.30, "w2": 2.00, "l1": 0.13,
     "middle_contact": True},
    {"type": "pmos", "flavour1": "hv", "flavour2": "lv", "w1": 2.00, "w2": 0.30, "l2": 0.13,
     "fingers": 3},
    {"type": "pmos", "w1": 0.30, "w2": 0.30, "fingers": 4, "middle_contact": True},
    {"type": "nmos", "flavour1": "lv", "flavour2": "lv", "w1": 0.30, "w2": 0.75, "l1": 0.13,
     "l2": 0.50, "fingers": 2},
    {"type": "nmos", "flavour1": "hv", "flavour2": "lv", "w1": 1.00, "w2": 0.50, "l2": 0.13,
     "fingers": 2, "middle_contact": True},
]

PAIR_SPACE = 3.0
ROW_SPACE = 6.0
PAIR_ROW_HEIGHT = 6.0


def place(top, cell, x, y):
    """Places a slice cell with its left edge at x and returns its width."""
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return sl.snap(cell.dbbox().right)


def build(layout):
    library.register()
    top = layout.create_cell(TOP)

    def pcell(name, parameters):
        cell = layout.create_cell(name, library.NAME, parameters)
        if cell is None:
            raise RuntimeError(f"{library.NAME} has no PCell {name}")
        return cell

    # row of inverters between taps, abutted on the slice
    edge_tap = pcell("tap", {})
    x = place(top, edge_tap, 0.0, 0.0)
    for parameters in INVERTERS:
        x += place(top, pcell("inverter", parameters), x, 0.0)
        x += place(top, edge_tap, x, 0.0)

    # the same row flipped above, sharing the VDD rail and the 1.2 V NWell
    flipped = db.DCplxTrans(1.0, 0.0, True, 0.0, 2 * sl.HEIGHT)
    for instance in list(top.each_inst()):
        top.insert(db.DCellInstArray(instance.cell_index, flipped * instance.dcplx_trans))

    # taps alone, in a flipped row under the first so the two share the VSS rail
    x = 0.0
    for parameters in TAPS:
        cell = pcell("tap", parameters)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, x, 0.0)))
        x += cell.dbbox().right + 2.0

    # stacked pairs
    x, y = 0.0, -sl.HEIGHT - ROW_SPACE - PAIR_ROW_HEIGHT
    for parameters in PAIRS:
        cell = pcell("stacked_pair", parameters)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y)))
        x += box.width() + PAIR_SPACE
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/pcells/grid.gds")
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    top = build(layout)
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    print(f"{path} ({top.name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
