"""Pad lanes of the routed block against the pads they sit above."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dovetail import kit
from dovetail.block.defread import WIRING, DefError, parse_def, read_def
from dovetail.slice import HEIGHT

GENERATOR = "python -m dovetail.block.lanes tcl"
LANES = (0, 1, 2, 3)


class LaneError(Exception):
    pass


@dataclass
class Pad:
    width: float                    # um
    c2p: tuple                      # (left, right) of the core-side pin, um from the pad's left edge


@dataclass
class Lane:
    number: int
    left: int                       # window, database units
    right: int
    cells: int = 0
    left_margin: int = None         # least space between a cell and the window's edge
    right_margin: int = None
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


def pad(library, name=kit.OUTPUT_PAD):
    macro = library.macros.get(name)
    if macro is None:
        raise kit.KitError(f"{library.path}: no MACRO {name}")
    x1, _, x2, _ = kit.c2p(library, name)
    return Pad(macro.width, (x1, x2))


def _pin_faults(design, name, low, high):
    pin = design.pins.get(name)
    if pin is None:
        return [f"no pin {name}"]
    boxes = pin.boxes()
    if not boxes:
        return [f"pin {name} is not placed"]
    faults = []
    for layer, x1, _, x2, _ in boxes:
        if x1 < low or x2 > high:
            faults.append(f"pin {name} on {layer} spans {design.um(x1):.3f} to {design.um(x2):.3f} um, "
                          f"outside {design.um(low):.3f} to {design.um(high):.3f} um")
    return faults


def check(design, macros, frame, lanes=LANES):
    """One Lane for each lane number, sorted, with every fault found in it."""
    if not design.rows:
        raise LaneError(f"{design.path}: no ROW, so the lanes have no origin")
    numbers = sorted(set(lanes))
    if not numbers:
        raise LaneError("no lanes to check")
    origin = min(row.x for row in design.rows)
    width = round(frame.width * design.units)
    c2p_left, c2p_right = (round(x * design.units) for x in frame.c2p)

    results = []
    for number in numbers:
        lane = Lane(number, origin + number * width, origin + (number + 1) * width)
        prefix = f"lane{number}/"
        for component in sorted(design.components.values(), key=lambda item: item.name):
            if not component.name.startswith(prefix):
                continue
            lane.cells += 1
            if not component.placed:
                lane.faults.append(f"{component.name} is not placed")
                continue
            macro = macros.get(component.macro)
            if macro is None:
                lane.faults.append(f"{component.name}: no LEF for {component.macro}")
                continue
            size = macro.height if component.turned else macro.width
            left = component.x - lane.left
            right = lane.right - (component.x + round(size * design.units))
            if left < 0:
                lane.faults.append(f"{component.name} starts {design.um(-left):.3f} um left of the window")
            if right < 0:
                lane.faults.append(f"{component.name} ends {design.um(-right):.3f} um right of the window")
            lane.left_margin = left if lane.left_margin is None else min(lane.left_margin, left)
            lane.right_margin = right if lane.right_margin is None else min(lane.right_margin, right)
        if not lane.cells:
            lane.faults.append(f"no cell named {prefix}*")

        lane.faults += _pin_faults(design, f"D[{number}]", lane.left, lane.right)
        for output in ("PU", "PD"):
            lane.faults += _pin_faults(design, f"{output}[{number}]",
                                       lane.left + c2p_left, lane.left + c2p_right)
        results.append(lane)
    return results


def report(design, results):
    lines = ["lane  window (um)        cells  least margin left/right (um)  verdict"]
    for lane in results:
        if lane.left_margin is None:
            margins = "-"
        else:
            margins = f"{design.um(lane.left_margin):.3f}/{design.um(lane.right_margin):.3f}"
        verdict = "inside" if lane.passed else "FAIL"
        lines.append(f"{lane.number:<5} {design.um(lane.left):7.3f} to {design.um(lane.right):7.3f}  "
                     f"{lane.cells:5}  {margins:28}  {verdict}")
        lines += [f"      {fault}" for fault in lane.faults]
    passed = sum(lane.passed for lane in results)
    lines.append(f"lanes: {passed} of {len(results)} inside their windows, with PU and PD over c2p")
    return "\n".join(lines)


# stepping lane 0's wires

def lane_name(name, lane):
    """A lane-0 net's name in another lane, or None for a net outside lane 0."""
    if match := re.fullmatch(r"lane0/(.+)", name):
        return f"lane{lane}/{match[1]}"
    if match := re.fullmatch(r"(\w+)\[0\]", name):
        return f"{match[1]}[{lane}]"
    return None


