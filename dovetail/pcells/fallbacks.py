"""Draws through PDKMaster alone the parts where klayout.db helps it, runs the kit's DRC on each
to show the rule that fails, and the same for what the project draws in their place."""

import argparse
import collections
import os
import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import klayout.db as db

from dovetail.pcells import devices as pdk
from dovetail.pcells import stacked_pair

# A small part alone has no substrate or well tie near its devices.
LATCHUP = frozenset({"LU.a", "LU.b"})
# A tie of one least contact is under the least Activ and Metal1 areas as well.
LEAST_AREAS = frozenset({"Act.d", "M1.d"})


@dataclass
class Part:
    name: str
    what: str
    fails: frozenset             # rules that must fire
    allowed: frozenset = field(default_factory=frozenset)


PARTS = (
    Part("mixed_pair", "lv NMOS and hv NMOS in one string through transistors_layout",
         frozenset({"TGO.c", "Gat.a3"}), LATCHUP),
    Part("mixed_pair_bridged", "the stacked_pair PCell's mixed pair: two device strings and a plain Activ bridge",
         frozenset()),
    Part("hv_nwell_tie_least", "3.3 V NWell tie under ThickGateOx, one contact of Activ",
         frozenset({"TGO.f"}), LEAST_AREAS),
    Part("hv_nwell_tie_slice", "3.3 V NWell tie under ThickGateOx, the slice's 0.40 by 2.50 um",
         frozenset()),
)


class ReportError(RuntimeError):
    pass


def draw_mixed_pair(layout, name):
    """The probe's mixed pair: transistors_layout with a contact on each outer side only."""
    from pdkmaster.design.layout import MOSFETInstSpec
    prims = pdk.kit().tech.primitives
    drawing = pdk.Drawing(name)
    # wide enough for two contacts, so that each outer Metal1 pad meets M1.d
    thin = drawing.circuit.instantiate(prims["sg13g2_lv_nmos"], name="thin", w=1.00, l=0.13)
    thick = drawing.circuit.instantiate(prims["sg13g2_hv_nmos"], name="thick", w=1.00, l=0.45)
    for net, ports in (("d", [thin.ports["sourcedrain1"]]),
                       ("m", [thin.ports["sourcedrain2"], thick.ports["sourcedrain1"]]),
                       ("s", [thick.ports["sourcedrain2"]]), ("g1", [thin.ports["gate"]]),
                       ("g2", [thick.ports["gate"]]), ("b", [thin.ports["bulk"], thick.ports["bulk"]])):
        for port in ports:
            drawing.net(net).childports += port
    string = drawing.layouter.transistors_layout(trans_specs=(
        MOSFETInstSpec(inst=thin, contact_left=prims["Cont"], contact_right=None),
        MOSFETInstSpec(inst=thick, contact_left=None, contact_right=prims["Cont"]),
    ))
    drawing.layouter.place(string, x=0.0, y=0.0)
    return _finished(layout, name, drawing)


def draw_tie(layout, name, width, height):
    drawing = pdk.Drawing(name)
    drawing.tie("hvp", "VDDIO", 0.0, width, 0.0, height)
    return _finished(layout, name, drawing)


def _finished(layout, name, drawing):
    cell = layout.create_cell(name)
    drawing.finish(layout, cell)
    return cell


DRAWERS = {
    "mixed_pair": draw_mixed_pair,
    "mixed_pair_bridged": lambda layout, name: stacked_pair.draw_stacked_pair(
        layout, name, "lv", "hv", "nmos", 1.00, 1.00, 0.13, 0.45, 1, False),
    "hv_nwell_tie_least": lambda layout, name: draw_tie(layout, name, 0.30, 0.30),
    "hv_nwell_tie_slice": lambda layout, name: draw_tie(layout, name, 0.40, 2.50),
}


def write_part(part, out):
    layout = db.Layout()
    layout.dbu = 0.001
    DRAWERS[part.name](layout, part.name)
    path = pathlib.Path(out) / f"{part.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def read_report(run_dir, topcell):
    """Markers per rule in a run of the kit's run_drc.py on topcell; every deck's log must say it completed."""
    run_dir = pathlib.Path(run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"{run_dir}: expected one *_full.lyrdb, found {len(reports)}")
    if not reports[0].name.endswith(f"_{topcell}_full.lyrdb"):
        raise ReportError(f"{reports[0]}: not named for {topcell}")
    logs = [path for path in run_dir.glob("*.log") if not path.name.startswith("drc_run_")]
    if not logs:
        raise ReportError(f"{run_dir}: no deck logs")
    for log in logs:
        text = log.read_text(errors="replace")
        if "completed in" not in text:
            raise ReportError(f"{log}: the deck did not report completion")
    try:
        root = ET.parse(reports[0]).getroot()
    except ET.ParseError as error:
        raise ReportError(f"{reports[0]}: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"{reports[0]}: not a KLayout report database")

    # A run folder left from another part must not pass for this one.
    top = (root.findtext("top-cell") or "").strip()
    if top != topcell:
        raise ReportError(f"{reports[0]}: a report of {top or 'no top cell'}, not of {topcell}")
    cells = {(name.text or "").strip() for name in root.iterfind("cells/cell/name")}
    if topcell not in cells:
        raise ReportError(f"{reports[0]}: {topcell} is not among the report's cells")

    counts = collections.Counter()
    for item in root.iter("item"):
        category = item.find("category")
        if category is None or not (category.text or "").strip("' "):
            raise ReportError(f"{reports[0]}: a marker without a rule")
        cell = (item.findtext("cell") or "").strip()
        if cell not in cells:
            raise ReportError(f"{reports[0]}: a marker in {cell or 'no cell'}, not among the report's cells")
        counts[category.text.strip("' ")] += item_multiplicity(item)
    return counts


def item_multiplicity(item):
    node = item.find("multiplicity")
    if node is None or node.text is None:
        return 1
    try:
        return int(node.text)
    except ValueError as error:
        raise ReportError(f"a marker's multiplicity {node.text!r} is no number") from error


def verdict(part, counts):
    """Empty when the part fails exactly as listed, else what differs."""
    found = set(counts)
    problems = []
    missing = sorted(part.fails - found)
    if missing:
        problems.append(f"expected {', '.join(missing)} did not fire")
    extra = sorted(found - part.fails - part.allowed)
    if extra:
        problems.append(f"unexpected {', '.join(extra)}")
    return problems


def run_drc(gds, topcell, run_dir, drc):
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.iterdir():
        old.unlink()
    command = [sys.executable, drc, f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
               "--no_density", "--mp=2"]
    result = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(result.stdout + result.stderr)
    return run_dir


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/fallbacks")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    drc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not drc.is_file():
        print(f"missing the kit's DRC runner {drc}", file=sys.stderr)
        return 1

    gds = {part.name: write_part(part, args.out) for part in PARTS}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(zip(gds, pool.map(
            lambda name: run_drc(gds[name], name, pathlib.Path(args.out) / name, str(drc)), gds)))

    failed = False
    for part in PARTS:
        try:
            counts = read_report(runs[part.name], part.name)
        except ReportError as error:
            print(f"{part.name:20s} no result: {error}")
            failed = True
            continue
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) or "clean"
        problems = verdict(part, counts)
        failed |= bool(problems)
        state = "as listed" if not problems else "; ".join(problems)
        print(f"{part.name:20s} {rules:30s} {state}  ({part.what}, run {runs[part.name]})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
