"""Transistor strings, contacts and ties drawn by PDKMaster's layouter in c4m-pdk-ihpsg13g2's
technology and placed into a klayout.db cell with pdkmaster.io.klayout."""

import functools
import math
import sys
from dataclasses import dataclass

import klayout.db as db

MODELS = {"lvn": "sg13g2_lv_nmos", "lvp": "sg13g2_lv_pmos", "hvn": "sg13g2_hv_nmos", "hvp": "sg13g2_hv_pmos"}

# layers that the slice's bands already carry from edge to edge
BAND_LAYERS = ((14, 0), (31, 0), (44, 0))       # pSD, NWell, ThickGateOx


@functools.cache
def kit():
    """c4m-pdk-ihpsg13g2, imported once; the import takes a few seconds."""
    try:
        from c4m.pdk import ihpsg13g2
    except ImportError as error:
        raise ImportError(f"the dovetail cells draw their devices through PDKMaster, and this Python "
                          f"({sys.version.split()[0]}) cannot import c4m-pdk-ihpsg13g2: {error}") from error
    return ihpsg13g2


@dataclass
class Column:
    """A contacted diffusion: its net, centre x, bottom y, Activ height and Metal1 strip height."""
    net: str
    x: float
    low: float
    height: float
    strip: float


@dataclass
class Gate:
    """One transistor: gate net, centre x, bottom y of its Activ, w and l."""
    net: str
    x: float
    low: float
    w: float
    l: float


def _primitives():
    return kit().tech.primitives


def _centre(low, size):
    """Where to place a wire of this size so that it starts at low. The layouter puts the
    lower edge at -size/2 floored to the grid, so an odd size would otherwise land half a
    grid step off."""
    grid = kit().tech.grid
    return round(low + math.ceil(size / 2 / grid - 1e-6) * grid, 6)


def _contact_sizes():
    """Cont's width, its Activ enclosure and the Metal1 end enclosure, from the technology."""
    cont = _primitives()["Cont"]
    activ = cont.min_bottom_enclosure[0].max()
    metal = cont.min_top_enclosure[0].max()
    return cont.width, activ, metal


def _diffusion_params(band, bulk):
    """Implant, well and oxide of an Activ in this band, as the layouter takes them; bulk is the
    well's net."""
    prims = _primitives()
    params = {}
    if band.endswith("p"):
        params.update(bottom_implant=(prims["pSD"],), bottom_well=prims["NWell"], well_net=bulk)
    if band.startswith("hv"):
        params["bottom_oxide"] = prims["ThickGateOx"]
    return params


class Drawing:
    """One PDKMaster circuit and layout; finish() writes it into a klayout.db cell."""

    def __init__(self, name):
        pdk = kit()
        self.circuit = pdk.cktfab.new_circuit(name=name)
        self.layouter = pdk.layoutfab.new_circuitlayouter(circuit=self.circuit, boundary=None)
        self.nets = {}
        self.count = 0

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.circuit.new_net(name=name, external=False)
        return self.nets[name]

    def transistor(self, band, gate, source, drain, bulk):
        """A MOSFET at gate.x with its Activ from gate.low; the source and drain reach
        the layouter's least sd width to either side."""
        prims = _primitives()
        self.count += 1
        instance = self.circuit.instantiate(prims[MODELS[band]], name=f"m{self.count}", w=gate.w, l=gate.l)
        for port, net in (("gate", gate.net), ("sourcedrain1", source), ("sourcedrain2", drain),
                          ("bulk", bulk)):
            self.net(net).childports += instance.ports[port]
        self.layouter.place(instance, x=gate.x, y=gate.low + gate.w / 2)

    def diffusion_contact(self, band, column, bulk):
        """Contacts up a diffusion column, with its Activ and a Metal1 strip of the given height."""
        prims = _primitives()
        width, activ, metal = _contact_sizes()
        self.layouter.add_wire(
            net=self.net(column.net), wire=prims["Cont"], x=column.x, y=_centre(column.low, column.height),
            bottom=prims["Activ"], bottom_width=width + 2 * activ, bottom_height=column.height,
            top_enclosure="wide", top_width=width + 2 * metal, top_height=column.strip,
            **_diffusion_params(band, self.net(bulk)))

    def gate_contact(self, net, x, y):
        """One contact on GatPoly; its Metal1 is the contact with the end enclosure across x."""
        prims = _primitives()
        self.layouter.add_wire(net=self.net(net), wire=prims["Cont"], x=x, y=y, bottom=prims["GatPoly"],
                               top_enclosure="wide")

    def tie(self, band, net, x1, x2, low, high):
        """A substrate or well tie filling x1 to x2 and low to high, with contacts along its
        longer side under a Metal1 strip."""
        prims = _primitives()
        params = _diffusion_params(band, self.net(net))
        if band.endswith("n"):
            params["bottom_implant"] = (prims["pSD"],)      # p+ in the substrate
        else:
            del params["bottom_implant"]                    # n+ in the well
        width, activ, end = _contact_sizes()
        strip = width + 2 * end
        if high - low >= x2 - x1:
            metal = {"top_enclosure": "wide", "top_width": strip, "top_height": high - low - 2 * activ}
        else:
            metal = {"top_enclosure": "tall", "top_width": x2 - x1 - 2 * activ, "top_height": strip}
        self.layouter.add_wire(
            net=self.net(net), wire=prims["Cont"], x=_centre(x1, x2 - x1), y=_centre(low, high - low),
            bottom=prims["Activ"], bottom_width=x2 - x1, bottom_height=high - low, **metal, **params)

    def finish(self, layout, cell, clip=None):
        """Copies the drawing into cell; pSD, NWell and ThickGateOx are cut to clip (x1, x2) if given."""
        from pdkmaster.io.klayout import export2db
        pdk = kit()
        scratch = layout.create_cell(f"{cell.name}$pdkmaster")
        export2db(self.layouter.layout, pya_layout=layout, pya_cell=scratch, gds_layers=pdk.gds_layers)
        dbu = layout.dbu
        bbox = scratch.bbox()
        for index in layout.layer_indexes():
            shapes = scratch.shapes(index)
            if shapes.is_empty():
                continue
            info = layout.get_info(index)
            region = db.Region(shapes)
            if clip is not None and (info.layer, info.datatype) in BAND_LAYERS:
                window = db.Box(round(clip[0] / dbu), bbox.bottom - 1, round(clip[1] / dbu), bbox.top + 1)
                region = region & db.Region(window)
            cell.shapes(index).insert(region.merged())
        scratch.delete()
