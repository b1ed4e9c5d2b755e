"""Drawing on the slice: devices through PDKMaster, supplies and net routing with klayout.db."""

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from dovetail import slice as sl
from dovetail.pcells import devices as pdk
from dovetail.pcells import rules as r

SUPPLY_NETS = ("VDD", "VDDIO", "VSS")
NMOS_BANDS = ("lvn", "hvn")
PMOS_BANDS = ("lvp", "hvp")

# y of the signal tracks on Metal3, clear of the VDDIO track
M3_TRACKS = tuple(
    round(0.5 + 0.5 * k, 3) for k in range(29)
    if not (sl.VDDIO_Y - sl.VDDIO_WIDTH / 2 - 0.34 < 0.5 + 0.5 * k < sl.VDDIO_Y + sl.VDDIO_WIDTH / 2 + 0.34)
)


class LayoutError(ValueError):
    pass


def snap(value):
    return sl.snap(value)


def gap_to_gate(length):
    """Activ from a contact to the next gate, wide enough for a Metal2 strap on either."""
    return snap(max(r.CONT_GATE_SPACE, 0.42 - r.CONT / 2 - length / 2))


def series_space(length):
    """Activ between two gates with no contact between them."""
    return snap(max(0.25, 0.30 + r.POLY_SPACE + 0.05 - length))


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    kind: str               # sd or gate
    low: float = 0.0        # extent of an sd strip
    high: float = 0.0


@dataclass
class Mos:
    """Gates in one Activ; each gate may have a width of its own, and the Activ steps between."""
    band: str
    widths: list
    l: float
    gates: list
    diffusions: list
    terminals: list = field(default_factory=list)
    x0: float = 0.0

    def __post_init__(self):
        if not isinstance(self.widths, (list, tuple)):
            self.widths = [self.widths] * len(self.gates)
        self.widths = list(self.widths)

    @property
    def w(self):
        return max(self.widths)

    @property
    def flavour(self):
        return self.band[:2]

    @property
    def pmos(self):
        return self.band in PMOS_BANDS

    def stepped(self, index):
        """Whether the diffusion at index lies between two gates of different widths."""
        return 0 < index < len(self.gates) and snap(self.widths[index - 1]) != snap(self.widths[index])

    def step_clearance(self, index):
        """Room between the narrower gate and the step of the Activ beside it: Gat.d from the
        narrower gate's poly, and from its bar where an NMOS bar overhangs a short gate."""
        clear = r.POLY_ACTIV_SPACE
        if not self.pmos:
            clear += max(self.l / 2, 0.15) - self.l / 2
        return clear

    def column_width(self, index):
        """Height of a diffusion column: the narrower of its gates."""
        neighbours = self.widths[max(0, index - 1):index + 1]
        return min(neighbours)

    def columns(self):
        """x of each diffusion column and each gate, from the Activ's left edge."""
        xs, gates = [], []
        x = 0.0
        for index, net in enumerate(self.diffusions):
            contacted = net is not None
            if index == 0:
                xs.append(snap(x + r.ACTIV_CONT_ENCLOSURE + r.CONT / 2))
                x += r.ACTIV_CONT_ENCLOSURE + r.CONT + gap_to_gate(self.l)
            else:
                if contacted:
                    gap = gap_to_gate(self.l)
                    xs.append(snap(x + gap + r.CONT / 2))
                    width = 2 * gap + r.CONT
                else:
                    xs.append(None)
                    width = series_space(self.l)
                    if self.stepped(index):
                        width = max(width, r.ACTIV_STEP_SPACE + self.step_clearance(index))
                if index == len(self.diffusions) - 1:
                    width = gap_to_gate(self.l) + r.CONT + r.ACTIV_CONT_ENCLOSURE
                x += width
            if index < len(self.gates):
                gates.append(snap(x + self.l / 2))
                x += self.l
        return xs, gates, snap(x)

    @property
    def width(self):
        return self.columns()[2]


