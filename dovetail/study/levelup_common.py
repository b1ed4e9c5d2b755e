"""Sizing, devices and testbench settings that the levelup study and its report both read."""

import math
from dataclasses import dataclass
from pathlib import Path

from dovetail.slice import GRID

REPO = Path(__file__).resolve().parents[2]

# largest width of one finger, per device band of the slice (um)
FINGER_MAX = {"lv": 2.3, "hv": 2.4}
LENGTH = {"lv": 0.13, "hv": 0.45}
MODEL = {
    ("lv", "n"): "sg13_lv_nmos",
    ("lv", "p"): "sg13_lv_pmos",
    ("hv", "n"): "sg13_hv_nmos",
    ("hv", "p"): "sg13_hv_pmos",
}

# testbench
EDGE = 0.05e-9 / 0.6          # 0 to 100 % time of a 50 ps (20 to 80 %) ramp
HALF = 10e-9                  # time each input level is held
LOAD_WN, LOAD_WP = 2.0, 4.0   # 3.3 V inverter standing in for the taper's first stage
WIRE = 5e-15
SETTLE = 0.10                 # Y within 10 % of its rail
LOW_VDD = 0.9                 # switching check at sf_m40C
POWERUP_RAMPS = (100e-9, 10e-6)
POWERUP_VDDIO = 3.3
POWERUP_POINTS = (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125),
                  ("sf", -40), ("sf", 125), ("fs", -40), ("fs", 125))
BALANCE_LIMIT = 0.10
FIX_DELAY_LIMIT = 0.05
FIX_CURRENT_LIMIT = 1e-6
FALLING_LEGS_MAX = 9.6        # four fingers of 2.4 um per leg keep the cell within 11 um

# supply loss with A high
BROWNOUT_VDD, BROWNOUT_VDDIO = 1.2, 3.3
BROWNOUT_VDD_OFF = (50e-9, 150e-9)   # VDD and A fall
BROWNOUT_FALL = (200e-9, 300e-9)     # VDDIO falls to the dip
BROWNOUT_DIP = 1.0
BROWNOUT_LOW = 1.0e-6        # time VDDIO spends at the dip
BROWNOUT_RAMP = 10e-6
BROWNOUT_HOLD = 5e-6
BROWNOUT_RETURN = 1.5        # VDDIO from which Y must be low (V)
BROWNOUT_START = 90.0        # Y before VDD is lost, lowest % of VDDIO for a valid case
BROWNOUT_MAX_STEP = 10e-9


# devices

def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Device:
    name: str
    flavour: str              # lv or hv
    polarity: str             # n or p
    drain: str
    gate: str
    source: str
    bulk: str
    width: float              # total width (um)
    length: float = 0.0       # 0 takes the flavour's minimum

    @property
    def model(self):
        return MODEL[self.flavour, self.polarity]

    @property
    def fingers(self):
        return max(1, math.ceil(self.width / FINGER_MAX[self.flavour] - 1e-9))

    @property
    def finger_width(self):
        return snap(self.width / self.fingers)

    @property
    def total_width(self):
        return round(self.finger_width * self.fingers, 3)

    @property
    def gate_length(self):
        return self.length or LENGTH[self.flavour]

    def spice(self):
        nodes = f"{self.drain} {self.gate} {self.source} {self.bulk}"
        line = f"X{self.name} {nodes} {self.model} w={self.total_width:g}u l={self.gate_length:g}u"
        if self.fingers > 1:
            line += f" ng={self.fingers}"
        return line


def nmos(name, flavour, drain, gate, source, width, length=0.0):
    return Device(name, flavour, "n", drain, gate, source, "VSS", width, length)


def pmos(name, flavour, drain, gate, source, width, length=0.0):
    bulk = "VDDIO" if flavour == "hv" else "VDD"
    return Device(name, flavour, "p", drain, gate, source, bulk, width, length)


# candidates

FAMILIES = ("kit", "cascode", "stacked")
FAMILY_TITLE = {
    "kit": "kit-style input pair",
    "cascode": "cascoded thin-oxide leg",
    "stacked": "stacked pull-up (baseline)",
}

INPUT_INVERTER = (1.0, 2.0)   # in_n, in_p of a sizing that sets neither


