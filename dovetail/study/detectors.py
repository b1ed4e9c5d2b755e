"""Trip levels of the two supply detectors and the sizing of the VDD-missing detector's feed."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from dovetail import spice
from dovetail.cells import schematic
from dovetail.progress import run_all
from dovetail.study import skew_fit
from dovetail.study.levelup import load_corners
from dovetail.study.pu_kit import deck

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "detectors"
EXTRACTED = REPO / "build" / "extracted"
CELLS = ("dovetail_levelup", "dovetail_taper_hv", "dovetail_delay_fixed", "dovetail_taper_lv")
TYPICAL = "typ_27C"

# trip levels
AGREEMENT = 0.05
RAMP = 200e-6
RAMP_STEPS = 2000
DC_STEP = 1e-3
VDDIO_LEVELS = (1.0, 1.5, 2.5)

# the feed of the VDD-missing detector
FEED_MODEL = "sg13_hv_pmos"
FEED_GATE = "VDD"
FEED_WIDTH = 0.3            # um
FEED_COUNT = 5
FEED_LENGTHS = (2.0, 3.0, 4.0, 5.0, 7.0)
LOST_VDDIO = 1.0
LOST_PU_MIN = 90.0          # % of VDDIO
CURRENT_BOUND = 1.0         # uA per lane
LANES = {"internal": 1, "shared": 4}

FIELDS = ("figure", "corner", "value", "unit", "run")



# agreement

def agree(transient, dc, bound=AGREEMENT):
    """Whether a transient trip level is within bound of the DC one, relative to the DC one."""
    if not (math.isfinite(transient) and math.isfinite(dc)):
        return False
    return abs(transient - dc) <= bound * abs(dc)


# the feed in a netlist

def _parameters(words, line):
    found = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"garbled device line {line.strip()!r}")
        found[name.lower()] = value
    return found


def feed_devices(text):
    """Line indices of the feed: the sg13_hv_pmos with gate VDD and w = 0.3 um, exactly five.

    An extracted netlist may number its devices anew, so they are found by what they are.
    A device line that cannot be read raises, as does any other count than five.
    """
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if len(words) < 6 or any("=" in word for word in words[:6]):
            raise ValueError(f"garbled device line {line.strip()!r}")
        parameters = _parameters(words, line)
        if words[5].lower() != FEED_MODEL or words[2].upper() != FEED_GATE:
            continue
        try:
            width = schematic.value(parameters["w"], "feed")
            schematic.value(parameters["l"], "feed")
        except (KeyError, ValueError):
            raise ValueError(f"garbled device line {line.strip()!r}") from None
        if math.isclose(width, FEED_WIDTH, rel_tol=1e-6):
            found.append(index)
    if len(found) != FEED_COUNT:
        raise ValueError(f"found {len(found)} feed devices ({FEED_MODEL}, gate {FEED_GATE}, "
                         f"w={FEED_WIDTH:g}u), not {FEED_COUNT}")
    return found


def with_feed_length(text, length):
    """The netlist with l of each feed device set to length in um."""
    lines = text.splitlines()
    for index in feed_devices(text):
        words = lines[index].split()
        lines[index] = " ".join(words[:6] + [f"l={length:g}u" if word.lower().startswith("l=") else word
                                             for word in words[6:]])
    return "\n".join(lines) + "\n"


# decks

def _control(analysis, measures):
    return [".control", "set num_threads=1", analysis] + measures + [".endc", ".end"]


@dataclass(frozen=True)
class Detector:
    name: str                 # the supply that falls
    held: str                 # the other supply
    cell: str
    neighbour: str            # the cell it drives
    node: str                 # output inside the cell
    edge: str                 # output edge as name falls
    floor: float              # end of the DC sweep


# Within 10 mV of VDDIO = 0 every node of the 3.3 V inverters floats, and at -40 C ngspice then
# falls back on gmin stepping, which check_log refuses; the VDDIO trip is near 1.4 V, so the DC
# sweep of VDDIO stops at 0.1 V.
DETECTORS = (Detector("vdd", "vddio", "dovetail_levelup", "dovetail_taper_hv", "miss", "RISE", 0.0),
             Detector("vddio", "vdd", "dovetail_delay_fixed", "dovetail_taper_lv", "ok", "FALL", 0.1))


def trip_deck(detector, sweep, corner):
    """The falling supply when the detector's output crosses half the other supply.

    The supply falls from the corner's level, slowly to 0 in a transient or to the detector's
    floor in a DC sweep.
    """
    start = getattr(corner, detector.name)
    half = getattr(corner, detector.held) / 2
    source = f"V{detector.name} {detector.name} 0"
    lines = [f"* {detector.name.upper()} trip of {detector.cell}: {detector.name.upper()} falls, "
             f"{detector.held.upper()} held, A low",
             "Vvss vss 0 0",
             f"V{detector.held} {detector.held} 0 {{{detector.held}}}",
             "Va a 0 0",
             f"Xdut a y vdd vddio vss {detector.cell}",
             f"Xnext y out vdd vddio vss {detector.neighbour}"]
    if sweep == "transient":
        step = RAMP / RAMP_STEPS
        lines.append(f"{source} PWL(0 {start:g} 1u {start:g} {1e-6 + RAMP:g} 0)")
        analysis = f"tran {step:g} {2e-6 + RAMP:g} 0 {step:g}"
    elif sweep == "dc":
        lines.append(f"{source} {start:g}")
        analysis = f"dc V{detector.name} {start:g} {detector.floor:g} {-DC_STEP:g}"
    else:
        raise ValueError(f"no sweep {sweep!r}")
    kind = "tran" if sweep == "transient" else "dc"
    measure = (f"meas {kind} trip_{detector.name}_{sweep} FIND v({detector.name}) "
               f"WHEN v(xdut.{detector.node})={half:g} {detector.edge}=1")
    return "\n".join(lines + _control(analysis, [measure])) + "\n"


def static_deck(level):
    """Current from VDDIO into the converter alone, at an operating point with A low or high."""
    value = "{vdd}" if level else "0"
    lines = [f"* converter static current, A {'high' if level else 'low'}",
             "Vvss vss 0 0",
             "Vvdd vdd 0 {vdd}",
             "Vvddio vddio 0 {vddio}",
             f"Va a 0 {value}",
             "Xdut a y vdd vddio vss dovetail_levelup"]
    lines += _control("op", ["let i_vddio_ua = -i(vvddio) * 1e6", "print i_vddio_ua"])
    return "\n".join(lines) + "\n"


def lost_vdd_deck(bench=REPO / "benches" / "late_vdd.sp", wait=LOST_VDDIO):
    """benches/late_vdd.sp with VDDIO waiting at wait while VDD is lost."""
    lines = Path(bench).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".param vddio_wait")]
    if len(found) != 1:
        raise ValueError(f"{bench} must set vddio_wait on one .param line")
    lines[found[0]] = f".param vddio_wait = {wait:g}"
    return "\n".join(lines) + "\n"


# running

@dataclass(frozen=True)
class Job:
    run: str                  # folder under the study's
    figure: str               # the measure read from the log
    corner: object
    body: str
    netlists: tuple           # included by path
    files: tuple = ()         # (name, text) written into the run folder and included


def read_figure(log, name, where):
    """One measure of a log; a missing, failed or garbled one raises."""
    spice.check_log(log, where)
    value = spice.parse_measures(log, (name,))[name]
    if value is None:
        raise spice.MeasureError(f"{where}: no value for {name}")
    return value


def simulate(job, out):
    folder = Path(out) / job.run
    includes = list(job.netlists) + [folder / name for name, _ in job.files]
    log = spice.run(deck(job.body, job.corner, includes), folder, dict(job.files))
    return read_figure(log, job.figure, str(folder))


def run_jobs(jobs, out, workers, what="detectors"):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        values = run_all(pool, lambda job: simulate(job, out), jobs, what)
    return {job.run: value for job, value in zip(jobs, values)}


def netlist_paths(folder):
    paths = {cell: Path(folder) / f"{cell}.spice" for cell in CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no netlist {', '.join(missing)}")
    return paths


# trip levels

def _volts_label(value):
    return f"{value:.1f}".replace(".", "v")


@dataclass(frozen=True)
class Figure:
    figure: str
    corner: str
    value: float
    unit: str
    run: str


def trip_jobs(paths, corners, levels=VDDIO_LEVELS):
    """The transient and DC pairs at the typical corner, and the DC trips at every corner.

    The VDD-missing detector is also swept at each of levels of VDDIO.
    """
    typical = [corner for corner in corners if corner.name == TYPICAL]
    if len(typical) != 1:
        raise ValueError(f"{len(typical)} corners named {TYPICAL}")
    jobs = []
    for detector in DETECTORS:
        netlists = (paths[detector.cell], paths[detector.neighbour])
        figure = f"trip_{detector.name}_transient"
        jobs.append(Job(f"trip/{figure}", figure, typical[0], trip_deck(detector, "transient", typical[0]),
                        netlists))
        for corner in corners:
            figure = f"trip_{detector.name}_dc"
            jobs.append(Job(f"trip/{corner.name}/{figure}", figure, corner, trip_deck(detector, "dc", corner),
                            netlists))
            if detector.name != "vdd":
                continue
            for level in levels:
                at = replace(corner, vddio=level)
                jobs.append(Job(f"trip/{corner.name}/{figure}_vddio_{_volts_label(level)}", figure, at,
                                trip_deck(detector, "dc", at), netlists))
    return jobs


def trip_figures(jobs, values):
    """Figures named after their run, so that each VDDIO of the VDD-missing sweeps has its own."""
    return [Figure(job.run.split("/")[-1], job.corner.name, values[job.run], "V", job.run) for job in jobs]


def trip_pairs(table):
    """{detector: (transient, dc)} at the typical corner, from {(figure, corner): value}."""
    pairs = {}
    for detector in DETECTORS:
        keys = [(f"trip_{detector.name}_{sweep}", TYPICAL) for sweep in ("transient", "dc")]
        missing = [key[0] for key in keys if key not in table]
        if missing:
            raise spice.MeasureError(f"no {', '.join(missing)} at {TYPICAL}")
        pairs[detector.name] = tuple(table[key] for key in keys)
    return pairs


def trip_levels(netlists, out, workers, corners, levels=VDDIO_LEVELS):
    paths = netlist_paths(netlists)
    jobs = trip_jobs(paths, corners, levels)
    return trip_figures(jobs, run_jobs(jobs, out, workers, "detector trips"))


# the feed's sizing

@dataclass
class Candidate:
    length: float                                   # um, each feed device
    static: dict = field(default_factory=dict)      # corner -> (A low, A high) in uA
    lowest_pu: dict = field(default_factory=dict)   # corner -> lowest PU after lost VDD, % of VDDIO

    @property
    def label(self):
        return f"feed_l{self.length:g}um"

    @property
    def gate_area(self):
        return FEED_COUNT * FEED_WIDTH * self.length

    def current(self, corner):
        return max(self.static[corner])

    def passes(self, corner, floor=LOST_PU_MIN):
        return self.lowest_pu[corner] >= floor


def choose(candidates, corners, bound=CURRENT_BOUND, floor=LOST_PU_MIN):
    """{arrangement: the shortest candidate fit for it, or None}.

    Fit: PU holds at least floor after lost VDD at every corner, and the current per lane is
    within bound at every corner. A shared detector serves the four pad lanes, and the whole
    converter current is charged to its feed, so its share per lane is a quarter of it.
    """
    names = [getattr(corner, "name", corner) for corner in corners]
    if not candidates:
        raise ValueError("no candidates")
    lengths = [candidate.length for candidate in candidates]
    if len(set(lengths)) != len(lengths):
        raise ValueError("two candidates of the same feed length")
    for candidate in candidates:
        missing = [name for name in names if name not in candidate.static or name not in candidate.lowest_pu]
        if missing:
            raise spice.MeasureError(f"{candidate.label}: no results at {', '.join(missing)}")
    picks = {}
    for arrangement, lanes in LANES.items():
        fit = [candidate for candidate in candidates
               if all(candidate.passes(name, floor) and candidate.current(name) / lanes <= bound
                      for name in names)]
        picks[arrangement] = min(fit, key=lambda candidate: candidate.length, default=None)
    return picks


def sizing_jobs(paths, corners, lengths=FEED_LENGTHS):
    text = paths["dovetail_levelup"].read_text()
    jobs = []
    for length in lengths:
        label = Candidate(length).label
        files = (("levelup.spice", with_feed_length(text, length)),)
        for corner in corners:
            for level, name in ((0, "a_low"), (1, "a_high")):
                jobs.append(Job(f"{label}/{corner.name}/static_{name}", "i_vddio_ua", corner,
                                static_deck(level), (), files))
            jobs.append(Job(f"{label}/{corner.name}/lost_vdd", "pu_min_pct", corner, lost_vdd_deck(),
                            (paths["dovetail_taper_hv"],), files))
    return jobs


def sizing(netlists, out, workers, corners, lengths=FEED_LENGTHS):
    """The candidates with their static currents and lowest PU at every corner."""
    paths = netlist_paths(netlists)
    jobs = sizing_jobs(paths, corners, lengths)
    values = run_jobs(jobs, out, workers, "detector feed sizing")
    candidates = []
    for length in lengths:
        candidate = Candidate(length)
        for corner in corners:
            base = f"{candidate.label}/{corner.name}"
            candidate.static[corner.name] = (values[f"{base}/static_a_low"], values[f"{base}/static_a_high"])
            candidate.lowest_pu[corner.name] = values[f"{base}/lost_vdd"]
        candidates.append(candidate)
    return candidates


def sizing_figures(candidates, picks):
    figures = []
    for candidate in candidates:
        for corner, (low, high) in candidate.static.items():
            base = f"{candidate.label}/{corner}"
            figures.append(Figure(f"static_a_low_{candidate.label}", corner, low, "uA", f"{base}/static_a_low"))
            figures.append(Figure(f"static_a_high_{candidate.label}", corner, high, "uA",
                                  f"{base}/static_a_high"))
            figures.append(Figure(f"lost_vdd_pu_min_{candidate.label}", corner, candidate.lowest_pu[corner],
                                  "%", f"{base}/lost_vdd"))
    for arrangement, pick in picks.items():
        if pick is not None:
            figures.append(Figure(f"pick_{arrangement}_length", "all", pick.length, "um", pick.label))
            figures.append(Figure(f"pick_{arrangement}_gate_area", "all", pick.gate_area, "um2", pick.label))
    return figures


# the figure file

def write_csv(figures, path):
    skew_fit.write_rows(path, FIELDS, [[figure.figure, figure.corner, f"{figure.value:.6g}", figure.unit,
                                        figure.run] for figure in figures])


def read_csv(path):
    """{(figure, corner): value}; a missing file or a garbled row raises."""
    found = {}
    for row in skew_fit.read_rows(path, FIELDS, "detector figures"):
        try:
            found[(row["figure"], row["corner"])] = float(row["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {row}") from None
    return found


# the report

TITLES = {"vdd": "VDD missing", "vddio": "VDDIO low"}


def print_report(table, corners, candidates, picks):
    """The table; True where a transient trip level and its DC one disagree."""
    disagree = False
    print(f"trip levels at {TYPICAL}, V")
    for name, (transient, dc) in trip_pairs(table).items():
        verdict = "agree" if agree(transient, dc) else f"DISAGREE (beyond {AGREEMENT:.0%} of dc)"
        disagree |= not agree(transient, dc)
        print(f"  {TITLES[name]:12s} transient {transient:.4f}  dc {dc:.4f}  {verdict}")

    print("DC trip levels, V: VDD missing at VDDIO of 1.0, 1.5, 2.5 V and the corner's; VDDIO low")
    heads = [f"at {level:.1f}" for level in VDDIO_LEVELS] + ["at own", "VDDIO low"]
    print(f"  {'corner':10s}" + "".join(f"{head:>10s}" for head in heads))
    for corner in corners:
        row = [table[(f"trip_vdd_dc_vddio_{_volts_label(level)}", corner.name)] for level in VDDIO_LEVELS]
        row += [table[("trip_vdd_dc", corner.name)], table[("trip_vddio_dc", corner.name)]]
        print(f"  {corner.name:10s}" + "".join(f"{value:10.3f}" for value in row))

    heading = f"  {'feed':12s}" + "".join(f"{corner.name:>13s}" for corner in corners)
    print("static current from VDDIO of the converter, uA, A low/A high")
    print(heading)
    for candidate in candidates:
        cells = ["{:.3f}/{:.3f}".format(*candidate.static[corner.name]) for corner in corners]
        print(f"  {candidate.label:12s}" + "".join(f"{cell:>13s}" for cell in cells))
    print(f"lowest PU after VDD is lost at VDDIO = {LOST_VDDIO:g} V, % of VDDIO, pass at {LOST_PU_MIN:g}")
    print(heading)
    for candidate in candidates:
        cells = [f"{candidate.lowest_pu[corner.name]:.1f} "
                 f"{'pass' if candidate.passes(corner.name) else 'FAIL'}" for corner in corners]
        print(f"  {candidate.label:12s}" + "".join(f"{cell:>13s}" for cell in cells))

    print(f"picks: the shortest feed that passes at every corner within {CURRENT_BOUND:g} uA per lane")
    for arrangement, pick in picks.items():
        if pick is None:
            print(f"  {arrangement:9s} none")
            continue
        worst = max(pick.current(corner.name) for corner in corners) / LANES[arrangement]
        print(f"  {arrangement:9s} l = {pick.length:g} um, feed gate area {pick.gate_area:g} um2, "
              f"worst {worst:.3f} uA per lane")
    print(f"  (shared: the whole converter current over {LANES['shared']} lanes, not the feed's alone)")
    return disagree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.detectors", description=__doc__)
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if a transient trip level and its DC one disagree")
    options = parser.parse_args(argv)

    try:
        paths = netlist_paths(options.netlists)
        feed_devices(paths["dovetail_levelup"].read_text())
        corners = load_corners()
        figures = trip_levels(options.netlists, BUILD, options.jobs, corners)
        candidates = sizing(options.netlists, BUILD, options.jobs, corners)
        picks = choose(candidates, corners)
        write_csv(figures + sizing_figures(candidates, picks), BUILD / "figures.csv")
        disagree = print_report(read_csv(BUILD / "figures.csv"), corners, candidates, picks)
    except (OSError, ValueError, KeyError) as error:
        print(f"detectors: {error}", file=sys.stderr)
        return 1
    print(f"wrote {BUILD / 'figures.csv'}")
    return 1 if options.check and disagree else 0


if __name__ == "__main__":
    sys.exit(main())
