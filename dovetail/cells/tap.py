"""dovetail_tap: ties the substrate, the 3.3 V NWell and the 1.2 V NWell."""

from dovetail import slice as sl
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, tie

NAME = "dovetail_tap"
WIDTH = 2.0


def draw(layout):
    canvas = Canvas(layout, NAME, WIDTH)
    canvas.furniture(pselect=False)
    x1, x2 = 0.80, 1.20
    half = r.CONT / 2 + r.M1_ENDCAP

    # substrate under both NMOS bands, strapped down to VSS
    x = tie(canvas, "lvn", x1, x2, "VSS")
    tie(canvas, "hvn", x1, x2, "VSS")
    canvas.box("metal1", x - half, 0, x + half, sl.HVN_BAND[1] - r.ACTIV_CONT_ENCLOSURE, "VSS")

    # 3.3 V NWell to the VDDIO track
    tie(canvas, "hvp", x1, x2, "VDDIO")
    canvas.via("via1", x, sl.VDDIO_Y)
    canvas.via("via2", x, sl.VDDIO_Y)
    canvas.box("metal2", x - 0.10, sl.VDDIO_Y - 0.36, x + 0.10, sl.VDDIO_Y + 0.36, "VDDIO")

    # 1.2 V NWell up to VDD
    tie(canvas, "lvp", x1, x2, "VDD")
    canvas.box("metal1", x - half, sl.LVP_BAND[0] + r.ACTIV_CONT_ENCLOSURE, x + half, sl.HEIGHT, "VDD")
    canvas.check()
    return canvas.cell
