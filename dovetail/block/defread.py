"""Reader for the parts of a routed DEF that the block's own checks use."""

from dataclasses import dataclass, field
from pathlib import Path

from dovetail import kit

ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
PLACED = ("PLACED", "FIXED", "COVER")
WIRING = ("ROUTED", "FIXED", "COVER", "NOSHIELD")


class DefError(Exception):
    pass


@dataclass
class Component:
    name: str
    macro: str
    status: str = "UNPLACED"
    x: int = None                   # lower left of the placed box, database units
    y: int = None
    orientation: str = "N"

    @property
    def placed(self):
        return self.status in PLACED

    @property
    def turned(self):
        return self.orientation in ("E", "W", "FE", "FW")


@dataclass
class Pin:
    name: str
    net: str = ""
    shapes: list = field(default_factory=list)      # (layer, x1, y1, x2, y2) about the pin's origin
    status: str = "UNPLACED"
    x: int = None
    y: int = None
    orientation: str = "N"

    def boxes(self):
        """The pin's shapes in design coordinates, as (layer, x1, y1, x2, y2)."""
        if self.status not in PLACED:
            return []
        placed = []
        for layer, x1, y1, x2, y2 in self.shapes:
            corners = [_orient(x, y, self.orientation) for x, y in ((x1, y1), (x2, y2))]
            xs = sorted(self.x + x for x, _ in corners)
            ys = sorted(self.y + y for _, y in corners)
            placed.append((layer, xs[0], ys[0], xs[1], ys[1]))
        return placed


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int


@dataclass
class Net:
    name: str
    connections: list = field(default_factory=list)     # (component, pin), ("PIN", port) for a block port
    segments: list = field(default_factory=list)        # (layer, x1, y1, x2, y2) wire centre lines
    vias: list = field(default_factory=list)            # (via, x, y)
    patches: list = field(default_factory=list)         # (layer, x1, y1, x2, y2) of RECT, no length

    def lengths(self, units):
        """Wire length per layer in um, for units database units per um."""
        totals = {}
        for layer, x1, y1, x2, y2 in self.segments:
            totals[layer] = totals.get(layer, 0) + abs(x2 - x1) + abs(y2 - y1)
        return {layer: total / units for layer, total in totals.items()}


@dataclass
class Design:
    path: Path
    name: str = ""
    units: int = None               # database units per um
    die: tuple = None               # (x1, y1, x2, y2)
    rows: list = field(default_factory=list)
    components: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)

    def um(self, value):
        return value / self.units

    def net_lengths(self, name):
        return self.nets[name].lengths(self.units)


# orientations without a quarter turn, as (x, y) factors
MIRRORS = {"N": (1, 1), "S": (-1, -1), "FN": (-1, 1), "FS": (1, -1)}


def _orient(x, y, orientation):
    sx, sy = MIRRORS[orientation]
    return sx * x, sy * y


class _Tokens(kit.Tokens):
    error = DefError
    marks = ";()"

    def peek(self):
        return self.words[self.position][0] if self.more() else None

    def item(self, keyword):
        """Words of one item of a section, which must reach its ';' before END keyword."""
        words = []
        while self.more():
            word = self.next(keyword)
            if word == ";":
                return words
            if word == "END" and self.peek() == keyword:
                self.fail(f"{keyword} item {words[0] if words else ''} has no ';' before END {keyword}")
            words.append(word)
        self.fail(f"{keyword} item {words[0] if words else ''} has no ';', the file ends first")

    def integer(self, word, what):
        try:
            return int(word)
        except ValueError:
            self.fail(f"{what} needs a whole number, found '{word}'")

    def point(self, words, at, what):
        """(x, y) from '( x y )' starting at words[at]."""
        if len(words) < at + 4 or words[at] != "(" or words[at + 3] != ")":
            self.fail(f"{what} needs a point '( x y )'")
        return self.integer(words[at + 1], what), self.integer(words[at + 2], what)


def _section(tokens, keyword, read_item):
    words = tokens.statement(keyword)
    if len(words) != 1:
        tokens.fail(f"{keyword} needs a count")
    count = tokens.integer(words[0], keyword)
    items = []
    while True:
        word = tokens.next(keyword)
        if word == "END":
            end = tokens.next(keyword)
            if end != keyword:
                tokens.fail(f"{keyword} ends with END {end}")
            break
        if word != "-":
            tokens.fail(f"an item of {keyword} must start with '-', found '{word}'")
        items.append(read_item(tokens, tokens.item(keyword)))
    if len(items) != count:
        tokens.fail(f"{keyword} declares {count} items and holds {len(items)}")
    return items


