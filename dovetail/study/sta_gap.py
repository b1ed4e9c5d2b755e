"""OpenSTA on the routed block against benches/skew.sp on lane 0, path by path, at every corner.

    python -m dovetail.study.sta_gap [--jobs N] [--check]
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dovetail import spice
from dovetail.progress import run_all
from dovetail.study import gate_hand, pu_kit, stage
from dovetail.study.delay_report import table
from dovetail.study.levelup import load_corners
from dovetail.study.skew_study import pending_rows
from dovetail.views import liberty

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "sta_gap"
PAGE = REPO / "doc" / "sta_gap.rst"
PENDING = REPO / "signoff" / "pending"
LIBERTY = REPO / "lib"
BLOCK_NETLIST = REPO / "build" / "block" / "dovetail_block.v"
BLOCK_SPEF = REPO / "build" / "block" / "dovetail_block.spef"
TOP = "dovetail_block"
ROW = "review:sta_vs_ngspice_skew"

INPUT = "D[0]"
PORTS = {"PU": "PU[0]", "PD": "PD[0]"}
EDGES = ("rise", "fall")
PATHS = tuple((port, edge) for edge in EDGES for port in PORTS)
OPPOSITE = {"rise": "fall", "fall": "rise"}
MARKS = {"^": "rise", "v": "fall"}

INPUT_SLEW_NS = 0.05
GAP_LIMIT_PS = 5.0
BENCH_FIGURES = ("t_y_rise", "t_y_fall", "t_pu_rise", "t_pu_fall", "t_pd_rise", "t_pd_fall",
                 "skew_rise_ps", "skew_fall_ps")

# OpenSTA times a cell at its effective capacitance (dmp_ceff_elmore on the SPEF's RC), where the
# report and this arithmetic use the whole net, so the two part by a few ps on a path of about
# 1 ns. A misread edge or a factor of 2 moves the sum by hundreds of ps.
SUM_TOLERANCE = 0.01

# Each gate of the stand-in stage is swung once in 100 ps, about the full swing of PD's edge, with
# the pad held where it rests before that edge of D, and its charge over the swing is divided by
# the swing. Both gates fall before a rising D, with the pad low, and rise before a falling D.
GATE_RAMP_PS = 100
GATE_START_PS = 100
GATE_DECK = """\
* gate charge of the stand-in stage's pull-up and pull-down over one full swing of each gate
.param cascode_fingers = {fingers}
Vvss vss 0 0
Vvdd vdd 0 {{vdd}}
Vvddio vddio 0 {{vddio}}

* rising D: the pad is low and both gates fall
Vpad_rise out_rise 0 0
Vpu_rise pu_rise 0 PWL(0 {{vddio}} {start}p {{vddio}} {stop}p 0)
Vpd_rise pd_rise 0 PWL(0 {{vdd}} {start}p {{vdd}} {stop}p 0)
Xpull_up_rise out_rise pu_rise vddio vddio sg13_hv_pmos w=6.66u l=0.60u m=16
Xcascode_rise out_rise vdd mid_rise vss sg13_hv_nmos w=4u l=0.45u m={{cascode_fingers}}
Xpull_down_rise mid_rise pd_rise vss vss sg13_lv_nmos w=4u l=0.13u m=10

* falling D: the pad is high and both gates rise
Vpad_fall out_fall 0 {{vddio}}
Vpu_fall pu_fall 0 PWL(0 0 {start}p 0 {stop}p {{vddio}})
Vpd_fall pd_fall 0 PWL(0 0 {start}p 0 {stop}p {{vdd}})
Xpull_up_fall out_fall pu_fall vddio vddio sg13_hv_pmos w=6.66u l=0.60u m=16
Xcascode_fall out_fall vdd mid_fall vss sg13_hv_nmos w=4u l=0.45u m={{cascode_fingers}}
Xpull_down_fall mid_fall pd_fall vss vss sg13_lv_nmos w=4u l=0.13u m=10

.tran 1p {end}p

