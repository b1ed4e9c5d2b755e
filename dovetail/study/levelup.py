"""Pre-layout sizing study of the level converter dovetail_levelup."""

import argparse
import csv
import os
import pickle
import re
import shutil
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from dovetail.kit import KIT
from dovetail.progress import run_all
from dovetail.spice import MeasureError, ngspice, parse_measures, pdk_root
from dovetail.study.levelup_common import (
    BALANCE_LIMIT, BROWNOUT_DIP, BROWNOUT_FALL, BROWNOUT_HOLD, BROWNOUT_LOW, BROWNOUT_MAX_STEP,
    BROWNOUT_RAMP, BROWNOUT_RETURN, BROWNOUT_START, BROWNOUT_VDD, BROWNOUT_VDD_OFF,
    BROWNOUT_VDDIO, EDGE, FALLING_LEGS_MAX, HALF, LOAD_WN, LOAD_WP, LOW_VDD, POWERUP_POINTS,
    POWERUP_RAMPS, POWERUP_VDDIO, REPO, SETTLE, WIRE, Sizing, devices, imbalance, ps, snap,
    worst_fall,
)

LIMITS = REPO / "signoff" / "dovetail.limits.toml"
BUILD = REPO / "build" / "study" / "levelup"
DOC = REPO / "doc" / "levelup_study.rst"

KIT_IO_NETLIST = Path("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
KIT_LEVELUP = "sg13g2_LevelUp"


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    if limits.get("kit") != KIT:
        raise ValueError(f"{path}: kit is {limits.get('kit')!r}, expected {KIT}")
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]),
                   float(entry["params"]["vddio"]), float(entry["temp"]))
            for entry in limits["corner"]]


def low_vdd_corner(corners):
    base = next(corner for corner in corners if corner.name == "sf_m40C")
    return replace(base, name="sf_m40C_0v9", vdd=LOW_VDD)


# netlists

def subckt(sizing):
    lines = [f"* {sizing.label}", ".subckt dovetail_levelup A Y VDD VDDIO VSS"]
    lines += [device.spice() for device in devices(sizing)]
    lines.append(".ends dovetail_levelup")
    return "\n".join(lines) + "\n"


def kit_subckt(pdk_root):
    text = (Path(pdk_root) / KIT / KIT_IO_NETLIST).read_text()
    match = re.search(rf"^\.subckt {KIT_LEVELUP} .*?^\.ends {KIT_LEVELUP}\s*$",
                      text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{KIT_LEVELUP} not found in the kit's I/O netlist")
    return match.group(0) + "\n"


def instance(sizing):
    if sizing is None:
        return f"Xdut VDD VDDIO VSS A Y {KIT_LEVELUP}"
    return "Xdut A Y VDD VDDIO VSS dovetail_levelup"


# decks

INSTANCE = "@DUT@"            # replaced by the cell instance in make_job


def header(title, corner, process=None, temp=None):
    process = process or corner.process
    temp = corner.temp if temp is None else temp
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerMOShv.lib mos_{process}",
        ".include dut.sp",
        f".temp {temp:g}",
        "",
    ]


def _load():
    return [
        "* load: the first stage of the 3.3 V taper plus wire",
        f"Xload_n Yload Y VSS VSS sg13_hv_nmos w={LOAD_WN:g}u l=0.45u",
        f"Xload_p Yload Y VDDIO VDDIO sg13_hv_pmos w={LOAD_WP:g}u l=0.45u",
        f"Cwire Y VSS {WIRE:.3g}",
    ]


def control(tstep, tstop, tmax=None):
    analysis = f".tran {tstep:.9g} {tstop:.9g}"
    if tmax:
        analysis += f" 0 {tmax:.9g}"
    return [
        "",
        analysis,
        "",
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
        ".end",
    ]


DELAY_MEASURES = ("delay_rise", "delay_fall", "y_high", "y_low")


