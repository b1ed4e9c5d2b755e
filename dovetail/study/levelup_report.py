"""Text of doc/levelup_study.rst from a finished levelup study."""

import csv
import re
import textwrap
from pathlib import Path

from dovetail.study.levelup import (
    BALANCE_LIMIT, BROWNOUT_DIP, BROWNOUT_FALL, BROWNOUT_HOLD, BROWNOUT_LOW, BROWNOUT_MAX_STEP,
    BROWNOUT_RAMP, BROWNOUT_RETURN, BROWNOUT_START, BROWNOUT_VDD, BROWNOUT_VDD_OFF,
    BROWNOUT_VDDIO, FAMILY_TITLE,
    FIX_CURRENT_LIMIT, FIX_DELAY_LIMIT, LOAD_WN, LOAD_WP, LOW_VDD, POWERUP_RAMPS, SETTLE, WIRE,
    FALLING_LEGS_MAX, REPO, devices, guard_devices, imbalance, ps, worst_fall,
)

COMMAND = ".venv/bin/python -m dovetail.study.levelup"
FOLDER = "build/study/levelup"
KIT_COMMAND = ".venv/bin/python -m dovetail.study.levelup_kit"
EXTRACTED = REPO / FOLDER / "extracted" / "figures.csv"
EXTRACTED_19UM = REPO / "doc" / "levelup_19um_extracted.csv"
WIDTHS = {"before": 19.0, "after": 11.0}
HEIGHT = 15.12
KIT_AREA = (4.75, 20.04)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def heading(text, mark):
    return f"\n{text}\n{mark * len(text)}\n"


UNIT = re.compile(r"(\d) (%|ps|ns|us|mV|V|nA|uA|um|fF|C)(?=[\s.,)]|$)")


def prose(text):
    """Refill each paragraph of plain text to the page width, keeping numbers on their units."""
    paragraphs = [UNIT.sub("\\1\0\\2", " ".join(block.split()))
                  for block in text.strip().split("\n\n")]
    filled = [textwrap.fill(block, 96, break_on_hyphens=False, break_long_words=False)
              for block in paragraphs]
    return "\n" + "\n\n".join(filled).replace("\0", " ") + "\n\n"


def pct(value):
    return "none" if value is None else f"{round(value, 1) + 0.0:.1f}"


def amps(value):
    if value is None:
        return "none"
    return f"{abs(value) * 1e9:.1f} nA"


def nanoamps(value):
    return "none" if value is None else f"{abs(value) * 1e9:.2f}"


def percent(fraction):
    return f"{fraction * 100:+.0f}"


def ramp_text(ramp):
    return f"{ramp * 1e9:g} ns" if ramp < 1e-6 else f"{ramp * 1e6:g} us"


