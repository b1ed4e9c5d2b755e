"""Running the characterisation decks in parallel and collecting each corner's cells."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dovetail import spice
from dovetail.catalog import Cell
from dovetail.characterise import bench, logic, measure
from dovetail.progress import follow
from dovetail.views.liberty import Arc, CellView, Pin

# A window that is too short is doubled, at most this many times.
RETRIES = 3


class CharacterisationError(RuntimeError):
    pass


def area_from_lef(path):
    text = Path(path).read_text()
    match = re.search(r"\bSIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", text)
    if not match:
        raise CharacterisationError(f"{path} has no SIZE statement")
    return float(match.group(1)) * float(match.group(2))


def _load_label(load):
    return f"{load:g}p"


def _state_name(state):
    return "_".join(f"{name}{int(high)}" for name, high in state.items()) or "alone"


@dataclass
class Sweep:
    """One input switched at one slew under one side state, over every load."""
    corner: object
    cell: Cell
    netlist: Path
    ports: list
    pin: str
    side: dict
    outputs: dict
    grid: bench.Grid
    slew_index: int
    folder: Path
    records: dict = field(default_factory=dict)
    times: object = None

    def run(self):
        grid = self.grid
        slew = grid.slews[self.slew_index]
        swings = {name: bench.rail(self.corner, bench.cell_pin(self.cell, name).power)
                  for name in self.outputs}
        labels = [_load_label(load) for load in grid.loads]
        where = str(self.folder)
        attempt = 0
        while True:
            deck, names, times = bench.transient_deck(
                self.cell, self.corner, self.netlist, self.ports, self.pin, self.side,
                self.outputs, slew, grid.loads, grid.window * 2 ** attempt, grid.step)
            text = spice.run(deck, self.folder)

            # Settling first, because a window that is too short also fails the delay measures
            ends = [name for name in names if name.startswith("end")]
            try:
                for record in spice.read_points(text, "load", ends, labels, where,
                                                others=True).values():
                    measure.check_settled(record, self.outputs, swings, where)
            except measure.NotSettled:
                if attempt == RETRIES:
                    raise
                attempt += 1
                continue

            spice.check_log(text, where)
            self.records = spice.read_points(text, "load", names, labels, where)
            self.times = times
            return self


@dataclass
class Leakage:
    corner: object
    cell: Cell
    netlist: Path
    ports: list
    folder: Path
    power: dict = field(default_factory=dict)      # when -> W from every source
    supplies: dict = field(default_factory=dict)   # when -> W from VDD and VDDIO alone

    def run(self):
        states = list(logic.states([pin.name for pin in self.cell.inputs]))
        deck, names = bench.leakage_deck(self.cell, self.corner, self.netlist, self.ports, states)
        text = spice.run(deck, self.folder)
        spice.check_log(text, str(self.folder))
        records = spice.read_points(text, "state", names, [str(n) for n in range(len(states))],
                                    str(self.folder))
        for number, state in enumerate(states):
            record = records[str(number)]
            supplies = -(self.corner.vdd * record["ivdd"] + self.corner.vddio * record["ivddio"])
            inputs = -sum(bench.rail(self.corner, pin.power) * record[f"pin_{pin.name.lower()}"]
                          for pin in self.cell.inputs if state[pin.name])
            self.supplies[logic.when(state)] = supplies
            self.power[logic.when(state)] = supplies + inputs
        return self


def plan(cells, corners, netlists, work, grids=None):
    """Every ngspice run needed, grouped as {(corner, cell): [leakage, sweeps...]}.

    `grids` maps a cell name to its Grid, in place of bench.grid_for.
    """
    grids = grids or {}
    groups = {}
    for corner in corners:
        for cell in cells:
            if not cell.function:
                continue
            netlist = Path(netlists[cell.name]).resolve()
            if not netlist.is_file():
                raise CharacterisationError(f"no netlist for {cell.name} at {netlist}")
            ports = bench.subckt_ports(netlist.read_text(errors="replace"), cell.name)
            base = Path(work) / corner.name / cell.name
            runs = [Leakage(corner, cell, netlist, ports, base / "leakage")]
            inputs = [pin.name for pin in cell.inputs]
            for pin in inputs:
                for side, sense in logic.sensitising(cell.function, pin, inputs):
                    outputs = {output.name: sense for output in cell.outputs}
                    grid = grids.get(cell.name) or bench.grid_for(cell.name)
                    for index in range(len(grid.slews)):
                        folder = base / f"{pin}_{_state_name(side)}_slew{index}"
                        runs.append(Sweep(corner, cell, netlist, ports, pin, side, outputs,
                                          grid, index, folder))
            groups[(corner.name, cell.name)] = runs
    return groups


def execute(groups, jobs, what="lib"):
    # Look for the start-up file once, because without it every run fails alike.
    spice.spiceinit()

    runs = [run for group in groups.values() for run in group]
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run.run): run for run in runs}
        follow(futures, what)
        for future, run in futures.items():
            try:
                future.result()
            except (spice.MeasureError, OSError, ValueError, KeyError) as problem:
                failures.append(str(problem))
    if failures:
        raise CharacterisationError("\n".join(failures))


def assemble(cell, corner, runs, area):
    """The Liberty view of one cell at one corner from its finished runs."""
    if not cell.function:
        kind = "tap" if "tap" in cell.name.split("_") else "fill"
        return CellView(cell.name, area, kind=kind)

    leakage, sweeps = runs[0], runs[1:]
    if not sweeps:
        raise CharacterisationError(f"{cell.name} at {corner.name} has no sweep")
    grid = sweeps[0].grid
    rails = {"vdd": corner.vdd, "vddio": corner.vddio}
    inputs = [pin.name for pin in cell.inputs]

    pins = []
    for pin in cell.inputs:
        swing = bench.rail(corner, pin.power)
        rises, falls = [], []
        for sweep in (sweep for sweep in sweeps if sweep.pin == pin.name):
            for record in sweep.records.values():
                rise, fall = measure.input_capacitance(record, swing)
                rises.append(rise)
                falls.append(fall)
        if not rises:
            raise CharacterisationError(f"{cell.name}/{pin.name} at {corner.name} has no sweep")
        pins.append(Pin(pin.name, "input", pin.power,
                        capacitance=(sum(rises) / len(rises), sum(falls) / len(falls)),
                        max_transition=grid.slews[-1]))

    arcs = []
    for output in cell.outputs:
        pins.append(Pin(output.name, "output", output.power, function=cell.function,
                        max_capacitance=grid.loads[-1]))
        out_swing = bench.rail(corner, output.power)
        for pin in inputs:
            sensitising = logic.sensitising(cell.function, pin, inputs)
            senses = {sense for _, sense in sensitising}
            if len(senses) != 1:
                raise CharacterisationError(f"{cell.name} {pin}->{output.name} is not unate")
            candidates = []
            for side, sense in sensitising:
                after = {"1": leakage.supplies[logic.when(_ordered(inputs, side, pin, True))],
                         "2": leakage.supplies[logic.when(_ordered(inputs, side, pin, False))]}
                grids = {"rise": [], "fall": []}
                for index in range(len(grid.slews)):
                    sweep = _sweep(sweeps, pin, side, index)
                    rows = {"rise": [], "fall": []}
                    for load in grid.loads:
                        record = sweep.records[_load_label(load)]
                        points = measure.edge_points(record, output.name, sense, rails, out_swing,
                                                     load, sweep.times, after)
                        for edge in rows:
                            rows[edge].append(points[edge])
                    for edge in grids:
                        grids[edge].append(rows[edge])
                candidates.append(grids)
            timing, energy = measure.tables(measure.worst(candidates), grid.slews, grid.loads)
            arcs.append(Arc(pin, output.name, senses.pop(), timing, energy))

    states = list(logic.states(inputs))
    leakage_rows = [(logic.when(state), leakage.power[logic.when(state)] * 1e12) for state in states]
    return CellView(cell.name, area, pins=pins, arcs=arcs, leakage=leakage_rows)


def _sweep(sweeps, pin, side, index):
    for sweep in sweeps:
        if sweep.pin == pin and sweep.side == side and sweep.slew_index == index:
            if not sweep.records:
                raise CharacterisationError(f"{sweep.folder} gave no results")
            return sweep
    raise CharacterisationError(f"no sweep of {pin} under {side} at slew {index}")


def _ordered(inputs, side, pin, high):
    return {name: (high if name == pin else side[name]) for name in inputs}