def delay_deck(label, corner):
    rise = 1e-9
    fall = rise + HALF
    stop = fall + HALF
    vdd, vddio = corner.vdd, corner.vddio
    lines = header(f"dovetail_levelup delay, {label}, {corner.name}", corner)
    lines += [
        "VSS VSS 0 0",
        f"VDD VDD 0 {vdd:g}",
        f"VDDIO VDDIO 0 {vddio:g}",
        f"VA A 0 PWL(0 0 {rise:.9g} 0 {rise + EDGE:.9g} {vdd:g} {fall:.9g} {vdd:g} {fall + EDGE:.9g} 0)",
        INSTANCE,
        "",
    ]
    lines += _load()
    lines += [
        "",
        f".meas tran delay_rise TRIG v(A) VAL={vdd / 2:g} RISE=1 TARG v(Y) VAL={vddio / 2:g} RISE=1",
        f".meas tran delay_fall TRIG v(A) VAL={vdd / 2:g} FALL=1 TARG v(Y) VAL={vddio / 2:g} FALL=1",
        f".meas tran y_high FIND v(Y) AT={fall - 0.1e-9:.9g}",
        f".meas tran y_low FIND v(Y) AT={stop - 0.1e-9:.9g}",
    ]
    lines += control(5e-12, stop)
    return lines


POWERUP_MEASURES = ("y_peak_pct", "y_final_pct")


def powerup_deck(label, process, temp, ramp):
    start = 10e-9
    end = start + ramp
    stop = end + max(200e-9, 0.2 * ramp)
    above = start + ramp * 1.5 / POWERUP_VDDIO
    corner = Corner("powerup", process, 0.0, POWERUP_VDDIO, temp)
    lines = header(f"dovetail_levelup power-up, {label}, {process} {temp:g} C, "
                    f"ramp {ramp * 1e9:g} ns", corner)
    lines += [
        "VSS VSS 0 0",
        "VDD VDD 0 0",
        f"VDDIO VDDIO 0 PWL(0 0 {start:.9g} 0 {end:.9g} {POWERUP_VDDIO:g})",
        "VA A 0 0",
        INSTANCE,
        "",
    ]
    lines += _load()
    lines += [
        "Bratio ratio 0 V=100*v(Y)/max(v(VDDIO),0.1)",
        "",
        "* Y in % of VDDIO once VDDIO has passed 1.5 V",
        f".meas tran y_peak_pct MAX v(ratio) FROM={above:.9g} TO={stop:.9g}",
        f".meas tran y_final_pct FIND v(ratio) AT={stop - 1e-9:.9g}",
    ]
    lines += control(min(1e-9, ramp / 200), stop)
    return lines


BROWNOUT_MEASURES = ("y_start_pct", "y_max_pct", "y_final_pct", "vddio_at_low")


def brownout_deck(label, process, temp):
    vdd, vddio = BROWNOUT_VDD, BROWNOUT_VDDIO
    vdd_off = BROWNOUT_VDD_OFF
    dip = BROWNOUT_FALL
    back = dip[1] + BROWNOUT_LOW
    top = back + BROWNOUT_RAMP
    stop = top + BROWNOUT_HOLD
    returned = back + BROWNOUT_RAMP * (BROWNOUT_RETURN - BROWNOUT_DIP) / (vddio - BROWNOUT_DIP)
    corner = Corner("brownout", process, vdd, vddio, temp)
    lines = header(f"dovetail_levelup supply loss with A high, {label}, {process} {temp:g} C", corner)
    lines += [
        "VSS VSS 0 0",
        f"VDD VDD 0 PWL(0 {vdd:g} {vdd_off[0]:.9g} {vdd:g} {vdd_off[1]:.9g} 0)",
        f"VA A 0 PWL(0 {vdd:g} {vdd_off[0]:.9g} {vdd:g} {vdd_off[1]:.9g} 0)",
        f"VDDIO VDDIO 0 PWL(0 {vddio:g} {dip[0]:.9g} {vddio:g} {dip[1]:.9g} {BROWNOUT_DIP:g} "
        f"{back:.9g} {BROWNOUT_DIP:g} {top:.9g} {vddio:g})",
        INSTANCE,
        "",
    ]
    lines += _load()
    lines += [
        "Bratio ratio 0 V=100*v(Y)/max(v(VDDIO),0.1)",
        "",
        "* Y in % of VDDIO, before VDD is lost and once VDDIO is back above 1.5 V",
        f".meas tran y_start_pct FIND v(ratio) AT={vdd_off[0]:.9g}",
        f".meas tran y_max_pct MAX v(ratio) FROM={returned:.9g} TO={stop:.9g}",
        f".meas tran y_final_pct FIND v(ratio) AT={stop - 1e-9:.9g}",
        "* VDDIO when Y last fell through 10 %, failed if it never did",
        f".meas tran vddio_at_low FIND v(VDDIO) WHEN v(ratio)={100 * SETTLE:g} FALL=LAST",
    ]

    # Cap the time step in these long runs. Without it ngspice can stop with
    # "timestep too small" at node an around the edge of A.
    lines += control(2e-9, stop, BROWNOUT_MAX_STEP)
    return lines


