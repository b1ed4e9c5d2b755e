"""Slice template shared by every row cell and view (um)."""

import math

GRID = 0.005

SITE_NAME = "dovetail_site"
SITE_WIDTH = 0.50
HEIGHT = 15.12
SLICE_WIDTH = 80.00
SLICE_SITES = 160

# supplies
RAIL_WIDTH = 0.60            # VSS at y = 0, VDD at y = HEIGHT, Metal1, half inside the cell
VDDIO_Y = HEIGHT / 2
VDDIO_WIDTH = 1.00           # Metal3

# vertical routing grid for Metal2 and Metal4
ROUTE_PITCH = 0.50
ROUTE_OFFSET = 0.25

# device bands (y of the Activ edges)
LVN_BAND = (0.60, 2.50)      # 1.2 V NMOS
HVN_BAND = (3.28, 5.78)      # 3.3 V NMOS, 0.68 above LVN (TGO.c + TGO.d)
HVP_BAND = (7.02, 9.52)      # 3.3 V PMOS, 1.24 above HVN (NW.d1 + NW.c1)
LVP_BAND = (12.25, 14.45)    # 1.2 V PMOS, 2.73 above HVP (NW.c1 + NW.b1 + NW.c)

# wells and thick oxide, edge to edge
TGO_SPAN = (2.94, 10.50)     # TGO.d below the HVN gates, TGO.c above the HVP gates
HV_NWELL_SPAN = (HVP_BAND[0] - 0.62, HVP_BAND[1] + 0.62)   # NW.c1, NW.d1
LV_NWELL_SPAN = (LVP_BAND[0] - 0.31, HEIGHT)      # NW.c; merges with the flipped row above

# keep-out from the left and right cell edges for Activ and GatPoly
EDGE_MARGIN = 0.20

BANDS = {
    "lvn": LVN_BAND,
    "hvn": HVN_BAND,
    "hvp": HVP_BAND,
    "lvp": LVP_BAND,
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def sites(width):
    count = width / SITE_WIDTH
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"width {width} is not a whole number of {SITE_NAME} sites")
    return int(round(count))


def route_tracks(width):
    """x of every Metal2/Metal4 track inside a cell of this width."""
    count = sites(width)
    return [snap(ROUTE_OFFSET + k * ROUTE_PITCH) for k in range(count)]


def on_route_grid(x):
    """Whether x lies on a Metal2/Metal4 track."""
    steps = (x - ROUTE_OFFSET) / ROUTE_PITCH
    return abs(steps - round(steps)) < 1e-6


def next_track(x):
    """The first Metal2/Metal4 track at or right of x."""
    return snap(ROUTE_OFFSET + math.ceil((x - ROUTE_OFFSET) / ROUTE_PITCH - 1e-6) * ROUTE_PITCH)


def nearest_track(x):
    """The Metal2/Metal4 track closest to x."""
    return snap(ROUTE_OFFSET + round((x - ROUTE_OFFSET) / ROUTE_PITCH) * ROUTE_PITCH)
