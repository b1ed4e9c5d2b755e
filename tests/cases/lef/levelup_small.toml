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

    # A down to a thin-oxide gate of 0.13 by 1.0 and a thick-oxide gate of 0.45 by 1.0
    ["19/0", 0.18, 3.3, 0.32, 3.44],
    ["8/0", 0.1, 3.2, 0.45, 3.6],
    ["6/0", 0.19, 3.32, 0.35, 3.48],
    ["5/0", 0.12, 3.2, 0.42, 3.6],
    ["5/0", 0.2, 0.8, 0.33, 3.2],
    ["1/0", 0.05, 1.0, 0.55, 2.0],
    ["5/0", 0.2, 3.6, 0.65, 6.2],
    ["1/0", 0.0, 4.5, 0.9, 5.5],
    ["44/0", 0.0, 4.0, 1.2, 6.0],

    # Y down to a drain of 0.35 by 1.0 beside a gate on no pin
    ["19/0", 1.68, 9.2, 1.82, 9.34],
    ["8/0", 1.6, 9.1, 1.9, 9.5],
    ["6/0", 1.67, 9.2, 1.83, 9.36],
    ["1/0", 1.0, 8.8, 1.9, 9.8],
    ["5/0", 1.1, 8.6, 1.55, 10.0],
]

# layer, x, y, net (um)
labels = [
    ["8/25", 1.0, 0.0, "VSS"],
    ["8/25", 1.0, 15.12, "VDD"],
    ["30/25", 1.0, 7.56, "VDDIO"],
    ["10/25", 0.25, 4.5, "A"],
    ["10/25", 1.75, 10.5, "Y"],
]