STATIC_MEASURES = ("i_vddio", "i_vdd")


def static_deck(label, corner, level):
    vdd, vddio = corner.vdd, corner.vddio
    stop = 20e-9
    state = "high" if level else "low"
    lines = header(f"dovetail_levelup static current, A {state}, {label}, {corner.name}", corner)
    lines += [
        "VSS VSS 0 0",
        f"VDD VDD 0 {vdd:g}",
        f"VDDIO VDDIO 0 {vddio:g}",
        f"VA A 0 {vdd if level else 0:g}",
        INSTANCE,
        "",
    ]
    lines += _load()
    lines += [
        "",
        "* a source delivering current reads negative",
        f".meas tran i_vddio FIND i(VDDIO) AT={stop - 1e-9:.9g}",
        f".meas tran i_vdd FIND i(VDD) AT={stop - 1e-9:.9g}",
    ]
    lines += control(100e-12, stop)
    return lines


# running

@dataclass(frozen=True)
class Job:
    run: str
    deck: tuple
    dut: str
    measures: tuple


@dataclass
class Result:
    run: str
    values: dict = field(default_factory=dict)
    error: str = ""


def run_job(job):
    log, code = ngspice("\n".join(job.deck) + "\n", BUILD / job.run, {"dut.sp": job.dut})
    try:
        return Result(job.run, parse_measures(log, job.measures))
    except MeasureError as error:
        return Result(job.run, {}, f"{error} (ngspice exit {code})")


def run_jobs(jobs, workers=None, what="level converter study"):
    workers = workers or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return {result.run: result for result in run_all(pool, run_job, jobs, what)}


def make_job(run, deck_lines, sizing, measures, kit_text=None):
    dut = subckt(sizing) if sizing is not None else kit_text
    deck = tuple(instance(sizing) if line == INSTANCE else line for line in deck_lines)
    return Job(run, deck, dut, measures)


# evaluation and selection

@dataclass
class Point:
    sizing: object            # Sizing, or None for the kit's cell
    label: str
    delays: dict = field(default_factory=dict)    # corner -> (rise, fall) in s, None where missing
    levels: dict = field(default_factory=dict)    # corner -> (high, low) in V
    errors: dict = field(default_factory=dict)

    def switches(self, corner):
        if corner.name in self.errors:
            return False
        rise, fall = self.delays.get(corner.name, (None, None))
        high, low = self.levels.get(corner.name, (None, None))
        if rise is None or fall is None or high is None or low is None:
            return False
        return high >= (1 - SETTLE) * corner.vddio and low <= SETTLE * corner.vddio

    def worst(self, corners):
        return worst_delay(self.delays, [corner.name for corner in corners])


def worst_delay(delays, names):
    """Largest delay over both edges of the named corners, None if any is missing."""
    worst = 0.0
    for name in names:
        pair = delays.get(name)
        if pair is None or None in pair:
            return None
        worst = max(worst, *pair)
    return worst


