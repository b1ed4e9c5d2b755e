"""The kit's layer capacitances and layer stack, read once for every part that works with them.

Two files of the kit hold them: the Magic extraction rules (libs.tech/magic), whose nominal
variant lists per layer an area and a perimeter capacitance to the substrate, an area
capacitance to each layer below and a sidewall capacitance between facing edges (written by
capiche, and read by KLayout-PEX too), and the layer stack (libs.tech/parasitics/itf) with each
dielectric's thickness and permittivity and each conductor's thickness, least width and sheet
resistance. dovetail.block.lanewires, dovetail.study.hand_cap and dovetail.study.field2d read them here.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from dovetail.kit import KIT

MAGIC_RULES = Path(KIT, "libs.tech", "magic", "ihp-sg13g2-extract.tech")
LAYER_STACK = Path(KIT, "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
BELOW_SURFACE = ("Trench",)     # the stack's bands under the silicon surface

_COEFFICIENT = re.compile(r"^\s*(defaultareacap|defaultperimeter|defaultoverlap|defaultsidewall)\s+(.*)$")
_LAYER = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}")


class ParasiticsError(ValueError):
    pass


# the Magic extraction rules

@dataclass(frozen=True)
class Table:
    area: dict          # type -> aF/um2 to the substrate
    perimeter: dict     # type -> aF/um to the substrate
    overlap: dict       # (upper type, lower type) -> aF/um2
    sidewall: dict      # type -> (aF/um, offset in um)


def read_table(text):
    """The nominal layer capacitances of a Magic technology file: the block that starts with
    'variants ()' and ends at the next 'variants' line, where the other corners begin."""
    area, perimeter, overlap, sidewall = {}, {}, {}, {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\s*variants\s", line):
            if inside:
                break
            inside = re.match(r"^\s*variants\s+\(\)\s*$", line) is not None
            continue
        if not inside:
            continue
        match = _COEFFICIENT.match(line)
        if not match:
            continue
        kind, words = match.group(1), match.group(2).split()
        try:
            if kind == "defaultareacap" and len(words) == 3:
                area.setdefault(words[0], float(words[2]))
            elif kind == "defaultperimeter" and len(words) == 3:
                perimeter.setdefault(words[0], float(words[2]))
            elif kind == "defaultoverlap" and len(words) == 5:
                overlap.setdefault((words[0], words[2]), float(words[4]))
            elif kind == "defaultsidewall" and len(words) in (3, 4):
                offset = float(words[3]) if len(words) == 4 else 0.0
                sidewall.setdefault(words[0], (float(words[2]), offset))
            else:
                raise ParasiticsError(f"line {number}: {kind} with {len(words)} fields: {line.strip()!r}")
        except ValueError as error:
            if isinstance(error, ParasiticsError):
                raise
            raise ParasiticsError(f"line {number}: not a number in {line.strip()!r}") from None
    if not inside:
        raise ParasiticsError("no nominal variant ('variants ()')")
    return Table(area, perimeter, overlap, sidewall)



# the layer stack

@dataclass(frozen=True)
class Stack:
    dielectrics: tuple     # (name, bottom, top, relative permittivity), bottom to top, in um
    conductors: dict       # name -> (bottom, top) in um
    widths: dict           # name -> least width in um (WMIN)
    sheets: dict           # name -> sheet resistance in ohm per square (RPSQ)

    def permittivity(self, z):
        for _, bottom, top, er in self.dielectrics:
            if bottom <= z < top:
                return er
        return self.dielectrics[-1][3]


def read_stack(text):
    """The kit's stack from its ITF file.

    The file lists its layers from the top down. Each dielectric's thickness stacks from the
    silicon surface up; a conductor's bottom sits on the top of the dielectric listed just below
    it, and the conductor lies inside the dielectric listed just above it. Bands that lie under
    the surface (the trench) and the diffusion are left out.
    """
    layers, widths, sheets = [], {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _LAYER.match(line)
        if not match:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", match.group(3)))
        try:
            thickness = float(fields["THICKNESS"])
            er = float(fields["ER"]) if match.group(1) == "DIELECTRIC" else None
        except (KeyError, ValueError):
            raise ParasiticsError(f"line {number}: no thickness or permittivity in {line.strip()!r}") from None
        if thickness <= 0 or (er is not None and er < 1):
            raise ParasiticsError(f"line {number}: thickness {thickness} or permittivity {er} out of range")
        layers.append((match.group(1), match.group(2), thickness, er, fields.get("LAYER_TYPE")))
        for key, found in (("WMIN", widths), ("RPSQ", sheets)):
            if match.group(1) == "CONDUCTOR" and key in fields:
                try:
                    found[match.group(2)] = float(fields[key])
                except ValueError:
                    raise ParasiticsError(f"line {number}: {key} is not a number in {line.strip()!r}") from None
    if not layers:
        raise ParasiticsError("no DIELECTRIC or CONDUCTOR line")
    layers.reverse()                                   # bottom up
    dielectrics, conductors = [], {}
    height = 0.0
    seen = set()
    for kind, name, thickness, er, layer_type in layers:
        if kind == "DIELECTRIC":
            if name in BELOW_SURFACE:
                continue
            if name in seen:
                continue                               # the ITF repeats one band
            seen.add(name)
            dielectrics.append((name, height, height + thickness, er))
            height += thickness
        elif layer_type != "DIFFUSION":
            conductors[name] = (height, height + thickness)
    if not dielectrics:
        raise ParasiticsError("no dielectric above the surface")
    return Stack(tuple(dielectrics), conductors, widths, sheets)