def _placement(tokens, words, at, what):
    """Status, point and orientation from words[at:], which start with a status keyword."""
    status = words[at]
    if status == "UNPLACED":
        return status, None, None, "N"
    x, y = tokens.point(words, at + 1, what)
    if len(words) < at + 6 or words[at + 5] not in ORIENTATIONS:
        tokens.fail(f"{what} needs an orientation after its point")
    return status, x, y, words[at + 5]


def _component(tokens, words):
    if len(words) < 2:
        tokens.fail("a component needs a name and a macro")
    component = Component(words[0], words[1])
    for index, word in enumerate(words):
        if word == "+" and index + 1 < len(words) and words[index + 1] in PLACED + ("UNPLACED",):
            component.status, component.x, component.y, component.orientation = _placement(
                tokens, words, index + 1, f"component {component.name}")
    return component


def _pin(tokens, words):
    if not words:
        tokens.fail("a pin needs a name")
    pin = Pin(words[0])
    index = 1
    while index < len(words):
        word = words[index]
        following = words[index + 1] if index + 1 < len(words) else None
        if word == "+" and following == "NET" and index + 2 < len(words):
            pin.net = words[index + 2]
        elif word == "+" and following == "LAYER":
            if index + 2 >= len(words):
                tokens.fail(f"pin {pin.name}: LAYER without a name")
            layer = words[index + 2]
            start = index + 3
            if start < len(words) and words[start] in ("MASK", "SPACING", "DESIGNRULEWIDTH"):
                start += 2
            x1, y1 = tokens.point(words, start, f"pin {pin.name}")
            x2, y2 = tokens.point(words, start + 4, f"pin {pin.name}")
            pin.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            index = start + 8
            continue
        elif word == "+" and following in PLACED:
            pin.status, pin.x, pin.y, pin.orientation = _placement(tokens, words, index + 1, f"pin {pin.name}")
            if pin.orientation not in MIRRORS:
                tokens.fail(f"pin {pin.name} is turned ({pin.orientation}), which this reader does not place")
        index += 1
    return pin


def _net(tokens, words):
    if not words:
        tokens.fail("a net needs a name")
    net = Net(words[0])
    what = f"net {net.name}"

    # connections
    index = 1
    while index < len(words) and words[index] == "(":
        try:
            close = words.index(")", index)
        except ValueError:
            tokens.fail(f"{what} has a connection without ')'")
        inside = words[index + 1:close]
        if len(inside) < 2 or inside[2:] not in ([], ["+", "SYNTHESIZED"]):
            tokens.fail(f"{what} has a connection that is not '( component pin )'")
        net.connections.append((inside[0], inside[1]))
        index = close + 1

    # wiring and other attributes
    while index < len(words):
        if words[index] != "+" or index + 1 >= len(words):
            tokens.fail(f"{what}: expected '+' and an attribute, found '{words[index]}'")
        if words[index + 1] in WIRING:
            index = _wiring(tokens, net, words, index + 2, what)
            continue
        index += 2
        while index < len(words) and words[index] != "+":
            index += 1
    return net


def _wiring(tokens, net, words, index, what):
    """Paths from words[index] up to the next '+' or the end; returns where they stop."""
    while True:
        if index >= len(words) or words[index] in ("(", ")", "*", "+", "NEW", "-"):
            found = words[index] if index < len(words) else ";"
            tokens.fail(f"{what}: a path needs a layer, found '{found}'")
        layer = words[index]
        index += 1
        while index < len(words) and words[index] in ("TAPER", "TAPERRULE", "STYLE", "MASK"):
            index += 1 if words[index] == "TAPER" else 2

        previous = None
        via = None
        while index < len(words) and words[index] not in ("NEW", "+"):
            word = words[index]
            if word == "MASK":
                index += 2
            elif word == "RECT":
                if previous is None:
                    tokens.fail(f"{what}: the path on {layer} starts with RECT, not a point")
                index = _patch(tokens, net, layer, words, index + 1, previous, what)
            elif word == "VIRTUAL":
                tokens.fail(f"{what} has VIRTUAL in its route, which this reader does not place")
            elif word == "-":
                tokens.fail(f"{what} has no ';' before the next net")
            elif word == "(":
                point, index = _route_point(tokens, words, index, previous, what)
                if via is not None:
                    # The wire past a via runs on the via's other layer, which only the LEF knows.
                    tokens.fail(f"{what} runs on past via {via} at {previous}, whose layers this reader does not know")
                if previous is not None:
                    if point[0] != previous[0] and point[1] != previous[1]:
                        tokens.fail(f"{what} has a diagonal segment on {layer} from {previous} to {point}")
                    net.segments.append((layer, *previous, *point))
                previous = point
            elif previous is None:
                tokens.fail(f"{what}: the path on {layer} starts with '{word}', not a point")
            else:
                via = word
                net.vias.append((via, *previous))
                index += 1
                if index < len(words) and words[index] in ORIENTATIONS:
                    index += 1
        if previous is None:
            tokens.fail(f"{what}: the path on {layer} has no point")
        if index >= len(words) or words[index] == "+":
            return index
        index += 1


