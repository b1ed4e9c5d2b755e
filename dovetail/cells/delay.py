"""dovetail_delay_fixed: three 3.3 V inverters and a level-down latch onto VDD."""

import math

from dovetail import slice as sl
from dovetail.cells import schematic
from dovetail.pcells import inverter
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, LayoutError, Mos, snap, tie

NAME = "dovetail_delay_fixed"

# each inverter: its NMOS and PMOS in the schematic, input net, output net
STAGES = (("XN1", "XP1", "A", "a1"), ("XN2", "XP2", "a1", "a2"), ("XN3", "XP3", "a2", "a3"))
LATCH_N = ("XLN_YB", "XLN_Y")
LATCH_P = ("XLP_Y", "XLP_YB")
PRESET = "XPRESET"
SET = "XSET"

# the latch and its power-up devices: model, drain, gate, source
LATCH = {
    "XLN_YB": ("sg13_hv_nmos", "yb", "a2", "VSS"),
    "XLN_Y": ("sg13_hv_nmos", "Y", "a3", "VSS"),
    "XLP_Y": ("sg13_lv_pmos", "Y", "yb", "VDD"),
    "XLP_YB": ("sg13_lv_pmos", "yb", "Y", "VDD"),
    PRESET: ("sg13_hv_pmos", "Y", "VDDIO", "VDD"),
    SET: ("sg13_hv_nmos", "yb", "Y", "VSS"),
}

# Metal3 tracks; a1 and a3 share a track in spans that do not meet
TRACKS = {"A": 11.0, "a1": 5.0, "a2": 6.5, "a3": 5.0, "yb": 10.0, "Y": 11.5}

# The preset is a 3.3 V PMOS in the 1.2 V NWell, on an island of thick oxide: its Activ sits
# 0.62 um above the NWell's edge (NW.c1), and the island clears thin Activ by TGO.b.
PRESET_LOW = sl.LV_NWELL_SPAN[0] + 0.62
TGO_OVER_ACTIV = 0.27       # TGO.a
TGO_OVER_GATE = 0.34        # TGO.c
TGO_TO_THIN_ACTIV = 0.27    # TGO.b
TGO_LEAST = 0.86            # TGO.f
TIE_WIDTH = 0.40

# the preset is tried at these shifts to the right
PRESET_STEP = 0.05
PRESET_STEPS = 60

PSD_TO_TIE = 0.03           # pSD.d1


def _check(device, model, drain, gate, source):
    if device.model != model:
        raise LayoutError(f"{NAME}: {device.name} is {device.model}, not {model}")
    if device.nodes[:3] != (drain, gate, source):
        raise LayoutError(f"{NAME}: {device.name} must have drain {drain}, gate {gate} and source {source}")


def sizes(path=None, name=NAME):
    """The schematic's devices, checked against the topology this generator draws."""
    devices = schematic.read(name, path)
    missing = [name for name in [n for stage in STAGES for n in stage[:2]] + list(LATCH_N + LATCH_P)
               + [PRESET, SET] if name not in devices]
    if missing:
        raise LayoutError(f"{NAME}: the schematic lacks {', '.join(missing)}")
    for nmos, pmos, gate, out in STAGES:
        _check(devices[nmos], "sg13_hv_nmos", out, gate, "VSS")
        _check(devices[pmos], "sg13_hv_pmos", out, gate, "VDDIO")
        if devices[nmos].m != devices[pmos].m or devices[nmos].l != devices[pmos].l:
            raise LayoutError(f"{NAME}: {nmos} and {pmos} need the same fingers and length")
    for key, (model, drain, gate, source) in LATCH.items():
        _check(devices[key], model, drain, gate, source)
    for key in (PRESET, SET):
        if devices[key].m != 1:
            raise LayoutError(f"{NAME}: {key} has one finger")
    if devices["XLP_Y"].l != devices["XLP_YB"].l:
        raise LayoutError(f"{NAME}: the latch PMOS need one length")
    return devices


def _alternate(source, drain, fingers):
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def _terminal(device, net, kind):
    return [t for t in device.terminals if t.net == net and t.kind == kind]


def _width(band, device, gate, source, drain):
    return Mos(band, device.w, device.l, [gate] * device.m, _alternate(source, drain, device.m)).width


def draw(layout, path=None, name=NAME):
    """The cell, with the preset at the first place right of the latch PMOS where its gate's
    drop to the VDDIO track clears the drops of the legs."""
    devices = sizes(path, name)
    problems = []
    for step in range(PRESET_STEPS):
        try:
            return _draw(layout, devices, name, step * PRESET_STEP)
        except LayoutError as error:
            problems.append(str(error))
            if layout.has_cell(name):
                layout.delete_cell(layout.cell(name).cell_index())
    # every distinct reason, so that a fault elsewhere in the cell is not hidden behind the preset
    reasons = "; ".join(dict.fromkeys(problems))
    raise LayoutError(f"{name}: no place for {PRESET} in {PRESET_STEPS} shifts: {reasons}")


