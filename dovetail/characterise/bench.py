"""Corners, index grids and the ngspice decks of the characteriser."""

import re
import tomllib
from dataclasses import dataclass

from dovetail.views.liberty import Conditions

MODEL_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The input ramp is straight, so its 0 to 100 % time is the 20 to 80 % slew over 0.6.
RAMP_PER_SLEW = 1 / 0.6

# Time before the first edge, in ns.
LEAD = 0.1


@dataclass(frozen=True)
class Grid:
    slews: tuple             # ns, 20 to 80 %
    loads: tuple             # pF
    window: float            # ns given to each edge to settle, doubled on a retry
    step: float = 0.002      # ns, the longest time step


DEFAULT_GRID = Grid(
    slews=(0.02, 0.05, 0.1, 0.17, 0.26, 0.37, 0.5),
    loads=(0.001, 0.004, 0.01, 0.02, 0.04, 0.07, 0.1),
    window=4.0,
)

# The 3.3 V outputs are slow enough for a 5 ps step, which is within 0.3 ps of a 1 ps step.
LEVELUP_GRID = Grid(
    slews=DEFAULT_GRID.slews,
    loads=DEFAULT_GRID.loads,
    window=4.0,
    step=0.005,
)

# Cells whose use needs a wider grid: the tapers drive the output stage's gates.
GRIDS = {
    "dovetail_levelup": LEVELUP_GRID,
    "dovetail_taper_hv": Grid(
        slews=(0.02, 0.06, 0.12, 0.22, 0.35, 0.55, 0.8),
        loads=(0.005, 0.02, 0.05, 0.1, 0.18, 0.28, 0.4),
        window=6.0,
        step=0.005,
    ),
    "dovetail_taper_lv": Grid(
        slews=(0.02, 0.05, 0.1, 0.17, 0.26, 0.37, 0.5),
        loads=(0.005, 0.015, 0.03, 0.06, 0.1, 0.15, 0.2),
        window=4.0,
    ),
}


def grid_for(cell_name):
    return GRIDS.get(cell_name, DEFAULT_GRID)


def read_corners(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = []
    for entry in data.get("corner", []):
        try:
            process = entry["process"]
            if process not in PROCESSES:
                raise ValueError(f"corner {entry['name']} has unknown process {process!r}")
            corners.append(Conditions(entry["name"], process, float(entry["vdd"]),
                                      float(entry["params"]["vddio"]), float(entry["temp"])))
        except KeyError as missing:
            raise ValueError(f"a corner in {path} lacks {missing}") from None
    if not corners:
        raise ValueError(f"{path} names no corner")
    return corners


def rail(corner, supply):
    return {"VDD": corner.vdd, "VDDIO": corner.vddio, "VSS": 0.0}[supply]


def subckt_ports(netlist_text, cell_name):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell_name)}\s+(.*?)$((?:\n\+.*$)*)",
                      netlist_text, re.I | re.M)
    if not match:
        raise ValueError(f"the netlist holds no subckt {cell_name}")
    text = match.group(1) + " " + match.group(2).replace("\n+", " ")
    return [word for word in text.split() if "=" not in word]


def _header(title, corner, netlist):
    lines = [f"* {title}"]
    lines += [f".lib {library} mos_{corner.process}" for library in MODEL_LIBRARIES]
    lines += [f".include {netlist}", f".temp {corner.temp:g}", ""]
    for supply in ("VDD", "VDDIO", "VSS"):
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {rail(corner, supply):g}")
    return lines


def _instance(cell, ports):
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in cell.ports):
        raise ValueError(f"the netlist's ports of {cell.name} ({' '.join(ports)}) "
                         f"are not the catalogue's ({' '.join(cell.ports)})")
    return "xdut " + " ".join(port.lower() for port in ports) + f" {cell.name}"


def _fixed_inputs(cell, corner, levels):
    lines = []
    for name, high in levels.items():
        level = rail(corner, cell_pin(cell, name).power) if high else 0
        lines.append(f"vin_{name.lower()} {name.lower()} 0 dc {level:g}")
    return lines


def _ns(value):
    return f"{value:.9g}n"


def cell_pin(cell, name):
    for pin in cell.pins:
        if pin.name == name:
            return pin
    raise KeyError(f"{cell.name} has no pin {name}")


@dataclass(frozen=True)
class Edges:
    """Times of one transient in ns: the input rises at `rise`, falls at `fall`, and the run ends at `end`."""
    rise: float
    fall: float
    end: float


def edges(slew, window):
    ramp = slew * RAMP_PER_SLEW
    rise = LEAD
    fall = rise + ramp + window
    return Edges(rise, fall, fall + ramp + window)