.control
set num_threads=1
run
meas tran q_pu_rise INTEG i(vpu_rise) FROM={start}p TO={stop}p
meas tran q_pd_rise INTEG i(vpd_rise) FROM={start}p TO={stop}p
meas tran q_pu_fall INTEG i(vpu_fall) FROM={start}p TO={stop}p
meas tran q_pd_fall INTEG i(vpd_fall) FROM={start}p TO={stop}p
quit
.endc
.end
"""
CHARGES = tuple(f"q_{port.lower()}_{edge}" for port, edge in PATHS)

STAGE = stage.GATES

# The hand figure is held against the edge on which the device's drain rests at its source's
# potential, so that the gate sees neither a moving drain nor a channel pinched off at the drain:
# the pull-up with the pad high (a falling D) and the pull-down with MID held low (a rising D).
HAND_CORNER = "typ_27C"
HAND_EDGES = {"PU": "fall", "PD": "rise"}

# The hand figure is the gate with its channel fully inverted over the whole swing. The model's gate
# takes some 20 % less, because the part of the swing below threshold (about a third of PD's) sees
# only the depletion capacitance and the inverted charge sits a little below the oxide (poly
# depletion and PSP's quantum correction). A factor of 2 either way falls far outside.
HAND_TOLERANCE = 0.25

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {top}
read_spef {spef}
report_parasitic_annotation
set_delay_calculator dmp_ceff_elmore

create_clock -name virtual -period 20
set_input_delay 0 -clock virtual [get_ports {{{start}}}]
set_output_delay 0 -clock virtual [get_ports {{{ends}}}]
set_input_transition {slew} [get_ports {{{start}}}]
{loads}
{reports}
"""
ANNOTATED = ("Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.")


class StaError(ValueError):
    pass


# gate loads

def gate_deck(corner, fingers):
    start, stop = GATE_START_PS, GATE_START_PS + GATE_RAMP_PS
    body = GATE_DECK.format(fingers=fingers, start=start, stop=stop, end=stop + 50)
    return pu_kit.deck(body, corner, [])


def gate_loads(corner, fingers, folder):
    """(port, edge of D) -> the gate's capacitance in F, its charge over the swing by the swing."""
    log = spice.run(gate_deck(corner, fingers), folder)
    spice.check_log(log, str(folder))
    charges = stage.read(log, CHARGES, folder)
    swings = {"PU": corner.vddio, "PD": corner.vdd}
    return {(port, edge): abs(charges[f"q_{port.lower()}_{edge}"]) / swings[port] for port, edge in PATHS}


def hand_loads(corners, root=None):
    """Port -> the hand figure (gate_hand.Hand) of its gate at HAND_CORNER."""
    corner = next((corner for corner in corners if corner.name == HAND_CORNER), None)
    if corner is None:
        raise StaError(f"no corner {HAND_CORNER} for the hand figures of the gate loads")
    return {port: gate_hand.gate_capacitance(device, gate_hand.device_parameters(device, corner.process, root))
            for port, device in STAGE.items()}


def check_hand(loads, hands, tolerance=HAND_TOLERANCE):
    """Each gate's measured load on its HAND_EDGES edge of D must be within tolerance of its hand figure."""
    words = {"rise": "rising", "fall": "falling"}
    misses = []
    for port, edge in HAND_EDGES.items():
        measured, hand = loads[(port, edge)], hands[port].total
        if not abs(measured - hand) <= tolerance * hand:
            misses.append(f"{PORTS[port]} takes {measured * 1e15:.1f} fF on a {words[edge]} D against "
                          f"{hand * 1e15:.1f} fF from the model card")
    if misses:
        raise StaError(f"{HAND_CORNER}: {' and '.join(misses)}, more than {tolerance:.0%} apart")


# OpenSTA

def liberty_files(corners, folder=LIBERTY):
    """Corner name -> its Liberty file; a corner without one raises."""
    found = {corner.name: Path(folder) / f"dovetail_{corner.name}.lib" for corner in corners}
    missing = [name for name, path in found.items() if not path.is_file()]
    if missing:
        raise StaError(f"no Liberty in {folder} for {', '.join(missing)}")
    return found


def sta_script(liberty_path, loads, netlist=BLOCK_NETLIST, spef=BLOCK_SPEF):
    # a port's load is set for the edge of the port, the opposite of D's, since both paths invert
    load_lines = [f"set_load -{OPPOSITE[edge]} {loads[(port, edge)] * 1e12:.6f} [get_ports {{{PORTS[port]}}}]"
                  for port, edge in PATHS]
    reports = [f"report_checks -{edge}_from [get_ports {{{INPUT}}}] -to [get_ports {{{PORTS[port]}}}] "
               f"-path_delay max -format full -fields {{slew cap input_pins}} -digits 6"
               for port, edge in PATHS]
    return STA_SCRIPT.format(liberty=Path(liberty_path).resolve(), netlist=Path(netlist).resolve(),
                             spef=Path(spef).resolve(), top=TOP, start=INPUT,
                             ends=" ".join(PORTS.values()), slew=INPUT_SLEW_NS,
                             loads="\n".join(load_lines), reports="\n".join(reports))


