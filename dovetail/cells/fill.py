"""dovetail_fill: carries the rails, the VDDIO track and the bands across a gap."""

from dovetail.pcells.canvas import Canvas

NAME = "dovetail_fill"
WIDTH = 1.0


def draw(layout):
    canvas = Canvas(layout, NAME, WIDTH)
    canvas.furniture()
    return canvas.cell
