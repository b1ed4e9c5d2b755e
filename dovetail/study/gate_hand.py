"""Gate capacitance of a kit MOSFET calculated from its PSP model card."""

import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from dovetail import spice
from dovetail.kit import KIT

MODELS = Path("libs.tech", "ngspice", "models")
EPSILON_0 = 8.8541878128e-12       # F/m
UNIT_LENGTH = 1e-6                 # PSP's LEN and WEN, m

PARAMETERS = ("epsroxo", "toxo", "toxovo", "lov", "cfrw", "cgbovl", "lap", "wot", "dlq", "dwq",
              "lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw")

# The stage's instances leave these at the kit subcircuit's defaults, so the cards' expressions
# are taken for a drawn device of one gate per instance.
INSTANCE = {"pre_layout": 1.0, "ng": 1.0, "rfmode": 0.0}

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
_SIGNS = {ast.UAdd: 1.0, ast.USub: -1.0}
_PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    subckt: str         # the kit's subcircuit, as the deck names it
    model: str          # its PSP card
    card: str           # the file that holds the card
    corners: str        # the corner library that sets the card's factors
    width: float        # m, of one finger
    length: float       # m
    fingers: int        # parallel instances (m)


@dataclass(frozen=True)
class Hand:
    device: Device
    parameters: dict
    width: float        # m, effective for the charge model
    length: float       # m
    channel: float      # F, every term over all fingers
    overlap: float
    fringe: float
    bulk: float

    @property
    def total(self):
        return self.channel + self.overlap + self.fringe + self.bulk


# the cards

def evaluate(text, names, where="the model card"):
    """A card's number or expression of numbers, names, + - * / and brackets."""
    try:
        tree = ast.parse(text.strip().strip("'").strip(), mode="eval")
    except SyntaxError:
        raise GateError(f"{where}: not a number: {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise GateError(f"{where}: {text!r} needs {node.id}, which is not set")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and type(node.op) in _SIGNS:
            return _SIGNS[type(node.op)] * value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise GateError(f"{where}: not a number: {text!r}")

    return value(tree.body)


def corner_factors(text, section):
    """name -> value of every .param in one .LIB section of a corner library."""
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\b", text, re.M | re.I | re.S)
    if not match:
        raise GateError(f"the corner library has no section {section}")
    factors = {}
    for line in match.group(1).splitlines():
        found = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.I)
        if found:
            factors[found.group(1).lower()] = evaluate(found.group(2), {}, f"{section}: {found.group(1)}")
    return factors


def read_card(text, model, names):
    """The PARAMETERS of one .model in a card, each worked out with names."""
    start = re.search(rf"^\.model\s+{model}\s", text, re.M | re.I)
    if not start:
        raise GateError(f"the model card has no .model {model}")
    end = re.search(r"^\.model\s", text[start.end():], re.M | re.I)
    block = text[start.end(): start.end() + end.start()] if end else text[start.end():]
    lines = [line.strip().lstrip("+") for line in block.splitlines() if not line.strip().startswith("*")]
    pairs = {name.lower(): value for name, value in _PAIR.findall(" ".join(lines))}
    missing = [name for name in PARAMETERS if name not in pairs]
    if missing:
        raise GateError(f"{model} has no {', '.join(missing)} in the model card")
    return {name: evaluate(pairs[name], names, f"{model}: {name}") for name in PARAMETERS}


def device_parameters(device, process, root=None):
    """The card's parameters of a device at one process corner of the kit."""
    folder = Path(root) if root else spice.pdk_root() / KIT / MODELS
    texts = {}
    for name in (device.card, device.corners):
        if not (folder / name).is_file():
            raise GateError(f"no {name} in {folder}")
        texts[name] = (folder / name).read_text()
    names = dict(corner_factors(texts[device.corners], f"mos_{process}"), **INSTANCE)
    return read_card(texts[device.card], device.model, names)


# the arithmetic

def gate_capacitance(device, parameters):
    """Oxide, overlap, fringe and gate-bulk overlap capacitance of the device's gate, in PSP's
    global geometry, with the channel fully inverted."""
    p = parameters
    width, length = device.width, device.length
    if not (0 < p["toxo"] < 1e-7 and 0 < p["toxovo"] < 1e-7 and 1 < p["epsroxo"] < 10):
        raise GateError(f"{device.model}: implausible oxide, epsroxo {p['epsroxo']} with {p['toxo']} m "
                        f"under the gate and {p['toxovo']} m over the overlap")

    length_shift = p["lvaro"] * (1 + p["lvarl"] * UNIT_LENGTH / length) * (1 + p["lvarw"] * UNIT_LENGTH / width)
    width_shift = p["wvaro"] * (1 + p["wvarl"] * UNIT_LENGTH / length) * (1 + p["wvarw"] * UNIT_LENGTH / width)
    length_cv = length + length_shift + p["dlq"]
    width_cv = width + width_shift + p["dwq"]
    effective_length = length_cv - 2 * p["lap"]
    effective_width = width_cv - 2 * p["wot"]
    if effective_length <= 0 or effective_width <= 0:
        raise GateError(f"{device.model}: an effective gate of {effective_width:.3g} by {effective_length:.3g} m")

    # per finger, F
    oxide = EPSILON_0 * p["epsroxo"] / p["toxo"]
    channel = oxide * effective_width * effective_length
    overlap = 2 * EPSILON_0 * p["epsroxo"] / p["toxovo"] * effective_width * p["lov"]
    fringe = 2 * p["cfrw"] * width_cv / UNIT_LENGTH
    bulk = max(p["cgbovl"] * length_cv / UNIT_LENGTH, 0.0)

    return Hand(device, dict(parameters), effective_width, effective_length, device.fingers * channel,
                device.fingers * overlap, device.fingers * fringe, device.fingers * bulk)
