"""Cross-checks of the fitted matching delay on its extracted netlist.

    python -m dovetail.study.delay_checks [--jobs N]

runs three things and writes build/study/delay_checks/figures.csv:

* the skew per fF on the matching delay's output, the latch node that drives dovetail_taper_lv,
  against the same figure worked out from the Liberty tables of the two cells;
* its A-to-Y delay at typ_27C against a second simulation, the schematic with the extracted
  capacitance of each node lumped to ground;
* the skew that the power-up devices on the latch (XHOLD_Y, XSET) cost, with both taken out of
  the extracted netlist and their wiring left in.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dovetail import spice
from dovetail.cells import delay
from dovetail.views import liberty
from dovetail.progress import run_all
from dovetail.study import skew_fit
from dovetail.study.levelup import load_corners
from dovetail.study.pu_kit import deck

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "study" / "delay_checks"
EXTRACTED = REPO / "build" / "extracted"
NEIGHBOURS = ("dovetail_levelup", "dovetail_taper_hv", "dovetail_taper_lv")
SUPPLIES = {"VDD", "VDDIO", "VSS"}

EXTRA_FF = 5.0

# The Liberty estimate of the skew per fF: the matching delay at this input slew (ns) into
# dovetail_taper_lv, which drives the PD load (the plan's 67 fF of gate).
A_SLEW = 0.1
PD_LOAD_PF = 0.067
# the simulated and the Liberty skew per fF must agree this closely on each edge
SLOPE_AGREEMENT = 0.20
SENSITIVITY_CORNERS = ("typ_27C", "slow_125C")

# The two simulations of the A-to-Y delay must agree this closely on each edge. The schematic
# gives every finger a whole drain and source of its own, where the layout shares them, so the
# lumped schematic runs some 15% slow; the edges differ by far more than 20%, so a swapped edge
# or a factor of 2 still fails.
DELAY_AGREEMENT = 0.20

A_TO_Y = """* A to Y of dovetail_delay_fixed into dovetail_taper_lv and the PD load
.param ramp = {100p / 0.6}
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddio vddio 0 {vddio}
Va a 0 PWL(0 0 1n 0 {1n + ramp} {vddio} 6n {vddio} {6n + ramp} 0)
Xdelay a yd vdd vddio vss dovetail_delay_fixed
Xtaper_lv yd pd vdd vddio vss dovetail_taper_lv
Xpd_load vss pd vss vss sg13_lv_nmos w=4u l=0.13u m=10
.tran 5p 11n
.control
set num_threads=1
run
let half_vdd = v(vdd)[0] / 2
let half_vddio = v(vddio)[0] / 2
meas tran t_ay_rise TRIG v(a) VAL=$&half_vddio RISE=1 TARG v(yd) VAL=$&half_vdd RISE=1
meas tran t_ay_fall TRIG v(a) VAL=$&half_vddio FALL=1 TARG v(yd) VAL=$&half_vdd FALL=1
.endc
.end
"""


# netlist surgery

def node_capacitance(text):
    """Capacitance to anything of each signal net in an extracted netlist, in F.

    Each capacitor counts at both its ends; supplies are left out. A capacitor line that
    cannot be read raises.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise ValueError(f"cannot read the capacitor line {line.strip()!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise ValueError(f"cannot read the capacitor line {line.strip()!r}") from None
        for net in words[1:3]:
            if net not in SUPPLIES:
                found[net] = found.get(net, 0.0) + value
    return found


def lumped_schematic(schematic, capacitance, name=delay.NAME):
    """The schematic with one capacitor to VSS on each net that has extracted capacitance."""
    lines = schematic.splitlines()
    end = [index for index, line in enumerate(lines) if line.lower().startswith(f".ends {name.lower()}")]
    if len(end) != 1:
        raise ValueError(f"the schematic has no single .ends {name}")
    nets = {word for line in lines if line.startswith("X") for word in line.split()[1:5]}
    unknown = sorted(set(capacitance) - nets)
    if unknown:
        raise ValueError(f"extracted nets {', '.join(unknown)} are not in the schematic")
    added = [f"Clumped_{net} {net} VSS {value:.4g}" for net, value in sorted(capacitance.items())]
    return "\n".join(lines[:end[0]] + added + lines[end[0]:]) + "\n"


def _device_lines(text):
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx":
            yield index, words


def without_devices(text, wanted):
    """The extracted netlist with the devices of wanted {name: (model, drain, gate, source)} taken
    out; each must be found exactly once, with its drain and source either way round."""
    drop = []
    for key, (model, drain, gate, source) in wanted.items():
        matches = [index for index, words in _device_lines(text)
                   if words[5] == model and words[2] == gate and {words[1], words[3]} == {drain, source}]
        if len(matches) != 1:
            raise ValueError(f"{key} found {len(matches)} times in the extracted netlist")
        drop += matches
    return "\n".join(line for index, line in enumerate(text.splitlines()) if index not in drop) + "\n"


def without_powerup_devices(text):
    """The extracted netlist with XHOLD_Y and XSET taken out."""
    return without_devices(text, {key: delay.DEVICES[key] for key in (delay.HOLD, delay.SET)})


# comparisons

def per_ff(base, loaded, extra_ff):
    """Skew change per fF on each edge, from runs without and with the extra load."""
    return {edge: (loaded.skew(edge) - base.skew(edge)) / extra_ff for edge in skew_fit.EDGES}


def liberty_skew_per_ff(library, extra_ff=EXTRA_FF, a_slew=A_SLEW, pd_load=PD_LOAD_PF):
    """Skew change per fF on Y from the Liberty tables of the two cells, per edge of D.

    A rising D raises Y and lowers PD. A load on Y adds to the matching delay's own delay and
    slows its edge, which the 1.2 V stage then turns into more delay of its own.
    """
    y_load = float(library.child("cell", "dovetail_taper_lv").child("pin", "A").attributes["capacitance"])
    found = {}
    for edge, (own, slew, stage) in (("rise", ("cell_rise", "rise_transition", "cell_fall")),
                                      ("fall", ("cell_fall", "fall_transition", "cell_rise"))):
        def path(load):
            tables = {kind: liberty.arc_table(library, delay.NAME, "Y", "A", kind) for kind in (own, slew)}
            edge_time = liberty.lookup(tables[slew], a_slew, load)
            stage_table = liberty.arc_table(library, "dovetail_taper_lv", "Y", "A", stage)
            return liberty.lookup(tables[own], a_slew, load) + liberty.lookup(stage_table, edge_time, pd_load)
        found[edge] = -(path(y_load + extra_ff / 1000) - path(y_load)) * 1000 / extra_ff
    return found


def agree(first, second, bound=DELAY_AGREEMENT):
    """Whether two (rise, fall) delays agree edge by edge within a relative bound."""
    return all(abs(a - b) <= bound * max(abs(a), abs(b)) for a, b in zip(first, second))


def _skew_bench(extra=()):
    return skew_fit.before_analysis(skew_fit.BENCH.read_text(), extra)


def _a_to_y(corner, folder, netlists):
    log = spice.run(deck(A_TO_Y, corner, netlists), folder)
    spice.check_log(log, str(folder))
    values = spice.parse_measures(log, ("t_ay_rise", "t_ay_fall"))
    if any(value is None or value <= 0 for value in values.values()):
        raise spice.MeasureError(f"{folder}: no A-to-Y delay")
    return values["t_ay_rise"], values["t_ay_fall"]


# the study

def run(jobs):
    corners = {corner.name: corner for corner in load_corners()}
    neighbours = [EXTRACTED / f"{name}.spice" for name in NEIGHBOURS]
    extracted = EXTRACTED / f"{delay.NAME}.spice"
    if not extracted.is_file():
        raise FileNotFoundError(f"no extracted netlist at {extracted} (make extract)")
    BUILD.mkdir(parents=True, exist_ok=True)
    text = extracted.read_text()
    stripped = BUILD / "without_powerup.spice"
    stripped.write_text(without_powerup_devices(text))
    lumped = BUILD / "lumped.spice"
    lumped.write_text(lumped_schematic((REPO / "cells" / f"{delay.NAME}.spice").read_text(),
                                       node_capacitance(text)))

    jobs_list = []
    for name in SENSITIVITY_CORNERS:
        for label, extra in (("base", ()), ("loaded", (f"Cextra yd 0 {EXTRA_FF:g}f",))):
            jobs_list.append(("skew", f"sensitivity/{name}_{label}", corners[name], neighbours + [extracted],
                              _skew_bench(extra)))
    for name, corner in corners.items():
        jobs_list.append(("skew", f"without_powerup/{name}", corner, neighbours + [stripped], _skew_bench()))
        jobs_list.append(("skew", f"with_powerup/{name}", corner, neighbours + [extracted], _skew_bench()))
    for label, netlist in (("extracted", extracted), ("lumped", lumped)):
        jobs_list.append(("a_to_y", f"a_to_y/{label}", corners["typ_27C"],
                          [EXTRACTED / "dovetail_taper_lv.spice", netlist], None))

    def one(job):
        kind, label, corner, netlists, bench = job
        if kind == "skew":
            return label, skew_fit.simulate(corner, BUILD / label, netlists, bench)
        return label, _a_to_y(corner, BUILD / label, netlists)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(run_all(pool, one, jobs_list, "delay checks"))
    return results


FIELDS = ("figure", "corner", "rise", "fall", "unit", "run")


def figures(results):
    rows = []
    for name in SENSITIVITY_CORNERS:
        slope = per_ff(results[f"sensitivity/{name}_base"], results[f"sensitivity/{name}_loaded"], EXTRA_FF)
        rows.append(("skew_per_ff", name, slope["rise"], slope["fall"], "ps/fF", f"sensitivity/{name}_*"))
        estimate = liberty_skew_per_ff(liberty.read(REPO / "lib" / f"dovetail_{name}.lib"))
        rows.append(("skew_per_ff_liberty", name, estimate["rise"], estimate["fall"], "ps/fF",
                     f"lib/dovetail_{name}.lib"))
    for name in (key.split("/")[1] for key in results if key.startswith("with_powerup/")):
        full, bare = results[f"with_powerup/{name}"], results[f"without_powerup/{name}"]
        rows.append(("powerup_skew_cost", name, full.skew("rise") - bare.skew("rise"),
                     full.skew("fall") - bare.skew("fall"), "ps", f"with_powerup/{name}, without_powerup/{name}"))
    for label in ("extracted", "lumped"):
        rise, fall = results[f"a_to_y/{label}"]
        rows.append((f"a_to_y_{label}", "typ_27C", rise * 1e12, fall * 1e12, "ps", f"a_to_y/{label}"))
    return rows


def write_csv(rows, path):
    skew_fit.write_rows(path, FIELDS, [[figure, corner, f"{rise:.3f}", f"{fall:.3f}", unit, where]
                                       for figure, corner, rise, fall, unit, where in rows])


def read_csv(path):
    """{(figure, corner): (rise, fall)}; a missing file or a garbled row raises."""
    found = {}
    for row in skew_fit.read_rows(path, FIELDS, "cross-check figures"):
        try:
            found[(row["figure"], row["corner"])] = (float(row["rise"]), float(row["fall"]))
        except (TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {row}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    rows = figures(run(args.jobs))
    write_csv(rows, BUILD / "figures.csv")
    for figure, corner, rise, fall, unit, _ in rows:
        print(f"{figure:20s} {corner:10s} rise {rise:8.3f} fall {fall:8.3f} {unit}")
    table = read_csv(BUILD / "figures.csv")
    failed = 0
    for name in SENSITIVITY_CORNERS:
        simulated, estimate = table[("skew_per_ff", name)], table[("skew_per_ff_liberty", name)]
        if not agree(simulated, estimate, SLOPE_AGREEMENT):
            print(f"skew per fF at {name}: simulated {simulated} and from Liberty {estimate} differ by more "
                  f"than {SLOPE_AGREEMENT:.0%}")
            failed = 1
    extracted, lumped = table[("a_to_y_extracted", "typ_27C")], table[("a_to_y_lumped", "typ_27C")]
    if not agree(extracted, lumped):
        print(f"A-to-Y delay of the extracted cell {extracted} ps and of the lumped schematic {lumped} ps "
              f"differ by more than {DELAY_AGREEMENT:.0%}")
        return 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
