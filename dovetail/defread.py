"""Reader for the parts of a routed DEF that the block's own checks use."""

from dataclasses import dataclass, field
from pathlib import Path

from dovetail import kit

ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
PLACED = ("PLACED", "FIXED", "COVER")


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
class Design:
    path: Path
    name: str = ""
    units: int = None               # database units per um
    die: tuple = None               # (x1, y1, x2, y2)
    rows: list = field(default_factory=list)
    components: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    def um(self, value):
        return value / self.units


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
        items.append(read_item(tokens, tokens.statement(keyword)))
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
        if word in ("COMPONENTS", "PINS"):
            read = _component if word == "COMPONENTS" else _pin
            for item in _section(tokens, word, read):
                table = design.components if word == "COMPONENTS" else design.pins
                if item.name in table:
                    tokens.fail(f"{word} names {item.name} twice")
                table[item.name] = item
        elif word in ("VIAS", "SPECIALNETS", "NETS", "NONDEFAULTRULES", "BLOCKAGES", "FILLS",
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
