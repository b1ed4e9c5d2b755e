"""Gate capacitance of the PU load, simulated and in closed form from the kit's model card.

The PU load of every bench is the pull-up of the kit's sg13g2_IOPadOut16mA: an sg13_hv_pmos of
16 fingers of 6.66 um, L 0.60 um, with source, drain and bulk at VDDIO. Two figures are simulated
at one corner:

* c_inv, the small-signal gate capacitance with the gate at 0 V (channel inverted), from an AC
  run, which the closed form Cox * W * (L + 2 lov) should approach;
* c_swing, the charge that the gate takes from 0 V to VDDIO over that swing, the load that a
  driver sees on one edge.

    python -m dovetail.study.pu_load [--corner typ_27C]
"""

import argparse
import math
import re
import sys
from pathlib import Path

from dovetail import spice
from dovetail.kit import KIT
from dovetail.study import pu_kit
from dovetail.study.levelup import load_corners

EPSILON_0 = 8.854e-12        # F/m
MODEL_CARD = Path("libs.tech/ngspice/models/sg13g2_moshv_parm.lib")
MODEL = "sg13g2_hv_pmos_psp"
FINGER_W = 6.66e-6
FINGERS = 16
L = 0.60e-6
FREQUENCY = 1e6
MEASURES = ("c_inv", "c_swing")


def model_parameters(text, model=MODEL):
    """toxo (m), epsroxo and lov (m) of one model in the kit's card, at the typical factor 1.

    The card writes toxo as 'value*factor' and lov as 'value -((1-pre_layout)*value)'; the
    first number of each is the typical one for a drawn (pre_layout = 1) device.
    """
    start = re.search(rf"^\.model\s+{model}\b", text, re.M | re.I)
    if not start:
        raise ValueError(f"the model card has no .model {model}")
    end = re.search(r"^\.model\s", text[start.end():], re.M | re.I)
    block = text[start.end(): start.end() + end.start()] if end else text[start.end():]
    found = {}
    for name in ("toxo", "epsroxo", "lov"):
        match = re.search(rf"\b{name}\s*=\s*'?\s*([-+0-9.eE]+)", block)
        if not match:
            raise ValueError(f"{model} has no {name} in the model card")
        found[name] = float(match.group(1))
    if not (0 < found["toxo"] < 1e-7 and 1 < found["epsroxo"] < 10 and 0 <= found["lov"] < L):
        raise ValueError(f"{model}: implausible toxo, epsroxo or lov: {found}")
    return found


def hand_capacitance(parameters, w=FINGER_W * FINGERS, l=L):
    """Cox * W * (L + 2 lov), in F."""
    cox = parameters["epsroxo"] * EPSILON_0 / parameters["toxo"]
    return cox * w * (l + 2 * parameters["lov"])


def deck(corner):
    ramp = 1e-9
    return "\n".join([
        "* PU load gate capacitance",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"Vvddio vddio 0 {corner.vddio:g}",
        f"Vg g 0 PWL(0 0 1n 0 {1e-9 + ramp:.9g} {corner.vddio:g}) AC 1",
        f"Xload vddio g vddio vddio sg13_hv_pmos w={FINGER_W * 1e6:g}u l={L * 1e6:g}u m={FINGERS}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_inv = -imag(i(Vg)) / (2 * pi * {FREQUENCY:g})",
        "echo \"c_inv = $&c_inv\"",
        "tran 2p 4n",
        "meas tran q_swing INTEG i(Vg) FROM=0.5n TO=4n",
        f"let c_swing = -q_swing / {corner.vddio:g}",
        "echo \"c_swing = $&c_swing\"",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(corner, folder):
    values = spice.parse_measures(spice.run(deck(corner), folder), MEASURES)
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{folder}: {name} is {value}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dovetail.study.pu_load")
    parser.add_argument("--corner", default="typ_27C")
    options = parser.parse_args(argv)
    corners = {corner.name: corner for corner in load_corners()}
    if options.corner not in corners:
        print(f"pu_load: no corner {options.corner}", file=sys.stderr)
        return 1
    corner = corners[options.corner]
    card = (spice.pdk_root() / KIT / MODEL_CARD).read_text()
    hand = hand_capacitance(model_parameters(card))
    values = simulate(corner, pu_kit.BUILD.parent / "pu_load" / corner.name)
    print(f"PU load at {corner.name}: c_inv {values['c_inv'] * 1e15:.1f} fF, "
          f"c_swing {values['c_swing'] * 1e15:.1f} fF, Cox W (L + 2 lov) {hand * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