def select(points, corners, check):
    """Point with the smallest worst-case delay that switches at every corner and at check."""
    best = None
    best_worst = None
    for point in points:
        if not all(point.switches(corner) for corner in list(corners) + [check]):
            continue
        worst = point.worst(corners)
        if worst is None:
            continue
        if best is None or worst < best_worst:
            best, best_worst = point, worst
    return best


def delay_jobs(prefix, sizing, corners, kit_text=None):
    label = sizing.label if sizing is not None else "sg13g2_LevelUp"
    return [make_job(f"{prefix}/{label}/{corner.name}", delay_deck(label, corner), sizing,
                     DELAY_MEASURES, kit_text)
            for corner in corners]


def collect(prefix, sizing, corners, results):
    label = sizing.label if sizing is not None else "sg13g2_LevelUp"
    point = Point(sizing, label)
    for corner in corners:
        result = results[f"{prefix}/{label}/{corner.name}"]
        if result.error:
            point.errors[corner.name] = result.error
            continue
        values = result.values
        point.delays[corner.name] = (values["delay_rise"], values["delay_fall"])
        point.levels[corner.name] = (values["y_high"], values["y_low"])
    return point


def evaluate(prefix, sizings, corners, kit_text=None):
    jobs = []
    for sizing in sizings:
        jobs += delay_jobs(prefix, sizing, corners, kit_text)
    results = run_jobs(jobs, what=f"level converter {prefix}")
    return [collect(prefix, sizing, corners, results) for sizing in sizings]


# the sweep

def _input_inverter(leg):
    in_n = snap(max(0.5, 0.4 * leg))
    return {"in_n": in_n, "in_p": snap(2 * in_n)}


def sweep():
    outputs = ((1.0, 2.0), (2.0, 4.0))
    sizings = []
    for leg in (1.9, 3.0, 4.8):
        for cross in (0.3, 0.6):
            for out_n, out_p in outputs:
                sizings.append(Sizing("kit", leg, cross, out_n=out_n, out_p=out_p,
                                      **_input_inverter(leg)))
    for leg in (2.0, 4.0):
        for cross in (0.3, 0.6):
            for out_n, out_p in outputs:
                sizings.append(Sizing("cascode", leg, cross, cascode=leg, out_n=out_n,
                                      out_p=out_p, **_input_inverter(leg)))
    for leg in (3.0, 4.8):
        for cross in (0.6, 1.2):
            for series in (0.6, 1.2, 2.4):
                for out_n, out_p in outputs:
                    sizings.append(Sizing("stacked", leg, cross, series, out_n=out_n,
                                          out_p=out_p, **_input_inverter(leg)))
    return sizings


def balance_variants(sizing):
    """Wider output NMOS against the same output PMOS, with and without a weak x-side series PMOS.

    The output PMOS keeps its width because its gate couples xb to VDDIO, which is what sets
    the power-up state. The weak series PMOS on x only matters for the falling edge.
    """
    series = [0.0]
    if sizing.family == "stacked":
        series.append(snap(min(0.3, sizing.series)))
    variants = []
    for series_x in series:
        for ratio in (0.5, 0.65, 0.8, 1.0, 1.25):
            variants.append(replace(sizing, out_n=snap(sizing.out_p * ratio), series_x=series_x))

    # the same total output width with a smaller PMOS, and a wider xb-side pull-up
    total = sizing.out_n + sizing.out_p
    variants.append(replace(sizing, out_n=snap(total / 2), out_p=snap(total / 2)))
    for factor in (1.5, 2.0):
        variants.append(replace(sizing, cross_xb=snap(sizing.cross * factor)))
    return variants


def powerup_fixes(sizing):
    """Keepers that pull x low once xb is high, in order of size."""
    return [replace(sizing, keeper=keeper) for keeper in (0.3, 0.6, 1.0)]


def falling_edge_variants(sizing):
    """Wider legs and a wider xb-side cross PMOS, with three output inverters.

    The falling output waits for the xb-side pull-up to charge xb; the wider legs keep
    the contention at sf_m40C with VDD at 0.9 V winnable against the stronger pull-up.
    """
    variants = []
    for leg in (7.2, 9.6):
        for cross_xb in (0.9, 1.2, 1.5):
            for out_n, out_p in ((1.6, 2.0), (1.6, 1.6), (2.0, 2.0)):
                variants.append(replace(sizing, leg=leg, cross_xb=cross_xb, out_n=out_n, out_p=out_p))
    return variants


