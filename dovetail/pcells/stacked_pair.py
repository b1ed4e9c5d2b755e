"""Two series transistors sharing one diffusion, off the slice."""

import math

import klayout.db as db

from dovetail import slice as sl
from dovetail.pcells import devices as pdk
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, LayoutError, snap
from dovetail.pcells.inverter import check_fingers, check_flavour, check_length, check_width

TYPES = ("nmos", "pmos")

DEFAULTS = {
    "flavour1": "hv", "flavour2": "hv", "type": "pmos",
    "w1": 0.50, "w2": 0.50, "l1": 0.45, "l2": 0.45,
    "fingers": 1, "middle_contact": False,
}

# Activ origin inside the cell
X0 = 0.70
Y0 = 2.20

GATE_SPACE = 0.25           # Gat.b1, uncontacted middle node
STEPPED_SPACE = 0.30        # the step is Act.c (0.23) from the wider gate
# The layouter's thick device carries ThickGateOx 0.27 um around its least sd width of 0.23 um,
# and that oxide must stay TGO.d from the thin gate.
MIXED_MIDDLE = 0.84
TGO_SPACE = 0.34            # TGO.d, from the thin gate
TGO_MARGIN = 0.45           # TGO.a, TGO.c, and room for pSD inside it
PSD_MARGIN = 0.40           # pSD.i1
NWELL_MARGIN = {"lv": 0.31, "hv": 0.62}    # NW.c, NW.c1
TIE_NWELL_MARGIN = 0.31     # NW.e with room
TIE_PSD_MARGIN = 0.10       # pSD.c1 with room
M1_PAD = (0.30, 0.34)
MIDDLE_STRIP = 0.35         # a Via1 and M1.d on a narrow middle column

# heights above the taller Activ (bars, pads, drain strap) and below it (source strap, tie)
BAR_OFFSET = 0.36
BAR_HEIGHT = 0.30
STRAP_OFFSET = 0.88
STRAP_HEIGHT = 0.30
TIE_TOP = 1.48
TIE_HEIGHT = 0.36


def check_pair(flavour1, flavour2, type, w1, w2, l1, l2, fingers, middle_contact):
    check_flavour("flavour1", flavour1)
    check_flavour("flavour2", flavour2)
    if type not in TYPES:
        raise LayoutError(f"type = {type!r} is none of {', '.join(TYPES)}")
    check_width("w1", w1)
    check_width("w2", w2)
    check_length("l1", l1, flavour1)
    check_length("l2", l2, flavour2)
    check_fingers("fingers", fingers)
    if middle_contact not in (True, False, 0, 1):
        raise LayoutError(f"middle_contact = {middle_contact!r} must be true or false")


def pair_plan(flavour1, flavour2, w1, w2, l1, l2, fingers, middle_contact):
    """Gates and diffusions along the Activ, from left to right.

    Pairs are mirrored, so neighbouring pairs share their D or S column:
    D G1 M G2 S G2 M G1 D ...
    """
    mixed = flavour1 != flavour2
    gates, diffusions = [], [{"net": "D", "kind": "outer"}]
    for finger in range(fingers):
        order = (1, 2) if finger % 2 == 0 else (2, 1)
        far = "S" if finger % 2 == 0 else "D"
        gates.append(order[0])
        diffusions.append({"net": "M" if middle_contact else None, "kind": "middle"})
        gates.append(order[1])
        diffusions.append({"net": far, "kind": "outer" if finger == fingers - 1 else "shared"})

    size = {1: (w1, l1, flavour1), 2: (w2, l2, flavour2)}
    gap = r.CONT_GATE_SPACE
    x = X0
    for index, diffusion in enumerate(diffusions):
        if diffusion["kind"] == "outer":
            length = r.ACTIV_CONT_ENCLOSURE + r.CONT + gap
            column = x + (r.ACTIV_CONT_ENCLOSURE if index == 0 else gap) + r.CONT / 2
        else:
            contacted = diffusion["net"] is not None
            length = 2 * gap + r.CONT if contacted else GATE_SPACE
            if diffusion["kind"] == "middle" and snap(w1) != snap(w2):
                length = max(length, STEPPED_SPACE)
            if diffusion["kind"] == "middle" and mixed:
                length = max(length, MIXED_MIDDLE)
            column = x + length / 2
        diffusion.update(left=snap(x), right=snap(x + length), x=snap(column))
        x += length
        if index < len(gates):
            w, l, flavour = size[gates[index]]
            gates[index] = {"device": gates[index], "w": w, "left": snap(x), "right": snap(x + l),
                            "flavour": flavour}
            x += l
    for index, gate in enumerate(gates):
        gate["before"], gate["after"] = diffusions[index], diffusions[index + 1]
    for index, diffusion in enumerate(diffusions):
        neighbours = gates[max(0, index - 1):index + 1]
        diffusion["w"] = min(gate["w"] for gate in neighbours)
        diffusion["flavour"] = neighbours[0]["flavour"]
    return gates, diffusions