def run_sta(script, folder):
    """OpenSTA's log of the script, run in a fresh folder; an error or a nonzero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sta.tcl").write_text(script)
    try:
        completed = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "sta.tcl"],
                                   cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StaError("no sta on PATH") from None
    log = completed.stdout + completed.stderr
    (folder / "sta.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if completed.returncode != 0 or errors:
        raise StaError(f"{folder}: sta exited with {completed.returncode}: "
                       f"{(errors or log.splitlines() or ['no output'])[0].strip()}")
    missing = [line for line in ANNOTATED if line not in log]
    if missing:
        raise StaError(f"{folder}: the SPEF does not annotate every driver ({missing[0]!r} not found)")
    return log


# the report

@dataclass(frozen=True)
class Point:
    pin: str
    cell: str               # the cell's name, or "in" and "out" for ports
    edge: str
    slew: float             # s
    cap: float | None       # F, on a driving pin only
    delay: float            # s
    time: float             # s


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    points: tuple

    @property
    def start_edge(self):
        return self.points[0].edge

    @property
    def end_edge(self):
        return self.points[-1].edge

    @property
    def delay(self):
        return self.points[-1].time - self.points[0].time


_NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
_POINT_LINE = re.compile(rf"^\s*((?:{_NUMBER}\s+){{3,4}})([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$", re.I)
_ARRIVAL_LINE = re.compile(rf"^\s*({_NUMBER})\s+data arrival time\s*$", re.I)
_HEADER_LINE = re.compile(r"^(Startpoint|Endpoint):\s+(\S+)")
_CLOCK_LINE = re.compile(rf"^\s*(?:{_NUMBER}\s+){{2,3}}(?:[\^v]\s+)?(?:clock |input external delay)")


def _block(text, where):
    """The TimedPath of one block of report_checks, from its Startpoint line to the next one."""
    lines = text.splitlines()
    header = {}
    for line in lines:
        match = _HEADER_LINE.match(line)
        if match:
            header[match.group(1)] = match.group(2)
    if "unconstrained" in text.lower():
        raise StaError(f"{where}: the path from {header.get('Startpoint')} to {header.get('Endpoint')} "
                       "is unconstrained")
    if set(header) != {"Startpoint", "Endpoint"}:
        raise StaError(f"{where}: a path without its start or end point")

    # every line from the column rule to the arrival time is a point or a clock line
    points = []
    arrival = None
    rules = [index for index, line in enumerate(lines) if line.startswith("-----")]
    for line in lines[rules[0] + 1:] if rules else []:
        match = _ARRIVAL_LINE.match(line)
        if match:
            arrival = float(match.group(1)) * 1e-9
            break
        match = _POINT_LINE.match(line)
        if match:
            numbers = [float(word) for word in match.group(1).split()]
            cap = numbers.pop(0) * 1e-12 if len(numbers) == 4 else None
            slew, delay, time = (number * 1e-9 for number in numbers)
            points.append(Point(match.group(3), match.group(4), MARKS[match.group(2)], slew, cap, delay, time))
        elif line.strip() and not _CLOCK_LINE.match(line):
            raise StaError(f"{where}: garbled line in the path to {header['Endpoint']}: {line.strip()}")
    if arrival is None or len(points) < 2:
        raise StaError(f"{where}: garbled path from {header['Startpoint']} to {header['Endpoint']}")
    if points[0].pin != header["Startpoint"] or points[0].cell != "in":
        raise StaError(f"{where}: the path does not begin at its input port {header['Startpoint']}")
    if points[-1].pin != header["Endpoint"] or points[-1].cell != "out":
        raise StaError(f"{where}: the path does not end at its output port {header['Endpoint']}")
    if abs(points[-1].time - arrival) > 1e-15:
        raise StaError(f"{where}: the arrival time does not match the path's last point")
    return TimedPath(header["Startpoint"], header["Endpoint"], tuple(points))


def read_report(text, where="sta report"):
    """(port, edge of D) -> TimedPath for the four paths of lane 0, in whatever order they appear.

    Both paths invert, so each must end on the edge opposite to D's.
    """
    if "no paths found" in text.lower():
        raise StaError(f"{where}: sta found no path for at least one report (untimed)")
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.M)[1:]
    if not blocks:
        raise StaError(f"{where}: no path in the report")

    names = {name: port for port, name in PORTS.items()}
    paths = {}
    for block in blocks:
        path = _block(block, where)
        if path.start != INPUT or path.end not in names:
            raise StaError(f"{where}: unexpected path from {path.start} to {path.end}")
        key = (names[path.end], path.start_edge)
        if key in paths:
            raise StaError(f"{where}: two paths from a {key[1]} {INPUT} to {path.end}")
        if path.end_edge != OPPOSITE[path.start_edge]:
            raise StaError(f"{where}: {path.end} does not invert {INPUT}")
        paths[key] = path
    missing = [f"{INPUT} {edge} to {PORTS[port]}" for port, edge in PATHS if (port, edge) not in paths]
    if missing:
        raise StaError(f"{where}: no path for {', '.join(missing)}")
    return paths


# Liberty arithmetic

def liberty_delay(path, library):
    """The path's delay with each cell's arc taken from the Liberty tables at the input slew and
    output load that the report gives it, and the wires as the report has them, in s."""
    total = 0.0
    points = path.points
    for index, point in enumerate(points[1:], start=1):
        if point.cap is None or point.cell in ("in", "out"):
            total += point.delay
            continue
        driver = points[index - 1]
        instance, _, input_pin = driver.pin.rpartition("/")
        output_instance, _, output_pin = point.pin.rpartition("/")
        if driver.cell != point.cell or instance != output_instance:
            raise StaError(f"{point.pin} follows {driver.pin}, not an input of its own cell")
        kind = "cell_rise" if point.edge == "rise" else "cell_fall"
        arc = liberty.arc_table(library, point.cell, output_pin, input_pin, kind)
        total += liberty.lookup(arc, driver.slew * 1e9, point.cap * 1e12, extrapolate=True) * 1e-9
    return total


def check_sum(path, library, tolerance=SUM_TOLERANCE):
    """The Liberty sum of a path; it must agree with the report's delay within tolerance."""
    total = liberty_delay(path, library)
    if abs(total - path.delay) > tolerance * path.delay:
        raise StaError(f"{path.start} to {path.end}, {path.start_edge} {path.start}: the Liberty arcs "
                       f"add up to {total * 1e12:.1f} ps against {path.delay * 1e12:.1f} ps in the report")
    return total