def rank_falling(points, corners, check, legs_max):
    """Variants that switch at every corner and at check, fastest worst falling edge first."""
    usable = [point for point in points
              if point.sizing.leg <= legs_max + 1e-9
              and all(point.switches(corner) for corner in list(corners) + [check])
              and worst_fall(point, corners) is not None]
    return sorted(usable, key=lambda point: worst_fall(point, corners))


@dataclass
class Check:
    label: str
    process: str
    temp: float
    ramp: float
    values: dict
    error: str = ""

    @property
    def passed(self):
        if self.error:
            return False
        return self.values["y_final_pct"] is not None and self.values["y_final_pct"] <= 100 * SETTLE \
            and self.values["y_peak_pct"] is not None and self.values["y_peak_pct"] <= 100 * SETTLE


@dataclass
class Brownout:
    label: str
    process: str
    temp: float
    values: dict
    error: str = ""

    @property
    def started_high(self):
        start = self.values.get("y_start_pct")
        return not self.error and start is not None and start >= BROWNOUT_START

    @property
    def passed(self):
        """Y at most 10 % of VDDIO from VDDIO back above 1.5 V to the end of the run."""
        if not self.started_high:
            return False
        highest = self.values.get("y_max_pct")
        final = self.values.get("y_final_pct")
        if highest is None or final is None:
            return False
        return highest <= 100 * SETTLE and final <= 100 * SETTLE


def powerup(prefix, sizings, kit_text=None):
    jobs = []
    keys = []
    for sizing in sizings:
        label = sizing.label if sizing is not None else "sg13g2_LevelUp"
        for process, temp in POWERUP_POINTS:
            for ramp in POWERUP_RAMPS:
                run = f"{prefix}/{label}/{process}_{temp:g}C_{ramp * 1e9:g}ns"
                jobs.append(make_job(run, powerup_deck(label, process, temp, ramp), sizing,
                                     POWERUP_MEASURES, kit_text))
                keys.append((label, process, temp, ramp, run))
    results = run_jobs(jobs, what=f"level converter {prefix}")
    return [Check(label, process, temp, ramp, results[run].values, results[run].error)
            for label, process, temp, ramp, run in keys]


def brownout(prefix, sizings, kit_text=None):
    jobs = []
    keys = []
    for sizing in sizings:
        label = sizing.label if sizing is not None else "sg13g2_LevelUp"
        for process, temp in POWERUP_POINTS:
            run = f"{prefix}/{label}/{process}_{temp:g}C"
            jobs.append(make_job(run, brownout_deck(label, process, temp), sizing,
                                 BROWNOUT_MEASURES, kit_text))
            keys.append((label, process, temp, run))
    results = run_jobs(jobs, what=f"level converter {prefix}")
    return [Brownout(label, process, temp, results[run].values, results[run].error)
            for label, process, temp, run in keys]


def static_current(prefix, sizing, corners):
    """Supply currents per corner with A held high and low, keyed i_vddio_high and so on (A)."""
    jobs = {}
    for corner in corners:
        for level, state in ((True, "high"), (False, "low")):
            run = f"{prefix}/{sizing.label}/{corner.name}_a_{state}"
            jobs[corner.name, state] = make_job(run, static_deck(sizing.label, corner, level),
                                                sizing, STATIC_MEASURES)
    results = run_jobs(list(jobs.values()), what=f"level converter {prefix}")
    values = {corner.name: {} for corner in corners}
    for (name, state), job in jobs.items():
        result = results[job.run]
        if result.error:
            raise MeasureError(f"{job.run}: {result.error}")
        for measure, value in result.values.items():
            values[name][f"{measure}_{state}"] = value
    return values


# study

