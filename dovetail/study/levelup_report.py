"""Text of doc/levelup_study.rst from a finished levelup study."""

from dovetail.study.levelup import (
    BALANCE_LIMIT, BROWNOUT_DIP, BROWNOUT_HOLD, BROWNOUT_RAMP, FAMILY_TITLE, FIX_CURRENT_LIMIT,
    FIX_DELAY_LIMIT, HELD_LOWEST, LOAD_WN, LOAD_WP, LOW_VDD, POWERUP_RAMPS, SETTLE, WIRE,
    devices, imbalance, ps,
)

COMMAND = ".venv/bin/python -m dovetail.study.levelup"
FOLDER = "build/study/levelup"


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


def pct(value):
    return "none" if value is None else f"{value:.1f}"


def amps(value):
    if value is None:
        return "none"
    return f"{abs(value) * 1e9:.1f} nA"


def ramp_text(ramp):
    return f"{ramp * 1e9:g} ns" if ramp < 1e-6 else f"{ramp * 1e6:g} us"


def write_report(study):
    corners = study.corners
    check = study.check
    final = study.final
    typ = corners[0].name
    out = []

    out.append(heading("Sizing study of dovetail_levelup", "="))
    out.append(f"""
dovetail_levelup turns the 0 to VDD data signal A into Y, a copy of it that swings 0 to VDDIO.
The cell contains a 1.2 V inverter that makes an (the complement of A), two pull-down legs,
a cross-coupled pair of 3.3 V PMOS on the nodes x and xb, and a 3.3 V output inverter from xb
to Y, as the kit's own sg13g2_LevelUp does. A high A pulls xb low and Y goes high. A low A
turns on the leg on x, the pair flips and Y goes low.

We compared three ways of building the legs and the pull-up, as the dovetail-delay architecture
asks in its section Converter, and as finding R2 of the Design review of the first architecture
asks for the contention corner.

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

Every 3.3 V device has L = 0.45 um and every 1.2 V device L = 0.13 um. The input inverter
grows with the legs (wn = 0.4 of the leg width, at least 0.5 um, and wp = 2 wn).
""")

    out.append(heading("Testbench", "-"))
    out.append(f"""
Y drives one 3.3 V inverter with wn = {LOAD_WN:g} um, wp = {LOAD_WP:g} um and l = 0.45 um,
which stands in for the first stage of the 3.3 V taper buffer, plus {WIRE * 1e15:g} fF of wire.
A is an ideal 0 to VDD source with a 50 ps ramp (20 to 80 %). It rises at 1 ns and falls 10 ns
later, and the run stops 10 ns after that. The delay runs from A at VDD/2 to Y at VDDIO/2, on
both edges. Y is taken as switched when it has settled within {SETTLE * 100:g} % of its rail
0.1 ns before the next edge.

Each cell ran at the seven corners of the library (below) and at one extra corner,
{check.name}, which is sf_m40C with VDD lowered to {LOW_VDD:g} V.

""")
    out.append(table(["Corner", "Process", "VDD (V)", "VDDIO (V)", "Temperature (C)"],
                     [[c.name, c.process, f"{c.vdd:g}", f"{c.vddio:g}", f"{c.temp:g}"]
                      for c in corners + [check]]))

    out.append(f"""
The whole study is one command, run from the top of the work tree with ngspice 45 on PATH and
PDK_ROOT set::

    {COMMAND}

It writes one folder per ngspice run under {FOLDER}/, each with its deck (deck.sp), the cell
(dut.sp), a copy of the kit's .spiceinit and the ngspice log. Every ngspice run uses one
thread, and the runs go through a process pool with one worker per core. The command also
writes the CSV summaries {FOLDER}/delays.csv, {FOLDER}/powerup.csv and {FOLDER}/issue8.csv and
the text of this page. Each table below names the folder of its runs. The study has no random
element, so a second run gives the same figures.

""")

    # sweep
    out.append(heading("Sweep", "-"))
    out.append(f"""
The sweep covers {len(study.points)} sizings. Widths are in um. The table gives the worst
delay over both edges and the seven corners, the two delays at {typ}, and whether Y switches
at {check.name}. The runs are in {FOLDER}/sweep/<sizing>/<corner>/ and the kit's cell in
{FOLDER}/kit/sg13g2_LevelUp/<corner>/.

""")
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
    out.append(f"""
The chosen sizing is the one with the smallest worst delay among those that switch at all
eight corners, {chosen.label} ({FAMILY_TITLE[chosen.sizing.family]}), with a worst delay of
{ps(chosen.worst(corners))} ps. Note that a slow Y at the contention corner mostly comes from
the weak PMOS charging xb, which carries the gate of the output inverter. A wider
cross-coupled PMOS charges xb faster but makes the contention at {check.name} harder, and the
series PMOS of the stacked pull-up lets us widen it without losing that corner.

""")

    # balance
    out.append(heading("Edge balance and power-up", "-"))
    out.append(f"""
The rising edge of Y only needs the leg on xb to win against the xb-side pull-up, while the
falling edge waits for x to fall and then for the narrow cross-coupled PMOS to charge xb and
the gates of the output inverter. The falling edge is therefore the slow one. We tried to
bring the two within about {BALANCE_LIMIT * 100:g} % at {typ} with the variants below.

Every variant also ran the power-up testbench (section Power-up), because the P/N ratio of
the output inverter turned out to decide the power-up state. The gate of the output PMOS
couples xb to VDDIO while VDDIO rises, and the gate of the output NMOS couples it to VSS.
The study keeps the variants that switch at all eight corners and settle low in every
power-up run. Among those it takes the fastest inside the limit, or failing that the best
balanced one. The delay runs are in {FOLDER}/balance/<sizing>/<corner>/ and the power-up runs
in {FOLDER}/powerup/<sizing>/.

""")
    tries = {sizing.label: checks for sizing, checks in study.powerup_tries}
    rows = []
    for point in study.balanced:
        s = point.sizing
        rise, fall = point.delays.get(typ, (None, None))
        balance = "" if None in (rise, fall) else f"{imbalance(rise, fall) * 100:+.0f}"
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
    inside = abs(imbalance(rise, fall)) <= BALANCE_LIMIT
    out.append(f"""
The study keeps {final.label}, which gives {ps(rise)}/{ps(fall)} ps at {typ}
({imbalance(rise, fall) * 100:+.0f} %).
""")
    if not inside:
        out.append(f"""
No variant that keeps both the {check.name} check and the power-up state brings the two
edges within {BALANCE_LIMIT * 100:g} %. A wider output NMOS or a smaller output PMOS lets Y
rise at power-up, and a wider xb-side pull-up loses the contention at {check.name}. The weak
x-side series PMOS speeds up the falling edge a little and costs nothing elsewhere. The rest
of the difference is left to the matching delay, which has separate rise and fall delays.
""")

    # chosen design
    out.append("\n" + heading("Chosen design", "-"))
    out.append(f"""
The final sizing is {final.label}. Widths are total widths, and a device wider than one
finger of its band (2.3 um for 1.2 V, 2.4 um for 3.3 V devices) is split into equal fingers
on the 0.005 um grid. The pins are A, Y, VDD, VDDIO and VSS.

""")
    rows = []
    for device in devices(final.sizing):
        rows.append([f"X{device.name}", device.model, f"{device.total_width:g}",
                     f"{device.gate_length:g}", str(device.fingers),
                     f"{device.drain} {device.gate} {device.source} {device.bulk}"])
    out.append(table(["Device", "Kind", "W (um)", "L (um)", "Fingers",
                      "Drain, gate, source, bulk"], rows))
    out.append("\nThe same in SPICE form::\n\n")
    out.append("    .subckt dovetail_levelup A Y VDD VDDIO VSS\n")
    for device in devices(final.sizing):
        out.append(f"    {device.spice()}\n")
    out.append("    .ends dovetail_levelup\n\n")

    stage = study.final_stage
    out.append(f"""Its delays at every corner are set beside those of the kit's sg13g2_LevelUp on the same load.
The runs are in {FOLDER}/{stage}/{final.label}/<corner>/ and
{FOLDER}/kit/sg13g2_LevelUp/<corner>/.

""")
    rows = []
    for corner in corners + [check]:
        ours = final.delays.get(corner.name, (None, None))
        kit = study.kit.delays.get(corner.name, (None, None))
        ratio = ""
        if None not in ours and None not in kit and study.kit.switches(corner):
            ratio = f"{ours[0] / kit[0]:.2f}/{ours[1] / kit[1]:.2f}"
        rows.append([corner.name,
                     ps(ours[0]) if final.switches(corner) else "fails",
                     ps(ours[1]) if final.switches(corner) else "fails",
                     ps(kit[0]) if study.kit.switches(corner) else "fails",
                     ps(kit[1]) if study.kit.switches(corner) else "fails", ratio])
    out.append(table(["Corner", "Rise (ps)", "Fall (ps)", "Kit rise (ps)", "Kit fall (ps)",
                      "Ours/kit"], rows))
    high, low = final.levels[check.name]
    out.append(f"""
At {check.name} our cell switches, and Y settles at {high:.2f} V and {low * 1e3:.1f} mV
(VDDIO = {check.vddio:g} V). The kit's sg13g2_LevelUp
{'switches' if study.kit.switches(check) else 'does not switch'} there.
""")
    if study.static:
        values = study.static
        out.append(f"""
The static supply current at {typ} is {amps(values['i_vddio_high'])} from VDDIO and
{amps(values['i_vdd_high'])} from VDD with A high, and {amps(values['i_vddio_low'])} and
{amps(values['i_vdd_low'])} with A low (runs {FOLDER}/static/{final.label}/{typ}_a_high/ and _a_low/).
""")

    # power-up
    out.append("\n" + heading("Power-up", "-"))
    out.append(f"""
With VDD held at 0 V, A is 0 and both legs are off, so the pair settles by its own imbalance.
The testbench holds VDD and A at 0 V and ramps VDDIO from 0 to 3.3 V in
{ramp_text(POWERUP_RAMPS[0])} and in {ramp_text(POWERUP_RAMPS[1])}. Y must stay within
{SETTLE * 100:g} % of VDDIO once VDDIO has passed 1.5 V and at the end of the run, so that PU
(after the inverting taper) is high and the pad's pull-up stays off. The figures are the
highest Y after VDDIO passed 1.5 V and the final Y, both in % of VDDIO. The runs are in
{FOLDER}/powerup/<sizing>/<process>_<temperature>C_<ramp>ns/.

""")
    final_checks = next(checks for sizing, checks in study.powerup_tries
                        if sizing.label == final.label)
    out.append(_powerup_table(final_checks, study.kit_powerup))
    if not final.sizing.keeper:
        out.append("""
The final sizing needs no keeper. Its output PMOS couples xb to VDDIO and the weak x-side pull-up
lets xb win, so Y stays low while VDDIO rises. The kit's sg13g2_LevelUp is shown beside it on
the same testbench.
""")
    else:
        out.append(f"""
The final sizing carries a keeper, an sg13_hv_nmos of {final.sizing.keeper:g}/0.45 um from x
to VSS gated by xb, which pulls x low once xb has risen.
""")

    # issue 8
    out.append("\n" + heading("Supply loss with A high (issue 8, case 1)", "-"))
    out.append(f"""
Both supplies start up with A = 1, so Y is high. VDD then falls to 0 V in 100 ns and A falls
with it, which turns both legs off. VDDIO dips to {BROWNOUT_DIP:g} V and ramps back to 3.3 V
over {ramp_text(BROWNOUT_RAMP)}. The run ends {BROWNOUT_HOLD * 1e6:g} us after VDDIO is back.
We take the latch as having kept its state (Held) when Y never falls below {HELD_LOWEST:g} % of
VDDIO, which is still a high for the taper, and also list whether Y ends within
{SETTLE * 100:g} % of VDDIO. The runs are in {FOLDER}/issue8/<sizing>/<process>_<temperature>C/.

""")
    out.append(_brownout_table(study.brownout))
    held = all(case.held for case in study.brownout)
    full = all(case.full for case in study.brownout)
    lowest = min(case.values["y_min_pct"] for case in study.brownout if case.values.get("y_min_pct") is not None)
    if held and full:
        out.append("\nY stays high at every point and returns to the rail, so the latch keeps its state.\n")
    elif held:
        out.append(f"""
Y stays high at every point, never below {lowest:.1f} % of VDDIO, so the latch keeps its
state. It does not return to the full rail at every point, because nothing drives xb low
while both legs are off. The gate of the output PMOS couples xb up while VDDIO ramps back, and
only leakage of the xb leg pulls it down again, so Y can end a few percent short of VDDIO.
""")
    else:
        out.append("\nY does not stay high at every point, so the latch loses its state.\n")
    if study.guard is not None:
        out.append(_guard_text(study))

    out.append("\n" + heading("Limits of this study", "-"))
    out.append("""
Every figure is pre-layout, so extraction will add delay. A is an ideal source, so the input
capacitance of the cell does not show in its delay. It loads the driver of D instead.
The study tried a few dozen sizings, not an optimum, and one output load.
""")
    return "".join(out)


