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

# front end and vias, for tracing a pin's net down to its gates and diffusion
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
THICK_OXIDE = (44, 0)
VIA_ABOVE = {"Metal1": (19, 0), "Metal2": (29, 0)}

# The kit's layout rules apply one set of antenna rules to both gate oxides (SG13G2 Layout Rules,
# section 7.1 Antenna Rules, note 1), and its tech LEF gives ratios for OXIDE1 alone. OpenROAD
# checks a pin against its OXIDE1 figures only, so thick-oxide gates go under OXIDE1 too, where
# OXIDE2 would leave them unchecked.
OXIDE_MODELS = {"thin": "OXIDE1", "thick": "OXIDE1"}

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
    gate_areas: dict = field(default_factory=dict)   # by antenna model, database units squared
    diffusion_area: int = 0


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
    probes = {name: [] for name in entry.ports}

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
            probes[net].append((metal, point))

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

    _antennas(layout, cell, macro, probes)
    return macro


# antenna figures

def _flat_copy(layout, cell):
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    return flat, top


def _extractor(layout, cell):
    """Nets from gate and diffusion up to Metal3, and the pin layer of each metal to probe."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec, name):
        index = _layer(layout, spec)
        if index is None:
            return extractor.make_layer(name)
        return extractor.make_layer(index, name)

    activ = layer(ACTIV, "Activ")
    poly = layer(GATPOLY, "GatPoly")
    gate = poly & activ
    diffusion = activ - poly
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")

    below = layer(CONT, "Cont")
    pairs = [(gate, poly), (poly, below), (diffusion, below)]
    markers = {}
    for metal, (drawing, pin, _) in METALS.items():
        wire = layer(drawing, metal)
        markers[metal] = layer(pin, f"{metal} pin")
        pairs += [(below, wire), (below, markers[metal]), (wire, markers[metal])]
        if metal in VIA_ABOVE:
            via = layer(VIA_ABOVE[metal], f"via above {metal}")
            pairs += [(wire, via), (markers[metal], via)]
            below = via

    for first, second in pairs:
        extractor.connect(first)
        extractor.connect(second)
        extractor.connect(first, second)
    extractor.extract_netlist()
    return extractor, gate, diffusion, markers


def _antennas(layout, cell, macro, probes):
    """Gate area by antenna model and diffusion area of every signal pin's net in the cell."""
    flat, top = _flat_copy(layout, cell)
    extractor, gate, diffusion, markers = _extractor(flat, top)
    thick_oxide = _region(flat, top, THICK_OXIDE)

    for pin in macro.pins:
        if pin.use != "SIGNAL":
            continue
        gates = db.Region()
        diffusions = db.Region()
        for metal, point in probes[pin.name]:
            net = extractor.probe_net(markers[metal], point)
            gates += extractor.shapes_of_net(net, gate, True)
            diffusions += extractor.shapes_of_net(net, diffusion, True)
        gates.merge()

        thick = (gates & thick_oxide).area()
        for oxide, area in (("thin", gates.area() - thick), ("thick", thick)):
            if area:
                model = OXIDE_MODELS[oxide]
                pin.gate_areas[model] = pin.gate_areas.get(model, 0) + area
        pin.diffusion_area = diffusions.merged().area()

        if not pin.gate_areas and not pin.diffusion_area:
            raise LefError(f"pin {pin.name} of {cell.name} reaches no gate and no diffusion "
                           f"inside the cell, so it has no antenna figures")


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


def _area(value):
    return f"{value * DBU * DBU:.6f}"


def _antenna_lines(pin):
    """Diffusion first, then each model with its gate area, in the kit's order, on each pin metal."""
    metals = [metal for metal in METALS if any(port[0] == metal for port in pin.ports)]
    lines = []
    if pin.diffusion_area:
        lines += [f"    ANTENNADIFFAREA {_area(pin.diffusion_area)} LAYER {metal} ;"
                  for metal in metals]
    for model, area in sorted(pin.gate_areas.items()):
        lines.append(f"    ANTENNAMODEL {model} ;")
        lines += [f"      ANTENNAGATEAREA {_area(area)} LAYER {metal} ;" for metal in metals]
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
        lines += _antenna_lines(pin)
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
