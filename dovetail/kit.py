"""Reader for the kit's I/O LEF, and the slice's fit to its pads."""

import os
from dataclasses import dataclass, field
from pathlib import Path

from dovetail.slice import SITE_NAME, SITE_WIDTH, SLICE_WIDTH

KIT = "ihp-sg13g2"
IO_LEF = Path("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef")
IO_SITE = "sg13g2_ioSite"
OUTPUT_PAD = "sg13g2_IOPadOut16mA"

# LEF coordinates carry 3 decimals
TOLERANCE = 0.0005


class KitError(Exception):
    pass


@dataclass
class Site:
    name: str
    kind: tuple = ()
    width: float = None
    height: float = None


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)     # (layer, x1, y1, x2, y2)


@dataclass
class Macro:
    name: str
    kind: tuple = ()
    width: float = None
    height: float = None
    site: str = ""
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    @property
    def is_pad(self):
        return len(self.kind) >= 2 and self.kind[0] == "PAD" and self.kind[1] != "SPACER"


@dataclass
class Library:
    path: Path
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)

    def pads(self):
        return [macro for macro in self.macros.values() if macro.is_pad]


# finding the kit

def pdk_root(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def io_lef_path(kit=KIT, root=None):
    base = pdk_root(root)
    folder = base / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit} is not installed under {base}")
    path = folder / IO_LEF
    if not path.is_file():
        raise KitError(f"kit {kit} has no I/O LEF at {path}")
    return path


def io_library(kit=KIT, root=None):
    return read_lef(io_lef_path(kit, root))


# parsing

class Tokens:
    """Words of a LEF or DEF file with their line numbers, comments removed."""

    error = KitError
    marks = ";"             # punctuation that stands as a word of its own

    def __init__(self, path, text):
        self.path = path
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            for mark in self.marks:
                line = line.replace(mark, f" {mark} ")
            self.words.extend((word, number) for word in line.split())
        self.position = 0
        self.last = 0

    def more(self):
        return self.position < len(self.words)

    def line(self):
        return self.last

    def fail(self, message):
        raise self.error(f"{self.path}, line {self.line()}: {message}")

    def next(self, context):
        if not self.more():
            raise self.error(f"{self.path}: {context} is not closed, the file ends at line {self.line()}")
        word, self.last = self.words[self.position]
        self.position += 1
        return word

    def statement(self, context):
        words = []
        while True:
            word = self.next(context)
            if word == ";":
                return words
            words.append(word)

    def number(self, word, what):
        try:
            return float(word)
        except ValueError:
            self.fail(f"{what} needs a number, found '{word}'")

    def end(self, context, name):
        found = self.next(context)
        if found != name:
            self.fail(f"{context} ends with END {found}")


def _size(tokens, words, context):
    if len(words) != 3 or words[1] != "BY":
        tokens.fail(f"SIZE of {context} must read 'SIZE width BY height ;'")
    return (tokens.number(words[0], f"SIZE of {context}"),
            tokens.number(words[2], f"SIZE of {context}"))


def _pass_over(tokens, keyword):
    while True:
        word = tokens.next(keyword)
        if word == "END" and tokens.next(keyword) == keyword:
            return


def _geometry(tokens, context):
    shapes = []
    layer = None
    while True:
        word = tokens.next(context)
        if word == "END":
            return shapes
        words = tokens.statement(context)
        if word == "LAYER":
            if not words:
                tokens.fail(f"LAYER without a name in {context}")
            layer = words[0]
        elif word == "RECT":
            if words and words[0] == "MASK":
                words = words[2:]
            if len(words) != 4:
                tokens.fail(f"RECT in {context} needs four numbers")
            if layer is None:
                tokens.fail(f"RECT before any LAYER in {context}")
            shapes.append((layer, *(tokens.number(value, f"RECT in {context}") for value in words)))


