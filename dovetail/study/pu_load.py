"""Gate capacitance of the PU load, simulated and worked out from the kit's model card.

The PU load of every bench is the pull-up of the kit's sg13g2_IOPadOut16mA: an sg13_hv_pmos of
16 fingers of 6.66 um, L 0.60 um, with source, drain and bulk at VDDIO. Two figures are simulated
at one corner:

* c_inv, the small-signal gate capacitance with the gate at 0 V (channel inverted), from an AC
  run, which the gate worked out from the kit's model card (dovetail.study.gate_hand) should approach;
* c_swing, the charge that the gate takes from 0 V to VDDIO over that swing, the load that a
  driver sees on one edge.

    python -m dovetail.study.pu_load [--corner typ_27C]
"""

import argparse
import math
import sys
from pathlib import Path

from dovetail import spice
from dovetail.study import gate_hand, pu_kit, stage
from dovetail.study.levelup import load_corners

FREQUENCY = 1e6
MEASURES = ("c_inv", "c_swing")


def card_capacitance(corner, root=None):
    """The PU gate from the kit's model card at the corner's process, with its channel inverted, in F."""
    device = stage.GATES["PU"]
    return gate_hand.gate_capacitance(device, gate_hand.device_parameters(device, corner.process, root)).total


def deck(corner):
    ramp = 1e-9
    device = stage.GATES["PU"]
    return "\n".join([
        "* PU load gate capacitance",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"Vvddio vddio 0 {corner.vddio:g}",
        f"Vg g 0 PWL(0 0 1n 0 {1e-9 + ramp:.9g} {corner.vddio:g}) AC 1",
        f"Xload vddio g vddio vddio {device.subckt} w={device.width * 1e6:g}u l={device.length * 1e6:g}u "
        f"m={device.fingers}",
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
    hand = card_capacitance(corner)
    values = simulate(corner, pu_kit.BUILD.parent / "pu_load" / corner.name)
    print(f"PU load at {corner.name}: c_inv {values['c_inv'] * 1e15:.1f} fF, "
          f"c_swing {values['c_swing'] * 1e15:.1f} fF, from the model card {hand * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
