"""dovetail_levelup: cross-coupled converter from the 1.2 V to the 3.3 V domain."""

from dovetail.pcells.canvas import Canvas

NAME = "dovetail_levelup"

# device sizes (um), shared with cells/dovetail_levelup.spice
SIZES = {
    "input_n": (1.00, 0.13),
    "input_p": (2.00, 0.13),
    "leg": (2.00, 0.45),
    "cross": (0.50, 0.45),
    "limit": (0.50, 0.45),
    "out_n": (1.50, 0.45),
    "out_p": (2.00, 0.45),
}


def draw(layout, sizes=SIZES):
    canvas = Canvas(layout, NAME, 10.5)
    canvas.furniture()
    gap = 0.50

    # input inverter, A to an
    w, l = sizes["input_n"]
    inverter = canvas.mos("lvn", 0.30, w, l, ["A"], ["VSS", "an"])
    canvas.tie_to_supply(inverter)
    w, l = sizes["input_p"]
    canvas.tie_to_supply(canvas.mos("lvp", 0.30, w, l, ["A"], ["VDD", "an"]))
    x = inverter.x0 + inverter.width + gap

    # legs: x | A | VSS | an | xb
    w, l = sizes["leg"]
    legs = canvas.mos("hvn", x, w, l, ["A", "an"], ["x", "VSS", "xb"])
    canvas.tie_to_supply(legs)
    x = legs.x0 + legs.width + gap

    # limiters and cross-coupled pair: x | xb | s1 | A | VDDIO | an | s2 | x | xb
    w, l = sizes["cross"]
    pair = canvas.mos("hvp", x, w, l, ["xb", "A", "an", "x"], ["x", None, "VDDIO", None, "xb"])
    canvas.tie_to_supply(pair)
    x = pair.x0 + pair.width + gap

    # output inverter on x
    w, l = sizes["out_n"]
    canvas.tie_to_supply(canvas.mos("hvn", x, w, l, ["x"], ["VSS", "Y"]))
    w, l = sizes["out_p"]
    output = canvas.mos("hvp", x, w, l, ["x"], ["VDDIO", "Y"])
    canvas.tie_to_supply(output)

    # signal routing on Metal3 tracks
    a_pin = canvas.pin("A", 0.25, 11.0)
    canvas.route("A", 11.0, extra=[a_pin])
    canvas.route("an", 10.5)
    canvas.route("x", 6.5)
    canvas.route("xb", 6.0)
    y_pin = canvas.pin("Y", 10.25, 5.0)
    canvas.route("Y", 5.0, extra=[y_pin])
    canvas.check()
    return canvas.cell