def _patch(tokens, net, layer, words, index, previous, what):
    """A RECT '( dx1 dy1 dx2 dy2 )' about the previous point; returns the index past it."""
    if index + 5 >= len(words) or words[index] != "(" or words[index + 5] != ")":
        tokens.fail(f"{what} has a malformed RECT '{' '.join(words[index - 1:index + 6])}'")
    x1, y1, x2, y2 = (tokens.integer(word, what) for word in words[index + 1:index + 5])
    x, y = previous
    net.patches.append((layer, x + min(x1, x2), y + min(y1, y2), x + max(x1, x2), y + max(y1, y2)))
    return index + 6


def _route_point(tokens, words, index, previous, what):
    """(x, y) of the point '( x y [extension] )' at words[index], and the index past it."""
    for close in (index + 3, index + 4):
        if close < len(words) and words[close] == ")":
            break
    else:
        tokens.fail(f"{what} has a malformed point '{' '.join(words[index:index + 5])}'")
    values = words[index + 1:close]
    if "(" in values:
        tokens.fail(f"{what} has a malformed point '{' '.join(words[index:close + 1])}'")

    # '*' repeats the previous point's coordinate
    point = []
    for axis, word in enumerate(values[:2]):
        if word != "*":
            point.append(tokens.integer(word, what))
        elif previous is not None:
            point.append(previous[axis])
        else:
            tokens.fail(f"{what} has '*' in the first point of a path")
    if len(values) == 3:
        tokens.integer(values[2], what)
    return tuple(point), close + 1


def _pass_over(tokens, keyword):
    while True:
        word = tokens.next(keyword)
        if word == "END" and tokens.peek() == keyword:
            tokens.next(keyword)
            return


def parse_def(text, path="DEF"):
    tokens = _Tokens(path, text)
    design = Design(Path(path))
    ended = False
    while tokens.more():
        word = tokens.next("design")
        if word in ("COMPONENTS", "PINS", "NETS"):
            read, table = {"COMPONENTS": (_component, design.components), "PINS": (_pin, design.pins),
                           "NETS": (_net, design.nets)}[word]
            for item in _section(tokens, word, read):
                if item.name in table:
                    tokens.fail(f"{word} names {item.name} twice")
                table[item.name] = item
        elif word in ("VIAS", "SPECIALNETS", "NONDEFAULTRULES", "BLOCKAGES", "FILLS",
                      "REGIONS", "GROUPS", "PROPERTYDEFINITIONS", "SCANCHAINS", "STYLES"):
            _pass_over(tokens, word)
        elif word == "END":
            if tokens.next("design") != "DESIGN":
                tokens.fail("END outside a section")
            ended = True
            break
        else:
            words = tokens.statement(word)
            if word == "DESIGN" and words:
                design.name = words[0]
            elif word == "UNITS":
                if len(words) != 3 or words[:2] != ["DISTANCE", "MICRONS"]:
                    tokens.fail("UNITS must read 'UNITS DISTANCE MICRONS n ;'")
                design.units = tokens.integer(words[2], "UNITS")
            elif word == "DIEAREA":
                x1, y1 = tokens.point(words, 0, "DIEAREA")
                x2, y2 = tokens.point(words, 4, "DIEAREA")
                design.die = (x1, y1, x2, y2)
            elif word == "ROW":
                if len(words) < 4:
                    tokens.fail("ROW needs a name, a site and an origin")
                design.rows.append(Row(words[0], words[1], tokens.integer(words[2], "ROW"),
                                       tokens.integer(words[3], "ROW")))
    if not ended:
        raise DefError(f"{path}: no END DESIGN, the file is cut short")
    for what, value in (("DESIGN", design.name), ("UNITS", design.units), ("DIEAREA", design.die)):
        if not value:
            raise DefError(f"{path}: no {what}")
    return design


def read_def(path):
    return parse_def(kit.read_text(path, "DEF", DefError), Path(path))