def write_report(study):
    corners = study.corners
    check = study.check
    final = study.final
    guarded = study.guarded
    typ = corners[0].name
    out = []

    out.append(heading("Sizing study of dovetail_levelup", "="))
    out.append(prose("""
dovetail_levelup turns the 0 to VDD data signal A into Y, a copy of it that swings 0 to VDDIO.
The cell contains a 1.2 V inverter that makes an (the complement of A), two pull-down legs, a
cross-coupled pair of 3.3 V PMOS on the nodes x and xb, and a 3.3 V output inverter from xb to
Y, as the kit's own sg13g2_LevelUp does. A high A pulls xb low and Y goes high. A low A turns on
the leg on x, the pair flips and Y goes low. A small guard pulls x low whenever VDD is off, so
that Y is low and the pad's pull-up stays off after the core supply has been lost.

This page is the study that sized the cell. We chose the stacked pull-up described below and
added the guard to it. The first layout of that design had a slow falling edge, so we then
widened the legs and the xb-side pull-up, and redrew the cell narrower. The last section sets
the extracted cell, before and after, beside the kit's sg13g2_LevelUp.

We compared three ways of building the legs and the pull-up, as the dovetail-delay architecture
asks in its section Converter, and as finding R2 of the Design review of the first architecture
asks for the contention corner.
"""))
    out.append("""\
.. list-table::
   :header-rows: 1

   * - Candidate
     - Legs
     - Pull-up of x and xb
   * - kit-style input pair
     - one sg13_hv_nmos per side, gated by A and an
     - the cross-coupled sg13_hv_pmos pair alone
   * - cascoded thin-oxide leg
     - an sg13_lv_nmos input device (gated by A or an) under an sg13_hv_nmos cascode with its
       gate at VDD, after the Chen and Ker converter (Section II.B, Fig. 5) without its
       native device, which the kit does not have
     - the cross-coupled sg13_hv_pmos pair alone
   * - stacked pull-up (baseline)
     - as the kit-style pair
     - each cross-coupled PMOS under a series sg13_hv_pmos (nodes sx and sxb) gated by the
       input of its own side, so the side being pulled down has a weaker pull-up to fight
""")
    out.append(prose("""
Every 3.3 V device of the converter has L = 0.45 um and every 1.2 V device L = 0.13 um. The
input inverter grows with the legs (wn = 0.4 of the leg width, at least 0.5 um, and wp = 2 wn).
"""))

    # testbench
    out.append(heading("Testbench", "-"))
    out.append(prose(f"""
Y drives one 3.3 V inverter with wn = {LOAD_WN:g} um, wp = {LOAD_WP:g} um and l = 0.45 um,
which stands in for the first stage of the 3.3 V taper buffer, plus {WIRE * 1e15:g} fF of wire.
A is an ideal 0 to VDD source with a 50 ps ramp (20 to 80 %). It rises at 1 ns and falls 10 ns
later, and the run stops 10 ns after that. The delay runs from A at VDD/2 to Y at VDDIO/2, on
both edges. Y is taken as switched when it has settled within {SETTLE * 100:g} % of its rail
0.1 ns before the next edge.

Each cell ran at the seven corners of the library (below) and at one extra corner,
{check.name}, which is sf_m40C with VDD lowered to {LOW_VDD:g} V.
"""))
    out.append(table(["Corner", "Process", "VDD (V)", "VDDIO (V)", "Temperature (C)"],
                     [[c.name, c.process, f"{c.vdd:g}", f"{c.vddio:g}", f"{c.temp:g}"]
                      for c in corners + [check]]))
    out.append(prose("""
The whole study is one command, run from the top of the work tree with ngspice 45 on PATH and
PDK_ROOT set::
"""))
    out.append(f"    {COMMAND}\n")
    out.append(prose(f"""
It writes one folder per ngspice run under {FOLDER}/, each with its deck (deck.sp), the cell
(dut.sp), a copy of the kit's .spiceinit and the ngspice log. Every ngspice run uses one
thread, and the runs go through a process pool with one worker per core. The command also
writes the summaries delays.csv, powerup.csv, brownout.csv and static.csv in {FOLDER}/ and the
text of this page, and every table below names the folder of its runs. With --report-only it
rebuilds the summaries and the page from the results of the last run. The study has no random
element, so a second run gives the same figures.
"""))

    # sweep
    out.append(heading("Sweep", "-"))
    out.append(prose(f"""
The sweep covers {len(study.points)} sizings. Widths are in um. The table gives the worst delay
over both edges and the seven corners, the two delays at {typ}, and whether Y switches at
{check.name}. The runs are in {FOLDER}/sweep/<sizing>/<corner>/ and those of the kit's cell in
{FOLDER}/kit/sg13g2_LevelUp/<corner>/.
"""))
    rows = []
    for point in study.points + [study.kit]:
        s = point.sizing
        if s is None:
            size = ["sg13g2_LevelUp", "1.9", "0.3", "", "1.9/3.9"]
        else:
            extra = f"{s.series:g}" if s.family == "stacked" else (
                f"cascode {s.cascode:g}" if s.family == "cascode" else "")
            size = [FAMILY_TITLE[s.family], f"{s.leg:g}", f"{s.cross:g}", extra,
                    f"{s.out_n:g}/{s.out_p:g}"]
        worst = point.worst(corners)
        every = all(point.switches(corner) for corner in corners)
        rise, fall = point.delays.get(typ, (None, None))
        rows.append(size + [ps(worst) if every else "fails", ps(rise), ps(fall),
                            "yes" if point.switches(check) else "no"])
    out.append(table(["Candidate", "Leg", "Cross PMOS", "Series PMOS", "Out n/p",
                      "Worst (ps)", f"{typ} rise (ps)", f"{typ} fall (ps)",
                      f"Switches at {check.name}"], rows))

    chosen = study.chosen
    out.append(prose(f"""
The sweep picks the sizing with the smallest worst delay among those that switch at all eight
corners, {chosen.label} ({FAMILY_TITLE[chosen.sizing.family]}), with a worst delay of
{ps(chosen.worst(corners))} ps. Note that a slow Y at the contention corner mostly comes from
the weak PMOS charging xb, which carries the gate of the output inverter. A wider cross-coupled
PMOS charges xb faster but makes the contention at {check.name} harder, and the series PMOS of
the stacked pull-up lets us widen it without losing that corner.
"""))

    # balance
    out.append(heading("Edge balance and power-up", "-"))
    out.append(prose(f"""
The rising edge of Y only needs the leg on xb to win against the xb-side pull-up, while the
falling edge waits for x to fall and then for the narrow cross-coupled PMOS to charge xb and the
gates of the output inverter. The falling edge is therefore the slow one. We tried to bring the
two within {BALANCE_LIMIT * 100:g} % of each other at {typ} with the variants below.

Every variant also ran the power-up testbench (section Power-up), because the P/N ratio of the
output inverter turned out to decide the power-up state. The gate of the output PMOS couples xb
to VDDIO while VDDIO rises, and the gate of the output NMOS couples it to VSS. The study keeps
the variants that switch at all eight corners and settle low in every power-up run. Among those
it takes the fastest inside the limit, or failing that the best balanced one. The delay runs are
in {FOLDER}/balance/<sizing>/<corner>/ and the power-up runs in {FOLDER}/powerup/<sizing>/.
"""))
    tries = {sizing.label: checks for sizing, checks in study.powerup_tries}
    rows = []
    for point in study.balanced:
        s = point.sizing
        rise, fall = point.delays.get(typ, (None, None))
        balance = "" if None in (rise, fall) else percent(imbalance(rise, fall))
        every = all(point.switches(c) for c in corners)
        checks = tries.get(point.label, [])
        rows.append([f"{s.out_n:g}/{s.out_p:g}", f"{s.series_x or s.series:g}",
                     f"{s.cross_xb or s.cross:g}", ps(rise), ps(fall), balance,
                     ps(point.worst(corners)) if every else "fails",
                     "yes" if point.switches(check) else "no",
                     f"{sum(c.passed for c in checks)} of {len(checks)}"])
    out.append(table(["Out n/p (um)", "x series (um)", "xb cross (um)", f"{typ} rise (ps)",
                      f"{typ} fall (ps)", "Rise against fall (%)", "Worst (ps)",
                      f"{check.name}", "Power-up low"], rows))
    rise, fall = final.delays[typ]
    out.append(prose(f"""
The study keeps {final.label}, which gives {ps(rise)}/{ps(fall)} ps at {typ}
({percent(imbalance(rise, fall))} %).
"""))
    if abs(imbalance(rise, fall)) > BALANCE_LIMIT:
        guarded_rise, guarded_fall = guarded.delays.get(typ, (None, None))
        with_guard = ""
        if None not in (guarded_rise, guarded_fall):
            balance = percent(imbalance(guarded_rise, guarded_fall))
            with_guard = (f" With the guard it differs by {balance} %"
                          f" ({ps(guarded_rise)}/{ps(guarded_fall)} ps).")
        out.append(prose(f"""
No variant that keeps both the {check.name} check and the power-up state brings the two edges
within {BALANCE_LIMIT * 100:g} %. A wider output NMOS or a smaller output PMOS lets Y rise at
power-up, and a wider xb-side pull-up loses the contention at {check.name}. The weak x-side
series PMOS speeds up the falling edge a little and costs nothing elsewhere.

The edge balance at {typ} is therefore not within {BALANCE_LIMIT * 100:g} %. The rise differs
from the fall by {percent(imbalance(rise, fall))} % for this sizing.{with_guard} This remains an
open item, and until it is closed the matching delay, which has separate rise and fall delays,
has to take up the difference.
"""))

    # guarded design
    out.append(heading("Guarded design", "-"))
    out.append(prose(f"""
The stacked pull-up at the final sizing {final.label}, with the VDD-missing guard added
({guarded.label}), was the first cell drawn, 19.0 um wide. The section Faster falling edge
keeps its guard and its structure and changes the sizes of the legs, the xb-side cross PMOS and
the output inverter.
"""))

    names = [f"X{device.name}" for device in guard_devices()]
    out.append(prose(f"""
The guard is the five devices from {names[0]} to {names[-1]}. The two diode-connected 3.3 V
PMOS ({names[0]} and {names[1]}) hold the source of the detector PMOS {names[2]} about two
thresholds below VDDIO, so a gate at VDD (1.08 to 1.32 V) keeps it off and {names[3]} holds the
node miss low. When VDD is off, {names[2]} turns on and miss rises, so {names[4]} pulls x low,
the pair flips and Y goes low. While VDD is up the guard only adds the gate and drain of
{names[4]} to x and a leakage current from VDDIO.
"""))

    out.append(prose(f"""
The delays at every corner are set beside those of the same sizing without the guard and those
of the kit's sg13g2_LevelUp on the same load. The runs are in
{FOLDER}/guard/{guarded.label}/<corner>/, {FOLDER}/{study.final_stage}/{final.label}/<corner>/
and {FOLDER}/kit/sg13g2_LevelUp/<corner>/.
"""))
    rows = []
    for corner in corners + [check]:
        ours = guarded.delays.get(corner.name, (None, None))
        bare = final.delays.get(corner.name, (None, None))
        kit = study.kit.delays.get(corner.name, (None, None))
        ratio = ""
        if None not in ours and None not in kit and study.kit.switches(corner) \
                and guarded.switches(corner):
            ratio = f"{ours[0] / kit[0]:.2f}/{ours[1] / kit[1]:.2f}"
        rows.append([corner.name]
                    + _pair(guarded, corner, ours) + _pair(final, corner, bare)
                    + _pair(study.kit, corner, kit) + [ratio])
    out.append(table(["Corner", "Rise (ps)", "Fall (ps)", "Unguarded rise (ps)",
                      "Unguarded fall (ps)", "Kit rise (ps)", "Kit fall (ps)", "Ours/kit"], rows))
    out.append(_low_vdd_text(study))
    out.append(_static_text(study))
    out.append(_cost_text(study))

    # power-up
    out.append(heading("Power-up", "-"))
    out.append(prose(f"""
With VDD held at 0 V, A is 0 and both legs are off. Without the guard the pair settles by its
own imbalance, and with it the hold device pulls x low once VDDIO is high enough to raise miss.
The testbench holds VDD and A at 0 V and ramps VDDIO from 0 to 3.3 V in
{ramp_text(POWERUP_RAMPS[0])} and in {ramp_text(POWERUP_RAMPS[1])}. Y must stay within
{SETTLE * 100:g} % of VDDIO once VDDIO has passed 1.5 V and at the end of the run, so that PU
(after the inverting taper) is high and the pad's pull-up stays off. The figures are the
highest Y after VDDIO passed 1.5 V and the final Y, both in % of VDDIO. The runs are in
{FOLDER}/powerup/<sizing>/<process>_<temperature>C_<ramp>ns/ for the chosen design
({guarded.label}), the sizing without the guard ({final.label}) and the kit's cell
(sg13g2_LevelUp).
"""))
    final_checks = next(checks for sizing, checks in study.powerup_tries
                        if sizing.label == final.label)
    out.append(_powerup_table(study.guarded_powerup, final_checks, study.kit_powerup))
    out.append(_powerup_text(study, final_checks))

    # second review, case 1
    out.append(heading("Supply loss with A high (second review, case 1)", "-"))
    returned = BROWNOUT_RETURN
    gap = BROWNOUT_FALL[0] - BROWNOUT_VDD_OFF[1]
    out.append(prose(f"""
The case starts with both supplies up ({BROWNOUT_VDD:g} V and {BROWNOUT_VDDIO:g} V) and
A = 1, so Y is high. PU, after the inverting taper, is low, and the pad's pull-up is on. VDD
then falls to 0 V in {ramp_text(BROWNOUT_VDD_OFF[1] - BROWNOUT_VDD_OFF[0])} and A falls with
it, which turns both legs off. {ramp_text(gap)} after VDD has reached 0 V, VDDIO falls to
{BROWNOUT_DIP:g} V in {ramp_text(BROWNOUT_FALL[1] - BROWNOUT_FALL[0])}, stays there for
{ramp_text(BROWNOUT_LOW)} and ramps back to {BROWNOUT_VDDIO:g} V over
{ramp_text(BROWNOUT_RAMP)}. The run ends {ramp_text(BROWNOUT_HOLD)} after VDDIO is back.

If the latch keeps its old state, Y stays high and the pull-up stays on, which is the failure.
Y must be at most {SETTLE * 100:g} % of VDDIO from the moment VDDIO is back above
{returned:g} V to the end of the run, so that PU is high and the pull-up is off. The tables
give Y just before VDD falls, the highest Y in that window and the final Y, all in % of VDDIO,
and the VDDIO at which Y last fell through {SETTLE * 100:g} %. A run in which Y does not start above {BROWNOUT_START:g} % fails as well, because it would not
test the case. The runs are in {FOLDER}/brownout/<sizing>/<process>_<temperature>C/ and cap the
time step at {BROWNOUT_MAX_STEP * 1e9:g} ns, to avoid a "timestep too small" stop around the
edge of A.

Without the guard ({final.label}):
"""))
    out.append(_brownout_table(study.brownout))
    out.append(prose(f"With the guard ({guarded.label}):"))
    out.append(_brownout_table(study.guarded_brownout))
    out.append(_brownout_text(study))

    out.append(_falling_text(study))
    out.append(_extracted_text())

    out.append(heading("Limits of this study", "-"))
    out.append(prose("""
Every figure outside the section After extraction is pre-layout. A is an ideal source, so the
input capacitance of the cell does not show in its delay. It adds to the load of whatever drives
A. The study tried a few dozen sizings, not an optimum, and one output load in each bench.
"""))
    return re.sub(r"\n{3,}", "\n\n", "".join(out)).strip() + "\n"


