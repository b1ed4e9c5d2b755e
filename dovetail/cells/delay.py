"""dovetail_delay_fixed: three 3.3 V inverters, a level-down latch onto VDD and a VDDIO-low detector."""

import math

from dovetail import slice as sl
from dovetail.cells import schematic
from dovetail.pcells import inverter
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import SUPPLY_NETS as SUPPLIES
from dovetail.pcells.canvas import Canvas, LayoutError, Mos, snap, tie

NAME = "dovetail_delay_fixed"

# each inverter: its NMOS and PMOS in the schematic, input net, output net
STAGES = (("XN1", "XP1", "A", "a1"), ("XN2", "XP2", "a1", "a2"), ("XN3", "XP3", "a2", "a3"))
LATCH_N = ("XLN_YB", "XLN_Y")
LATCH_P = ("XLP_Y", "XLP_YB")
SET = "XSET"
# a 3.3 V NMOS from VDD onto Y, gated by a2, so Y rises on gate drive from VDDIO
BOOST = "XUP_Y"
HOLD = "XHOLD_Y"
SENSE = "XSENSE"
PULLDOWN = "XSENSE_PD"
# the two 1.2 V inverters from s to ok, in one Activ per band
BUFFER = (("XOK1_N", "XOK1_P", "s", "sn"), ("XOK2_N", "XOK2_P", "sn", "ok"))

# the latch, its hold and the detector's 3.3 V devices: model, drain, gate, source
DEVICES = {
    "XLN_YB": ("sg13_hv_nmos", "yb", "a2", "VSS"),
    "XLN_Y": ("sg13_hv_nmos", "Y", "a3", "VSS"),
    "XLP_Y": ("sg13_lv_pmos", "Y", "yb", "VDD"),
    "XLP_YB": ("sg13_lv_pmos", "yb", "Y", "VDD"),
    SET: ("sg13_hv_nmos", "yb", "Y", "VSS"),
    HOLD: ("sg13_lv_pmos", "Y", "ok", "VDD"),
    SENSE: ("sg13_hv_nmos", "VDD", "VDDIO", "s"),
    PULLDOWN: ("sg13_hv_nmos", "s", "VDD", "VSS"),
}

# Metal3 tracks; a1 and a3 share a track in spans that do not meet
TRACKS = {"A": 11.0, "a1": 5.0, "a2": 6.5, "a3": 5.0, "yb": 10.0, "Y": 11.5, "s": 6.0, "sn": 9.0, "ok": 12.5}

GATE_BAR = 0.30             # poly of a gate bar, as Canvas.mos draws it
TIE_WIDTH = 0.40
PSD_TO_TIE = 0.03           # pSD.d1
M2_PITCH = r.M2_WIDTH + r.M2_SPACE
SLIDE = 0.05
DROP_END = 0.145            # Metal2 of a drop past its Via1 and Via2, as Canvas.route draws it


def _check(device, model, drain, gate, source):
    if device.model != model:
        raise LayoutError(f"{NAME}: {device.name} is {device.model}, not {model}")
    if device.nodes[:3] != (drain, gate, source):
        raise LayoutError(f"{NAME}: {device.name} must have drain {drain}, gate {gate} and source {source}")


def sizes(path=None, name=NAME):
    """The schematic's devices, checked against the topology this generator draws."""
    devices = schematic.read(name, path)
    buffer = [key for stage in BUFFER for key in stage[:2]]
    wanted = [key for stage in STAGES for key in stage[:2]] + list(DEVICES) + buffer
    missing = [key for key in wanted if key not in devices]
    if missing:
        raise LayoutError(f"{NAME}: the schematic lacks {', '.join(missing)}")
    for nmos, pmos, gate, out in STAGES:
        _check(devices[nmos], "sg13_hv_nmos", out, gate, "VSS")
        _check(devices[pmos], "sg13_hv_pmos", out, gate, "VDDIO")
        if devices[nmos].m != devices[pmos].m or devices[nmos].l != devices[pmos].l:
            raise LayoutError(f"{NAME}: {nmos} and {pmos} need the same fingers and length")
    for key, (model, drain, gate, source) in DEVICES.items():
        _check(devices[key], model, drain, gate, source)
    if BOOST in devices:
        _check(devices[BOOST], "sg13_hv_nmos", "VDD", "a2", "Y")
        if devices[BOOST].m != 1:
            raise LayoutError(f"{NAME}: {BOOST} has one finger")
    for nmos, pmos, gate, out in BUFFER:
        _check(devices[nmos], "sg13_lv_nmos", out, gate, "VSS")
        _check(devices[pmos], "sg13_lv_pmos", out, gate, "VDD")
    for key in [SET, HOLD, SENSE, PULLDOWN] + buffer:
        if devices[key].m != 1:
            raise LayoutError(f"{NAME}: {key} has one finger")
    if not devices["XLP_Y"].l == devices["XLP_YB"].l == devices[HOLD].l:
        raise LayoutError(f"{NAME}: the latch PMOS and {HOLD} need one length")
    for side in (0, 1):
        if devices[BUFFER[0][side]].l != devices[BUFFER[1][side]].l:
            raise LayoutError(f"{NAME}: {BUFFER[0][side]} and {BUFFER[1][side]} need one length")
    return devices


