"""Liberty tables from the measures of the characterisation runs."""

from dataclasses import dataclass

from dovetail.spice import MeasureError
from dovetail.views.liberty import Table

# An output counts as settled within this share of its swing.
SETTLED = 0.02


class NotSettled(MeasureError):
    """The output had not reached its rail when the window closed; a longer window may serve."""


def check_settled(record, outputs, out_swings, where):
    for output, sense in outputs.items():
        out = output.lower()
        swing = out_swings[output]
        high_first = sense == "positive_unate"
        for name, high in ((f"end1_{out}", high_first), (f"end2_{out}", not high_first)):
            target = swing if high else 0.0
            if abs(record[name] - target) > SETTLED * swing:
                raise NotSettled(f"{where}: {output} at {record[name]:.4g} V, not {target:g} V, "
                                 f"when the window closed")


@dataclass
class EdgePoint:
    delay: float             # ns
    transition: float        # ns
    energy: float            # pJ


def edge_points(record, output, sense, rails, out_swing, load, times, leakage_after):
    """The two output edges of one transient at one load, keyed by output edge (rise, fall).

    `rails` maps vdd and vddio to volts, `load` is in pF, `times` in ns and
    `leakage_after` gives the static power in W after each input edge (1 and 2).
    """
    out = output.lower()
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    windows = {"1": times.fall - times.rise, "2": times.end - times.fall}
    found = {}
    for label, edge in (("1", first), ("2", second)):
        delay = record[f"delay{label}_{out}"] * 1e9
        transition = record[f"slew{label}_{out}"] * 1e9
        if transition <= 0:
            raise MeasureError(f"{output} {edge} transition of {transition:g} ns")
        drawn = -sum(rails[supply] * record[f"{supply}{label}"] for supply in ("vdd", "vddio"))
        energy = drawn - leakage_after[label] * windows[label] * 1e-9
        if edge == "rise":
            energy -= load * 1e-12 * out_swing ** 2
        found[edge] = EdgePoint(delay, transition, energy * 1e12)
    return found


def input_capacitance(record, swing):
    """Charge over swing for the rising and the falling input edge, in pF."""
    return -record["charge1"] / swing * 1e12, record["charge2"] / swing * 1e12


def worst(candidates):
    """Per edge and point, the side state with the longest delay.

    `candidates` is a list of {edge: grid of EdgePoint}; the result has the same
    form, and each edge picks its own state at each point.
    """
    if not candidates:
        raise MeasureError("no side state to choose from")
    picked = {}
    for edge in ("rise", "fall"):
        grids = [candidate[edge] for candidate in candidates]
        rows, columns = len(grids[0]), len(grids[0][0])
        picked[edge] = [[max((grid[row][column] for grid in grids), key=lambda point: point.delay)
                         for column in range(columns)] for row in range(rows)]
    return picked


def tables(points, slews, loads):
    """Liberty tables from {edge: grid of EdgePoint}."""
    def table(edge, attribute):
        return Table(list(slews), list(loads),
                     [[getattr(point, attribute) for point in row] for row in points[edge]])

    timing = {"cell_rise": table("rise", "delay"), "cell_fall": table("fall", "delay"),
              "rise_transition": table("rise", "transition"),
              "fall_transition": table("fall", "transition")}
    energy = {"rise_power": table("rise", "energy"), "fall_power": table("fall", "energy")}
    return timing, energy