def _pair(point, corner, delays):
    if not point.switches(corner):
        return ["fails", "fails"]
    return [ps(delays[0]), ps(delays[1])]


def _low_vdd_text(study):
    check = study.check
    guarded = study.guarded
    bare = study.final.delays.get(check.name, (None, None))
    kit_text = "switches" if study.kit.switches(check) else "does not switch"
    if not guarded.switches(check):
        reason = guarded.errors.get(check.name, "Y does not settle")
        return prose(f"""
At {check.name} the chosen design does not switch ({reason}). The kit's sg13g2_LevelUp
{kit_text} there.
""")
    rise, fall = guarded.delays[check.name]
    high, low = guarded.levels[check.name]
    return prose(f"""
At {check.name} the chosen design switches, with a rise of {ps(rise)} ps and a fall of
{ps(fall)} ps ({ps(bare[0])} ps and {ps(bare[1])} ps without the guard). Y settles at
{high:.2f} V and {low * 1e3:.1f} mV (VDDIO = {check.vddio:g} V). The kit's sg13g2_LevelUp
{kit_text} there. The runs are in {FOLDER}/guard/{guarded.label}/{check.name}/ and
{FOLDER}/{study.final_stage}/{study.final.label}/{check.name}/.
""")


def _static_text(study):
    guarded = study.guarded
    text = prose(f"""
The static supply currents at the seven corners come from runs that hold A high or low at the
corner's supplies and read both currents after 20 ns. The runs are in
{FOLDER}/static/{guarded.label}/<corner>_a_high/ and _a_low/, and those without the guard in
{FOLDER}/static/{study.final.label}/.
""")
    rows = []
    for corner in study.corners:
        ours = study.guarded_static.get(corner.name, {})
        bare = study.static.get(corner.name, {})
        rows.append([corner.name, nanoamps(ours.get("i_vddio_high")),
                     nanoamps(ours.get("i_vddio_low")), nanoamps(ours.get("i_vdd_high")),
                     nanoamps(ours.get("i_vdd_low")), nanoamps(bare.get("i_vddio_high")),
                     nanoamps(bare.get("i_vddio_low"))])
    text += table(["Corner", "VDDIO, A high (nA)", "VDDIO, A low (nA)", "VDD, A high (nA)",
                   "VDD, A low (nA)", "Unguarded VDDIO, A high (nA)",
                   "Unguarded VDDIO, A low (nA)"], rows)
    return text