@dataclass
class Study:
    corners: list
    check: Corner
    points: list
    kit: Point
    chosen: Point = None
    balanced: list = field(default_factory=list)
    final: Point = None
    final_stage: str = "balance"
    powerup_tries: list = field(default_factory=list)     # (sizing, [Check])
    kit_powerup: list = field(default_factory=list)
    brownout: list = field(default_factory=list)
    static: dict = field(default_factory=dict)            # corner -> currents

    # the chosen design, the final sizing with the VDD-missing guard
    guarded: Point = None
    guarded_brownout: list = field(default_factory=list)
    guarded_powerup: list = field(default_factory=list)
    guarded_static: dict = field(default_factory=dict)

    # the faster falling edge: variants of the guarded design and the one adopted
    faster: list = field(default_factory=list)
    fast: Point = None
    fast_tries: list = field(default_factory=list)        # (label, power-up checks, brownout cases)
    fast_static: dict = field(default_factory=dict)


def run_study(log=print):
    corners = load_corners()
    check = low_vdd_corner(corners)
    every = corners + [check]
    kit_text = kit_subckt(pdk_root())

    log(f"sweep: {len(sweep())} sizings, {len(every)} corners each")
    points = evaluate("sweep", sweep(), every)
    kit = evaluate("kit", [None], every, kit_text)[0]
    study = Study(corners, check, points, kit)

    study.chosen = select(points, corners, check)
    if study.chosen is None:
        raise SystemExit("no sizing switches at every corner")
    log(f"chosen: {study.chosen.label}")

    typ = corners[0].name
    variants = balance_variants(study.chosen.sizing)
    study.balanced = evaluate("balance", variants, every)
    checks = powerup("powerup", variants)
    study.powerup_tries = [(sizing, [check_ for check_ in checks if check_.label == sizing.label])
                           for sizing in variants]
    starts = {sizing.label for sizing, tries in study.powerup_tries
              if all(check_.passed for check_ in tries)}
    final = pick_balanced([point for point in study.balanced if point.label in starts]
                          or study.balanced, corners, check, typ)
    log(f"balanced: {final.label}")

    if final.label not in starts:
        for sizing in powerup_fixes(final.sizing):
            point = evaluate("final", [sizing], every)[0]
            if not all(point.switches(corner) for corner in every):
                continue
            tries = powerup("powerup", [sizing])
            study.powerup_tries.append((sizing, tries))
            if all(check_.passed for check_ in tries):
                final = point
                study.final_stage = "final"
                break
    study.final = final
    study.kit_powerup = powerup("powerup", [None], kit_text)
    log(f"final: {final.label}")

    study.brownout = brownout("brownout", [final.sizing])
    study.static = static_current("static", final.sizing, corners)

    guarded = replace(final.sizing, guard=True)
    study.guarded = evaluate("guard", [guarded], every)[0]
    study.guarded_brownout = brownout("brownout", [guarded])
    study.guarded_powerup = powerup("powerup", [guarded])
    study.guarded_static = static_current("static", guarded, corners)
    log(f"guarded: {guarded.label}")

    # Power-up and brownout runs are long, so only the fastest variants take them,
    # in order, until one passes both.
    study.faster = evaluate("falling", falling_edge_variants(guarded), every)
    for point in rank_falling(study.faster, corners, check, FALLING_LEGS_MAX):
        checks = powerup("powerup", [point.sizing])
        cases = brownout("brownout", [point.sizing])
        study.fast_tries.append((point.label, checks, cases))
        if all(c.passed for c in checks) and all(c.passed for c in cases):
            study.fast = point
            break
    if study.fast is None:
        raise SystemExit("no falling-edge variant passes power-up and brownout")
    study.fast_static = static_current("static", study.fast.sizing, corners)
    log(f"faster falling edge: {study.fast.label}")
    return study


def pick_balanced(points, corners, check, typ):
    """Fastest variant within the balance limit at typ, else the best balanced one."""
    usable = [point for point in points
              if all(point.switches(corner) for corner in list(corners) + [check])]
    if not usable:
        raise SystemExit("no balance variant switches at every corner")
    inside = [point for point in usable
              if abs(imbalance(*point.delays[typ])) <= BALANCE_LIMIT]
    if inside:
        return min(inside, key=lambda point: point.worst(corners))
    return min(usable, key=lambda point: abs(imbalance(*point.delays[typ])))


