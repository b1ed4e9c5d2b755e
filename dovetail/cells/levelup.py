"""dovetail_levelup: cross-coupled converter from the 1.2 V to the 3.3 V domain."""

from dovetail import slice as sl
from dovetail.cells import schematic
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, LayoutError

NAME = "dovetail_levelup"
WIDTH = 11.0
ROW_X = 0.60                # puts the output column on a routing track
BUS_WIDTH = 0.26

# Metal3 tracks; xb, an and miss share y = 6.0 in spans that do not meet
A_LOW, A_HIGH = 3.0, 9.0
AN_LOW, AN_MIDDLE, AN_HIGH = 2.5, 6.0, 10.0
XB_TRACK = 6.0
X_TRACK, X_LINK = 5.0, 8.5
MISS_TRACK = 6.0
N1_TRACK, N2_TRACK = 9.0, 9.5
VDD_TRACK = 11.0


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


def draw(layout):
    devices = schematic.read(NAME)
    canvas = Canvas(layout, NAME, WIDTH)
    canvas.furniture()

    # 3.3 V NMOS: output NMOS, the legs and the hold device in one Activ, then the detector NMOS
    chain = Chain(devices).device("XOUT_N", "Y").device("XLEG_XB").device("XLEG_X").device("XHOLD")
    legs = chain.place(canvas, "hvn", ROW_X, tie=False)
    detector_n = Chain(devices).device("XDET_N", "VSS")
    detector_n = detector_n.place(canvas, "hvn", legs.x0 + legs.width + r.ACTIV_SPACE, tie=False)

    # 3.3 V PMOS: output PMOS and the xb-side pair, then the x-side pair and the guard's chain
    pull_xb = Chain(devices).device("XOUT_P", "Y").pair("XSER_XB", "XCROSS_XB").place(canvas, "hvp", ROW_X)
    chain = Chain(devices).pair("XSER_X", "XCROSS_X", "x")
    chain.device("XDIODE_1").device("XDIODE_2").device("XDET_P")
    pull_x = chain.place(canvas, "hvp", pull_xb.x0 + pull_xb.width + r.ACTIV_SPACE)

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

    # guard: the detector's drains and the hold gate, the diode links, and both detector gates to VDD
    points = [column(detector_n, "miss"), column(pull_x, "miss"), gate(legs, "miss")]
    for terminal in points:
        canvas.riser("miss", terminal.x, terminal.y, MISS_TRACK, via1=(terminal.y,), via2=(MISS_TRACK,))
    canvas.track("miss", MISS_TRACK, min(t.x for t in points), max(t.x for t in points))
    for net, y in (("n1", N1_TRACK), ("n2", N2_TRACK)):
        points = [column(pull_x, net), gate(pull_x, net)]
        for terminal in points:
            canvas.riser(net, terminal.x, terminal.y, y, via1=(terminal.y,), via2=(y,))
        canvas.track(net, y, points[0].x, points[1].x)
    detect_n, detect_p = gate(detector_n, "VDD"), gate(pull_x, "VDD")
    canvas.riser("VDD", detect_n.x, detect_n.y, sl.HEIGHT, via1=(detect_n.y, sl.HEIGHT), via2=(VDD_TRACK,))
    canvas.riser("VDD", detect_p.x, detect_p.y, VDD_TRACK, via1=(detect_p.y,), via2=(VDD_TRACK,))
    canvas.track("VDD", VDD_TRACK, detect_p.x, detect_n.x)

    canvas.check()
    return canvas.cell
