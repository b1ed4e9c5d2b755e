"""Reads device sizes from a cell's SPICE schematic, so the layout follows it."""

import pathlib
import re
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple            # drain gate source bulk
    model: str
    w: float                # um, one finger
    l: float
    m: int


def value(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise ValueError(f"{where}: cannot read the size {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2) or ""], 4)


def read(cell, path=None):
    path = pathlib.Path(path) if path else ROOT / "cells" / f"{cell}.spice"
    devices = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path.name}:{number}"
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or words[5] not in MODELS:
            raise ValueError(f"{where}: expected a transistor X d g s b MODEL w= l=")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{where}: {words[0]} has no w or l")
        devices[words[0].upper()] = Device(
            words[0].upper(), tuple(words[1:5]), words[5],
            value(params["w"], where), value(params["l"], where), int(params.get("m", "1")))
    if not devices:
        raise ValueError(f"{path}: no transistor in subcircuit {cell}")
    return devices
