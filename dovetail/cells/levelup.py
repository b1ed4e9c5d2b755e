"""dovetail_levelup: cross-coupled converter from the 1.2 V to the 3.3 V domain."""

from dovetail import slice as sl
from dovetail.cells import schematic
from dovetail.pcells import devices as pdk
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, LayoutError, Mos, Terminal, gap_to_gate, snap

NAME = "dovetail_levelup"
WIDTH = 12.0                # 11.5 um draws; an even number of sites keeps the row's gaps even
ROW_X = 0.60                # puts the output column on a routing track
BUS_WIDTH = 0.26
FEED = ("XFEED_1", "XFEED_2", "XFEED_3", "XFEED_4", "XFEED_5")

# Metal3 tracks; xb, an and miss share y = 6.0 in spans that do not meet
A_LOW, A_HIGH = 3.0, 9.0
AN_LOW, AN_MIDDLE, AN_HIGH = 2.5, 6.0, 10.0
XB_TRACK = 6.0
X_TRACK, X_LINK = 5.0, 8.5
MISS_TRACK = 6.0


class Chain:
    """Devices along one Activ, each sharing its end diffusion with the next."""

    def __init__(self, devices):
        self.devices = devices
        self.gates, self.diffusions, self.widths = [], [], []
        self.lengths = set()

    def _extend(self, first, gates, diffusions, widths):
        if self.diffusions and self.diffusions[-1] != first:
            raise LayoutError(f"{first} cannot share the diffusion of {self.diffusions[-1]}")
        if not self.diffusions:
            self.diffusions.append(first)
        self.gates += gates
        self.diffusions += diffusions
        self.widths += widths

    def device(self, name, start=None):
        """All fingers of one device, from the diffusion on net start."""
        device = self.devices[name]
        drain, gate, source, _ = device.nodes
        start = start or (self.diffusions[-1] if self.diffusions else source)
        if start not in (drain, source):
            raise LayoutError(f"{name} has no diffusion on {start}")
        other = drain if start == source else source
        nets = [start if k % 2 == 0 else other for k in range(device.m + 1)]
        self.lengths.add(device.l)
        self._extend(nets[0], [gate] * device.m, nets[1:], [device.w] * device.m)
        return self

    def pair(self, series, cross, start=None):
        """A series limiter and its cross-coupled PMOS as one stacked pair, middle uncontacted."""
        outer, inner = self.devices[series], self.devices[cross]
        if outer.nodes[0] != inner.nodes[2] or outer.m != 1 or inner.m != 1:
            raise LayoutError(f"{series} and {cross} are no stacked pair")
        supply, out = outer.nodes[2], inner.nodes[0]
        start = start or (self.diffusions[-1] if self.diffusions else supply)
        if start == supply:
            order, nets = (outer, inner), [None, out]
        elif start == out:
            order, nets = (inner, outer), [None, supply]
        else:
            raise LayoutError(f"the pair {series} and {cross} has no diffusion on {start}")
        self.lengths.update((outer.l, inner.l))
        self._extend(start, [d.nodes[1] for d in order], nets, [d.w for d in order])
        return self

    def place(self, canvas, band, x0, tie=True):
        if len(self.lengths) != 1:
            raise LayoutError("the gates of one Activ need one length")
        device = canvas.mos(band, x0, self.widths, self.lengths.pop(), self.gates, self.diffusions)
        if tie:
            canvas.tie_to_supply(device)
        return device


def column(device, net, index=0):
    return [t for t in device.terminals if t.kind == "sd" and t.net == net][index]


def gate(device, net):
    return next(t for t in device.terminals if t.kind == "gate" and t.net == net)


def ground_bus(canvas, device, down):
    """Joins the VSS columns of a 3.3 V NMOS row on a Metal1 bus under it, strapped to the rail at down."""
    half = r.CONT / 2 + r.M1_ENDCAP
    top = sl.HVN_BAND[0] + r.ACTIV_CONT_ENCLOSURE - r.M1_SPACE
    bottom = top - BUS_WIDTH
    xs = [t.x for t in device.terminals if t.kind == "sd" and t.net == "VSS"]
    for x in xs:
        canvas.box("metal1", x - half, bottom, x + half, sl.HVN_BAND[0] + r.ACTIV_CONT_ENCLOSURE, "VSS")
    canvas.box("metal1", min(xs) - half, bottom, max(xs) + half, top, "VSS")
    for x in down:
        canvas.box("metal1", x - half, 0, x + half, bottom, "VSS")


