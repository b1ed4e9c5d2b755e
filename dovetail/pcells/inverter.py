"""CMOS inverter on the slice, in the 1.2 V or the 3.3 V bands."""

import math

from dovetail import slice as sl
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, LayoutError, Mos, snap

DEFAULTS = {
    "lv": {"wn": 0.74, "wp": 1.12, "l": 0.13, "fingers": 1},
    "hv": {"wn": 1.00, "wp": 2.00, "l": 0.45, "fingers": 1},
}

BANDS = {"lv": ("lvn", "lvp"), "hv": ("hvn", "hvp")}
SUPPLY = {"lv": "VDD", "hv": "VDDIO"}

# Metal3 tracks and pin places
A_TRACK = 11.0
Y_TRACK = 5.0
A_PIN_X = sl.ROUTE_OFFSET
DEVICE_X = 0.30


# parameter checks shared by the primitives
def check_flavour(name, value):
    if value not in r.FLAVOURS:
        raise LayoutError(f"{name} = {value!r} is none of {', '.join(r.FLAVOURS)}")


def check_grid(name, value):
    if abs(value / r.GRID - round(value / r.GRID)) > 1e-6:
        raise LayoutError(f"{name} = {value} um is off the {r.GRID} um grid")


def check_width(name, value, largest=None):
    if value < r.MIN_WIDTH - 1e-9:
        raise LayoutError(f"{name} = {value} um is below the least width {r.MIN_WIDTH} um")
    if largest is not None and value > largest + 1e-9:
        raise LayoutError(f"{name} = {value} um is wider than the {largest:.2f} um band")
    check_grid(name, value)


def check_length(name, value, flavour):
    least = r.MIN_LENGTH[flavour]
    if value < least - 1e-9:
        raise LayoutError(f"{name} = {value} um is below the {flavour} least length {least} um")
    check_grid(name, value)


def check_fingers(name, value):
    if value != int(value) or value < 1:
        raise LayoutError(f"{name} = {value} must be a whole number of at least 1")
    if value > r.MAX_FINGERS:
        raise LayoutError(f"{name} = {value} is more than {r.MAX_FINGERS}")


def widest(flavour):
    """The widest wn and wp that the flavour's bands hold."""
    return tuple(snap(sl.BANDS[band][1] - sl.BANDS[band][0]) for band in BANDS[flavour])


def check_inverter(flavour, wn, wp, l, fingers):
    check_flavour("flavour", flavour)
    for name, value, largest in zip(("wn", "wp"), (wn, wp), widest(flavour)):
        check_width(name, value, largest)
    check_length("l", l, flavour)
    check_fingers("fingers", fingers)


# A flavour that has just been chosen moves l up to its least length and each width into its
# band. An unknown flavour moves nothing, so the drawing still fails with its own message.
def fit_length(flavour, l):
    if flavour not in r.FLAVOURS:
        return l
    return max(l, r.MIN_LENGTH[flavour])


def fit_flavour(flavour, wn, wp, l):
    if flavour not in r.FLAVOURS:
        return wn, wp, l
    widths = [min(max(value, r.MIN_WIDTH), largest) for value, largest in zip((wn, wp), widest(flavour))]
    return widths[0], widths[1], fit_length(flavour, l)


def chain_size(stages):
    """Cell width, the x of the Y pin and the x of each stage, for stages of (l, fingers).

    The stages sit left to right from DEVICE_X, an Activ space apart, and the Y pin takes the
    first routing track 0.42 um (a Metal2 pitch) right of the last diffusion column.
    """
    xs, x = [], DEVICE_X
    for l, fingers in stages:
        diffusions = ["VSS" if k % 2 == 0 else "Y" for k in range(fingers + 1)]
        columns, _, activ_width = Mos("lvn", r.MIN_WIDTH, l, ["A"] * fingers, diffusions).columns()
        xs.append(x)
        last_column, activ_right = x + columns[-1], x + activ_width
        x = snap(x + activ_width + r.ACTIV_SPACE)
    steps = math.ceil((last_column + 0.42 - sl.ROUTE_OFFSET) / sl.ROUTE_PITCH - 1e-6)
    y_pin = sl.ROUTE_OFFSET + sl.ROUTE_PITCH * steps
    right = max(y_pin + sl.ROUTE_OFFSET, activ_right + sl.EDGE_MARGIN)
    width = sl.SITE_WIDTH * math.ceil(right / sl.SITE_WIDTH - 1e-6)
    return snap(width), snap(y_pin), xs


def inverter_size(l, fingers):
    """Cell width and the x of the Y pin."""
    width, y_pin, _ = chain_size([(l, fingers)])
    return width, y_pin


def stage(canvas, flavour, x0, wn, wp, l, fingers, gate, out):
    """The NMOS and PMOS of one inverter at x0, sources on the outer columns and tied.

    Both devices have the same fingers, so their gates and drains share columns.
    """
    nmos_band, pmos_band = BANDS[flavour]
    supply = SUPPLY[flavour]
    gates = [gate] * fingers
    devices = []
    for band, w, source in ((nmos_band, wn, "VSS"), (pmos_band, wp, supply)):
        diffusions = [source if k % 2 == 0 else out for k in range(fingers + 1)]
        device = canvas.mos(band, x0, w, l, gates, diffusions)
        canvas.tie_to_supply(device)
        devices.append(device)
    return devices


def draw_inverter(layout, name, flavour, wn, wp, l, fingers, cell=None):
    """Y = !A on the slice; wn and wp are the widths of one finger."""
    check_inverter(flavour, wn, wp, l, fingers)
    fingers = int(fingers)
    width, y_pin = inverter_size(l, fingers)
    canvas = Canvas(layout, name, width, cell=cell)
    canvas.furniture()

    stage(canvas, flavour, DEVICE_X, wn, wp, l, fingers, "A", "Y")

    # pins and routing
    a_pin = canvas.pin("A", A_PIN_X, A_TRACK)
    canvas.route("A", A_TRACK, extra=[a_pin])
    y_pin = canvas.pin("Y", y_pin, Y_TRACK)
    canvas.route("Y", Y_TRACK, extra=[y_pin])
    canvas.check()
    return canvas.cell


def draw_default(layout, flavour, name=None):
    name = name or f"dovetail_inv_{flavour}"
    return draw_inverter(layout, name, flavour, **DEFAULTS[flavour])