def guard_cost(study):
    """Worst-delay change over the seven corners and largest extra VDDIO current of the guard."""
    worst = study.final.worst(study.corners)
    guarded_worst = study.guarded.worst(study.corners)
    delay = None if None in (worst, guarded_worst) else guarded_worst / worst - 1
    current = None
    for corner in study.corners:
        ours = study.guarded_static.get(corner.name, {})
        bare = study.static.get(corner.name, {})
        for key in ("i_vddio_high", "i_vddio_low"):
            if ours.get(key) is None or bare.get(key) is None:
                return delay, None
            extra = abs(ours[key]) - abs(bare[key])
            current = extra if current is None else max(current, extra)
    return delay, current


def _cost_text(study):
    typ = study.corners[0].name
    ours = study.guarded.delays.get(typ, (None, None))
    bare = study.final.delays.get(typ, (None, None))
    delay, current = guard_cost(study)
    highest = max((abs(values.get(key) or 0) for values in study.guarded_static.values()
                   for key in ("i_vddio_high", "i_vddio_low")), default=None)
    inside = delay is not None and current is not None \
        and delay <= FIX_DELAY_LIMIT and current <= FIX_CURRENT_LIMIT
    delay_text = "cannot be given, because a delay is missing" if delay is None \
        else f"changes by {delay * 100:+.1f} %"
    current_text = "cannot be given, because a current is missing" if current is None \
        else f"is at most {amps(current)}"
    verdict = ("Both are inside the budget we set for the guard" if inside
               else "This is outside the budget we set for the guard")
    return prose(f"""
At {typ} the guarded cell gives {ps(ours[0])}/{ps(ours[1])} ps against
{ps(bare[0])}/{ps(bare[1])} ps without the guard. The worst delay over the seven corners
{delay_text}. The highest static current from VDDIO with VDD up is {amps(highest)}, and the
extra current over the cell without the guard {current_text}. {verdict}, which is
{FIX_DELAY_LIMIT * 100:g} % of worst delay and {FIX_CURRENT_LIMIT * 1e6:g} uA of static current.
""")


