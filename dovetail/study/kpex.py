"""Netlists of the skew path's cells from KLayout-PEX (2.5D engine), ready for benches/skew.sp.

KLayout-PEX runs its own LVS before it extracts, and writes a netlist even where that LVS did not
match, with exit status 0. A netlist is therefore used only after the LVS report (the .lvsdb) has
been read here and every circuit, net, device and pin of it matched.

What KLayout-PEX is given, per cell:

* a layout unit, CELL_unit: dovetail_tap at x = 0 with the cell abutted on its right, flattened
  into one cell so that the pin labels of both sit at its top. The tap ties the cell's NWells to
  VDD and VDDIO and its substrate to VSS as a row does; the cell alone has floating wells and an
  extra substrate net, which LVS rightly refuses.
* a schematic that its LVS deck reads: the cell's own schematic (cells/CELL.spice) with each
  transistor written as an M line (the deck drops X lines) and each m=N device written out as N
  devices, since the layout draws N fingers and the deck combines none. The tap has no devices,
  so the unit's schematic is the cell's.

What the bench is given: the extracted subcircuit renamed to CELL, its ports in the schematic's
order, each net named after its schematic net through LVS's cross-reference (the numbers that
KLayout-PEX gives internal nets change between runs, so none is referred to), pre_layout=0 on
every transistor (as in signoff's Magic netlists; without it the kit's models add their own
overlap capacitance on top of the extracted wiring), and 1e15 ohm to VSS on any net that carries
capacitors alone, which would otherwise leave ngspice with a singular matrix.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from dovetail.kit import KIT, read_lef

REPO = Path(__file__).resolve().parents[2]
KPEX = REPO / ".venv-kpex" / "bin" / "kpex"
TAP = "dovetail_tap"
UNIT = "{cell}_unit"
FLOATING_OHMS = "1e15"
MATCHED = "Match"

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class ExtractionError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE value such as 1.27f, 3e-07 or 2.5meg; anything else raises."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SUFFIX[suffix] if suffix else value


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# the unit that KLayout-PEX extracts

def cell_width(lef_path, cell):
    library = read_lef(lef_path)
    if cell not in library.macros:
        raise ExtractionError(f"{lef_path} has no MACRO {cell}")
    return library.macros[cell].width


def write_unit(cell, gds_dir, lef_dir, out):
    """CELL_unit.gds: the tap at x = 0 and the cell abutted on its right, flattened."""
    import klayout.db as db

    layout = db.Layout()
    for name in (TAP, cell):
        path = Path(gds_dir, f"{name}.gds")
        if not path.is_file():
            raise ExtractionError(f"no layout {path} (make gds)")
        layout.read(str(path))
    tap_width = cell_width(Path(lef_dir, f"{TAP}.lef"), TAP)
    unit = layout.create_cell(UNIT.format(cell=cell))
    for name, x in ((TAP, 0.0), (cell, tap_width)):
        child = layout.cell(name)
        if child is None:
            raise ExtractionError(f"{gds_dir}/{name}.gds holds no cell {name}")
        unit.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0.0)))
    unit.flatten(-1, True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(unit.cell_index())
    layout.write(str(out), options)
    return out


def subckt(text, name):
    """(ports, body lines) of subcircuit name in a SPICE text; a missing one raises."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            for end in range(index + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return words[2:], lines[index + 1:end]
            raise ExtractionError(f"subcircuit {name} has no .ends")
    raise ExtractionError(f"no subcircuit {name}")


def lvs_schematic(cell, text):
    """The cell's schematic as KLayout-PEX's LVS deck reads it (see the module's notes)."""
    ports, body = subckt(text, cell)
    out = [f"* {UNIT.format(cell=cell)}: {cell}'s schematic for KLayout-PEX's LVS, written by dovetail.study.kpex",
           f".subckt {UNIT.format(cell=cell)} {' '.join(ports)}"]
    for line in body:
        words = line.split()
        if not words[0][0].lower() == "x" or len(words) < 6 or not words[5].startswith("sg13_"):
            raise ExtractionError(f"{cell}: the LVS schematic takes transistors alone, not {line!r}")
        count = 1
        kept = []
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() == "m":
                count = int(value)
                if count < 1:
                    raise ExtractionError(f"{cell}: {words[0]} has m={value}")
            else:
                kept.append(word)
        name = "M" + words[0][1:]
        for finger in range(count):
            label = name if count == 1 else f"{name}_{finger}"
            out.append(" ".join([label] + words[1:6] + kept))
    out.append(f".ends {UNIT.format(cell=cell)}")
    return "\n".join(out) + "\n", ports


# KLayout-PEX and its LVS report

