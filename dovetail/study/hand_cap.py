"""Wiring capacitance of one net worked out from the kit's layer capacitances and the drawn shapes.

The kit lists its layer capacitances in its Magic technology file (libs.tech/magic, the
nominal section written by capiche): per layer an area and a perimeter capacitance to the
substrate, an area capacitance to each layer below, and a sidewall capacitance between two
facing edges of one layer, C/L = Cs / (s + offset) at a spacing s. KLayout-PEX reads the same
table (its ihp-sg13g2 technology), so the two extractions and this calculation start from one
set of numbers; they differ in how they apply them.

The net's shapes come from KLayout-PEX's LVS report, which names each layout net after the
schematic, so every shape of another net is known too. Each term below is a sum over those
shapes, in aF, with one stated rule each:

* plate: each face of the net's poly (off the channels, which the device model holds), Metal1,
  Metal2 and Metal3 faces the first conductor above or below it, of any net, or the substrate;
  where that conductor is another net's, the area takes the kit's capacitance between the two
  layers; under nothing, the face takes the layer's area capacitance to the substrate. Faces on
  the net's own shapes count nothing.
* sidewall: each stretch of the net's edge that faces another net's edge on the same layer
  within HALO, the nearer one only, takes Cs * length / (s + offset), once for the pair. The
  coefficient is the pair's coupling as the kit states it.
* fringe: each stretch of edge takes the layer's perimeter capacitance scaled by
  (2 / pi) * atan(alpha * d), d being the distance to the nearest facing conductor on the layer
  (HALO where there is none) and alpha one fiftieth of the layer's area capacitance in aF/um2,
  the fringe model of Magic that KLayout-PEX follows. The fringe onto conductors of lower layers
  is taken at the substrate's coefficient.

The sum is a hand calculation in the sense that each term is area or length times a coefficient;
it is no field solution, and it stands or falls with the table.
"""

import math
from dataclasses import dataclass

from dovetail import parasitics

HALO = 8.0                 # um, KLayout-PEX's side halo for the kit
FRINGE_ALPHA = 0.02        # per um per aF/um2 of area capacitance (Magic's fringe scale)

# (name, layer in KLayout-PEX's LVS report, Magic type of the kit's table), bottom to top
LAYERS = (("poly", "poly_con", "allpoly"), ("metal1", "metal1_con", "allm1"),
          ("metal2", "metal2_con", "allm2"), ("metal3", "metal3_con", "allm3"))
DIFFUSION = (("nsd_fet", "psd_fet"), "alldifflvnonfet")
ACTIV = (1, 0)             # the kit's Activ drawing layer, for the channels under the poly

class HandError(ValueError):
    pass


def read_table(text):
    """The kit's nominal layer capacitances (dovetail.parasitics), with every entry the
    calculation takes."""
    table = parasitics.read_table(text)
    needed = [kind for _, _, kind in LAYERS]
    missing = [f"area {kind}" for kind in needed if kind not in table.area]
    missing += [f"perimeter {kind}" for kind in needed if kind not in table.perimeter]
    missing += [f"sidewall {kind}" for kind in needed if kind not in table.sidewall]
    for index, (_, _, upper) in enumerate(LAYERS):
        for _, _, lower in LAYERS[:index]:
            if (upper, lower) not in table.overlap:
                missing.append(f"overlap {upper} over {lower}")
        if index and (upper, DIFFUSION[1]) not in table.overlap:
            missing.append(f"overlap {upper} over {DIFFUSION[1]}")
    if missing:
        raise HandError(f"the table lacks {', '.join(missing)}")
    return table


def fringe_fraction(distance, area_cap):
    """The share of a layer's perimeter capacitance that reaches out to distance (um)."""
    if distance <= 0:
        raise HandError(f"a facing distance of {distance} um")
    return (2 / math.pi) * math.atan(FRINGE_ALPHA * area_cap * distance)


def sidewall_cap(length, spacing, coefficient, offset):
    """aF between two facing edges of one layer, length and spacing in um."""
    if spacing + offset <= 0:
        raise HandError(f"a spacing of {spacing} um with offset {offset} um")
    return coefficient * length / (spacing + offset)


@dataclass(frozen=True)
class Terms:
    """aF of each kind of term, per layer name."""
    plate: dict
    sidewall: dict
    fringe: dict

    @property
    def total(self):
        return sum(self.plate.values()) + sum(self.sidewall.values()) + sum(self.fringe.values())


def table_pair(table):
    """Coupling per um of one facing pair as the table states it: Cs / (s + offset), in aF/um."""
    kinds = {name: kind for name, _, kind in LAYERS}

    def pair(layer, spacing):
        coefficient, offset = table.sidewall[kinds[layer]]
        return sidewall_cap(1.0, spacing, coefficient, offset)
    return pair