def check_mos(band, widths, l, gates, diffusions):
    if band not in sl.BANDS:
        raise LayoutError(f"band {band!r} is none of {', '.join(sl.BANDS)}")
    flavour = band[:2]
    low, high = sl.BANDS[band]
    for w in widths:
        if w < r.MIN_WIDTH - 1e-9:
            raise LayoutError(f"w = {w} um is below the least width {r.MIN_WIDTH} um")
        if w > high - low + 1e-9:
            raise LayoutError(f"w = {w} um does not fit the {band} band ({high - low:.2f} um)")
    if l < r.MIN_LENGTH[flavour] - 1e-9:
        raise LayoutError(f"l = {l} um is below the {flavour} least length {r.MIN_LENGTH[flavour]} um")
    for name, value in [("w", w) for w in widths] + [("l", l)]:
        if abs(value / r.GRID - round(value / r.GRID)) > 1e-6:
            raise LayoutError(f"{name} = {value} um is off the {r.GRID} um grid")
    if len(gates) < 1:
        raise LayoutError("fingers must be at least 1")
    if len(widths) != len(gates):
        raise LayoutError("each gate needs one width")
    if len(diffusions) != len(gates) + 1:
        raise LayoutError("a device with n gates has n + 1 diffusions")
    if diffusions[0] is None or diffusions[-1] is None:
        raise LayoutError("the outer diffusions need contacts")
    for index in range(1, len(gates)):
        if gates[index] == gates[index - 1] and snap(widths[index]) != snap(widths[index - 1]):
            raise LayoutError(f"gates {index - 1} and {index} share a bar but differ in width")