# one corner

@dataclass
class CornerResult:
    corner: str
    loads: dict              # (port, edge of D) -> F
    sta: dict                # (port, edge of D) -> s
    sums: dict               # (port, edge of D) -> s, from the Liberty tables
    sta_shared: dict         # edge of D -> s, D to the converter's output
    bench: dict              # (port, edge of D) -> s
    bench_shared: dict       # edge of D -> s
    bench_skew: dict         # edge of D -> s

    def gap(self, key):
        return self.sta[key] - self.bench[key]

    def shared_gap(self, edge):
        return self.sta_shared[edge] - self.bench_shared[edge]

    def branch_gap(self, key):
        """The gap from the converter's output to the port."""
        return self.gap(key) - self.shared_gap(key[1])

    def sta_skew(self, edge):
        return self.sta[("PU", edge)] - self.sta[("PD", edge)]

    def skew_gap(self, edge):
        return self.sta_skew(edge) - self.bench_skew[edge]


def shared_arrival(paths, edge):
    """D to the converter's output, which both paths of one edge must report alike."""
    arrivals = []
    for port in PORTS:
        path = paths[(port, edge)]
        first = next(point for point in path.points[1:] if point.cap is not None)
        arrivals.append(first.time - path.points[0].time)
    if abs(arrivals[0] - arrivals[1]) > 1e-15:
        raise StaError(f"the two paths of a {edge} D reach the converter's output at different times")
    return arrivals[0]


def bench_delays(corner, folder, netlists):
    """(port, edge) -> delay, edge -> D to the converter's output, edge -> skew, all in s."""
    values = stage.simulate(stage.BENCH.read_text(), corner, folder, netlists, names=BENCH_FIGURES)
    delays = {(port, edge): values[f"t_{port.lower()}_{edge}"] for port, edge in PATHS}
    shared = {edge: values[f"t_y_{edge}"] for edge in EDGES}
    bad = [name for name, value in list(delays.items()) + list(shared.items()) if value <= 0]
    if bad:
        raise spice.MeasureError(f"{folder}: no delay for {bad[0]}")
    return delays, shared, {edge: values[f"skew_{edge}_ps"] * 1e-12 for edge in EDGES}