def _powerup_table(checks, bare_checks, kit_checks):
    bare = {(c.process, c.temp, c.ramp): c for c in bare_checks}
    kit = {(c.process, c.temp, c.ramp): c for c in kit_checks}
    rows = []
    for check in checks:
        key = (check.process, check.temp, check.ramp)
        row = [check.process, f"{check.temp:g}", ramp_text(check.ramp),
               pct(check.values.get("y_peak_pct")), pct(check.values.get("y_final_pct")),
               "yes" if check.passed else "no"]
        for other in (bare.get(key), kit.get(key)):
            row += ([pct(other.values.get("y_peak_pct")), "yes" if other.passed else "no"]
                    if other else ["", ""])
        rows.append(row)
    return table(["Process", "Temp (C)", "Ramp", "Highest Y (%)", "Final Y (%)", "Low",
                  "Unguarded highest Y (%)", "Unguarded low", "Kit highest Y (%)", "Kit low"],
                 rows)


def _powerup_text(study, bare_checks):
    checks = study.guarded_powerup
    failed = [check for check in checks if not check.passed]
    peaks = [check.values.get("y_peak_pct") for check in checks
             if check.values.get("y_peak_pct") is not None]
    if failed:
        points = ", ".join(f"{check.process} {check.temp:g} C {ramp_text(check.ramp)}"
                           for check in failed)
        text = (f"The chosen design does not settle low in {len(failed)} of {len(checks)} runs"
                f" ({points}).")
    else:
        text = (f"The chosen design settles low in all {len(checks)} runs, with a highest Y of "
                f"{max(peaks):.2f} % of VDDIO.")
    if all(check.passed for check in bare_checks):
        text += (" The sizing without the guard settles low too, because its output PMOS couples"
                 " xb to VDDIO and the weak x-side pull-up lets xb win. The guard pulls the pair"
                 " the same way.")
    return prose(text)