def _site(tokens, name):
    site = Site(name)
    context = f"SITE {name}"
    while True:
        word = tokens.next(context)
        if word == "END":
            tokens.end(context, name)
            return site
        words = tokens.statement(context)
        if word == "CLASS":
            site.kind = tuple(words)
        elif word == "SIZE":
            site.width, site.height = _size(tokens, words, context)


def _pin(tokens, name, macro):
    pin = Pin(name)
    context = f"PIN {name} of MACRO {macro}"
    while True:
        word = tokens.next(context)
        if word == "END":
            tokens.end(context, name)
            return pin
        if word == "PORT":
            pin.shapes.extend(_geometry(tokens, context))
            continue
        words = tokens.statement(context)
        if word == "DIRECTION" and words:
            pin.direction = words[0]
        elif word == "USE" and words:
            pin.use = words[0]


def _macro(tokens, name):
    macro = Macro(name)
    context = f"MACRO {name}"
    while True:
        word = tokens.next(context)
        if word == "END":
            tokens.end(context, name)
            if macro.width is None:
                tokens.fail(f"{context} has no SIZE")
            return macro
        if word == "PIN":
            pin_name = tokens.next(context)
            macro.pins[pin_name] = _pin(tokens, pin_name, name)
            continue
        if word == "OBS":
            macro.obstructions.extend(_geometry(tokens, f"OBS of {context}"))
            continue
        words = tokens.statement(context)
        if word == "CLASS":
            macro.kind = tuple(words)
        elif word == "SIZE":
            macro.width, macro.height = _size(tokens, words, context)
        elif word == "SITE" and words:
            macro.site = words[0]


def parse_lef(text, path="LEF"):
    tokens = Tokens(path, text)
    library = Library(Path(path))
    while tokens.more():
        word = tokens.next("library")
        if word == "SITE":
            name = tokens.next("SITE")
            library.sites[name] = _site(tokens, name)
        elif word == "MACRO":
            name = tokens.next("MACRO")
            library.macros[name] = _macro(tokens, name)
        elif word in ("UNITS", "PROPERTYDEFINITIONS"):
            _pass_over(tokens, word)
        elif word == "END":
            tokens.end("library", "LIBRARY")
            break
        else:
            tokens.statement(word)
    return library


def read_text(path, kind, error=KitError):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such {kind} file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read {kind} ({problem})") from None


def read_lef(path):
    return parse_lef(read_text(path, "LEF"), Path(path))


# the slice against the pads

def c2p(library, pad=OUTPUT_PAD):
    """Metal2 rectangle of the pad's core-side input, as (x1, y1, x2, y2)."""
    macro = library.macros.get(pad)
    if macro is None:
        raise KitError(f"{library.path}: no MACRO {pad}")
    pin = macro.pins.get("c2p")
    if pin is None:
        raise KitError(f"{library.path}: MACRO {pad} has no pin c2p")
    shapes = [shape[1:] for shape in pin.shapes if shape[0] == "Metal2"]
    if not shapes:
        raise KitError(f"{library.path}: pin c2p of {pad} has no Metal2 shape")
    return max(shapes, key=lambda box: box[3])


def check_slice(library):
    """Raise KitError unless the slice fits every pad cell and the I/O site."""
    site = library.sites.get(IO_SITE)
    if site is None or site.width is None:
        raise KitError(f"{library.path}: no SITE {IO_SITE} with a SIZE")
    count = site.width / SITE_WIDTH
    if abs(count - round(count)) * SITE_WIDTH > TOLERANCE:
        raise KitError(f"{SITE_NAME} width {SITE_WIDTH:.3f} does not divide "
                       f"{IO_SITE} width {site.width:.3f}")

    pads = library.pads()
    if not pads:
        raise KitError(f"{library.path}: no pad cells (MACRO with CLASS PAD other than SPACER)")
    for macro in pads:
        if abs(macro.width - SLICE_WIDTH) > TOLERANCE:
            raise KitError(f"pad {macro.name} is {macro.width:.3f} um wide, "
                           f"the slice is {SLICE_WIDTH:.3f} um")
