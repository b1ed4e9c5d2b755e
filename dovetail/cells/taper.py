"""dovetail_taper_hv and dovetail_taper_lv: chains of inverters sized by their schematics."""

from dovetail.cells import schematic
from dovetail.pcells import inverter
from dovetail.pcells.canvas import Canvas, LayoutError

HV = "dovetail_taper_hv"
LV = "dovetail_taper_lv"

# each stage: its NMOS and PMOS in the schematic, input net, output net
STAGES = {
    HV: ("hv", (("XN1", "XP1", "A", "n1"), ("XN2", "XP2", "n1", "n2"), ("XN3", "XP3", "n2", "Y"))),
    LV: ("lv", (("XN", "XP", "A", "Y"),)),
}

# Metal3 tracks: nets alternate between a track over the PMOS row and one over the NMOS row,
# so that the tracks of neighbouring stages never meet
HIGH_TRACK = inverter.A_TRACK
LOW_TRACK = inverter.Y_TRACK


def sizes(name, path=None):
    """(wn, wp, l, fingers, input, output) of each stage, read from the schematic."""
    devices = schematic.read(name, path)
    flavour, stages = STAGES[name]
    found = []
    for nmos_name, pmos_name, gate, out in stages:
        nmos, pmos = devices[nmos_name], devices[pmos_name]
        for device, model in ((nmos, f"sg13_{flavour}_nmos"), (pmos, f"sg13_{flavour}_pmos")):
            if device.model != model:
                raise LayoutError(f"{name}: {device.name} is {device.model}, not {model}")
            if device.nodes[:2] != (out, gate):
                raise LayoutError(f"{name}: {device.name} must have drain {out} and gate {gate}")
        if nmos.m != pmos.m or nmos.l != pmos.l:
            raise LayoutError(f"{name}: {nmos.name} and {pmos.name} need the same fingers and length")
        found.append((nmos.w, pmos.w, nmos.l, nmos.m, gate, out))
    return flavour, found


def draw(layout, name):
    flavour, stages = sizes(name)
    if len(stages) == 1:
        wn, wp, l, fingers, _, _ = stages[0]
        return inverter.draw_inverter(layout, name, flavour, wn, wp, l, fingers)

    width, y_pin_x, xs = inverter.chain_size([(l, fingers) for _, _, l, fingers, _, _ in stages])

    canvas = Canvas(layout, name, width)
    canvas.furniture()
    for x0, (wn, wp, l, fingers, gate, out) in zip(xs, stages):
        inverter.stage(canvas, flavour, x0, wn, wp, l, fingers, gate, out)

    nets = [stages[0][4]] + [stage[5] for stage in stages]
    tracks = [HIGH_TRACK if index % 2 == 0 else LOW_TRACK for index in range(len(nets))]
    a_pin = canvas.pin(nets[0], inverter.A_PIN_X, tracks[0])
    y_pin = canvas.pin(nets[-1], y_pin_x, tracks[-1])
    for index, (net, track) in enumerate(zip(nets, tracks)):
        extra = [a_pin] if index == 0 else [y_pin] if index == len(nets) - 1 else []
        canvas.route(net, track, extra=extra)
    canvas.check()
    return canvas.cell


def draw_hv(layout):
    return draw(layout, HV)


def draw_lv(layout):
    return draw(layout, LV)
