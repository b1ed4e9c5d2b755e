"""Substrate and NWell ties on the slice, for any set of its bands."""

import math

from dovetail import slice as sl
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, LayoutError, snap, tie
from dovetail.pcells.inverter import check_grid

DEFAULTS = {"substrate": True, "lv_nwell": True, "hv_nwell": True, "width": 2.0}

LEAST_WIDTH = 2.0
EDGE_SPACE = 0.75           # Activ of a tie from the cell edge
COLUMN_PITCH = 0.50


def check_tap(substrate, lv_nwell, hv_nwell, width):
    if not (substrate or lv_nwell or hv_nwell):
        raise LayoutError("substrate, lv_nwell and hv_nwell are all off, so the tap ties no band")
    if width < LEAST_WIDTH - 1e-9:
        raise LayoutError(f"width = {width} um is below the least tap width {LEAST_WIDTH} um")
    check_grid("width", width)
    count = width / sl.SITE_WIDTH
    if abs(count - round(count)) > 1e-6:
        raise LayoutError(f"width = {width} um is not a whole number of {sl.SITE_WIDTH} um sites")


def tie_columns(width):
    first = EDGE_SPACE + COLUMN_PITCH / 2
    count = int(math.floor((width - 2 * first) / COLUMN_PITCH + 1e-6)) + 1
    return [snap(first + k * COLUMN_PITCH) for k in range(count)]


def draw_tap(layout, name, substrate=True, lv_nwell=True, hv_nwell=True, width=2.0, cell=None):
    check_tap(substrate, lv_nwell, hv_nwell, width)
    canvas = Canvas(layout, name, width, cell=cell)
    canvas.furniture(pselect=False)
    half = r.CONT / 2 + r.M1_ENDCAP
    columns = tie_columns(canvas.width)
    edges = [snap(x - COLUMN_PITCH / 2) for x in columns] + [snap(columns[-1] + COLUMN_PITCH / 2)]

    # one Activ strip per band, drawn as abutting pieces so each column gets its own contacts
    def strip(band, net):
        for x1, x2 in zip(edges, edges[1:]):
            tie(canvas, band, x1, x2, net)

    # substrate under both NMOS bands, strapped down to VSS
    if substrate:
        strip("lvn", "VSS")
        strip("hvn", "VSS")
        for x in columns:
            canvas.box("metal1", x - half, 0, x + half, sl.HVN_BAND[1] - r.ACTIV_CONT_ENCLOSURE, "VSS")

    # 3.3 V NWell to the VDDIO track
    if hv_nwell:
        strip("hvp", "VDDIO")
        for x in columns:
            canvas.via("via1", x, sl.VDDIO_Y)
            canvas.via("via2", x, sl.VDDIO_Y)
            canvas.box("metal2", x - 0.10, sl.VDDIO_Y - 0.36, x + 0.10, sl.VDDIO_Y + 0.36, "VDDIO")

    # 1.2 V NWell up to VDD
    if lv_nwell:
        strip("lvp", "VDD")
        for x in columns:
            canvas.box("metal1", x - half, sl.LVP_BAND[0] + r.ACTIV_CONT_ENCLOSURE, x + half, sl.HEIGHT, "VDD")

    canvas.check()
    return canvas.cell