def _brownout_table(cases):
    rows = []
    for case in cases:
        fell = case.values.get("vddio_at_low")
        rows.append([case.process, f"{case.temp:g}", pct(case.values.get("y_start_pct")),
                     pct(case.values.get("y_max_pct")), pct(case.values.get("y_final_pct")),
                     "never" if fell is None else f"{fell:.2f}",
                     "yes" if case.passed else "no"])
    return table(["Process", "Temp (C)", "Y before (%)", "Highest Y (%)", "Final Y (%)",
                  "VDDIO as Y fell (V)", "Passes"], rows)


def _brownout_text(study):
    bare, ours = study.brownout, study.guarded_brownout
    bare_failed = [case for case in bare if not case.passed]
    ours_failed = [case for case in ours if not case.passed]
    finals = [case.values.get("y_final_pct") for case in bare_failed
              if case.values.get("y_final_pct") is not None]
    if len(bare_failed) == len(bare):
        text = f"Without the guard the case fails at all {len(bare)} points."
    else:
        text = f"Without the guard the case fails at {len(bare_failed)} of {len(bare)} points."
    if finals:
        text += (f" Y stays high and ends at {min(finals):.1f} % of VDDIO or more, because nothing"
                 " pulls x or xb once both legs are off and the latch keeps its old state.")

    passed = [case for case in ours if case.passed]
    if not ours_failed:
        highest = max(case.values["y_max_pct"] for case in ours)
        text += (f" With the guard it passes at all {len(ours)} points, with a highest Y of"
                 f" {highest:.2f} % of VDDIO after VDDIO is back above {BROWNOUT_RETURN:g} V.")
    else:
        text += (f" With the guard it passes at {len(passed)} of {len(ours)} points and fails at"
                 f" {_points(ours_failed)}.")
        late = [case for case in ours_failed if case.values.get("vddio_at_low") is not None]
        if late:
            where = " and ".join(f"{case.values['vddio_at_low']:.2f} V at"
                                 f" {case.process} {case.temp:g} C" for case in late)
            gap = BROWNOUT_FALL[0] - BROWNOUT_VDD_OFF[1]
            text += (f" There, miss rises too slowly for the hold device to flip the pair in the"
                     f" {ramp_text(gap)} before VDDIO starts to fall, and the guard cannot act"
                     f" while VDDIO is low. Y stays high until VDDIO is back to {where}, well above"
                     f" {BROWNOUT_RETURN:g} V. This is an open item for the guard.")
    if passed:
        fell = [case.values.get("vddio_at_low") for case in passed]
        if all(value is not None and value >= BROWNOUT_VDDIO - 0.01 for value in fell):
            text += (" Where it passes, Y has already fallen while VDDIO was still at"
                     f" {BROWNOUT_VDDIO:g} V, and the pair keeps that state through the dip.")

    text += ("\n\nIn sign-off the row brownout_y of signoff/dovetail.toml covers the case on the"
             " extracted netlist at the seven library corners, with the testbench"
             " benches/levelup_brownout.sp, the same timing and the same limit. Note that its"
             " corners do not include ss at -40 C, which this study covers.")
    return prose(text)


