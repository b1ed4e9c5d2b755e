"""dovetail_levelup after extraction against the kit's sg13g2_LevelUp, on one load at every corner."""

import argparse
import csv
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dovetail.spice import pdk_root
from dovetail.study import levelup as study

LOAD = 10e-15                # F, the load of the Liberty figure quoted for the converter
HOLD = 20e-9                 # each input level, long enough for Y and the supply currents to settle
STEP = 5e-12
MEASURES = ("delay_rise", "delay_fall", "e_vdd", "e_vddio")
STATIC_MEASURES = ("i_vddio", "i_vdd")
OURS = "dovetail_levelup"
KIT = study.KIT_LEVELUP


def deck(title, corner, instance, level=None):
    """One full input cycle (delays and the energy drawn over it), or A held at level.

    With A held, the currents after 20 ns from the operating point are the cell's static
    currents, since the load is a plain capacitor.
    """
    vdd, vddio = corner.vdd, corner.vddio
    rise = 1e-9
    fall = rise + HOLD
    stop = fall + HOLD if level is None else HOLD
    if level is None:
        source = (f"VA A 0 PWL(0 0 {rise:.9g} 0 {rise + study.EDGE:.9g} {vdd:g} "
                  f"{fall:.9g} {vdd:g} {fall + study.EDGE:.9g} 0)")
    else:
        source = f"VA A 0 {vdd if level else 0:g}"
    lines = study.header(f"{title}, {corner.name}", corner) + [
        "VSS VSS 0 0",
        f"VDD VDD 0 {vdd:g}",
        f"VDDIO VDDIO 0 {vddio:g}",
        source,
        instance,
        f"Cload Y VSS {LOAD:.3g}",
        "",
    ]
    if level is None:
        lines += [
            f".meas tran delay_rise TRIG v(A) VAL={vdd / 2:g} RISE=1 TARG v(Y) VAL={vddio / 2:g} RISE=1",
            f".meas tran delay_fall TRIG v(A) VAL={vdd / 2:g} FALL=1 TARG v(Y) VAL={vddio / 2:g} FALL=1",
            "* energy delivered by each supply over the cycle; a source that delivers has negative current",
            f".meas tran e_vdd INTEG par('-v(VDD)*i(VDD)') FROM={rise - 0.5e-9:.9g} TO={stop - 0.5e-9:.9g}",
            f".meas tran e_vddio INTEG par('-v(VDDIO)*i(VDDIO)') FROM={rise - 0.5e-9:.9g} "
            f"TO={stop - 0.5e-9:.9g}",
        ]
    else:
        lines += [
            f".meas tran i_vddio FIND i(VDDIO) AT={stop - 1e-9:.9g}",
            f".meas tran i_vdd FIND i(VDD) AT={stop - 1e-9:.9g}",
        ]
    return lines + study.control(STEP if level is None else 100 * STEP, stop)


def read_netlist(path, cell):
    text = Path(path).read_text()
    if f".subckt {cell} ".lower() not in text.lower():
        raise ValueError(f"{path} holds no subcircuit {cell}")
    return text


@dataclass
class Figures:
    label: str
    rows: dict = field(default_factory=dict)      # corner -> values
    errors: dict = field(default_factory=dict)

    def row(self, corner):
        values = self.rows[corner]
        return {
            "rise_ps": values["delay_rise"] * 1e12,
            "fall_ps": values["delay_fall"] * 1e12,
            "energy_fj": (values["e_vdd"] + values["e_vddio"]) * 1e15,
            "i_vddio_na": max(abs(values["i_vddio_high"]), abs(values["i_vddio_low"])) * 1e9,
            "i_vdd_na": max(abs(values["i_vdd_high"]), abs(values["i_vdd_low"])) * 1e9,
        }


def jobs(prefix, label, dut, instance, corners):
    """A cycle run per corner, and static runs with A held high and low."""
    every = []
    for corner in corners:
        run = f"{prefix}/{label}/{corner.name}"
        every.append(study.Job(run, tuple(deck(f"{label} on {LOAD * 1e15:g} fF", corner, instance)),
                               dut, MEASURES))
        for level, state in ((True, "high"), (False, "low")):
            lines = deck(f"{label} at rest, A {state}", corner, instance, level)
            every.append(study.Job(f"{run}_a_{state}", tuple(lines), dut, STATIC_MEASURES))
    return every


def collect(prefix, label, corners, results):
    figures = Figures(label)
    for corner in corners:
        run = f"{prefix}/{label}/{corner.name}"
        values, errors = {}, []
        for suffix, rename in (("", ""), ("_a_high", "_high"), ("_a_low", "_low")):
            result = results[run + suffix]
            if result.error:
                errors.append(result.error)
            for name, value in result.values.items():
                if value is None:
                    errors.append(f"{run + suffix}: no value for {name}")
                values[name + rename] = value
        if errors:
            figures.errors[corner.name] = "; ".join(errors)
        else:
            figures.rows[corner.name] = values
    return figures


def compare(prefix, netlist, corners, with_kit=True):
    """Our extracted cell, and the kit's cell from its own netlist, at every corner."""
    work = [(OURS, read_netlist(netlist, OURS), f"Xdut A Y VDD VDDIO VSS {OURS}")]
    if with_kit:
        work.append((KIT, study.kit_subckt(pdk_root()), study.instance(None)))
    every = []
    for label, dut, instance in work:
        every += jobs(prefix, label, dut, instance, corners)
    results = study.run_jobs(every, what="level converter against the kit")
    return [collect(prefix, label, corners, results) for label, _, _ in work]


def write_csv(path, figures, corners):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "rise_ps", "fall_ps", "energy_fj", "i_vddio_na", "i_vdd_na",
                         "error"])
        for cell in figures:
            for corner in corners:
                if corner.name in cell.errors:
                    writer.writerow([cell.label, corner.name, "", "", "", "", "", cell.errors[corner.name]])
                    continue
                row = cell.row(corner.name)
                writer.writerow([cell.label, corner.name] + [f"{row[key]:.1f}" for key in
                                ("rise_ps", "fall_ps", "energy_fj")]
                                + [f"{row['i_vddio_na']:.2f}", f"{row['i_vdd_na']:.2f}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/dovetail_levelup.spice")
    parser.add_argument("--run", default="extracted", help="folder under build/study/levelup")
    parser.add_argument("--no-kit", action="store_true", help="our cell alone")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not found on PATH")
    corners = study.load_corners()
    figures = compare(args.run, args.netlist, corners, not args.no_kit)
    write_csv(study.BUILD / args.run / "figures.csv", figures, corners)
    failed = [f"{cell.label} at {name}: {error}" for cell in figures for name, error in cell.errors.items()]
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