def draw_stacked_pair(layout, name, flavour1="hv", flavour2="hv", type="pmos", w1=0.50, w2=0.50,
                      l1=0.45, l2=0.45, fingers=1, middle_contact=False, cell=None):
    """Ports on Metal1: D, G1, G2, S, M (middle node, when contacted), B (body tie)."""
    check_pair(flavour1, flavour2, type, w1, w2, l1, l2, fingers, middle_contact)
    fingers = int(fingers)
    gates, diffusions = pair_plan(flavour1, flavour2, w1, w2, l1, l2, fingers, bool(middle_contact))
    pmos = type == "pmos"
    flavours = {flavour1, flavour2}
    left, right = X0, diffusions[-1]["right"]
    top = Y0 + max(w1, w2)

    width = sl.SITE_WIDTH * math.ceil((right + NWELL_MARGIN["hv"] + 0.5) / sl.SITE_WIDTH)
    canvas = Canvas(layout, name, width, cell=cell)
    dbu = layout.dbu

    def region(x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(dbu))

    mixed = len(flavours) > 1
    band = {1: flavour1 + type[0], 2: flavour2 + type[0]}
    bulk = "B"
    drawing = pdk.Drawing(name)
    for index, gate in enumerate(gates):
        nets = [diffusions[k]["net"] or f"$middle{k}" for k in (index, index + 1)]
        drawing.transistor(band[gate["device"]], pdk.Gate(f"G{gate['device']}", snap((gate["left"] + gate["right"]) / 2),
                                                          Y0, gate["w"], gate["right"] - gate["left"]),
                           *nets, bulk)
    if mixed:
        _bridges(canvas, gates, diffusions)

    # gates with their bars, G1 above and G2 below
    pad_x = snap(left - 0.18 - M1_PAD[0] / 2)
    bars = {1: (top + BAR_OFFSET, top + BAR_OFFSET + BAR_HEIGHT),
            2: (Y0 - BAR_OFFSET - BAR_HEIGHT, Y0 - BAR_OFFSET)}
    for gate in gates:
        if gate["device"] == 1:
            low, high = Y0 - r.POLY_ENDCAP, bars[1][1]
        else:
            low, high = bars[2][0], Y0 + gate["w"] + r.POLY_ENDCAP
        canvas.box("gatpoly", gate["left"], low, gate["right"], high)
    for device, net in ((1, "G1"), (2, "G2")):
        low, high = bars[device]
        end = max(gate["right"] for gate in gates if gate["device"] == device)
        canvas.box("gatpoly", pad_x - 0.15, low, end, high)
        y = snap((low + high) / 2)
        drawing.gate_contact(net, pad_x, y)
        canvas.box("metal1", pad_x - M1_PAD[0] / 2, y - M1_PAD[1] / 2,
                   pad_x + M1_PAD[0] / 2, y + M1_PAD[1] / 2, net)
        canvas.label("metal1", net, pad_x - M1_PAD[0] / 2, y - M1_PAD[1] / 2,
                     pad_x + M1_PAD[0] / 2, y + M1_PAD[1] / 2)

    # diffusion columns
    pitch = r.CONT + r.CONT_SPACE
    half = r.CONT / 2 + r.M1_ENDCAP
    straps = {"D": (top + STRAP_OFFSET, top + STRAP_OFFSET + STRAP_HEIGHT),
              "S": (Y0 - STRAP_OFFSET - STRAP_HEIGHT, Y0 - STRAP_OFFSET)}
    middles = []
    for diffusion in diffusions:
        net, x, w = diffusion["net"], diffusion["x"], diffusion["w"]
        if net is None:
            continue
        # a contact between a thin and a thick gate takes no oxide of its own
        flavour = "lv" if diffusion["kind"] == "middle" and mixed else diffusion["flavour"]
        drawing.diffusion_contact(flavour + type[0], pdk.Column(net, x, Y0, w, snap(w - 2 * r.ACTIV_CONT_ENCLOSURE)),
                                  bulk)
        low, high = Y0 + r.ACTIV_CONT_ENCLOSURE, Y0 + w - r.ACTIV_CONT_ENCLOSURE
        if net == "D":
            high = straps["D"][0]
        elif net == "S":
            low = straps["S"][1]
        else:
            if high - low < MIDDLE_STRIP:
                low, high = Y0 + w / 2 - MIDDLE_STRIP / 2, Y0 + w / 2 + MIDDLE_STRIP / 2
            middles.append((x, snap(low), snap(high)))
        canvas.box("metal1", x - half, snap(low), x + half, snap(high), net)

    # drain and source straps
    for net, (low, high) in straps.items():
        xs = [d["x"] for d in diffusions if d["net"] == net]
        canvas.box("metal1", min(xs) - half, low, max(xs) + half, high, net)
        canvas.label("metal1", net, min(xs) - half, low, max(xs) + half, high)

    # middle nodes of several pairs joined on Metal2
    if middles:
        x, low, high = middles[0]
        canvas.label("metal1", "M", x - half, low, x + half, high)
    if len(middles) > 1:
        y = snap(Y0 + min(w1, w2) / 2)
        for x, _, _ in middles:
            canvas.via("via1", x, y)
        canvas.box("metal2", middles[0][0] - 0.15, y - 0.12, middles[-1][0] + 0.15, y + 0.12, "M")

    # body tie along the bottom, thin oxide whatever the devices' flavour
    tie_high = Y0 - TIE_TOP
    tie_low = tie_high - TIE_HEIGHT
    drawing.tie("lv" + ("p" if pmos else "n"), "B", left, right, tie_low, tie_high)
    drawing.finish(layout, canvas.cell)
    count = int((right - left - 2 * r.ACTIV_CONT_ENCLOSURE + r.CONT_SPACE) / pitch + 1e-6)
    first = (left + right) / 2 - (count - 1) * pitch / 2
    y = snap((tie_low + tie_high) / 2)
    metal = (snap(first - half), y - half, snap(first + (count - 1) * pitch + half), y + half)
    canvas.box("metal1", *metal, "B")
    canvas.label("metal1", "B", *metal)

    # implant, wells and thick oxide
    if pmos:
        canvas.box("psd", left - 0.18, Y0 - PSD_MARGIN, right + 0.18, top + PSD_MARGIN)
        margin = NWELL_MARGIN["hv" if "hv" in flavours else "lv"]
        canvas.box("nwell", left - margin, tie_low - TIE_NWELL_MARGIN, right + margin, top + margin)
    else:
        canvas.box("psd", left - TIE_PSD_MARGIN, tie_low - TIE_PSD_MARGIN,
                   right + TIE_PSD_MARGIN, tie_high + TIE_PSD_MARGIN)
    if flavours == {"hv"}:
        canvas.box("thickgateox", left - TGO_MARGIN, Y0 - TGO_MARGIN, right + TGO_MARGIN, top + TGO_MARGIN)
    elif "hv" in flavours:
        oxide = db.Region()
        for gate in gates:
            if gate["flavour"] != "hv":
                continue
            before, after = gate["before"], gate["after"]
            # across the middle node, up to TGO.d from the thin gate, flush with the layouter's oxide
            edges = {"outer": (before["left"] - TGO_MARGIN, after["right"] + TGO_MARGIN),
                     "middle": (before["left"] + TGO_SPACE, after["right"] - TGO_SPACE)}
            x1 = edges[before["kind"]][0] if before["kind"] in edges else before["x"]
            x2 = edges[after["kind"]][1] if after["kind"] in edges else after["x"]
            oxide += region(x1, Y0 - TGO_MARGIN, x2, top + TGO_MARGIN)
        canvas.cell.shapes(canvas.layers["thickgateox"]).insert(oxide.merged())

    canvas.check()
    return canvas.cell


def _bridges(canvas, gates, diffusions):
    """Plain Activ across the middle node of a mixed pair, which is wider than the two devices'
    least sd widths reach; PDKMaster's transistors_layout cannot join them (TGO.c, Gat.a3)."""
    for index, diffusion in enumerate(diffusions):
        if diffusion["kind"] != "middle":
            continue
        before, after = gates[index - 1], gates[index]
        canvas.box("activ", before["right"], Y0, after["left"], Y0 + diffusion["w"])