def _draw(layout, devices, name, preset_shift):
    stages = [(devices[nmos], devices[pmos], gate, out) for nmos, pmos, gate, out in STAGES]
    _, _, stage_xs = inverter.chain_size([(nmos.l, nmos.m) for nmos, _, _, _ in stages])
    latch_p = [devices[key] for key in LATCH_P]
    preset = devices[PRESET]

    # x of the latch legs after the stages, and of the latch PMOS and the preset above them
    last, _, gate, out = stages[-1]
    legs = _legs(devices)
    legs_x = [snap(stage_xs[-1] + _width("hvn", last, gate, "VSS", out) + r.ACTIV_SPACE)]
    for leg in legs:
        legs_x.append(snap(legs_x[-1] + Mos("hvn", *leg).width + r.ACTIV_SPACE))
    legs_end = legs_x.pop() - r.ACTIV_SPACE
    gates = [device.nodes[1] for device in latch_p for _ in range(device.m)]
    widths = [device.w for device in latch_p for _ in range(device.m)]
    pull = Mos("lvp", widths, latch_p[0].l, gates, _pull_diffusions(latch_p))
    pull_x = legs_x[0]
    preset_x = snap(pull_x + pull.width + TGO_TO_THIN_ACTIV + TGO_OVER_ACTIV + preset_shift)
    preset_nets = ["VDD", preset.nodes[0]]
    preset_end = preset_x + Mos("lvp", preset.w, preset.l, ["VDDIO"], preset_nets).width
    right = max(legs_end + sl.EDGE_MARGIN, preset_end + TGO_OVER_ACTIV + 0.62)
    width = sl.SITE_WIDTH * math.ceil((right + sl.ROUTE_OFFSET) / sl.SITE_WIDTH - 1e-6)

    # The 3.3 V NWell is tied here, under the preset's gate, because with 3.3 V PMOS bodies in
    # both NWells the two wells can no longer be told apart by the devices they hold.
    tie_x = snap(preset_x + Mos("lvp", preset.w, preset.l, ["VDDIO"], preset_nets).columns()[1][0])
    tie_span = (tie_x - TIE_WIDTH / 2, tie_x + TIE_WIDTH / 2)
    gap = (tie_span[0] - PSD_TO_TIE, tie_span[1] + PSD_TO_TIE)

    canvas = Canvas(layout, name, width)
    canvas.furniture(pselect_gaps=[("hvp",) + gap])
    tie(canvas, "hvp", *tie_span, "VDDIO")
    canvas.via("via1", tie_x, sl.VDDIO_Y)

    # devices
    for x0, (nmos, pmos, gate, out) in zip(stage_xs, stages):
        inverter.stage(canvas, "hv", x0, nmos.w, pmos.w, nmos.l, nmos.m, gate, out)
    for x0, (widths_n, length, gates_n, diffusions) in zip(legs_x, legs):
        leg = canvas.mos("hvn", x0, widths_n, length, gates_n, diffusions)
        canvas.tie_to_supply(leg)
    pulls = canvas.mos("lvp", pull_x, widths, pull.l, gates, pull.diffusions)
    canvas.tie_to_supply(pulls)
    hold = canvas.mos("lvp", preset_x, preset.w, preset.l, ["VDDIO"], preset_nets, low=PRESET_LOW)
    canvas.tie_to_supply(hold)

    # thick oxide over the preset alone
    low, high = PRESET_LOW, PRESET_LOW + preset.w
    margin_x = max(TGO_OVER_ACTIV, (TGO_LEAST - hold.width) / 2)
    margin_y = max(TGO_OVER_GATE, (TGO_LEAST - preset.w) / 2)
    canvas.box("thickgateox", hold.x0 - margin_x, low - margin_y, hold.x0 + hold.width + margin_x,
               high + margin_y)

    # the preset's gate reaches down to the VDDIO track
    gate_terminal = _terminal(hold, "VDDIO", "gate")[0]
    canvas.riser("VDDIO", gate_terminal.x, gate_terminal.y, sl.VDDIO_Y,
                 via1=(gate_terminal.y,), via2=(sl.VDDIO_Y,))

    # signal nets, and the pins at either edge
    a_pin = canvas.pin("A", inverter.A_PIN_X, TRACKS["A"])
    y_pin = canvas.pin("Y", width - sl.ROUTE_OFFSET, TRACKS["Y"])
    for net in ["A"] + [stage[3] for stage in STAGES] + ["yb", "Y"]:
        extra = [a_pin] if net == "A" else [y_pin] if net == "Y" else []
        canvas.route(net, TRACKS[net], extra=extra)
    canvas.check()
    return canvas.cell


def _legs(devices):
    """(widths, length, gates, diffusions) of each latch leg; XSET shares the yb leg's Activ."""
    legs = []
    for key in LATCH_N:
        device = devices[key]
        drain, gate, _, _ = device.nodes
        legs.append(([device.w] * device.m, device.l, [gate] * device.m,
                     _alternate("VSS", drain, device.m)))
    widths, length, gates, diffusions = legs[0]
    setter = devices[SET]
    if setter.l != length:
        raise LayoutError(f"{NAME}: {SET} needs the length of {LATCH_N[0]}")
    legs[0] = (widths + [setter.w], length, gates + [setter.nodes[1]],
               diffusions + ["VSS" if diffusions[-1] == setter.nodes[0] else setter.nodes[0]])
    return legs


def _pull_diffusions(latch_p):
    """One Activ for both latch PMOS, sharing the VDD column between them."""
    nets = []
    for device in latch_p:
        part = _alternate("VDD", device.nodes[0], device.m)
        if device.m % 2:
            raise LayoutError(f"{NAME}: {device.name} needs an even number of fingers")
        nets += part if not nets else part[1:]
    return nets
