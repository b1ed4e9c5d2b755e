"""Wires of the routed block's pad lanes, from OpenROAD's extraction, for the skew bench."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dovetail import kit, parasitics
from dovetail.block.defread import DefError, read_def

GENERATOR = "python -m dovetail.block.lanewires spice"
IDEAL_GENERATOR = "python -m dovetail.block.lanewires ideal"
LANES = (0, 1, 2, 3)
# Greatest over least total capacitance of a lane net, less one. Stepped lanes differ only by
# their neighbours' coupling (0.27% at most), while the router's own wires differed by 2 to 42%.
AGREEMENT = 0.01
FORMULA_NET = "d"
FORMULA_CAPACITANCE = 0.30     # extracted against the formula, relative to the formula's figure
FORMULA_RESISTANCE = 0.10
MAGIC_RULES = parasitics.MAGIC_RULES.relative_to(kit.KIT)
LAYER_STACK = parasitics.LAYER_STACK.relative_to(kit.KIT)

# Each lane net, its name in the block and its pins in the fragment's port order, the
# driving pin first
NETS = {
    "d": ("D[{lane}]", (("PIN", "D[{lane}]"), ("levelup", "A"))),
    "shifted": ("lane{lane}/shifted", (("levelup", "Y"), ("delay", "A"), ("taper_hv", "A"))),
    "matched": ("lane{lane}/matched", (("delay", "Y"), ("taper_lv", "A"))),
    "pu": ("PU[{lane}]", (("taper_hv", "Y"), ("PIN", "PU[{lane}]"))),
    "pd": ("PD[{lane}]", (("taper_lv", "Y"), ("PIN", "PD[{lane}]"))),
}

UNITS = {"C_UNIT": {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "F": 1.0},
         "R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}


class WireError(Exception):
    pass


# SPEF

@dataclass
class Net:
    name: str
    total: float                                    # F, as the D_NET line gives it
    pins: list = field(default_factory=list)        # ("PIN", port) or (instance, pin)
    caps: list = field(default_factory=list)        # (node, other node or None, F)
    resistors: list = field(default_factory=list)   # (node, node, ohm)

    def capacitance(self):
        """Ground and coupling capacitance together, in F."""
        return sum(value for _, _, value in self.caps)

    def owns(self, node):
        instance, _, pin = node.rpartition(":")
        return (("PIN", node) in self.pins or (instance, pin) in self.pins
                or instance == self.name and pin.isdigit())


@dataclass
class Spef:
    path: Path
    design: str = ""
    nets: dict = field(default_factory=dict)


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{where}: {what} needs a number, found '{text}'") from None
    if not math.isfinite(value) or value < 0:
        raise WireError(f"{where}: {what} of {text} is not a finite, non-negative number")
    return value


def parse_spef(text, path="SPEF"):
    spef = Spef(Path(path))
    scale = {}
    names = {}
    net = None
    section = None

    def name(word, where):
        if word.startswith("*"):
            index, colon, rest = word[1:].partition(":")
            if index not in names:
                raise WireError(f"{where}: '{word}' is not in the name map")
            word = names[index] + colon + rest
        return word.replace("\\", "")

    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}, line {number}"
        words = line.split("//", 1)[0].split()
        if not words:
            continue
        key = words[0]

        # header
        if key in ("*C_UNIT", "*R_UNIT"):
            unit = key[1:]
            if len(words) != 3 or words[2].upper() not in UNITS[unit]:
                raise WireError(f"{where}: {unit} must read '*{unit} number unit'")
            scale[unit] = _number(words[1], unit, where) * UNITS[unit][words[2].upper()]
        elif key == "*DESIGN":
            spef.design = " ".join(words[1:]).strip('"')
        elif key in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = key
            if key != "*NAME_MAP" and key != "*PORTS" and net is None:
                raise WireError(f"{where}: {key} outside a net")
        elif key == "*D_NET":
            if net is not None:
                raise WireError(f"{where}: net {net.name} has no *END")
            if len(words) != 3 or "C_UNIT" not in scale or "R_UNIT" not in scale:
                raise WireError(f"{where}: '*D_NET name total' needs *C_UNIT and *R_UNIT above it")
            net = Net(name(words[1], where), _number(words[2], "the net's total", where) * scale["C_UNIT"])
            if net.name in spef.nets:
                raise WireError(f"{where}: net {net.name} is given twice")
            section = None
        elif key == "*END":
            if net is None:
                raise WireError(f"{where}: *END outside a net")
            _close(net, where)
            spef.nets[net.name] = net
            net, section = None, None
        elif key in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise WireError(f"{where}: {key} is not read here; the extraction writes *D_NET")

        # sections
        elif section == "*NAME_MAP":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", key):
                raise WireError(f"{where}: a name map line reads '*index name'")
            names[key[1:]] = words[1]
        elif section == "*PORTS":
            if len(words) < 2:
                raise WireError(f"{where}: a port line reads 'name direction'")
        elif section == "*CONN":
            if key not in ("*P", "*I") or len(words) < 3:
                raise WireError(f"{where}: a connection reads '*P port dir' or '*I instance:pin dir'")
            node = name(words[1], where)
            if key == "*P":
                net.pins.append(("PIN", node))
            else:
                instance, colon, pin = node.rpartition(":")
                if not colon or not instance:
                    raise WireError(f"{where}: '{words[1]}' is not instance:pin")
                net.pins.append((instance, pin))
        elif section == "*CAP":
            if len(words) not in (3, 4):
                raise WireError(f"{where}: a capacitor reads 'index node [node] value'")
            other = name(words[2], where) if len(words) == 4 else None
            net.caps.append((name(words[1], where), other, _number(words[-1], "a capacitor", where) * scale["C_UNIT"]))
        elif section == "*RES":
            if len(words) != 4:
                raise WireError(f"{where}: a resistor reads 'index node node value'")
            net.resistors.append((name(words[1], where), name(words[2], where),
                                  _number(words[3], "a resistor", where) * scale["R_UNIT"]))
        elif not key.startswith("*") or net is not None:
            raise WireError(f"{where}: cannot read '{line.strip()}'")

    if net is not None:
        raise WireError(f"{path}: net {net.name} has no *END, the file is cut short")
    if not spef.nets:
        raise WireError(f"{path}: no *D_NET")
    return spef


def _close(net, where):
    """Check one net as read: its capacitors add up to its total and it hangs together."""
    if abs(net.capacitance() - net.total) > 1e-3 * net.total + 1e-21:
        raise WireError(f"{where}: net {net.name} lists {net.capacitance():.4e} F of capacitance "
                        f"against a total of {net.total:.4e} F")
    for node, other, _ in net.caps:
        if not net.owns(node) and (other is None or not net.owns(other)):
            raise WireError(f"{where}: a capacitor of {net.name} touches none of its nodes")
    for ends in net.resistors:
        if not all(net.owns(node) for node in ends[:2]):
            raise WireError(f"{where}: a resistor of {net.name} runs to another net")

    # every node must reach the pins through resistors
    nodes = {_pin_node(pin) for pin in net.pins}
    nodes |= {node for node, other, _ in net.caps for node in (node, other) if node and net.owns(node)}
    reached = {_pin_node(net.pins[0])} if net.pins else set()
    grown = True
    while grown:
        grown = False
        for first, second, _ in net.resistors:
            if (first in reached) != (second in reached):
                reached |= {first, second}
                grown = True
    if nodes - reached:
        raise WireError(f"{where}: in {net.name}, {', '.join(sorted(nodes - reached))} has no "
                        f"resistive path to {_pin_node(net.pins[0]) if net.pins else 'a pin'}")


def _pin_node(pin):
    return pin[1] if pin[0] == "PIN" else f"{pin[0]}:{pin[1]}"


def read_spef(path):
    return parse_spef(kit.read_text(path, "SPEF", WireError), Path(path))


# one lane

def _placed(cell, pin, lane):
    """A pin of NETS as the block names it in one lane."""
    return (cell, pin.format(lane=lane)) if cell == "PIN" else (f"lane{lane}/{cell}", pin)


def port_name(pin):
    return "pin" if pin[0] == "PIN" else f"{pin[0]}_{pin[1].lower()}"


def lane_net(spef, role, lane):
    """The net of one role in one lane, with its pins checked against NETS."""
    template, pins = NETS[role]
    name = template.format(lane=lane)
    net = spef.nets.get(name)
    if net is None:
        raise WireError(f"{spef.path}: no net {name}")
    expected = {_placed(cell, pin, lane) for cell, pin in pins}
    if set(net.pins) != expected or len(net.pins) != len(expected):
        found = ", ".join(sorted(_pin_node(pin) for pin in net.pins))
        raise WireError(f"{spef.path}: net {name} joins {found}, not the lane's pins")
    return net


def subckt(net, role, lane):
    """One net as a subcircuit of its pins and vss, with its coupling grounded."""
    ports = {_pin_node(_placed(cell, pin, lane)): port_name((cell, pin)) for cell, pin in NETS[role][1]}

    def node(text):
        if text in ports:
            return ports[text]
        return "n" + re.sub(r"\W", "_", text.rpartition(":")[2])

    lines = [f".subckt lane_wire_{role} {' '.join(ports.values())} vss"]
    for index, (first, second, ohm) in enumerate(net.resistors, 1):
        lines.append(f"R{index} {node(first)} {node(second)} {ohm:.6g}")
    count = 0
    for first, second, farad in net.caps:
        if farad == 0:
            continue
        count += 1
        own = first if net.owns(first) else second
        lines.append(f"C{count} {node(own)} vss {farad:.6g}")
    lines.append(f".ends lane_wire_{role}")
    return lines


def fragment(spef, lane, source):
    lines = [f"* Generated by {GENERATOR} from {source}; do not edit.",
             f"* The wires of lane {lane} of {spef.design}, one subcircuit for each net. Coupling to other",
             "* nets is grounded, as a delay calculation without crosstalk takes it."]
    for role in NETS:
        lines += [""] + subckt(lane_net(spef, role, lane), role, lane)
    return "\n".join(lines) + "\n"


def ideal_fragment():
    """The same subcircuits with every pin of a net shorted to the first by a 0 V source."""
    lines = [f"* Generated by {IDEAL_GENERATOR}; do not edit.",
             "* Ideal wires in place of lane 0's, for runs of the bench without them."]
    for role, (_, pins) in NETS.items():
        ports = [port_name(pin) for pin in pins]
        lines += ["", f".subckt lane_wire_{role} {' '.join(ports)} vss"]
        lines += [f"V{index} {ports[0]} {port} 0" for index, port in enumerate(ports[1:], 1)]
        lines.append(f".ends lane_wire_{role}")
    return "\n".join(lines) + "\n"


# lanes against each other

@dataclass
class Spread:
    role: str
    least: tuple            # (lane, F)
    greatest: tuple

    @property
    def share(self):
        """Greatest over least, less one."""
        if self.greatest[1] == 0:
            return 0.0
        return math.inf if self.least[1] == 0 else self.greatest[1] / self.least[1] - 1

    def passed(self, bound=AGREEMENT):
        return self.share <= bound


def spreads(spef, lanes=LANES):
    if len(set(lanes)) < 2:
        raise WireError("lanes can only be compared two or more at a time")
    found = []
    for role in NETS:
        totals = sorted((lane_net(spef, role, lane).capacitance(), lane) for lane in sorted(set(lanes)))
        found.append(Spread(role, (totals[0][1], totals[0][0]), (totals[-1][1], totals[-1][0])))
    return found


# one net against a formula

@dataclass(frozen=True)
class Layer:
    name: str
    width: float            # um, the layer's default width
    area: float             # aF/um2 to substrate
    perimeter: float        # aF/um
    sheet: float            # ohm/square

    def capacitance(self, length):
        """F of a wire of this length over substrate, ends included."""
        return (self.area * self.width * length + self.perimeter * 2 * (length + self.width)) * 1e-18

    def resistance(self, length):
        return self.sheet * length / self.width


def kit_layer(name, magic_rules, layer_stack):
    """A metal's capacitance from the kit's Magic rules (nominal variant) and its width and sheet
    resistance from the kit's layer stack, both read by dovetail.parasitics."""
    match = re.fullmatch(r"Metal(\d)", name)
    if not match:
        raise WireError(f"{name} is not a metal layer of the kit")
    kind = f"allm{match[1]}"
    try:
        table = parasitics.read_table(kit.read_text(magic_rules, "Magic extraction rules", WireError))
    except parasitics.ParasiticsError as error:
        raise WireError(f"{magic_rules}: {error}") from None
    for values, what in ((table.area, "areacap"), (table.perimeter, "perimeter")):
        if kind not in values:
            raise WireError(f"{magic_rules}: no default{what} for metal{match[1]} in the nominal variant")
    try:
        stack = parasitics.read_stack(kit.read_text(layer_stack, "layer stack", WireError))
    except parasitics.ParasiticsError as error:
        raise WireError(f"{layer_stack}: {error}") from None
    if name not in stack.conductors:
        raise WireError(f"{layer_stack}: no CONDUCTOR {name}")
    if name not in stack.widths or name not in stack.sheets:
        raise WireError(f"{layer_stack}: CONDUCTOR {name} lacks WMIN or RPSQ")
    return Layer(name, stack.widths[name], table.area[kind], table.perimeter[kind], stack.sheets[name])


