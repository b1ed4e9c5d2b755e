"""Layers and layout rules of IHP SG13G2 used by the generators (um)."""

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
    "thickgateox": (44, 0),
    "boundary": (189, 4),
}

PIN_LAYERS = {
    "metal1": ("metal1_pin", "metal1_text"),
    "metal2": ("metal2_pin", "metal2_text"),
    "metal3": ("metal3_pin", "metal3_text"),
}

GRID = 0.005

# contacts and poly
CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
ACTIV_CONT_ENCLOSURE = 0.07  # Cnt.c
POLY_CONT_ENCLOSURE = 0.07  # Cnt.d
POLY_CONT_ACTIV_SPACE = 0.14  # Cnt.e
CONT_GATE_SPACE = 0.11      # Cnt.f
POLY_ENDCAP = 0.18          # Gat.c
POLY_ACTIV_SPACE = 0.07     # Gat.d
POLY_SPACE = 0.18           # Gat.b
ACTIV_SPACE = 0.21          # Act.b
ACTIV_STEP_SPACE = 0.23     # Act.c, from a gate to a step in its Activ

# metals and vias
M1_SPACE = 0.18             # M1.b
M1_ENDCAP = 0.05            # M1.c1
VIA = 0.19                  # V1.a, V2.a
M2_WIDTH = 0.20             # M2.a, M3.a
M2_SPACE = 0.21             # M2.b
M1_AREA = 0.09              # M1.d
M2_AREA = 0.144             # M2.d, M3.d
M1_VIA_STRIP = 0.35         # least Metal1 strip that holds a Via1 (V1.c1) and meets M1.d

# device limits per flavour
MIN_LENGTH = {"lv": 0.13, "hv": 0.45}   # Gat.a1, Gat.a3 (the 3.3 V PFET allows 0.40 by Gat.a4)
MIN_WIDTH = 0.30            # a contact row inside Activ: Cnt.a + 2 Cnt.c
MAX_FINGERS = 32
FLAVOURS = ("lv", "hv")