def _statements(text, path):
    """(head, {net: statement}, order, tail) of the DEF's NETS section."""
    found = re.search(r"(?ms)^NETS\b[^\n]*\n(.*?)^END NETS\b", text)
    if not found:
        raise LaneError(f"{path}: no NETS section")
    chunks = re.split(r"(?m)^(?=[ \t]*- )", found[1])
    if chunks[0].strip():
        raise LaneError(f"{path}: NETS starts with '{chunks[0].strip()[:40]}', not a net")
    statements = {chunk.split()[1]: chunk for chunk in chunks[1:]}
    return text[:found.start(1)], statements, [chunk.split()[1] for chunk in chunks[1:]], text[found.end(1):]


def _route(statement, name):
    """(start, end) of the wiring in a net statement, which must come last."""
    keyword = re.search(rf"\+\s*(?:{'|'.join(WIRING)})\b", statement)
    end = statement.rindex(";")
    if keyword and "+" in statement[keyword.end():end]:
        raise LaneError(f"net {name} has attributes after its wiring, which stepping would drop")
    return (keyword.start() if keyword else end), end


def _shifted(route, dx):
    def move(match):
        if match[1]:
            return match[0]
        values = match[2].split()
        if values[0] != "*":
            values[0] = str(int(values[0]) + dx)
        return f"( {' '.join(values)} )"
    return re.sub(r"(RECT\s*)?\(\s*([^()]*?)\s*\)", move, route)


def step(text, width, lanes=LANES, path="DEF"):
    """The DEF with lane 0's wires copied into every other lane, width database units apart.

    Each net named for lane 0 (lane0/... or a port bit [0]) is copied onto the net of the same
    name and pins in the other lane, whose own wires are dropped.
    """
    design = parse_def(text, path)
    head, statements, order, tail = _statements(text, path)
    if sorted(statements) != sorted(design.nets):
        raise LaneError(f"{path}: the NETS section does not split into its {len(design.nets)} nets")
    copied = 0
    for name, net in design.nets.items():
        if lane_name(name, 0) is None:
            continue
        start, end = _route(statements[name], name)
        for lane in sorted(set(lanes) - {0}):
            target = lane_name(name, lane)
            expected = [("PIN", lane_name(pin, lane)) if cell == "PIN" else (lane_name(cell, lane), pin)
                        for cell, pin in net.connections]
            if target not in design.nets or design.nets[target].connections != expected:
                raise LaneError(f"{path}: lane {lane} has no net {target} joining {expected}")
            own_start, own_end = _route(statements[target], target)
            statement = statements[target]
            statements[target] = (statement[:own_start].rstrip() + "\n      "
                                  + _shifted(statements[name][start:end], lane * width).strip() + " "
                                  + statement[own_end:])
            copied += 1
    if not copied:
        raise LaneError(f"{path}: lane 0 has no nets to step")
    return head + "".join(statements[name] for name in order) + tail


def tcl(frame):
    return (f"# Generated by {GENERATOR}\n"
            f"set lane_width {frame.width:.3f}\n"
            f"set row_height {HEIGHT:.3f}\n")


def read_macros(paths):
    macros = {}
    for path in paths:
        macros.update(kit.read_lef(path).macros)
    return macros


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.block.lanes", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("tcl", help="write the pad's width and the row height for the block's Tcl")
    write.add_argument("--out", required=True)
    judge = commands.add_parser("check", help="hold each lane's cells and pins to its pad")
    judge.add_argument("--def", dest="def_path", required=True)
    judge.add_argument("--lef", nargs="+", required=True)
    judge.add_argument("--lanes", nargs="+", type=int, default=list(LANES))
    stepper = commands.add_parser("step", help="copy lane 0's wires into every other lane")
    stepper.add_argument("--def", dest="def_path", required=True)
    stepper.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        frame = pad(kit.io_library())
        if args.command == "tcl":
            out = Path(args.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(tcl(frame))
            return 0
        if args.command == "step":
            design = read_def(args.def_path)
            text = step(Path(args.def_path).read_text(), round(frame.width * design.units), LANES, args.def_path)
            Path(args.out).write_text(text)
            return 0
        design = read_def(args.def_path)
        results = check(design, read_macros(args.lef), frame, args.lanes)
    except (kit.KitError, DefError, LaneError) as error:
        print(f"lanes: {error}", file=sys.stderr)
        return 2
    print(report(design, results))
    return 0 if all(lane.passed for lane in results) else 1


if __name__ == "__main__":
    sys.exit(main())