@dataclass
class Formula:
    net: str
    layer: str
    length: float           # um
    extracted: tuple        # (F, ohm)
    worked: tuple

    def shares(self):
        return tuple(found / worked - 1 for found, worked in zip(self.extracted, self.worked))

    def passed(self):
        capacitance, resistance = self.shares()
        return abs(capacitance) <= FORMULA_CAPACITANCE and abs(resistance) <= FORMULA_RESISTANCE


def formula_check(spef, design, lane, root):
    """The extracted capacitance and resistance of one lane's D net against its length in the DEF."""
    net = lane_net(spef, FORMULA_NET, lane)
    routed = design.nets.get(net.name)
    if routed is None:
        raise WireError(f"{design.path}: no routed net {net.name}")
    lengths = {layer: length for layer, length in routed.lengths(design.units).items() if length > 0}
    if len(lengths) != 1 or routed.vias:
        raise WireError(f"{net.name} runs on {', '.join(sorted(lengths)) or 'no layer'} with "
                        f"{len(routed.vias)} vias; the formula takes one layer and no via")
    (name, length), = lengths.items()
    layer = kit_layer(name, root / MAGIC_RULES, root / LAYER_STACK)
    extracted = (net.capacitance(), sum(ohm for _, _, ohm in net.resistors))
    return Formula(net.name, name, length, extracted, (layer.capacitance(length), layer.resistance(length)))