def run(cell, unit_gds, schematic, folder, kpex=KPEX):
    """Run KLayout-PEX's 2.5D engine on the unit; returns the run's folder."""
    kpex = Path(kpex)
    if not kpex.is_file():
        raise ExtractionError(f"no KLayout-PEX at {kpex} (make kpex-venv)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    unit = UNIT.format(cell=cell)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       OMP_NUM_THREADS="1")
    command = [str(kpex), "extract", "--pdk", KIT, "--gds", str(Path(unit_gds).resolve()), "--cell", unit,
               "--schematic", str(Path(schematic).resolve()), "--2.5D", "--threads", "1",
               "--cache-lvs", "false", "--out-dir", str(folder.resolve())]
    completed = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "kpex_console.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise ExtractionError(f"{cell}: KLayout-PEX exited with {completed.returncode} "
                              f"(see {folder / 'kpex_console.log'})")
    return folder


def outputs(folder, cell):
    """(lvsdb, LVS log, 2.5D netlist) of a run; a missing one raises."""
    unit = UNIT.format(cell=cell)
    found = {}
    for key, pattern in (("lvsdb", f"{unit}.lvsdb.gz"), ("log", f"{unit}_lvs.log"),
                         ("netlist", f"{unit}_k25d_pex_netlist.spice")):
        paths = sorted(Path(folder).glob(f"*/{pattern}"))
        if len(paths) != 1:
            raise ExtractionError(f"{cell}: KLayout-PEX left {len(paths)} files {pattern} in {folder}")
        found[key] = paths[0]
    return found["lvsdb"], found["log"], found["netlist"]


def check_log(text, cell):
    """The LVS log must say that the netlists match, and say nothing of a mismatch."""
    if "Netlists don't match" in text:
        raise ExtractionError(f"{cell}: KLayout-PEX's LVS reports that the netlists don't match")
    if "Congratulations! Netlists match." not in text:
        raise ExtractionError(f"{cell}: KLayout-PEX's LVS log has no verdict")


@dataclass(frozen=True)
class Pair:
    """One line of LVS's cross-reference: the layout's name, the schematic's name, the status."""
    kind: str
    layout: str
    schematic: str
    status: str


def cross_reference(lvsdb):
    """Every circuit, net, device and pin pair of an LVS report."""
    import klayout.db as db

    path = Path(lvsdb)
    if not path.is_file():
        raise ExtractionError(f"no LVS report {path}")
    report = db.LayoutVsSchematic()
    try:
        report.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"{path}: not an LVS report ({error})") from None
    xref = report.xref()
    if xref is None:
        raise ExtractionError(f"{path}: the LVS report holds no comparison")

    def name(item, expanded=True):
        if item is None:
            return ""
        return item.expanded_name() if expanded else item.name

    def status(pair):
        return str(pair.status()).split(".")[-1]

    pairs = []
    for circuit in xref.each_circuit_pair():
        pairs.append(Pair("circuit", name(circuit.first(), False), name(circuit.second(), False),
                          status(circuit)))
        for net in xref.each_net_pair(circuit):
            pairs.append(Pair("net", name(net.first()), name(net.second()), status(net)))
        for device in xref.each_device_pair(circuit):
            pairs.append(Pair("device", name(device.first()), name(device.second()), status(device)))
        for pin in xref.each_pin_pair(circuit):
            pairs.append(Pair("pin", name(pin.first()), name(pin.second()), status(pin)))
    return pairs


def net_names(pairs, cell, unused=()):
    """Layout net name -> schematic net name, from a cross-reference that matched in full.

    unused names the schematic's ports that no device touches (VDD of a 3.3 V inverter, say),
    which have no layout net to pair with."""
    unused = {name.upper() for name in unused}
    if not any(pair.kind == "circuit" for pair in pairs):
        raise ExtractionError(f"{cell}: the LVS report compares no circuit")
    # LVS matches by topology, so a labelled net can pair with a schematic net of another name
    # (two pins swapped on a symmetric circuit); a pair that lacks a side is no match either
    unmatched = [pair for pair in pairs if pair.status != MATCHED
                 or (pair.kind in ("net", "pin") and not pair.schematic)
                 or (pair.kind in ("net", "pin") and not pair.layout and pair.schematic.upper() not in unused)
                 or (pair.kind in ("net", "pin") and pair.layout and not pair.layout.startswith("$")
                     and pair.layout.upper() != pair.schematic.upper())]
    if unmatched:
        shown = ", ".join(f"{pair.kind} {pair.layout or '-'}/{pair.schematic or '-'} {pair.status}"
                          for pair in unmatched[:6])
        raise ExtractionError(f"{cell}: KLayout-PEX's LVS did not match: {shown}")
    names = {}
    for pair in pairs:
        if pair.kind == "net" and pair.layout:
            names[pair.layout] = pair.schematic
    return names


def unused_ports(schematic_text, cell):
    """The ports of a schematic subcircuit that no device line names."""
    ports, body = subckt(schematic_text, cell)
    used = {net for line in body for net in line.split()[1:5]}
    return [port for port in ports if port not in used]


# the netlist that the bench takes