# outputs

def write_csv(study):
    BUILD.mkdir(parents=True, exist_ok=True)
    every = study.corners + [study.check]
    path = BUILD / "delays.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["stage", "label", "corner", "rise_ps", "fall_ps", "y_high_v", "y_low_v",
                         "switches", "error"])
        rows = [("sweep", point) for point in study.points]
        rows += [("kit", study.kit)]
        rows += [("balance", point) for point in study.balanced]
        rows += [("final", study.final), ("guard", study.guarded)]
        rows += [("falling", point) for point in study.faster]
        for stage, point in rows:
            for corner in every:
                rise, fall = point.delays.get(corner.name, (None, None))
                high, low = point.levels.get(corner.name, (None, None))
                writer.writerow([stage, point.label, corner.name, ps(rise), ps(fall),
                                 "" if high is None else f"{high:.3f}",
                                 "" if low is None else f"{low:.3f}",
                                 int(point.switches(corner)), point.errors.get(corner.name, "")])

    path = BUILD / "powerup.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["label", "process", "temp_c", "ramp_ns", "y_peak_pct", "y_final_pct",
                         "passed", "error"])
        checks = [check for _, tries in study.powerup_tries for check in tries]
        checks += study.kit_powerup + study.guarded_powerup
        checks += [check for _, tries, _ in study.fast_tries for check in tries]
        for check in checks:
            writer.writerow([check.label, check.process, f"{check.temp:g}",
                             f"{check.ramp * 1e9:g}", _pct(check.values.get("y_peak_pct")),
                             _pct(check.values.get("y_final_pct")), int(check.passed),
                             check.error])

    path = BUILD / "brownout.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["label", "process", "temp_c", "y_start_pct", "y_max_pct",
                         "y_final_pct", "vddio_at_low_v", "passed", "error"])
        cases = study.brownout + study.guarded_brownout
        cases += [case for _, _, tries in study.fast_tries for case in tries]
        for case in cases:
            fell = case.values.get("vddio_at_low")
            writer.writerow([case.label, case.process, f"{case.temp:g}",
                             _pct(case.values.get("y_start_pct")),
                             _pct(case.values.get("y_max_pct")),
                             _pct(case.values.get("y_final_pct")),
                             "" if fell is None else f"{fell:.2f}", int(case.passed), case.error])

    path = BUILD / "static.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["label", "corner", "i_vddio_high_na", "i_vdd_high_na", "i_vddio_low_na",
                         "i_vdd_low_na"])
        pairs = ((study.final, study.static), (study.guarded, study.guarded_static),
                 (study.fast, study.fast_static))
        for point, static in pairs:
            for name, values in static.items():
                writer.writerow([point.label, name] + [
                    _nanoamps(values.get(key))
                    for key in ("i_vddio_high", "i_vdd_high", "i_vddio_low", "i_vdd_low")])


def _pct(value):
    return "" if value is None else f"{round(value, 1) + 0.0:.1f}"


def _nanoamps(value):
    return "" if value is None else f"{abs(value) * 1e9:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-doc", action="store_true", help="leave doc/levelup_study.rst alone")
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the CSV files and the page from the last run's results")
    args = parser.parse_args(argv)

    saved = BUILD / "study.pickle"
    if args.report_only:
        with open(saved, "rb") as handle:
            study = pickle.load(handle)
    else:
        if shutil.which("ngspice") is None:
            raise SystemExit("ngspice not found on PATH")
        study = run_study(log=lambda text: print(text, file=sys.stderr))
        with open(saved, "wb") as handle:
            pickle.dump(study, handle)
    write_csv(study)
    if not args.no_doc:
        # The report pulls in the cell's layout code, which the study itself does not need.
        from dovetail.study.levelup_report import write_report
        DOC.write_text(write_report(study))


if __name__ == "__main__":
    main()