def _powerup_table(checks, kit_checks):
    kit = {(c.process, c.temp, c.ramp): c for c in kit_checks}
    rows = []
    for check in checks:
        other = kit.get((check.process, check.temp, check.ramp))
        rows.append([check.process, f"{check.temp:g}", ramp_text(check.ramp),
                     pct(check.values.get("y_peak_pct")), pct(check.values.get("y_final_pct")),
                     "yes" if check.passed else "no",
                     pct(other.values.get("y_final_pct")) if other else "",
                     ("yes" if other.passed else "no") if other else ""])
    return table(["Process", "Temp (C)", "Ramp", "Highest Y (%)", "Final Y (%)", "Low",
                  "Kit final Y (%)", "Kit low"], rows)


def _brownout_table(cases):
    rows = [[case.process, f"{case.temp:g}", pct(case.values.get("y_start_pct")),
             pct(case.values.get("y_min_pct")), pct(case.values.get("y_final_pct")),
             "yes" if case.held else "no", "yes" if case.full else "no"] for case in cases]
    return table(["Process", "Temp (C)", "Y before (%)", "Lowest Y (%)", "Final Y (%)",
                  "Held", "At 90 %"], rows)


def _guard_text(study):
    from dovetail.study.levelup import GUARD_DETECT_N, GUARD_DETECT_P, GUARD_HOLD_N
    typ = study.corners[0].name
    ours = study.final.delays[typ]
    guarded = study.guard.delays.get(typ, (None, None))
    worst = study.final.worst(study.corners)
    guard_worst = study.guard.worst(study.corners)
    cost = None if guard_worst is None else guard_worst / worst - 1
    base = study.static
    current = study.guard_static.get("i_vddio_high")
    current_low = study.guard_static.get("i_vddio_low")
    static = max(abs(current or 0) - abs(base.get("i_vddio_high") or 0),
                 abs(current_low or 0) - abs(base.get("i_vddio_low") or 0))
    adopt = cost is not None and cost < FIX_DELAY_LIMIT and static < FIX_CURRENT_LIMIT
    held = all(case.held for case in study.guard_brownout)
    powerup_ok = all(check.passed for check in study.guard_powerup)
    text = f"""
As an option we tried a guard. A ratioed 3.3 V inverter powered from VDDIO, with its input on
VDD (sg13_hv_nmos {GUARD_DETECT_N:g}/0.45 um against sg13_hv_pmos
{GUARD_DETECT_P[0]:g}/{GUARD_DETECT_P[1]:g} um with its gate at VSS), drives the node vddmiss
high when VDD is missing. vddmiss turns on an sg13_hv_nmos of {GUARD_HOLD_N:g}/0.45 um that
holds xb low, so Y is held high. The runs are in {{folder}}/guard/, {{folder}}/issue8/ and
{{folder}}/static/ under the label {study.guard.label}.

""".replace("{folder}", FOLDER)
    text += _brownout_table(study.guard_brownout)
    text += f"""
With the guard, Y {'stays high at every point' if held else 'still drops at some points'}
{'and ends at the rail' if all(case.full for case in study.guard_brownout) else ''}.
At {typ} its delays are {ps(guarded[0])}/{ps(guarded[1])} ps against {ps(ours[0])}/{ps(ours[1])} ps,
the worst delay over the seven corners changes by {'' if cost is None else f'{cost * 100:+.1f} %'},
and the static current from VDDIO at VDD = 1.2 V is {amps(current)} with A high and
{amps(current_low)} with A low, up to {amps(static)} more than without the guard. The limits
for taking it into the design are {FIX_DELAY_LIMIT * 100:g} % of delay and
{FIX_CURRENT_LIMIT * 1e6:g} uA of static current at {typ}. Note that the guard acts whenever VDD is missing, so it also
forces Y high during power-up, which
{'still passes' if powerup_ok else 'then fails, because Y must settle low there'}.
The guard is {'kept' if adopt and powerup_ok else 'not part of the chosen design'}.
"""
    return text