def net_terms(own, others, activ, table, dbu, pair=None):
    """The three terms for one net.

    own and others map each name of LAYERS, and 'diffusion', to a merged klayout.db.Region of
    that net's shapes and of every other net's; activ is the drawn Activ, whose overlap with
    the poly is the channels. pair(layer name, spacing in um) gives the coupling per um of one
    facing pair in aF/um, the table's own by default.
    """
    import klayout.db as db

    um2 = dbu * dbu
    pair = pair or table_pair(table)
    names = [name for name, _, _ in LAYERS]
    kinds = {name: kind for name, _, kind in LAYERS}
    own = dict(own)
    own["poly"] = own["poly"] - activ          # the channels are the device model's
    every = {name: (own[name] + others[name]).merged() for name in names + ["diffusion"]}
    plate, side, fringe = {}, {}, {}
    for index, name in enumerate(names):
        kind = kinds[name]
        shapes = own[name]
        value = 0.0
        # downwards: the first conductor below, then the diffusion, then the substrate
        rest = shapes.dup()
        for lower in list(reversed(names[:index])) + (["diffusion"] if name != "poly" else []):
            lower_kind = kinds.get(lower, DIFFUSION[1])
            value += table.overlap[(kind, lower_kind)] * (rest & others[lower]).area() * um2
            rest -= every[lower]
        value += table.area[kind] * rest.area() * um2
        # upwards: another net's conductor above, the first one only
        rest = shapes.dup()
        for upper in names[index + 1:]:
            value += table.overlap[(kinds[upper], kind)] * (rest & others[upper]).area() * um2
            rest -= every[upper]
        plate[name] = value

        pairs = shapes.separation_check(others[name], int(round(HALO / dbu)), False, db.Metrics.Projection)
        value, facing = 0.0, 0.0
        near = 0.0
        for edges in pairs.each():
            length, spacing = edges.first.length() * dbu, edges.distance() * dbu
            value += pair(name, spacing) * length
            near += table.perimeter[kind] * length * fringe_fraction(spacing, table.area[kind])
            facing += length
        side[name] = value
        open_edge = max(0.0, shapes.perimeter() * dbu - facing)
        fringe[name] = near + table.perimeter[kind] * open_edge * fringe_fraction(HALO, table.area[kind])
    return Terms(plate, side, fringe)


@dataclass(frozen=True)
class Geometry:
    """The drawn shapes of every net of one extracted unit, by schematic net name and layer name
    (those of LAYERS and 'diffusion'), with the unit's Activ and database unit."""
    nets: dict
    activ: object
    dbu: float

    def own_and_others(self, net):
        if net not in self.nets:
            raise HandError(f"no net {net} in the LVS report")
        import klayout.db as db

        own = self.nets[net]
        others = {}
        for layer in own:
            region = db.Region()
            for name, shapes in self.nets.items():
                if name != net:
                    region += shapes[layer]
            others[layer] = region.merged()
        return own, others


def load(lvsdb, unit_gds, circuit, names):
    """Geometry of a KLayout-PEX run from its LVS report and the unit it extracted; names maps
    the layout's net names to the schematic's (dovetail.study.kpex.net_names)."""
    import klayout.db as db

    report = db.LayoutVsSchematic()
    try:
        report.read(str(lvsdb))
    except RuntimeError as error:
        raise HandError(f"{lvsdb}: not an LVS report ({error})") from None
    top = report.netlist().circuit_by_name(circuit)
    if top is None:
        raise HandError(f"{lvsdb}: no circuit {circuit}")
    wanted = {name: (layer,) for name, layer, _ in LAYERS}
    wanted["diffusion"] = DIFFUSION[0]
    regions = {}
    for layers in wanted.values():
        for layer in layers:
            regions[layer] = report.layer_by_name(layer)
            if regions[layer] is None:
                raise HandError(f"{lvsdb}: no layer {layer}")
    nets = {}
    for net in top.each_net():
        name = names.get(net.expanded_name(), net.expanded_name())
        shapes = {}
        for key, layers in wanted.items():
            region = db.Region()
            for layer in layers:
                region += report.shapes_of_net(net, regions[layer], True)
            shapes[key] = region.merged()
        if name in nets:
            raise HandError(f"{lvsdb}: two nets named {name}")
        nets[name] = shapes
    dbu = report.internal_layout().dbu
    layout = db.Layout()
    layout.read(str(unit_gds))
    cell = layout.cell(circuit)
    if cell is None:
        raise HandError(f"{unit_gds}: no cell {circuit}")
    if abs(layout.dbu - dbu) > 1e-12:
        raise HandError(f"{unit_gds} has a database unit of {layout.dbu} um against {dbu} um in {lvsdb}")
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    return Geometry(nets, activ, dbu)


def terms(geometry, net, table, pair=None):
    own, others = geometry.own_and_others(net)
    if all(own[name].is_empty() for name, _, _ in LAYERS):
        raise HandError(f"net {net} has no wiring")
    return net_terms(own, others, geometry.activ, table, geometry.dbu, pair)


def partner(geometry, net, other, table, pair=None):
    """aF of sidewall coupling between two nets over every layer (see partner_sidewall)."""
    pair = pair or table_pair(table)
    own, _ = geometry.own_and_others(net)
    if other not in geometry.nets:
        raise HandError(f"no net {other} in the LVS report")
    return sum(partner_sidewall(own[name], geometry.nets[other][name], name, pair, geometry.dbu)
               for name, _, _ in LAYERS)


def partner_sidewall(own, partner, name, pair, dbu):
    """aF of sidewall coupling between a net's shapes and one other net's on layer name, each
    facing stretch within HALO taken once; other nets in between are not counted as shields."""
    import klayout.db as db

    value = 0.0
    pairs = own.separation_check(partner, int(round(HALO / dbu)), False, db.Metrics.Projection)
    for edges in pairs.each():
        value += pair(name, edges.distance() * dbu) * edges.first.length() * dbu
    return value