def transient_deck(cell, corner, netlist, ports, pin_name, side, outputs, slew, loads, window, step):
    """One input switched up and down at one slew, repeated over every load.

    `outputs` maps each output that the pin moves to its sense.  Each load gives
    one line that starts with @dovetail, read by spice.read_points.
    """
    pin = cell_pin(cell, pin_name)
    swing = rail(corner, pin.power)
    times = edges(slew, window)
    ramp = slew * RAMP_PER_SLEW
    node = pin_name.lower()

    title = f"{cell.name} at {corner.name}, {pin_name} up and down, slew {slew:g} ns"
    lines = _header(title, corner, netlist)
    lines += _fixed_inputs(cell, corner, side)
    lines.append(f"vin_{node} {node} 0 pwl(0 0 {_ns(times.rise)} 0 {_ns(times.rise + ramp)} {swing:g} "
                 f"{_ns(times.fall)} {swing:g} {_ns(times.fall + ramp)} 0)")
    lines.append(_instance(cell, ports))
    for output in outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {loads[0]:g}p")

    half_in = swing / 2
    measures = []
    names = []
    for output, sense in outputs.items():
        out = output.lower()
        out_swing = rail(corner, cell_pin(cell, output).power)
        first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
        for label, in_edge, out_edge, start in (("1", "rise", first, times.rise),
                                                ("2", "fall", second, times.fall)):
            low, high = 0.2 * out_swing, 0.8 * out_swing
            slew_from, slew_to = (low, high) if out_edge == "rise" else (high, low)
            delay_name, slew_name = f"delay{label}_{out}", f"slew{label}_{out}"
            measures += [
                f"meas tran {delay_name} trig v({node}) val={half_in:g} {in_edge}=1 td={_ns(start)} "
                f"targ v({out}) val={out_swing / 2:g} {out_edge}=1 td={_ns(start)}",
                f"meas tran {slew_name} trig v({out}) val={slew_from:g} {out_edge}=1 td={_ns(start)} "
                f"targ v({out}) val={slew_to:g} {out_edge}=1 td={_ns(start)}",
            ]
            names += [delay_name, slew_name]
        measures += [f"meas tran end1_{out} find v({out}) at={_ns(times.fall)}",
                     f"meas tran end2_{out} find v({out}) at={_ns(times.end)}"]
        names += [f"end1_{out}", f"end2_{out}"]

    for label, start, stop in (("1", times.rise, times.fall), ("2", times.fall, times.end)):
        span = f"from={_ns(start)} to={_ns(stop)}"
        measures.append(f"meas tran charge{label} integ i(vin_{node}) {span}")
        names.append(f"charge{label}")
        for supply in ("vdd", "vddio"):
            measures.append(f"meas tran {supply}{label} integ i(v{supply}) {span}")
            names.append(f"{supply}{label}")

    loads_text = " ".join(f"{load:g}p" for load in loads)
    echo = " ".join(f"{name}=$&{name}" for name in names)
    lines += ["", ".control", "set num_threads=1", f"foreach load {loads_text}"]
    lines += [f"alter cload_{output.lower()} $load" for output in outputs]
    lines.append(f"tran {_ns(step)} {_ns(times.end + 2 * step)}")
    lines += measures
    lines += [f'echo "@dovetail load=$load {echo}"', "end", ".endc", ".end", ""]
    return "\n".join(lines), names, times


def leakage_deck(cell, corner, netlist, ports, input_states):
    """A DC operating point for every input state, each printed as one @dovetail line.

    The input sources are printed too, because a high input feeds the gate leakage of the cell.
    """
    lines = _header(f"{cell.name} at {corner.name}, leakage in every input state", corner, netlist)
    lines += _fixed_inputs(cell, corner, {pin.name: False for pin in cell.inputs})
    lines += [_instance(cell, ports), "", ".control", "set num_threads=1"]
    names = [pin.name.lower() for pin in cell.inputs]
    fields = ["ivdd", "ivddio"] + [f"pin_{name}" for name in names]
    echo = " ".join(f"{field}=$&{field}" for field in fields)
    for number, state in enumerate(input_states):
        for name, high in state.items():
            level = rail(corner, cell_pin(cell, name).power) if high else 0
            lines.append(f"alter vin_{name.lower()} dc={level:g}")
        lines += ["op", "let ivdd = vvdd#branch", "let ivddio = vvddio#branch"]
        lines += [f"let pin_{name} = vin_{name}#branch" for name in names]
        lines.append(f'echo "@dovetail state={number} {echo}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines), fields