def _points(cases):
    return " and ".join(f"{case.process} {case.temp:g} C" for case in cases)


def _falling_text(study):
    corners, check, typ = study.corners, study.check, study.corners[0].name
    fast, guarded = study.fast, study.guarded
    out = [heading("Faster falling edge", "-")]
    out.append(prose(f"""
In the guarded design Y falls only once the xb-side pull-up (the series PMOS on A and the
0.6 um cross PMOS on x) has charged xb up to the output inverter's threshold, and that edge set
the pull-up path's delay on a falling D. The variants below widen the cross PMOS on xb, widen
both legs so that they still win the contention at {check.name}, and try three output
inverters. Widths are total widths in um, and the delays are in ps. The runs are in
{FOLDER}/falling/<sizing>/<corner>/.
"""))
    rows = []
    for point in study.faster:
        s = point.sizing
        rise, fall = point.delays.get(typ, (None, None))
        rows.append([f"{s.leg:g}", f"{s.cross_xb or s.cross:g}", f"{s.out_n:g}/{s.out_p:g}",
                     ps(rise), ps(fall), ps(point.delays.get("fs_125C", (None, None))[1]),
                     ps(point.delays.get("fast_m40C", (None, None))[1]),
                     ps(worst_fall(point, corners)), "yes" if point.switches(check) else "no"])
    out.append(table(["Leg", "xb cross PMOS", "Out n/p", f"{typ} rise", f"{typ} fall",
                      "fs_125C fall", "fast_m40C fall", "Worst fall", f"Switches at {check.name}"],
                     rows))
    tries = "\n".join(
        f"* {label}: power-up low in {sum(c.passed for c in checks)} of {len(checks)} runs, "
        f"brownout passed at {sum(c.passed for c in cases)} of {len(cases)} points"
        for label, checks, cases in study.fast_tries)
    out.append(prose(f"""
The study ranks the variants that switch at all eight corners by their worst falling delay over
the seven corners, leaving out legs wider than {FALLING_LEGS_MAX:g} um (four fingers of 2.4 um,
which keep the cell within 11 um). It then runs the power-up and brownout cases of the sections
below on each in turn until one passes both:
"""))
    out.append("\n" + tries + "\n")
    rise, fall = fast.delays[typ]
    old_rise, old_fall = guarded.delays[typ]
    out.append(prose(f"""
The adopted design is {fast.label}. At {typ} it gives {ps(rise)}/{ps(fall)} ps against
{ps(old_rise)}/{ps(old_fall)} ps for the guarded design. Its power-up runs are in
{FOLDER}/powerup/{fast.label}/ and its brownout runs in {FOLDER}/brownout/{fast.label}/.
"""))
    rows = []
    for corner in corners + [check]:
        ours = fast.delays.get(corner.name, (None, None))
        old = guarded.delays.get(corner.name, (None, None))
        rows.append([corner.name] + _pair(fast, corner, ours) + _pair(guarded, corner, old))
    out.append(table(["Corner", "Rise (ps)", "Fall (ps)", "Guarded rise (ps)", "Guarded fall (ps)"],
                     rows))

    out.append(prose("""
Widths are total widths, and in the study a device wider than 2.3 um (1.2 V) or 2.4 um (3.3 V)
is split into equal fingers on the 0.005 um grid. The cell's schematic,
cells/dovetail_levelup.spice, folds the devices to fit the bands of the slice, so its 1.2 V input
NMOS has two fingers of 0.96 um and each leg four fingers of 2.4 um. The pins are A, Y, VDD,
VDDIO and VSS.
"""))
    rows = []
    for device in devices(fast.sizing):
        rows.append([f"X{device.name}", device.model, f"{device.total_width:g}",
                     f"{device.gate_length:g}", str(device.fingers),
                     f"{device.drain} {device.gate} {device.source} {device.bulk}"])
    out.append(table(["Device", "Kind", "W (um)", "L (um)", "Fingers",
                      "Drain, gate, source, bulk"], rows))
    out.append("\nThe same in SPICE form::\n\n")
    out.append("    .subckt dovetail_levelup A Y VDD VDDIO VSS\n")
    for device in devices(fast.sizing):
        out.append(f"    {device.spice()}\n")
    out.append("    .ends dovetail_levelup\n")

    highest = max(abs(values.get(key) or 0) for values in study.fast_static.values()
                  for key in ("i_vddio_high", "i_vddio_low"))
    out.append(prose(f"""
The static current from VDDIO with VDD up is at most {amps(highest)} over the seven corners
({FOLDER}/static/{fast.label}/), as for the guarded design, because the guard is unchanged.
"""))
    return "".join(out)