def feed_strips(devices):
    """The feed's devices in series from VDDIO to miss: the nets at the ends of each, their size and gate."""
    ends, net = [], "VDDIO"
    for name in FEED:
        device = devices[name]
        drain, _, source, _ = device.nodes
        if net not in (drain, source) or device.m != 1:
            raise LayoutError(f"{name} is no single finger with a diffusion on {net}")
        ends.append((net, drain if net == source else source))
        net = ends[-1][1]
    if net != "miss":
        raise LayoutError(f"the feed ends on {net}, not on miss")
    kinds = {(devices[name].w, devices[name].l, devices[name].nodes[1]) for name in FEED}
    if len(kinds) != 1:
        raise LayoutError("the feed's devices need one width, one length and one gate")
    return (ends, *kinds.pop())


def feed(canvas, devices, start, gate_x):
    """The feed as Activ strips stacked up the 3.3 V PMOS band under one gate, a device each, joined
    end to end on Metal1. The bottom strip shares the contacted column start on its left, and the gate
    is contacted under it at gate_x. Returns the gate and the far end of the last strip."""
    ends, w, l, gate_net = feed_strips(devices)
    if start.net != ends[0][0]:
        raise LayoutError(f"the feed starts on {ends[0][0]}, not on {start.net}")
    bottom, top = snap(start.low - r.ACTIV_CONT_ENCLOSURE), sl.HVP_BAND[1]
    if abs(start.high - start.low + 2 * r.ACTIV_CONT_ENCLOSURE - w) > 1e-6:
        raise LayoutError(f"the column at x = {start.x} is not as wide as the feed's {w} um")
    # Spread over the whole band, the second strip clears the end of the x-side pair's gate by just Gat.d.
    pitch = snap((top - bottom - w) / (len(ends) - 1))
    if pitch - w < r.ACTIV_SPACE - 1e-9:
        raise LayoutError(f"{len(ends)} strips of {w} um do not fit the hvp band")
    reach = r.CONT / 2 + gap_to_gate(l)
    edge = r.CONT / 2 + r.ACTIV_CONT_ENCLOSURE
    left = start.x
    gate_left = snap(left + reach)
    gate_right = snap(gate_left + l)
    right = snap(gate_right + reach)
    if right + edge > canvas.width - sl.EDGE_MARGIN + 1e-9:
        raise LayoutError(f"the feed runs past the cell edge margin at x = {right + edge}")
    inset = r.POLY_CONT_ENCLOSURE + r.CONT / 2
    if not gate_left + inset <= gate_x <= gate_right - inset:
        raise LayoutError(f"the feed's gate contact at x = {gate_x} leaves its gate")

    # strips through PDKMaster, turning back at alternate ends
    drawing = pdk.Drawing(canvas.cell.name)
    gate_x0 = snap((gate_left + gate_right) / 2)
    contacts = {}
    for index, (first, last) in enumerate(ends):
        low = snap(bottom + index * pitch)
        middle = snap(low + w / 2)
        nets = (first, last) if index % 2 == 0 else (last, first)
        drawing.transistor("hvp", pdk.Gate(gate_net, gate_x0, low, w, l), nets[0], nets[1], "VDDIO")
        for x, net in zip((left, right), nets):
            if index > 0 or x != left:
                drawing.diffusion_contact("hvp", pdk.Column(net, x, low, w, snap(w - 2 * r.ACTIV_CONT_ENCLOSURE)),
                                          "VDDIO")
            contacts.setdefault((x, net), []).append(middle)
    drawing.gate_contact(gate_net, gate_x, snap(bottom - r.POLY_CONT_ACTIV_SPACE - r.CONT / 2))
    drawing.finish(canvas.layout, canvas.cell, clip=(0, canvas.width))

    # links between strips
    half = r.CONT / 2 + r.M1_ENDCAP
    for (x, net), ys in contacts.items():
        if len(ys) > 1:
            canvas.box("metal1", x - half, min(ys) - r.CONT / 2, x + half, max(ys) + r.CONT / 2, net)
    last = ends[-1][1]
    x = right if len(ends) % 2 else left
    (y,) = contacts[x, last]
    end = Terminal(last, x, y, "sd", snap(y - r.CONT / 2), snap(y + r.CONT / 2))

    # one gate over every strip, contacted below the bottom one like a gate bar
    poly_low = bottom - r.POLY_CONT_ACTIV_SPACE - r.CONT - r.POLY_CONT_ENCLOSURE
    canvas.box("gatpoly", gate_left, poly_low, gate_right, bottom + (len(ends) - 1) * pitch + w + r.POLY_ENDCAP)
    metal_low, metal_high = bottom - r.POLY_CONT_ACTIV_SPACE - 0.34, bottom - r.POLY_CONT_ACTIV_SPACE
    canvas.box("metal1", gate_x - 0.15, metal_low, gate_x + 0.15, metal_high, gate_net)
    return Terminal(gate_net, gate_x, snap((metal_low + metal_high) / 2), "gate"), end