def timed(corner, liberty_path, fingers, folder):
    loads = gate_loads(corner, fingers, folder / "loads")
    log = run_sta(sta_script(liberty_path, loads), folder / "sta")
    paths = read_report(log, str(folder / "sta" / "sta.log"))
    library = liberty.read(liberty_path)
    if library.args[:1] != [f"dovetail_{corner.name}"]:
        raise StaError(f"{liberty_path} holds library {library.args[:1]}, not dovetail_{corner.name}")
    sums = {key: check_sum(path, library) for key, path in paths.items()}
    shared = {edge: shared_arrival(paths, edge) for edge in EDGES}
    return loads, {key: path.delay for key, path in paths.items()}, sums, shared


# results

def carrier(results, edge):
    """The port whose branch after the converter is further from ngspice on one edge of D, over
    every corner, with the mean of each branch's gap magnitude."""
    means = {port: sum(abs(result.branch_gap((port, edge))) for result in results) / len(results)
             for port in PORTS}
    return max(means, key=means.get), means


def worst(results):
    """(corner, edge, gap) of the largest skew gap."""
    return max(((result.corner, edge, result.skew_gap(edge)) for result in results for edge in EDGES),
               key=lambda item: abs(item[2]))


def unlisted(results, rows):
    """The largest skew gap when it passes the limit and rows lacks the pending row, else None."""
    corner, edge, gap = worst(results)
    if abs(gap) > GAP_LIMIT_PS * 1e-12 and ROW not in rows:
        return corner, edge, gap
    return None


def gap_range(values):
    values = list(values)
    return min(values), max(values)


FIELDS = ["corner"] + [f"load_{port.lower()}_{edge}_ff" for port, edge in PATHS]
FIELDS += [f"{source}_{port.lower()}_{edge}_ps" for port, edge in PATHS
           for source in ("sta", "liberty", "ngspice", "gap")]
FIELDS += [f"{source}_y_{edge}_ps" for edge in EDGES for source in ("sta", "ngspice", "gap")]
FIELDS += [f"{source}_skew_{edge}_ps" for edge in EDGES for source in ("sta", "ngspice", "gap")]