@dataclass(frozen=True)
class Sizing:
    family: str
    leg: float                # NMOS leg (thin-oxide input device for the cascode family)
    cross: float              # cross-coupled PMOS
    series: float = 0.0       # series PMOS of the stacked family
    cascode: float = 0.0      # 3.3 V cascode of the cascode family
    out_n: float = 2.0
    out_p: float = 4.0
    in_n: float = INPUT_INVERTER[0]
    in_p: float = INPUT_INVERTER[1]
    cross_xb: float = 0.0     # xb-side cross-coupled PMOS when it differs from the x side
    series_x: float = 0.0     # x-side series PMOS when it differs from the xb side
    keeper: float = 0.0       # NMOS pulling x low while xb is high
    guard: bool = False       # VDD-missing guard, pulls x low while VDD is off

    @property
    def label(self):
        parts = [self.family, f"l{self.leg:g}", f"p{self.cross:g}"]
        if self.family == "stacked":
            parts.append(f"s{self.series:g}")
        if self.family == "cascode":
            parts.append(f"c{self.cascode:g}")
        parts.append(f"o{self.out_n:g}-{self.out_p:g}")

        # Only a non-default input inverter shows, so that the labels of sizings which never
        # set it stay as they were.
        if (self.in_n, self.in_p) != INPUT_INVERTER:
            parts.append(f"i{self.in_n:g}-{self.in_p:g}")
        if self.cross_xb:
            parts.append(f"pxb{self.cross_xb:g}")
        if self.series_x:
            parts.append(f"sx{self.series_x:g}")
        if self.keeper:
            parts.append(f"k{self.keeper:g}")
        if self.guard:
            parts.append("guard")
        return "_".join(parts).replace(".", "p")


# VDD-missing detector (width, length in um), as in the committed cell
GUARD_FEED = (0.3, 5.0)
GUARD_FEED_COUNT = 5
GUARD_DETECT_N = (1.0, 0.45)
GUARD_HOLD = (1.0, 0.45)


def guard_devices():
    # The feed's gates sit on VDD, so it is weak while VDD is up and det_n wins; once VDD is
    # gone it raises miss at any VDDIO from 1.0 V, and hold pulls x low.
    nets = ["VDDIO"] + [f"f{index}" for index in range(1, GUARD_FEED_COUNT)] + ["miss"]
    feed = [pmos(f"feed_{index + 1}", "hv", nets[index + 1], "VDD", nets[index], *GUARD_FEED)
            for index in range(GUARD_FEED_COUNT)]
    return feed + [
        nmos("det_n", "hv", "miss", "VDD", "VSS", *GUARD_DETECT_N),
        nmos("hold", "hv", "x", "miss", "VSS", *GUARD_HOLD),
    ]


def devices(sizing):
    s = sizing
    cells = [
        nmos("in_n", "lv", "an", "A", "VSS", s.in_n),
        pmos("in_p", "lv", "an", "A", "VDD", s.in_p),
    ]

    if s.family == "cascode":
        cells += [
            nmos("leg_xb", "lv", "cxb", "A", "VSS", s.leg),
            nmos("cas_xb", "hv", "xb", "VDD", "cxb", s.cascode),
            nmos("leg_x", "lv", "cx", "an", "VSS", s.leg),
            nmos("cas_x", "hv", "x", "VDD", "cx", s.cascode),
        ]
    else:
        cells += [
            nmos("leg_xb", "hv", "xb", "A", "VSS", s.leg),
            nmos("leg_x", "hv", "x", "an", "VSS", s.leg),
        ]

    cross_xb = s.cross_xb or s.cross
    if s.family == "stacked":
        cells += [
            pmos("ser_x", "hv", "sx", "an", "VDDIO", s.series_x or s.series),
            pmos("cross_x", "hv", "x", "xb", "sx", s.cross),
            pmos("ser_xb", "hv", "sxb", "A", "VDDIO", s.series),
            pmos("cross_xb", "hv", "xb", "x", "sxb", cross_xb),
        ]
    else:
        cells += [
            pmos("cross_x", "hv", "x", "xb", "VDDIO", s.cross),
            pmos("cross_xb", "hv", "xb", "x", "VDDIO", cross_xb),
        ]

    if s.keeper:
        cells.append(nmos("keep_x", "hv", "x", "xb", "VSS", s.keeper))
    if s.guard:
        cells += guard_devices()

    cells += [
        nmos("out_n", "hv", "Y", "xb", "VSS", s.out_n),
        pmos("out_p", "hv", "Y", "xb", "VDDIO", s.out_p),
    ]
    return cells


# figures

def imbalance(rise, fall):
    return (rise - fall) / (0.5 * (rise + fall))


def worst_fall(point, corners):
    falls = [point.delays.get(corner.name, (None, None))[1] for corner in corners]
    return None if None in falls else max(falls)


def ps(value):
    return "" if value is None else f"{value * 1e12:.0f}"