def _alternate(source, drain, fingers):
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def _terminal(device, net, kind):
    return [t for t in device.terminals if t.net == net and t.kind == kind]


def _width(band, device, gate, source, drain):
    return Mos(band, device.w, device.l, [gate] * device.m, _alternate(source, drain, device.m)).width


def draw(layout, path=None, name=NAME):
    devices = sizes(path, name)
    stages = [(devices[nmos], devices[pmos], gate, out) for nmos, pmos, gate, out in STAGES]
    _, _, stage_xs = inverter.chain_size([(nmos.l, nmos.m) for nmos, _, _, _ in stages])

    # x of the latch legs after the stages, the latch PMOS and the hold above them
    last, _, gate, out = stages[-1]
    legs = _legs(devices)
    legs_x = [snap(stage_xs[-1] + _width("hvn", last, gate, "VSS", out) + r.ACTIV_SPACE)]
    pulls = _pulls(devices)
    pull_x = legs_x[0]
    pull_drops = _drops(Mos("lvp", *pulls), pull_x)
    for index, leg in enumerate(legs):
        # A leg slides right until none of its Metal2 drops lands beside one from the latch PMOS
        # above, where the two would short or leave a notch and two Via2 too close. The boost
        # stays under the PMOS's VDD column.
        fixed = index == 0 and BOOST in devices
        while not fixed and _crowded(_drops(Mos("hvn", *leg), legs_x[-1]), pull_drops):
            legs_x[-1] = snap(legs_x[-1] + SLIDE)
        legs_x.append(snap(legs_x[-1] + Mos("hvn", *leg).width + r.ACTIV_SPACE))

    # the detector right of the legs, the buffer one Metal2 pitch past the sense's VDD riser
    sense_x = legs_x.pop()
    pulldown, sense = devices[PULLDOWN], devices[SENSE]
    pulldown_nets = [pulldown.nodes[0], pulldown.nodes[2]]
    sense_nets = [sense.nodes[2], sense.nodes[0]]
    sense_mos = Mos("hvn", sense.w, sense.l, [sense.nodes[1]], sense_nets)
    # the sense's VDD column on a routing track, because its riser crosses the cell's top edge
    drain_offset = sense_mos.columns()[0][-1]
    sense_x = snap(sl.next_track(sense_x + drain_offset) - drain_offset)
    pulldown_width = Mos("hvn", pulldown.w, pulldown.l, [pulldown.nodes[1]], pulldown_nets).width
    buffer_x = snap(sense_x + sense_mos.columns()[0][-1] + M2_PITCH - r.ACTIV_CONT_ENCLOSURE - r.CONT / 2)
    buffer = [_buffer(devices, pmos) for pmos in (False, True)]
    buffer_end = buffer_x + Mos("lvn", *buffer[0]).width
    right = max(sense_x + pulldown_width, buffer_end) + sl.EDGE_MARGIN
    # An odd number of sites: with the converter's even count, a pad lane's cells then take an
    # even count and every gap in the row is a whole number of two-site fill cells.
    sites = math.ceil((right + sl.ROUTE_OFFSET) / sl.SITE_WIDTH - 1e-6)
    width = sl.SITE_WIDTH * (sites + 1 - sites % 2)

    # The 3.3 V NWell keeps a tie of its own to VDDIO, under the sense's gate drop, because
    # signoff's LVS otherwise names an untied well by the devices it holds.
    tie_x = snap(sense_x + sense_mos.columns()[1][0])
    tie_span = (tie_x - TIE_WIDTH / 2, tie_x + TIE_WIDTH / 2)
    gap = (tie_span[0] - PSD_TO_TIE, tie_span[1] + PSD_TO_TIE)

    canvas = Canvas(layout, name, width)
    canvas.furniture(pselect_gaps=[("hvp",) + gap])
    tie(canvas, "hvp", *tie_span, "VDDIO")

    # devices
    for x0, (nmos, pmos, gate, out) in zip(stage_xs, stages):
        inverter.stage(canvas, "hv", x0, nmos.w, pmos.w, nmos.l, nmos.m, gate, out)
    boosts = []
    for x0, (widths, length, gates, diffusions) in zip(legs_x, legs):
        leg = canvas.mos("hvn", x0, widths, length, gates, diffusions)
        for terminal in _terminal(leg, "VSS", "sd"):
            canvas.strap("VSS", terminal.x, terminal.low, terminal.high)
        boosts += _terminal(leg, "VDD", "sd")
    pull = canvas.mos("lvp", pull_x, *pulls)
    canvas.tie_to_supply(pull)
    for low in boosts:
        high = [terminal for terminal in _terminal(pull, "VDD", "sd") if abs(terminal.x - low.x) < 1e-6][0]
        canvas.riser("VDD", low.x, low.y, high.y, via1=(low.y, high.y))
    pulldown_row = canvas.mos("hvn", sense_x, pulldown.w, pulldown.l, [pulldown.nodes[1]], pulldown_nets)
    canvas.tie_to_supply(pulldown_row)
    # the sense over the pull-down's gate bar
    sense_low = sl.HVN_BAND[0] + pulldown.w + r.POLY_ACTIV_SPACE + GATE_BAR + r.POLY_SPACE + r.POLY_ENDCAP
    sense_row = canvas.mos("hvn", sense_x, sense.w, sense.l, [sense.nodes[1]], sense_nets, low=sense_low)
    for band, widths in zip(("lvn", "lvp"), buffer):
        canvas.tie_to_supply(canvas.mos(band, buffer_x, *widths))

    # the sense's gate up to the VDDIO track and the tie
    gate_terminal = _terminal(sense_row, "VDDIO", "gate")[0]
    canvas.riser("VDDIO", gate_terminal.x, gate_terminal.y, sl.VDDIO_Y,
                 via1=(gate_terminal.y, sl.VDDIO_Y), via2=(sl.VDDIO_Y,))

    # The sense's drain and the pull-down's gate join on Metal1 and rise on Metal2 to the VDD
    # rail; a Metal1 strap up from the drain would pass too close to the sense's own gate bar.
    # The Via1 sits on the cell's edge, where it meets its mirror image in the row above.
    drain = _terminal(sense_row, "VDD", "sd")[0]
    gate_terminal = _terminal(pulldown_row, "VDD", "gate")[0]
    half = r.CONT / 2 + r.M1_ENDCAP
    canvas.box("metal1", drain.x - half, drain.low, gate_terminal.x + half, drain.high, "VDD")
    canvas.box("metal1", gate_terminal.x - half, gate_terminal.y, gate_terminal.x + half, drain.high, "VDD")
    canvas.riser("VDD", drain.x, drain.y, sl.HEIGHT, via1=(drain.y, sl.HEIGHT))

    # signal nets, and the pins at either edge
    a_pin = canvas.pin("A", inverter.A_PIN_X, TRACKS["A"])
    y_pin = canvas.pin("Y", width - sl.ROUTE_OFFSET, TRACKS["Y"])
    nets = ["A"] + [stage[3] for stage in STAGES] + ["yb", "Y"] + [stage[2] for stage in BUFFER] + ["ok"]
    for net in nets:
        extra = [a_pin] if net == "A" else [y_pin] if net == "Y" else []
        canvas.route(net, TRACKS[net], extra=extra)
    canvas.check()
    return canvas.cell