def write_csv(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for result in results:
            row = [result.corner] + [f"{result.loads[key] * 1e15:.2f}" for key in PATHS]
            for key in PATHS:
                row += [f"{value * 1e12:.2f}" for value in (result.sta[key], result.sums[key],
                                                            result.bench[key], result.gap(key))]
            for edge in EDGES:
                row += [f"{value * 1e12:.2f}" for value in (result.sta_shared[edge], result.bench_shared[edge],
                                                            result.shared_gap(edge))]
            for edge in EDGES:
                row += [f"{value * 1e12:.2f}" for value in (result.sta_skew(edge), result.bench_skew[edge],
                                                            result.skew_gap(edge))]
            writer.writerow(row)
    return path


def ps(seconds, sign=False):
    return f"{seconds * 1e12:+.1f}" if sign else f"{seconds * 1e12:.1f}"


def span(pair):
    return f"{pair[0] * 1e12:+.1f} to {pair[1] * 1e12:+.1f} ps"


def share_sentence(results, edge):
    """How the two paths' gaps combine in the skew of one edge of D, from their means over the corners."""
    words = {"rise": "rising", "fall": "falling"}
    means = {port: sum(result.gap((port, edge)) for result in results) / len(results) for port in PORTS}

    def way(value):
        return f"{'early' if value < 0 else 'late'} by {abs(value) * 1e12:.1f} ps"

    if means["PU"] * means["PD"] < 0:
        return (f"On a {words[edge]} D the two paths err in opposite directions (STA has PU {way(means['PU'])} "
                f"and PD {way(means['PD'])} on average), so their gaps add in skew_{edge}.")
    return (f"On a {words[edge]} D both paths err the same way (PU {way(means['PU'])} and PD "
            f"{way(means['PD'])} on average), so their gaps partly cancel in skew_{edge}.")


def write_page(results, fingers, hands, page=PAGE):
    run = BUILD.relative_to(REPO)
    names = {"PU": "pull-up", "PD": "pull-down"}
    words = {"rise": "rising", "fall": "falling"}
    corner, edge, gap = worst(results)
    largest_sum = max(abs(result.sums[key] - result.sta[key]) for result in results for key in PATHS)
    misses = [result.corner for result in results
              if any(abs(result.skew_gap(edge)) > GAP_LIMIT_PS * 1e-12 for edge in EDGES)]

    out = [".. generated by python -m dovetail.study.sta_gap from the runs named below; do not edit", "",
           "Static timing against the skew bench", "====================================", "",
           "The skew is signed off at transistor level in benches/skew.sp, because it is the difference "
           "of two paths of about 1 ns. Here we time the same lane with OpenSTA 3.1.0 on our Liberty and "
           "set it beside the bench at every corner, so that the datasheets can say how far static timing "
           "is from the skew that signoff judges.", "",
           "OpenSTA reads the routed block's netlist (build/block/dovetail_block.v), its OpenRCX SPEF "
           "(build/block/dovetail_block.spef) and lib/dovetail_<corner>.lib. The block is extracted once, "
           "so the same wires are used at every corner. D[0] is driven with a 50 ps transition (20 to 80 %), "
           "and the four paths from D[0] to PU[0] and PD[0] are timed against a virtual clock, so a path "
           "that OpenSTA does not time fails the run. The bench runs the cells that signoff extract wrote "
           "(build/extracted) with lane 0's wires from the same SPEF (build/lane/lane_wires.sp). Each run "
           f"is kept under {run}/<corner>/, and the figures are in {run}/figures.csv.", "",
           "Loads", "-----", "",
           "PU[0] and PD[0] carry the gates of the stand-in output stage (pull-up sg13_hv_pmos, 16 fingers "
           "of 6.66/0.60 um, pull-down sg13_lv_nmos, 10 fingers of 4/0.13 um). Each gate's load is its "
           "charge over one full swing divided by the swing, from a small ngspice run of the stage at the "
           f"corner ({run}/<corner>/loads/). The gate swings in {GATE_RAMP_PS} ps with the pad held where it "
           "rests before that edge of D (low before a rising D, high before a falling D) and the bench's "
           f"cascode of {fingers} fingers on MID. Both gates fall on a rising D and rise on a falling D, and "
           "OpenSTA is given the load of each edge of the port. The pull-up takes less charge when it turns "
           "on, because its drain then sits at 0 V and it comes on in saturation. Its drain and source are "
           "held, so its figure does not depend on the ramp. The pull-down's rising gate pulls MID down "
           "while it swings and takes a few fF more over a slower ramp.", ""]
    rows = [[result.corner] + [f"{result.loads[key] * 1e15:.1f}" for key in
                               (("PU", "rise"), ("PU", "fall"), ("PD", "rise"), ("PD", "fall"))]
            for result in results]
    out += table(["Corner", "PU, rising D (fF)", "PU, falling D (fF)", "PD, rising D (fF)",
                  "PD, falling D (fF)"], rows)

    typical = next(result for result in results if result.corner == HAND_CORNER)
    measured = {port: typical.loads[(port, edge)] for port, edge in HAND_EDGES.items()}
    out += [f"At {HAND_CORNER} each gate's load is checked against a hand figure from the kit's PSP cards "
            f"({STAGE['PU'].card} and {STAGE['PD'].card}, with the corner's factors from "
            f"{STAGE['PU'].corners} and {STAGE['PD'].corners}). Per finger it is the oxide capacitance "
            "epsroxo e0 / toxo over the charge model's effective gate (W - 2 wot + dwq by "
            "L + lvaro - 2 lap + dlq), two overlaps of epsroxo e0 / toxovo over lov, and the outer fringe "
            "cfrw per um of width on each side. We check the edge on which the device's drain rests at its "
            "source's potential, which is a falling D for the pull-up (pad high) and a rising D for the "
            "pull-down (MID held low through the cascode). There the gate sees neither a moving drain nor "
            "a channel pinched off at its drain.", ""]
    rows = [[port, hands[port].device.subckt, words[edge], f"{hands[port].parameters['toxo'] * 1e9:.3f}",
             f"{hands[port].width * 1e6:.3f} x {hands[port].length * 1e6:.4f}",
             f"{hands[port].channel * 1e15:.1f}", f"{hands[port].overlap * 1e15:.1f}",
             f"{(hands[port].fringe + hands[port].bulk) * 1e15:.1f}", f"{hands[port].total * 1e15:.1f}",
             f"{measured[port] * 1e15:.1f}", f"{(measured[port] / hands[port].total - 1) * 100:+.1f}"]
            for port, edge in HAND_EDGES.items()]
    out += table(["Gate", "Device", "Edge of D", "toxo (nm)", "Effective gate (um)", "Channel (fF)",
                  "Overlap (fF)", "Fringe and bulk (fF)", "Calculated (fF)", "Measured (fF)", "Difference (%)"],
                 rows)
    out += [f"The measured load must be within {HAND_TOLERANCE:.0%} of the hand figure, or the study fails. "
            f"The pull-up takes {measured['PU'] * 1e15:.1f} fF against {hands['PU'].total * 1e15:.1f} fF "
            f"from the model card, and the pull-down {measured['PD'] * 1e15:.1f} fF against "
            f"{hands['PD'].total * 1e15:.1f} fF. The hand figure assumes a fully inverted channel over the "
            "whole swing. Below threshold the gate sees only the depletion capacitance, and in inversion "
            "the charge sits a little below the oxide, so the measured loads fall below it, here by "
            f"{(1 - measured['PU'] / hands['PU'].total) * 100:.0f} and "
            f"{(1 - measured['PD'] / hands['PD'].total) * 100:.0f} %. A factor of 2 in the run or in the "
            "arithmetic falls far outside the band.", ""]

    out += ["Paths", "-----", "",
            "Delays run from D at half its swing to each port at half of its own. The gap is STA minus "
            "ngspice, and the skew is t(PU) - t(PD) on each edge of D.", ""]
    for edge in EDGES:
        rows = []
        for result in results:
            row = [result.corner]
            for key in (("PU", edge), ("PD", edge)):
                row += [ps(result.sta[key]), ps(result.bench[key]), ps(result.gap(key), True)]
            row += [ps(result.sta_skew(edge), True), ps(result.bench_skew[edge], True),
                    ps(result.skew_gap(edge), True)]
            rows.append(row)
        out += [f"{words[edge].capitalize()} D:", ""]
        out += table(["Corner", "D to PU, STA (ps)", "D to PU, ngspice (ps)", "Gap (ps)",
                      "D to PD, STA (ps)", "D to PD, ngspice (ps)", "Gap (ps)",
                      f"skew_{edge}, STA (ps)", f"skew_{edge}, ngspice (ps)", "Gap (ps)"], rows)
    ranges = {key: span(gap_range(result.gap(key) for result in results)) for key in PATHS}
    skews = {edge: span(gap_range(result.skew_gap(edge) for result in results)) for edge in EDGES}
    out += [f"Over the seven corners the gap on D to PU runs {ranges[('PU', 'rise')]} on a rising D and "
            f"{ranges[('PU', 'fall')]} on a falling D, and on D to PD {ranges[('PD', 'rise')]} and "
            f"{ranges[('PD', 'fall')]}. The skew gap runs {skews['rise']} on a rising D and {skews['fall']} "
            f"on a falling D, the largest at {corner} on a {words[edge]} D ({ps(gap, True)} ps). "
            + " ".join(share_sentence(results, edge) for edge in EDGES), ""]
    if misses:
        out += [f"The STA skew is more than {GAP_LIMIT_PS:g} ps from ngspice at {', '.join(misses)}, so "
                f"signoff/pending keeps {ROW} and static timing does not stand in for the skew bench.", ""]
    else:
        out += [f"The STA skew is within {GAP_LIMIT_PS:g} ps of ngspice at every corner.", ""]

    out += ["Where the gap arises", "--------------------", "",
            "Both paths start with the converter, so we split each gap at its output Y (the bench's node y, "
            "the report's lane0/levelup/Y). The part from D to Y is common to both paths and cancels in the "
            "skew. The skew gap is the gap from Y to PU less the gap from Y to PD.", ""]
    rows = []
    for result in results:
        row = [result.corner]
        for edge in EDGES:
            row += [ps(result.shared_gap(edge), True), ps(result.branch_gap(("PU", edge)), True),
                    ps(result.branch_gap(("PD", edge)), True)]
        rows.append(row)
    out += table(["Corner", "D to Y, rising D (ps)", "Y to PU, rising D (ps)", "Y to PD, rising D (ps)",
                  "D to Y, falling D (ps)", "Y to PU, falling D (ps)", "Y to PD, falling D (ps)"], rows)
    sentences = []
    for edge in EDGES:
        port, means = carrier(results, edge)
        other = "PD" if port == "PU" else "PU"
        if means[other] > 0.75 * means[port]:
            sentences.append(f"On a {words[edge]} D both branches are about as far from ngspice, "
                             f"{ps(means['PU'])} and {ps(means['PD'])} ps on average from Y to PU and to PD.")
        else:
            sentences.append(f"On a {words[edge]} D the {names[port]} branch carries the gap, "
                             f"{ps(means[port])} ps on average against {ps(means[other])} ps for the "
                             f"{names[other]} branch.")
    shared = gap_range(result.shared_gap(edge) for result in results for edge in EDGES)
    sentences.append(f"From D to Y, STA is {span(shared)} from ngspice over the corners and both edges.")
    out += [" ".join(sentences), ""]
    if carrier(results, "fall")[0] == "PU":
        out += ["On a falling D, ngspice takes longer from Y to PU than the Liberty arc of dovetail_taper_hv "
                "gives for a ramp of the same 20 to 80 % slew, so the arc does not carry the shape of Y's "
                "real falling edge. A characterisation waveform closer to the converter's edge (signoff's "
                "[models] waveform) is the first thing to try on this gap.", ""]

    out += ["Reading the report", "------------------", "",
            "Each path of the report is checked against our own arithmetic. Every cell's arc is looked up "
            "in the corner's Liberty at the input slew and output load that the report gives it, "
            "bilinearly as OpenSTA's table model does, and the arcs are added to the report's wire delays. "
            f"The sum must agree with the report's path delay within {SUM_TOLERANCE:.0%}, which catches a "
            f"misread edge or a wrong unit. Over the 28 paths the largest difference is "
            f"{largest_sum * 1e12:.2f} ps. It remains because OpenSTA times each cell at its effective "
            "capacitance on the SPEF's RC, while the report gives the whole net.", ""]
    page.write_text("\n".join(out))
    return page


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.sta_gap")
    parser.add_argument("--netlists", default=str(REPO / "build" / "extracted"))
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--check", action="store_true",
                        help=f"exit 1 if a skew gap passes {GAP_LIMIT_PS:g} ps and signoff/pending lacks {ROW}")
    options = parser.parse_args(argv)

    corners = load_corners()
    netlists = [Path(options.netlists) / f"{cell}.spice" for cell in pu_kit.OUR_CELLS]
    try:
        libraries = liberty_files(corners, options.liberty)
        for path in netlists + [BLOCK_NETLIST, BLOCK_SPEF]:
            if not path.is_file():
                raise StaError(f"no {path}")
        hands = hand_loads(corners)
    except (StaError, gate_hand.GateError) as error:
        print(f"sta_gap: {error}", file=sys.stderr)
        return 1
    fingers = stage.bench_fingers(stage.BENCH.read_text())

    def job(item):
        kind, corner = item
        folder = BUILD / corner.name
        if kind == "bench":
            return bench_delays(corner, folder / "bench", netlists)
        return timed(corner, libraries[corner.name], fingers, folder)

    items = [(kind, corner) for corner in corners for kind in ("sta", "bench")]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        try:
            done = run_all(pool, job, items, "STA against the skew bench")
        except (StaError, spice.MeasureError, liberty.LibertyError) as error:
            print(f"sta_gap: {error}", file=sys.stderr)
            return 1
    outcome = dict(zip(((kind, corner.name) for kind, corner in items), done))
    results = []
    for corner in corners:
        loads, sta, sums, sta_shared = outcome[("sta", corner.name)]
        bench, bench_shared, bench_skew = outcome[("bench", corner.name)]
        results.append(CornerResult(corner.name, loads, sta, sums, sta_shared, bench, bench_shared, bench_skew))

    typical = next(result for result in results if result.corner == HAND_CORNER)
    try:
        check_hand(typical.loads, hands)
    except StaError as error:
        print(f"sta_gap: {error}", file=sys.stderr)
        return 1

    print(f"wrote {write_csv(results, BUILD / 'figures.csv')}")
    print(f"wrote {write_page(results, fingers, hands)}")
    print(f"{'corner':10} {'PU gap rise/fall (ps)':>22} {'PD gap rise/fall (ps)':>22} {'skew gap rise/fall (ps)':>24}")
    for result in results:
        print(f"{result.corner:10} {result.gap(('PU', 'rise')) * 1e12:+10.1f}/{result.gap(('PU', 'fall')) * 1e12:<+10.1f} "
              f"{result.gap(('PD', 'rise')) * 1e12:+10.1f}/{result.gap(('PD', 'fall')) * 1e12:<+10.1f} "
              f"{result.skew_gap('rise') * 1e12:+11.1f}/{result.skew_gap('fall') * 1e12:<+11.1f}")
    corner, edge, gap = worst(results)
    print(f"largest skew gap: {gap * 1e12:+.1f} ps at {corner}, skew_{edge}")
    missing = unlisted(results, pending_rows(PENDING))
    if options.check and missing:
        print(f"sta_gap: the STA skew is {gap * 1e12:+.1f} ps from ngspice at {corner} and signoff/pending "
              f"has no row {ROW}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
