# A four-site stand-in for dovetail_levelup with every kind of pin and obstruction.
cell = "dovetail_levelup"

# layer, x1, y1, x2, y2 (um)
shapes = [
    ["189/4", 0.0, 0.0, 2.0, 15.12],

    # VSS rail and a source strap
    ["8/0", 0.0, -0.3, 2.0, 0.3],
    ["8/2", 0.0, -0.3, 2.0, 0.3],
    ["8/0", 0.6, 0.0, 0.8, 1.5],

    # VDD rail
    ["8/0", 0.0, 14.82, 2.0, 15.42],
    ["8/2", 0.0, 14.82, 2.0, 15.42],

    # VDDIO track
    ["30/0", 0.0, 7.06, 2.0, 8.06],
    ["30/2", 0.0, 7.06, 2.0, 8.06],

    # A, pin marker shorter than its wire
    ["10/0", 0.18, 3.0, 0.32, 6.0],
    ["10/2", 0.18, 4.0, 0.32, 5.0],

    # Y
    ["10/0", 1.68, 9.0, 1.82, 12.0],
    ["10/2", 1.68, 9.0, 1.82, 12.0],

    # inner wires
    ["8/0", 0.5, 2.0, 1.5, 2.3],
    ["8/0", 1.3, 2.0, 1.5, 5.0],
    ["10/0", 0.68, 7.0, 0.82, 9.0],
]

# layer, x, y, net (um)
labels = [
    ["8/25", 1.0, 0.0, "VSS"],
    ["8/25", 1.0, 15.12, "VDD"],
    ["30/25", 1.0, 7.56, "VDDIO"],
    ["10/25", 0.25, 4.5, "A"],
    ["10/25", 1.75, 10.5, "Y"],
]