def draw(layout):
    devices = schematic.read(NAME)
    canvas = Canvas(layout, NAME, WIDTH)
    canvas.furniture()

    # 3.3 V NMOS: output NMOS, the legs and the hold device in one Activ, then the detector NMOS
    chain = Chain(devices).device("XOUT_N", "Y").device("XLEG_XB").device("XLEG_X").device("XHOLD")
    legs = chain.place(canvas, "hvn", ROW_X, tie=False)
    # the detector's gate on a routing track, because its VDD riser crosses the cell's top edge
    detector_n = Chain(devices).device("XDET_N", "VSS")
    first = legs.x0 + legs.width + r.ACTIV_SPACE
    offset = Mos("hvn", detector_n.widths, devices["XDET_N"].l, detector_n.gates,
                 detector_n.diffusions).columns()[1][0]
    detector_n = detector_n.place(canvas, "hvn", snap(sl.next_track(first + offset) - offset), tie=False)

    # 3.3 V PMOS: output PMOS and the xb-side pair, then the x-side pair and the feed on its supply
    pull_xb = Chain(devices).device("XOUT_P", "Y").pair("XSER_XB", "XCROSS_XB").place(canvas, "hvp", ROW_X)
    chain = Chain(devices).pair("XSER_X", "XCROSS_X", "x")
    pull_x = chain.place(canvas, "hvp", pull_xb.x0 + pull_xb.width + r.ACTIV_SPACE, tie=False)
    feed_gate, feed_end = feed(canvas, devices, column(pull_x, "VDDIO"), gate(detector_n, "VDD").x)

    # input inverter at the left edge, under and over the rows
    inverter_n = Chain(devices).device("XIN_N", "VSS").place(canvas, "lvn", sl.EDGE_MARGIN)
    inverter_p = Chain(devices).device("XIN_P", "VDD").place(canvas, "lvp", sl.EDGE_MARGIN)

    # the NMOS rows reach VSS through a bus, clear of the input inverter
    clear = inverter_n.x0 + inverter_n.width + r.M1_SPACE + r.CONT / 2 + r.M1_ENDCAP
    for device in (legs, detector_n):
        ground_bus(canvas, device, [t.x for t in device.terminals
                                    if t.kind == "sd" and t.net == "VSS" and t.x > clear])

    # Y: straight up from the NMOS drain to the PMOS drain, and the pin on that riser
    low, high = column(legs, "Y"), column(pull_xb, "Y")
    if abs(low.x - high.x) > 1e-6:
        raise LayoutError("the two output drains must share one column")
    canvas.riser("Y", low.x, low.y, high.y, via1=(low.y, high.y))
    canvas.pin("Y", low.x, (low.y + high.y) / 2, length=high.y - low.y + 0.2)

    # xb: the output gates, both leg drains, the pair's drain and the x-side cross gate
    out_n, out_p = gate(legs, "xb"), gate(pull_xb, "xb")
    cross_x, pair_drain = gate(pull_x, "xb"), column(pull_xb, "xb")
    drains = [t for t in legs.terminals if t.kind == "sd" and t.net == "xb"]
    canvas.riser("xb", out_n.x, out_n.y, out_p.y, via1=(out_n.y, out_p.y), via2=(XB_TRACK,))
    for terminal in drains + [cross_x, pair_drain]:
        canvas.riser("xb", terminal.x, terminal.y, XB_TRACK, via1=(terminal.y,), via2=(XB_TRACK,))
    xs = [out_n.x, cross_x.x, pair_drain.x] + [t.x for t in drains]
    canvas.track("xb", XB_TRACK, min(xs), max(xs))

    # x: leg drains and hold drain on a low track, up to the pair's drain and the xb-side cross gate
    drains = [t for t in legs.terminals if t.kind == "sd" and t.net == "x"]
    for terminal in drains:
        canvas.riser("x", terminal.x, terminal.y, X_TRACK, via1=(terminal.y,), via2=(X_TRACK,))
    pair_drain, cross_xb = column(pull_x, "x"), gate(pull_xb, "x")
    canvas.riser("x", pair_drain.x, X_TRACK, X_LINK, via1=(pair_drain.y,), via2=(X_TRACK, X_LINK))
    canvas.riser("x", cross_xb.x, cross_xb.y, X_LINK, via1=(cross_xb.y,), via2=(X_LINK,))
    canvas.track("x", X_TRACK, pair_drain.x, max(t.x for t in drains))
    canvas.track("x", X_LINK, cross_xb.x, pair_drain.x)

    # A: pin, the input gates and one riser through the leg bar and the xb-side limiter
    a_pin = canvas.pin("A", sl.ROUTE_OFFSET, A_LOW)
    canvas.via("via2", *a_pin)
    lv_n, lv_p = gate(inverter_n, "A"), gate(inverter_p, "A")
    legs_a, limiter_a = gate(legs, "A"), gate(pull_xb, "A")
    if abs(legs_a.x - limiter_a.x) > 1e-6:
        raise LayoutError("the leg bar and the limiter gate on A must share one column")
    canvas.riser("A", lv_n.x, lv_n.y, A_LOW, via1=(lv_n.y,), via2=(A_LOW,))
    canvas.riser("A", legs_a.x, A_LOW, A_HIGH, via1=(legs_a.y, limiter_a.y), via2=(A_LOW, A_HIGH))
    canvas.riser("A", lv_p.x, A_HIGH, lv_p.y, via1=(lv_p.y,), via2=(A_HIGH,))
    canvas.track("A", A_LOW, a_pin[0], legs_a.x)
    canvas.track("A", A_HIGH, lv_p.x, legs_a.x)

    # an: from the NMOS drain to the leg bar and the x-side limiter, then over to the PMOS drain
    drain_n, drain_p = column(inverter_n, "an"), column(inverter_p, "an")
    legs_an, limiter_an = gate(legs, "an"), gate(pull_x, "an")
    canvas.riser("an", drain_n.x, drain_n.y, AN_LOW, via1=(drain_n.y,), via2=(AN_LOW,))
    canvas.riser("an", legs_an.x, AN_LOW, AN_MIDDLE, via1=(legs_an.y,), via2=(AN_LOW, AN_MIDDLE))
    canvas.riser("an", limiter_an.x, AN_MIDDLE, AN_HIGH, via1=(limiter_an.y,), via2=(AN_MIDDLE, AN_HIGH))
    canvas.riser("an", drain_p.x, AN_HIGH, drain_p.y, via1=(drain_p.y,), via2=(AN_HIGH,))
    canvas.track("an", AN_LOW, drain_n.x, legs_an.x)
    canvas.track("an", AN_MIDDLE, limiter_an.x, legs_an.x)
    canvas.track("an", AN_HIGH, drain_p.x, limiter_an.x)

    # VDDIO: the feed's links leave no room above the shared supply column for a Metal1 strap
    supply = column(pull_x, "VDDIO")
    half = r.CONT / 2 + r.M1_ENDCAP
    via_y = snap(supply.low + r.M1_VIA_STRIP / 2)
    canvas.box("metal1", supply.x - half, supply.low, supply.x + half, supply.low + r.M1_VIA_STRIP, "VDDIO")
    canvas.riser("VDDIO", supply.x, via_y, sl.VDDIO_Y, via1=(via_y,), via2=(sl.VDDIO_Y,))

    # miss: the detector's drain up to the feed's end, and the hold gate on the track
    drain, hold = column(detector_n, "miss"), gate(legs, "miss")
    pad = r.VIA / 2 + r.M1_ENDCAP
    left, right = min(drain.x, feed_end.x) - half, max(drain.x, feed_end.x) + half
    short = r.M1_AREA / (2 * pad) - (right - left)
    if short > 0:
        left, right = snap(left - short / 2 - r.GRID), snap(right + short / 2 + r.GRID)
    canvas.box("metal1", left, feed_end.y - pad, right, feed_end.y + pad, "miss")
    canvas.riser("miss", drain.x, drain.y, feed_end.y, via1=(drain.y, feed_end.y), via2=(MISS_TRACK,))
    canvas.riser("miss", hold.x, hold.y, MISS_TRACK, via1=(hold.y,), via2=(MISS_TRACK,))
    canvas.track("miss", MISS_TRACK, hold.x, drain.x)

    # VDD: the detector gate and the feed's gate on one riser to the rail
    detect = gate(detector_n, "VDD")
    canvas.riser("VDD", detect.x, detect.y, sl.HEIGHT, via1=(detect.y, feed_gate.y, sl.HEIGHT))

    canvas.check()
    return canvas.cell
