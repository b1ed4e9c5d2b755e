"""LEF abstracts of the row cells, read from their GDS."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dovetail import catalog
from dovetail.slice import HEIGHT, SITE_NAME, SITE_WIDTH, sites

GENERATOR = "python -m dovetail.views.lef"
DBU = 0.001
BOUNDARY = (189, 4)

# name: drawing, pin, label
METALS = {
    "Metal1": ((8, 0), (8, 2), (8, 25)),
    "Metal2": ((10, 0), (10, 2), (10, 25)),
    "Metal3": ((30, 0), (30, 2), (30, 25)),
}
RAIL_METAL = "Metal1"
RAILS = ("VDD", "VSS")
SUPPLY_USE = {"VDD": "POWER", "VDDIO": "POWER", "VSS": "GROUND"}

HEADER = """\
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
"""


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    ports: list = field(default_factory=list)        # (metal, polygon)


@dataclass
class Macro:
    name: str
    width: int                                        # database units
    height: int
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)  # (metal, polygon)


# reading the layout

def load(gds, name):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell {name}")
    return layout, cell


def _layer(layout, spec):
    return layout.find_layer(db.LayerInfo(*spec))


def _region(layout, cell, spec, deep=True):
    index = _layer(layout, spec)
    if index is None:
        return db.Region()
    if deep:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def _labels(layout, cell, spec):
    index = _layer(layout, spec)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)]


def _um(value):
    return f"{value * DBU:.3f}"


def _outline(layout, cell):
    boundary = _region(layout, cell, BOUNDARY, deep=False)
    if boundary.is_empty():
        raise LefError(f"cell {cell.name} has no prBoundary shape ({BOUNDARY[0]}/{BOUNDARY[1]})")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary of {cell.name} starts at ({_um(box.left)}, {_um(box.bottom)}), "
                       f"not at the origin")
    if abs(box.height() * DBU - HEIGHT) > DBU / 2:
        raise LefError(f"prBoundary of {cell.name} is {_um(box.height())} um high, "
                       f"the slice is {HEIGHT:.3f} um")
    try:
        sites(box.width() * DBU)
    except ValueError:
        raise LefError(f"prBoundary of {cell.name} is {_um(box.width())} um wide, "
                       f"not a whole number of {SITE_WIDTH:.3f} um sites") from None
    return box.width(), box.height()


# pins and obstructions

def abstract(layout, cell):
    if abs(layout.dbu - DBU) > 1e-9:
        raise LefError(f"database unit of {cell.name} is {layout.dbu} um, LEF is written in {DBU} um")
    try:
        entry = catalog.cell(cell.name)
    except KeyError as error:
        raise LefError(error.args[0]) from None

    width, height = _outline(layout, cell)
    macro = Macro(cell.name, width, height)
    ports = {name: [] for name in entry.ports}

    for metal, (drawing, pin, label) in METALS.items():
        pins = _region(layout, cell, pin).merged()
        metal_shapes = (_region(layout, cell, drawing) + pins).merged()
        pieces = list(metal_shapes.each())
        pin_shapes = list(pins.each())
        owners = {}

        for text in _labels(layout, cell, label):
            net = text.string
            point = db.Point(text.x, text.y)
            place = f"label {net} on {metal} at ({_um(point.x)}, {_um(point.y)})"
            if net not in ports:
                raise LefError(f"{place} names no port of {cell.name} in the catalogue "
                               f"({', '.join(entry.ports)})")
            if not any(shape.inside(point) for shape in pin_shapes):
                raise LefError(f"{place} touches no pin shape on {metal} "
                               f"({pin[0]}/{pin[1]})")

            # the pin shape is part of exactly one merged metal piece
            index = next(number for number, piece in enumerate(pieces) if piece.inside(point))
            other = owners.setdefault(index, net)
            if other != net:
                raise LefError(f"labels {other} and {net} of {cell.name} are on one {metal} shape")

        for index, piece in enumerate(pieces):
            if index in owners:
                ports[owners[index]].append((metal, piece))
            else:
                macro.obstructions.append((metal, piece))

    directions = {pin.name: pin.direction.upper() for pin in entry.pins}
    for name in entry.ports:
        if not ports[name]:
            raise LefError(f"port {name} of {cell.name} has no label on {', '.join(METALS)}")
        if name in SUPPLY_USE:
            macro.pins.append(Pin(name, "INOUT", SUPPLY_USE[name], ports[name]))
        else:
            macro.pins.append(Pin(name, directions[name], "SIGNAL", ports[name]))
    return macro


# writing

def _shapes(polygon):
    """Rectangles (or trapezoids on a slanted edge) that tile the polygon."""
    across = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    down = polygon.decompose_trapezoids(db.Polygon.TD_vtrapezoids)
    pieces = down if len(down) < len(across) else across
    lines = []
    for piece in pieces:
        if piece.is_box():
            box = piece.bbox()
            lines.append(("RECT", (box.left, box.bottom, box.right, box.top)))
        else:
            lines.append(("POLYGON", tuple(value for point in piece.each_point_hull()
                                           for value in (point.x, point.y))))
    return lines


def _geometry(shapes, indent):
    lines = []
    for metal in METALS:
        entries = sorted(entry for shape_metal, polygon in shapes if shape_metal == metal
                         for entry in _shapes(polygon))
        if not entries:
            continue
        lines.append(f"{indent}LAYER {metal} ;")
        for keyword, values in entries:
            lines.append(f"{indent}  {keyword} {' '.join(_um(value) for value in values)} ;")
    return lines


def _port_order(port):
    metal, polygon = port
    box = polygon.bbox()
    return list(METALS).index(metal), box.bottom, box.left, box.top, box.right


def macro_text(macro):
    lines = [
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {macro.name} 0.000 0.000 ;",
        f"  SIZE {_um(macro.width)} BY {_um(macro.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;"]
        if pin.name in RAILS and any(metal == RAIL_METAL for metal, _ in pin.ports):
            lines.append("    SHAPE ABUTMENT ;")
        for port in sorted(pin.ports, key=_port_order):
            lines.append("    PORT")
            lines += _geometry([port], "      ")
            lines.append("    END")
        lines.append(f"  END {pin.name}")
    if macro.obstructions:
        lines.append("  OBS")
        lines += _geometry(macro.obstructions, "    ")
        lines.append("  END")
    lines.append(f"END {macro.name}")
    return "\n".join(lines) + "\n"


def _document(body):
    return f"# Generated by {GENERATOR}\n{HEADER}\n{body}\nEND LIBRARY\n"


def cell_lef(layout, cell):
    return _document(macro_text(abstract(layout, cell)))


def site_lef():
    return _document(
        f"SITE {SITE_NAME}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {SITE_WIDTH:.3f} BY {HEIGHT:.3f} ;\n"
        f"END {SITE_NAME}\n")


def write(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR,
        description="Write the LEF abstract of row cells from their GDS. "
                    "In --gds and --out, {cell} stands for the cell name.")
    parser.add_argument("--gds", help="GDS file, e.g. build/gds/{cell}.gds")
    parser.add_argument("--cell", action="append", default=[], help="cell name, repeatable")
    parser.add_argument("--out", help="LEF file, e.g. lef/{cell}.lef")
    parser.add_argument("--site", help="also write the site LEF here")
    parser.add_argument("cells", nargs="*", help="more cell names")
    options = parser.parse_args(argv)

    names = options.cell + options.cells
    if not names and not options.site:
        parser.error("give at least one cell, or --site")
    if names and not (options.gds and options.out):
        parser.error("cells need --gds and --out")
    if len(names) > 1 and "{cell}" not in options.out:
        parser.error("several cells need {cell} in --out")

    try:
        if options.site:
            write(site_lef(), options.site)
        for name in names:
            layout, cell = load(options.gds.format(cell=name), name)
            write(cell_lef(layout, cell), options.out.format(cell=name))
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