# command line

def report(found, formula):
    lines = ["net       least (lane, fF)   greatest (lane, fF)   spread   verdict"]
    for spread in found:
        lines.append(f"{spread.role:<9} {spread.least[0]}  {spread.least[1] * 1e15:8.4f}      "
                     f"{spread.greatest[0]}  {spread.greatest[1] * 1e15:8.4f}       "
                     f"{spread.share * 100:6.2f}%  {'pass' if spread.passed() else 'FAIL'}")
    capacitance, resistance = formula.shares()
    lines.append(f"{formula.net} on {formula.layer}, {formula.length:.2f} um: extracted {formula.extracted[0] * 1e15:.3f} fF "
                 f"and {formula.extracted[1]:.2f} ohm, by formula {formula.worked[0] * 1e15:.3f} fF and "
                 f"{formula.worked[1]:.2f} ohm ({capacitance * 100:+.1f}% and {resistance * 100:+.1f}%): "
                 f"{'pass' if formula.passed() else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.block.lanewires")
    commands = parser.add_subparsers(dest="command", required=True)
    spice = commands.add_parser("spice", help="write one lane's wires as a SPICE fragment")
    spice.add_argument("--spef", required=True)
    spice.add_argument("--lane", type=int, default=0)
    spice.add_argument("--out", required=True)
    ideal = commands.add_parser("ideal", help="write ideal wires of the same subcircuits")
    ideal.add_argument("--out", required=True)
    check = commands.add_parser("check", help="compare the lanes, and one net with a formula from its length")
    check.add_argument("--spef", required=True)
    check.add_argument("--def", dest="def_path", required=True)
    check.add_argument("--lane", type=int, default=0, help="the lane whose D net is held to the formula")
    check.add_argument("--lanes", nargs="+", type=int, default=list(LANES))
    options = parser.parse_args(argv)

    try:
        if options.command in ("spice", "ideal"):
            text = fragment(read_spef(options.spef), options.lane, options.spef) \
                if options.command == "spice" else ideal_fragment()
            out = Path(options.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            return 0
        spef = read_spef(options.spef)
        found = spreads(spef, options.lanes)
        formula = formula_check(spef, read_def(options.def_path), options.lane, kit.pdk_root() / kit.KIT)
    except (WireError, DefError, kit.KitError) as error:
        print(f"lanewires: {error}", file=sys.stderr)
        return 1
    print(report(found, formula))
    return 0 if all(spread.passed() for spread in found) and formula.passed() else 1


if __name__ == "__main__":
    sys.exit(main())