class Canvas:
    """One cell on the slice, with per-net bookkeeping of the routing metals."""

    def __init__(self, layout, name, width, cell=None):
        self.layout = layout
        self.cell = cell if cell is not None else layout.create_cell(name)
        self.width = snap(width)
        sl.sites(self.width)
        self.layers = {key: layout.layer(*value) for key, value in r.LAYERS.items()}
        self.routes = defaultdict(lambda: defaultdict(list))    # layer -> net -> boxes
        self.devices = []

    # basic shapes
    def box(self, layer, x1, y1, x2, y2, net=None):
        dbu = self.layout.dbu
        shape = db.Box(round(min(x1, x2) / dbu), round(min(y1, y2) / dbu),
                       round(max(x1, x2) / dbu), round(max(y1, y2) / dbu))
        self.cell.shapes(self.layers[layer]).insert(shape)
        if net is not None:
            self.routes[layer][net].append(shape)
        return shape

    def claim(self, layer, x1, y1, x2, y2, net):
        """Books a shape that PDKMaster drew onto its net for the spacing check."""
        dbu = self.layout.dbu
        self.routes[layer][net].append(db.Box(round(min(x1, x2) / dbu), round(min(y1, y2) / dbu),
                                              round(max(x1, x2) / dbu), round(max(y1, y2) / dbu)))

    def label(self, metal, net, x1, y1, x2, y2):
        pin, text = r.PIN_LAYERS[metal]
        self.box(pin, x1, y1, x2, y2)
        dbu = self.layout.dbu
        trans = db.Trans(round((x1 + x2) / 2 / dbu), round((y1 + y2) / 2 / dbu))
        self.cell.shapes(self.layers[text]).insert(db.Text(net, trans))

    def via(self, layer, x, y):
        half = r.VIA / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    # slice furniture
    def furniture(self, pselect=True, ties=False, pselect_gaps=()):
        """Boundary, rails, track, wells, thick oxide and pSD bands; pselect_gaps holds
        (band, x1, x2) spans left open for N+ ties."""
        width, height = self.width, sl.HEIGHT
        self.box("boundary", 0, 0, width, height)
        half = sl.RAIL_WIDTH / 2
        self.box("metal1", 0, -half, width, half, "VSS")
        self.box("metal1", 0, height - half, width, height + half, "VDD")
        self.label("metal1", "VSS", 0, -half, width, half)
        self.label("metal1", "VDD", 0, height - half, width, height + half)
        low, high = sl.VDDIO_Y - sl.VDDIO_WIDTH / 2, sl.VDDIO_Y + sl.VDDIO_WIDTH / 2
        self.box("metal3", 0, low, width, high, "VDDIO")
        self.label("metal3", "VDDIO", 0, low, width, high)
        self.box("thickgateox", 0, sl.TGO_SPAN[0], width, sl.TGO_SPAN[1])
        self.box("nwell", 0, sl.HV_NWELL_SPAN[0], width, sl.HV_NWELL_SPAN[1])
        self.box("nwell", 0, sl.LV_NWELL_SPAN[0], width, sl.LV_NWELL_SPAN[1])
        if pselect:
            for band, margin in (("hvp", 0.40), ("lvp", 0.30)):     # pSD.i1, pSD.i
                low, high = sl.BANDS[band]
                edges = [0.0]
                for gap_band, x1, x2 in sorted(gaps for gaps in pselect_gaps if gaps[0] == band):
                    edges += [x1, x2]
                edges.append(width)
                for x1, x2 in zip(edges[::2], edges[1::2]):
                    self.box("psd", x1, low - margin, x2, high + margin)

    # devices
    def mos(self, band, x0, w, l, gates, diffusions, low=None):
        """Gates along one Activ; w is one width for all, or a list with one per gate.

        low raises the Activ's lower edge inside its band.
        """
        widths = list(w) if isinstance(w, (list, tuple)) else [w] * len(gates)
        check_mos(band, widths, l, gates, diffusions)
        device = Mos(band, widths, l, list(gates), list(diffusions), x0=snap(x0))
        columns, gate_xs, activ_width = device.columns()
        bottom, top = sl.BANDS[band]
        low = bottom if low is None else snap(low)
        if low < bottom - 1e-9 or low + max(widths) > top + 1e-9:
            raise LayoutError(f"Activ from y = {low} with w = {max(widths)} um leaves the {band} band")
        x0 = device.x0
        if x0 < sl.EDGE_MARGIN - 1e-9 or x0 + activ_width > self.width - sl.EDGE_MARGIN + 1e-9:
            raise LayoutError(f"device at x = {x0} runs past the cell edge margin")
        bar_above = band in NMOS_BANDS
        bulk = "VSS" if bar_above else ("VDD" if band == "lvp" else "VDDIO")

        # transistors and diffusion contacts through PDKMaster; the layouter's least sd width
        # reaches across every uncontacted gap and steps the Activ Act.c from a wider gate
        drawing = pdk.Drawing(self.cell.name)
        for index, (net, x, width) in enumerate(zip(gates, gate_xs, widths)):
            drawing.transistor(band, pdk.Gate(net, x0 + x, low, width, l),
                               diffusions[index] or f"$middle{index}", diffusions[index + 1] or f"$middle{index + 1}",
                               bulk)
        strips = []
        for index, (net, column) in enumerate(zip(diffusions, columns)):
            if net is None:
                continue
            height = device.column_width(index)
            y1, y2 = low, snap(low + height)
            strip_low, strip_high = y1 + r.ACTIV_CONT_ENCLOSURE, y2 - r.ACTIV_CONT_ENCLOSURE
            x = x0 + column
            drawing.diffusion_contact(band, pdk.Column(net, x, low, height, snap(strip_high - strip_low)), bulk)
            grown = strip_high - strip_low < r.M1_VIA_STRIP and net not in SUPPLY_NETS
            if grown:
                # a narrow device's strip grows away from its gate bar to hold the Via1
                if band in PMOS_BANDS:
                    strip_high = strip_low + r.M1_VIA_STRIP
                else:
                    strip_low = strip_high - r.M1_VIA_STRIP
            strips.append((net, x, strip_low, strip_high, grown))

        # gates, grouped by net into bars on the side away from the rail
        groups = []
        for net, x, width in zip(gates, gate_xs, widths):
            if groups and groups[-1][0] == net:
                groups[-1][1].append(x0 + x)
            else:
                groups.append((net, [x0 + x], width))
        bars = []
        for net, xs, width in groups:
            y1, y2 = low, snap(low + width)
            if bar_above:
                poly = (y2 + r.POLY_ACTIV_SPACE, y2 + r.POLY_ACTIV_SPACE + 0.30)
                cont_y = y2 + r.POLY_CONT_ACTIV_SPACE + r.CONT / 2
                metal = (y2 + r.POLY_CONT_ACTIV_SPACE, y2 + r.POLY_CONT_ACTIV_SPACE + 0.34)
            else:
                poly = (y1 - r.POLY_ACTIV_SPACE - 0.30, y1 - r.POLY_ACTIV_SPACE)
                cont_y = y1 - r.POLY_CONT_ACTIV_SPACE - r.CONT / 2
                metal = (y1 - r.POLY_CONT_ACTIV_SPACE - 0.34, y1 - r.POLY_CONT_ACTIV_SPACE)
            for x in xs:
                drawing.gate_contact(net, x, snap(cont_y))
            bars.append((net, xs, width, poly, metal))
        drawing.finish(self.layout, self.cell, clip=(0, self.width))

        # Metal1 strips: the layouter's own on the contacts, grown where a Via1 needs room
        half = r.CONT / 2 + r.M1_ENDCAP
        for net, x, strip_low, strip_high, grown in strips:
            if grown:
                self.box("metal1", x - half, strip_low, x + half, strip_high, net)
            else:
                self.claim("metal1", x - half, strip_low, x + half, strip_high, net)
            device.terminals.append(Terminal(net, snap(x), snap((strip_low + strip_high) / 2), "sd",
                                             snap(strip_low), snap(strip_high)))

        # each finger's poly carried on to its bar, the bar, and the bar's Metal1
        for net, xs, width, poly, metal in bars:
            for x in xs:
                if bar_above:
                    self.box("gatpoly", x - l / 2, low + width, x + l / 2, poly[1])
                else:
                    self.box("gatpoly", x - l / 2, poly[0], x + l / 2, low)
            left, right = xs[0] - 0.15, xs[-1] + 0.15
            self.box("gatpoly", min(left, xs[0] - l / 2), poly[0], max(right, xs[-1] + l / 2), poly[1])
            self.box("metal1", left, metal[0], right, metal[1], net)
            device.terminals.append(Terminal(net, snap(xs[0]), snap((metal[0] + metal[1]) / 2), "gate"))
        self.devices.append(device)
        return device

    # supplies
    def tie_to_supply(self, device):
        """Straps each supply diffusion of a device to its rail or track."""
        for terminal in device.terminals:
            if terminal.kind != "sd" or terminal.net not in SUPPLY_NETS:
                continue
            self.strap(terminal.net, terminal.x, terminal.low, terminal.high)

    def strap(self, net, x, y_bottom, y_top):
        """Joins a supply strip from y_bottom to y_top at x to its rail or track."""
        half = r.CONT / 2 + r.M1_ENDCAP
        if net == "VSS":
            self.box("metal1", x - half, 0, x + half, y_bottom, net)
        elif net == "VDD":
            self.box("metal1", x - half, y_top, x + half, sl.HEIGHT, net)
        elif net == "VDDIO":
            y = sl.VDDIO_Y
            reach_low, reach_high = min(y_bottom, y - 0.25), max(y_top, y + 0.25)
            self.box("metal1", x - half, reach_low, x + half, reach_high, net)
            self.via("via1", x, y)
            self.via("via2", x, y)
            self.box("metal2", x - r.M2_WIDTH / 2, y - 0.36, x + r.M2_WIDTH / 2, y + 0.36, net)
        else:
            raise LayoutError(f"{net} is no supply")

    # signal routing
    def route(self, net, track_y, extra=(), rail_x=None):
        """Joins every terminal of a net by Metal2 drops onto one Metal3 track.

        Gates on VDD or VSS are joined the same way, with one more drop from the track
        to the rail at rail_x.
        """
        rails = {"VDD": sl.HEIGHT, "VSS": 0.0}
        if net in SUPPLY_NETS and (net not in rails or rail_x is None):
            raise LayoutError(f"{net} is a supply; use strap, or give a gate on a rail its rail_x")
        terminals = [t for device in self.devices for t in device.terminals if t.net == net]
        if net in rails:
            terminals = [t for t in terminals if t.kind == "gate"]
        points = [(t.x, t.y) for t in terminals]
        if net in rails:
            points.append((rail_x, rails[net]))
        points += list(extra)
        if not points:
            raise LayoutError(f"net {net} has no terminal")
        half_m2 = r.M2_WIDTH / 2
        landed = []
        for x, y in points:
            if (x, y) not in extra:
                self.via("via1", x, y)
            # a drop that merges with one already landed shares its Via2
            if not any(abs(x - other) < r.M2_WIDTH for other in landed):
                self.via("via2", x, track_y)
                landed.append(x)
            low, high = min(y, track_y) - 0.145, max(y, track_y) + 0.145
            if high - low < r.M2_AREA / r.M2_WIDTH:
                grow = (r.M2_AREA / r.M2_WIDTH - (high - low)) / 2 + r.GRID
                low, high = low - grow, high + grow
            self.box("metal2", x - half_m2, snap(low), x + half_m2, snap(high), net)
        xs = [x for x, _ in points]
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < r.M2_AREA / r.M2_WIDTH:
            middle = (left + right) / 2
            left, right = middle - 0.365, middle + 0.365
        self.box("metal3", snap(left), track_y - half_m2, snap(right), track_y + half_m2, net)

    def riser(self, net, x, y1, y2, via1=(), via2=()):
        """A Metal2 segment from y1 to y2 at x, with Via1 and Via2 at the given heights."""
        low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
        if high - low < r.M2_AREA / r.M2_WIDTH:
            grow = (r.M2_AREA / r.M2_WIDTH - (high - low)) / 2 + r.GRID
            low, high = low - grow, high + grow
        # A riser that crosses the cell's top or bottom edge meets the risers of the row above
        # or below, placed N, MX or R180 at any site. On the routing grid they either coincide
        # or clear each other; a few hundredths off it, two Via1 overlap into a bad cut.
        if (low < 0 or high > sl.HEIGHT) and not sl.on_route_grid(x):
            raise LayoutError(f"{net}: a riser across the cell's edge at x = {x} is off the routing grid")
        half = r.M2_WIDTH / 2
        self.box("metal2", x - half, snap(low), x + half, snap(high), net)
        for y in via1:
            self.via("via1", x, y)
        for y in via2:
            self.via("via2", x, y)

    def track(self, net, y, x1, x2):
        """A Metal3 segment from x1 to x2 at y."""
        left, right = min(x1, x2) - 0.145, max(x1, x2) + 0.145
        if right - left < r.M2_AREA / r.M2_WIDTH:
            middle = (left + right) / 2
            left, right = middle - 0.365, middle + 0.365
        half = r.M2_WIDTH / 2
        self.box("metal3", snap(left), y - half, snap(right), y + half, net)

    def pin(self, net, x, track_y, length=1.2):
        """A Metal2 pin on a routing track, joined to the net's Metal3 track."""
        if abs((x - sl.ROUTE_OFFSET) / sl.ROUTE_PITCH - round((x - sl.ROUTE_OFFSET) / sl.ROUTE_PITCH)) > 1e-6:
            raise LayoutError(f"pin {net} at x = {x} is off the routing grid")
        half = r.M2_WIDTH / 2
        low, high = track_y - length / 2, track_y + length / 2
        self.box("metal2", x - half, low, x + half, high, net)
        self.label("metal2", net, x - half, low, x + half, high)
        return (x, track_y)

    # own spacing check of the routing metals between nets
    def check(self):
        dbu = self.layout.dbu
        spaces = {"metal1": r.M1_SPACE, "metal2": r.M2_SPACE, "metal3": r.M2_SPACE}
        for layer, space in spaces.items():
            nets = self.routes.get(layer, {})
            regions = {net: db.Region(boxes).merged() for net, boxes in nets.items()}
            names = sorted(regions)
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    grown = regions[first].sized(round(space / dbu) - 1)
                    clash = grown & regions[second]
                    if not clash.is_empty():
                        where = clash.bbox().to_dtype(dbu)
                        raise LayoutError(f"{layer}: {first} and {second} closer than {space} um at {where}")


def tie(canvas, band, x1, x2, net):
    """A well or substrate tie filling one band between x1 and x2, drawn by PDKMaster."""
    low, high = sl.BANDS[band]
    drawing = pdk.Drawing(canvas.cell.name)
    drawing.tie(band, net, x1, x2, low, high)
    drawing.finish(canvas.layout, canvas.cell, clip=(0, canvas.width))
    x = snap((x1 + x2) / 2)
    half = r.CONT / 2 + r.M1_ENDCAP
    canvas.claim("metal1", x - half, low + r.ACTIV_CONT_ENCLOSURE, x + half, high - r.ACTIV_CONT_ENCLOSURE, net)
    return x