def _legs(devices):
    """(widths, length, gates, diffusions) of each latch leg; XSET shares the yb leg's Activ. The
    boost comes first in an Activ of its own, so that its VDD column lies under the latch PMOS's
    first VDD column, which starts at the same x."""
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
    if BOOST in devices:
        boost = devices[BOOST]
        legs.insert(0, ([boost.w], boost.l, ["a2"], ["VDD", "Y"]))
    return legs


def _drops(device, x0):
    """(net, x) of each signal drop that Canvas.route will draw for a device at x0."""
    columns, gate_xs, _ = device.columns()
    drops = [(net, snap(x0 + x)) for net, x in zip(device.diffusions, columns)
             if net is not None and net not in SUPPLIES]
    for index, (net, x) in enumerate(zip(device.gates, gate_xs)):
        if index == 0 or device.gates[index - 1] != net:
            drops.append((net, snap(x0 + x)))
    return drops


def _crowded(drops, others):
    """Whether a drop from a leg up to its track comes within a Metal2 space of a drop from the
    latch PMOS down to its track; two of one net that merge into one are fine."""
    for net, x in drops:
        for other, x_other in others:
            apart = abs(x - x_other)
            if apart >= M2_PITCH - 1e-6 or (net == other and apart < r.M2_WIDTH):
                continue
            if net == other or TRACKS[net] + 2 * DROP_END + r.M2_SPACE > TRACKS[other] - 1e-6:
                return True
    return False


def _pulls(devices):
    """(widths, length, gates, diffusions) of one Activ for both latch PMOS, sharing the VDD
    column between them, and the hold on its end with its drain on Y outermost."""
    widths, gates, nets = [], [], []
    for device in [devices[key] for key in LATCH_P]:
        if device.m % 2:
            raise LayoutError(f"{NAME}: {device.name} needs an even number of fingers")
        part = _alternate("VDD", device.nodes[0], device.m)
        nets += part if not nets else part[1:]
        widths += [device.w] * device.m
        gates += [device.nodes[1]] * device.m
    hold = devices[HOLD]
    return widths + [hold.w], hold.l, gates + [hold.nodes[1]], nets + [hold.nodes[0]]


def _buffer(devices, pmos):
    """(widths, length, gates, diffusions) of the buffer's NMOS or PMOS: the two inverters share
    their source column."""
    first, second = (devices[stage[1 if pmos else 0]] for stage in BUFFER)
    supply = first.nodes[2]
    return ([first.w, second.w], first.l, [first.nodes[1], second.nodes[1]],
            [first.nodes[0], supply, second.nodes[0]])