def read_figures(path):
    """Rows of a figures.csv written by dovetail.study.levelup_kit, keyed by cell and corner."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = {}
    for row in csv.DictReader(lines):
        if row.get("error"):
            raise ValueError(f"{path}: {row['cell']} at {row['corner']}: {row['error']}")
        try:
            rows[row["cell"], row["corner"]] = {key: float(row[key]) for key in
                                                ("rise_ps", "fall_ps", "energy_fj", "i_vddio_na")}
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row}") from error
    if not rows:
        raise ValueError(f"{path} holds no figures")
    return rows


def _extracted_text():
    after = read_figures(EXTRACTED)
    before = read_figures(EXTRACTED_19UM)
    corners = [corner for cell, corner in after if cell == "dovetail_levelup"]
    out = [heading("After extraction", "-")]
    kit_area = KIT_AREA[0] * KIT_AREA[1]
    areas = {key: width * HEIGHT for key, width in WIDTHS.items()}
    out.append(prose(f"""
The redrawn cell is {WIDTHS["after"]:.1f} um wide and {areas["after"]:.1f} um2 on the
{HEIGHT:g} um slice, against {WIDTHS["before"]:.1f} um and {areas["before"]:.1f} um2 for the
guarded design. The kit's sg13g2_LevelUp is {KIT_AREA[0]:g} by {KIT_AREA[1]:g} um
({kit_area:.1f} um2) in the kit's GDS, so ours takes {areas["after"] / kit_area:.2f} times its
area, with the guard that the kit's cell lacks. Each leg is folded into four fingers in one
Activ with the output NMOS and the hold device, and each series PMOS shares one Activ with its
cross-coupled PMOS as a stacked pair.

The figures below come from the netlist that `signoff extract` writes, with Y on a plain
10 fF load and A driven by the 50 ps ramp, at every corner. The delay runs from A at VDD/2 to Y
at VDDIO/2. The energy is all that both supplies deliver over one full cycle of A, the load's
C VDDIO^2 included. The static current is the larger VDDIO current with A held high or low.
The kit's cell runs from its own netlist in the same bench. The command is::

    {KIT_COMMAND}

and its runs are in {FOLDER}/extracted/<cell>/<corner>/, with the static runs beside them as
<corner>_a_high/ and _a_low/. The figures of the 19.0 um cell are in doc/levelup_19um_extracted.csv,
from the same command with --netlist on the netlist that `signoff extract` wrote for the layout
of commit 346737d (runs in {FOLDER}/extracted_19um/).
"""))
    rows = []
    for corner in corners:
        new, old = after["dovetail_levelup", corner], before["dovetail_levelup", corner]
        rows.append([corner, f"{old['rise_ps']:.0f}", f"{old['fall_ps']:.0f}",
                     f"{new['rise_ps']:.0f}", f"{new['fall_ps']:.0f}",
                     f"{(new['fall_ps'] / old['fall_ps'] - 1) * 100:+.0f}"])
    out.append(table(["Corner", "19.0 um rise (ps)", "19.0 um fall (ps)", "11.0 um rise (ps)",
                      "11.0 um fall (ps)", "Fall change (%)"], rows))
    rows = []
    for corner in corners:
        ours, kit = after["dovetail_levelup", corner], after["sg13g2_LevelUp", corner]
        rows.append([corner, f"{ours['rise_ps']:.0f}/{ours['fall_ps']:.0f}",
                     f"{kit['rise_ps']:.0f}/{kit['fall_ps']:.0f}",
                     f"{ours['energy_fj']:.0f}", f"{kit['energy_fj']:.0f}",
                     f"{ours['i_vddio_na']:.2f}", f"{kit['i_vddio_na']:.2f}"])
    out.append(prose("The extracted cell against the kit's sg13g2_LevelUp on the same load:"))
    out.append(table(["Corner", "Ours rise/fall (ps)", "Kit rise/fall (ps)", "Ours energy (fJ)",
                      "Kit energy (fJ)", "Ours VDDIO static (nA)", "Kit VDDIO static (nA)"], rows))
    return "".join(out)