def bench_netlist(text, cell, ports, names):
    """The 2.5D netlist as a subcircuit CELL with the schematic's ports and net names.

    names maps the layout's net names to the schematic's, which LVS prints in capitals; each
    is given back in the spelling of ports, or in lower case for an internal net.
    """
    unit = UNIT.format(cell=cell)
    found_ports, body = subckt(text, unit)
    spelling = {port.upper(): port for port in ports}

    def rename(net):
        plain = net.replace("\\", "")
        if plain in names:
            schematic = names[plain]
            return spelling.get(schematic.upper(), schematic.lower())
        if plain.upper() in spelling:
            return spelling[plain.upper()]
        return None

    if sorted(rename(port) or port for port in found_ports) != sorted(ports):
        raise ExtractionError(f"{cell}: KLayout-PEX's ports {' '.join(found_ports)} are not the "
                              f"schematic's {' '.join(ports)}")
    floating = {}
    devices, capacitors, on_device = [], [], set()
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            if len(words) < 6 or not words[5].startswith("sg13_"):
                raise ExtractionError(f"{cell}: an extracted device that is not a transistor: {line!r}")
            nets = []
            for net in words[1:5]:
                named = rename(net)
                if named is None:
                    raise ExtractionError(f"{cell}: transistor {words[0]} on net {net}, which LVS did not name")
                nets.append(named)
            on_device.update(nets)
            parameters = [word for word in words[6:] if word.split("=")[0].lower() != "pre_layout"]
            devices.append((nets, words[5], parameters))
        elif kind == "C":
            if len(words) != 4:
                raise ExtractionError(f"{cell}: a capacitor line that is not 'C a b value': {line!r}")
            nets = []
            for net in words[1:3]:
                named = rename(net)
                if named is None:
                    named = floating.setdefault(net, f"floating_{len(floating)}")
                nets.append(named)
            capacitors.append((nets, spice_number(words[3])))
        else:
            raise ExtractionError(f"{cell}: an extracted element that the bench does not take: {line!r}")
    if not devices:
        raise ExtractionError(f"{cell}: the extracted netlist has no transistor")

    out = [f"* {cell}, extracted by KLayout-PEX (2.5D) from {unit}, converted by dovetail.study.kpex",
           f".subckt {cell} {' '.join(ports)}"]
    for index, (nets, model, parameters) in enumerate(devices):
        out.append(" ".join([f"X{index}"] + nets + [model] + parameters + ["pre_layout=0"]))
    for index, (nets, value) in enumerate(capacitors):
        out.append(f"Ck{index} {nets[0]} {nets[1]} {value:.6g}")
    supply = spelling.get("VSS")
    if supply is None:
        raise ExtractionError(f"{cell}: no VSS port to tie capacitor-only nets to")
    only_capacitors = sorted({net for nets, _ in capacitors for net in nets} - on_device - set(ports))
    for index, net in enumerate(only_capacitors):
        out.append(f"Rfloat{index} {net} {supply} {FLOATING_OHMS}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def capacitors(text, cell):
    """(net, net, F) of every capacitor of subcircuit cell."""
    _, body = subckt(text, cell)
    found = []
    for line in body:
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise ExtractionError(f"{cell}: a capacitor line without a value: {line!r}")
        found.append((words[1], words[2], spice_number(words[3])))
    return found


def net_capacitance(text, cell, supplies=("VDD", "VDDIO", "VSS")):
    """Total capacitance on each signal net of subcircuit cell, in F: every capacitor that
    touches the net, to ground, to a supply or to another signal.
    """
    totals = {}
    for first, second, value in capacitors(text, cell):
        for net in (first, second):
            if net.upper() in supplies or net == "0":
                continue
            totals[net] = totals.get(net, 0.0) + value
    return totals


@dataclass(frozen=True)
class Extraction:
    cell: str
    folder: Path
    netlist: Path


def extract(cell, folder, cells_dir=REPO / "cells", gds_dir=REPO / "build" / "gds",
            lef_dir=REPO / "build" / "lef", kpex=KPEX):
    """Unit, schematic, KLayout-PEX, LVS report, bench netlist: folder/CELL.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic_path = Path(cells_dir, f"{cell}.spice")
    if not schematic_path.is_file():
        raise ExtractionError(f"no schematic {schematic_path}")
    schematic, ports = lvs_schematic(cell, schematic_path.read_text())
    (folder / f"{UNIT.format(cell=cell)}.spice").write_text(schematic)
    unit = write_unit(cell, gds_dir, lef_dir, folder / f"{UNIT.format(cell=cell)}.gds")
    run_folder = run(cell, unit, folder / f"{UNIT.format(cell=cell)}.spice", folder / "kpex", kpex)
    lvsdb, log, netlist = outputs(run_folder, cell)
    check_log(log.read_text(errors="replace"), cell)
    names = net_names(cross_reference(lvsdb), cell, unused_ports(schematic_path.read_text(), cell))
    out = folder / f"{cell}.spice"
    out.write_text(bench_netlist(netlist.read_text(), cell, ports, names))
    return Extraction(cell, folder, out)


def pair_capacitance(text, cell):
    """Capacitance between each pair of nets of subcircuit cell, in F, keyed by the sorted pair."""
    pairs = {}
    for first, second, value in capacitors(text, cell):
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs
