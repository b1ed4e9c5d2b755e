"""dovetail_levelup: cross-coupled converter from the 1.2 V to the 3.3 V domain."""

import math

from dovetail import slice as sl
from dovetail.cells import schematic
from dovetail.pcells.canvas import Canvas, snap

NAME = "dovetail_levelup"
WIDTH = 19.0
GAP = 0.50


def fingers(device, count):
    """Diffusion nets of a device folded into fingers around its drain."""
    drain, _, source, _ = device.nodes
    if count != device.m:
        raise ValueError(f"{device.name} has m = {device.m}; the layout folds it into {count}")
    return [source if k % 2 == 0 else drain for k in range(count + 1)]


def draw(layout):
    devices = schematic.read(NAME)
    canvas = Canvas(layout, NAME, WIDTH)
    canvas.furniture()

    def place(band, x, gates, diffusions, size):
        device = canvas.mos(band, x, size.w, size.l, gates, diffusions)
        canvas.tie_to_supply(device)
        return device

    # input inverter, A to an, two fingers
    n, p = devices["XIN_N"], devices["XIN_P"]
    inverter = place("lvn", 0.55, ["A"] * 2, fingers(n, 2), n)
    place("lvp", 0.55, ["A"] * 2, fingers(p, 2), p)
    x = inverter.x0 + inverter.width + GAP

    # legs side by side: VSS | A | xb | A | VSS | an | x | an | VSS
    leg_xb, leg_x = devices["XLEG_XB"], devices["XLEG_X"]
    legs = place("hvn", x, ["A", "A", "an", "an"],
                 fingers(leg_xb, 2) + fingers(leg_x, 2)[1:], leg_xb)
    x = legs.x0 + legs.width + GAP

    # series limiters and the cross-coupled pair, each its own Activ
    for name in ("XSER_XB", "XCROSS_XB", "XSER_X", "XCROSS_X"):
        device = devices[name]
        drain, gate, source, _ = device.nodes
        placed = place("hvp", x, [gate], [source, drain], device)
        x = placed.x0 + placed.width + GAP

    # output inverter on xb
    n, p = devices["XOUT_N"], devices["XOUT_P"]
    place("hvn", x, [n.nodes[1]], [n.nodes[2], n.nodes[0]], n)
    output = place("hvp", x, [p.nodes[1]], [p.nodes[2], p.nodes[0]], p)

    # VDD-missing guard: diode-biased detector over the legs, its pull-down and the hold device at the right end
    chain = [devices[name] for name in ("XDIODE_1", "XDIODE_2", "XDET_P")]
    if len({(d.w, d.l, d.m) for d in chain}) != 1:
        raise ValueError("the detector chain shares one Activ, so its three PMOS need one size")
    # aligned with the legs so the drop from xb passes between two of its gate contacts
    place("hvp", legs.x0, [d.nodes[1] for d in chain],
          [chain[0].nodes[2]] + [d.nodes[0] for d in chain], chain[0])

    # Y pin on the first routing track clear of the output column, then the guard's NMOS
    column = output.terminals[1].x + 0.42
    y_pin_x = snap(sl.ROUTE_OFFSET + sl.ROUTE_PITCH * math.ceil((column - sl.ROUTE_OFFSET) / sl.ROUTE_PITCH))
    x = y_pin_x + GAP
    placed = {}
    for name in ("XDET_N", "XHOLD"):
        device = devices[name]
        drain, gate, source, _ = device.nodes
        placed[name] = place("hvn", x, [gate], [source, drain], device)
        x = placed[name].x0 + placed[name].width + GAP
    rail_x = next(t.x for t in placed["XDET_N"].terminals if t.kind == "gate")

    # signal routing on Metal3 tracks
    a_pin = canvas.pin("A", 0.25, 1.0)
    canvas.route("A", 1.0, extra=[a_pin])
    canvas.route("an", 1.5)
    canvas.route("x", 6.0)
    canvas.route("xb", 6.5)
    canvas.route("sx", 9.0)
    canvas.route("sxb", 9.5)
    canvas.route("n1", 8.5)
    canvas.route("n2", 10.0)
    canvas.route("miss", 11.5)
    canvas.route("VDD", 12.0, rail_x=rail_x)
    y_pin = canvas.pin("Y", y_pin_x, 5.0)
    canvas.route("Y", 5.0, extra=[y_pin])
    canvas.check()
    return canvas.cell
