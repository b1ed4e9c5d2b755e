"""The hand calculation on the matching delay's Y and doc/skew_study.rst, from the results that
dovetail.study.skew_study made (dovetail.study.skew_runs)."""

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dovetail import spice
from dovetail.kit import KIT, read_lef
from dovetail import parasitics
from dovetail.progress import run_all
from dovetail.study import field2d, hand_cap, kpex, skew_runs
from dovetail.study.delay_report import ps, table

REPO = Path(__file__).resolve().parents[2]
PAGE = REPO / "doc" / "skew_study.rst"
BUILD = REPO / "build" / "study" / "skew"
LEF = REPO / "build" / "lef"
HAND_CELL = "dovetail_delay_fixed"
HAND_NET = "Y"
PARTNERS = ("yb", "VDD", "ok")
ITF_NAMES = {"poly": "GatPoly", "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3"}
KIT_IO_GDS = Path("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")
KIT_CELLS = ("sg13g2_LevelUp", "sg13g2_GateLevelUpInv")
SLICE_HEIGHT = 15.12


def _pair_job(args):
    stack, layer, spacing = args
    return (layer, spacing), field2d.pair_coupling(stack, ITF_NAMES[layer], spacing)


@dataclass(frozen=True)
class Hand:
    cell: str
    net: str
    by_table: hand_cap.Terms
    by_field: hand_cap.Terms
    points: dict           # layer -> ((spacing, field aF/um, table aF/um), ...)
    partners: tuple        # (partner, hand by table aF, hand by field aF, KLayout-PEX F, Magic F)
    kpex_total: float      # F
    magic_total: float     # F


def hand_figures(results, jobs=None, pdk=None):
    """The hand calculation on Y of the matching delay, from the KLayout-PEX run of the skew study."""
    pdk = Path(pdk or spice.pdk_root())
    coefficients = hand_cap.read_table((pdk / parasitics.MAGIC_RULES).read_text())
    stack = parasitics.read_stack((pdk / parasitics.LAYER_STACK).read_text())
    work = [(stack, layer, spacing) for layer in ITF_NAMES for spacing in field2d.SPACINGS]
    with ProcessPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        solved = dict(run_all(pool, _pair_job, work, "field solver"))
    points = {layer: [(spacing, solved[(layer, spacing)]) for spacing in field2d.SPACINGS] for layer in ITF_NAMES}
    by_table = hand_cap.table_pair(coefficients)

    def by_field(layer, spacing):
        return field2d.interpolate(points[layer], spacing)

    extraction = next((item for item in results.extractions if item.cell == HAND_CELL), None)
    if extraction is None:
        raise hand_cap.HandError(f"the study extracted no {HAND_CELL}")
    lvsdb, _, _ = kpex.outputs(extraction.folder / "kpex", HAND_CELL)
    unit = kpex.UNIT.format(cell=HAND_CELL)
    schematic = (REPO / "cells" / f"{HAND_CELL}.spice").read_text()
    spelling = {net.upper(): net for net in ["VDD", "VDDIO", "VSS"] + skew_runs.signal_nets(HAND_CELL, schematic)}
    names = {layout: spelling.get(name.upper(), name)
             for layout, name in kpex.net_names(kpex.cross_reference(lvsdb), HAND_CELL).items()}
    geometry = hand_cap.load(lvsdb, extraction.folder / f"{unit}.gds", unit, names)
    terms_table = hand_cap.terms(geometry, HAND_NET, coefficients, by_table)
    terms_field = hand_cap.terms(geometry, HAND_NET, coefficients, by_field)

    texts = {"kpex": extraction.netlist.read_text(),
             "magic": (REPO / "build" / "extracted" / f"{HAND_CELL}.spice").read_text()}
    totals = {label: kpex.net_capacitance(text, HAND_CELL).get(HAND_NET) for label, text in texts.items()}
    if None in totals.values():
        raise hand_cap.HandError(f"an extraction has no capacitance on {HAND_CELL}'s {HAND_NET}")
    couplings = {label: kpex.pair_capacitance(text, HAND_CELL) for label, text in texts.items()}
    partners = []
    for other in PARTNERS:
        key = tuple(sorted((HAND_NET, other)))
        partners.append((other, hand_cap.partner(geometry, HAND_NET, other, coefficients, by_table),
                         hand_cap.partner(geometry, HAND_NET, other, coefficients, by_field),
                         couplings["kpex"].get(key, 0.0), couplings["magic"].get(key, 0.0)))
    table_points = {layer: tuple((spacing, coupling, by_table(layer, spacing)) for spacing, coupling in values)
                    for layer, values in points.items()}
    return Hand(HAND_CELL, HAND_NET, terms_table, terms_field, table_points, tuple(partners),
                totals["kpex"], totals["magic"])


def write_hand_csv(hand, folder=BUILD):
    """The field solutions and the hand terms of one run, in build/study/skew/hand.csv."""
    import csv

    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "hand.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("kind", "layer", "spacing_um", "field_af_per_um", "table_af_per_um"))
        for layer, values in hand.points.items():
            for spacing, coupling, stated in values:
                writer.writerow(("pair", layer, f"{spacing:g}", f"{coupling:.3f}", f"{stated:.3f}"))
        writer.writerow(("kind", "layer", "plate_af", "sidewall_af", "fringe_af"))
        for label, terms in (("table", hand.by_table), ("field", hand.by_field)):
            for layer in terms.plate:
                writer.writerow((f"terms_{label}", layer, f"{terms.plate[layer]:.2f}",
                                 f"{terms.sidewall[layer]:.2f}", f"{terms.fringe[layer]:.2f}"))
    return folder / "hand.csv"


# areas

def our_area(cell, lef_dir=LEF):
    path = Path(lef_dir, f"{cell}.lef")
    macro = read_lef(path).macros.get(cell)
    if macro is None:
        raise ValueError(f"{path} has no MACRO {cell}")
    return macro.width * macro.height


def kit_areas(pdk=None):
    """um2 of the kit's converter and pre-driver, from the bounding boxes in its I/O GDS."""
    import klayout.db as db

    path = Path(pdk or spice.pdk_root()) / KIT / KIT_IO_GDS
    layout = db.Layout()
    layout.read(str(path))
    areas = {}
    for name in KIT_CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{path} has no cell {name}")
        box = cell.dbbox()
        areas[name] = box.width() * box.height()
    return areas


# the page

def corner_rows(results, corner):
    rows = []
    for source, label in skew_runs.SOURCES.items():
        values = results.runs[source][corner]
        rows.append([label, ps(values["t_pu_rise"]), ps(values["t_pu_fall"]), ps(values["t_pd_rise"]),
                     ps(values["t_pd_fall"]), f"{values['skew_rise_ps']:+.1f}", f"{values['skew_fall_ps']:+.1f}",
                     f"{values['crowbar_rise_pc']:.4f}", f"{values['crowbar_fall_pc']:.4f}"])
    return rows


def write_page(results, limits, found, hand, page=PAGE, lef_dir=LEF, pdk=None):
    run = BUILD.relative_to(REPO)
    corners = list(results.runs["magic"])
    out = [".. generated by python -m dovetail.study.skew_study from the runs named below; do not edit", "",
           "Skew study", "==========", "",
           "The pre-driver's skew on netlists that KLayout-PEX extracts, beside the Magic netlists that "
           "signoff extracts, the kit's own I/O pre-driver and a pull-down path built from the kit's delay "
           "gates. Every run below is benches/skew.sp (or benches/skew_kit.sp for the kit's pre-driver) with "
           "lane 0's routed wires, the stand-in output stage and its 10 pF pad, at each corner's models, "
           "supplies and temperature. `make test` runs the study and rewrites this page.", "",
           "Extraction", "----------", "",
           "KLayout-PEX 0.6.12 (2.5D engine, ``--pdk ihp-sg13g2``, one thread) extracts each path cell as a unit "
           "of its own: dovetail_tap at x = 0 with the cell abutted on its right, flattened, so that the tap "
           "ties the cell's NWells to VDD and VDDIO and its substrate to VSS as in a row. Its LVS reads the "
           "cell's schematic with each transistor as an M line and each m = N device as N fingers, as the "
           "layout draws them. A netlist is used only when that LVS report matched every circuit, net, device "
           "and pin. The bench's netlist takes the schematic's port order and net names from LVS's "
           "cross-reference, pre_layout=0 on every transistor, and 1e15 ohm to VSS on any net with capacitors "
           f"alone (runs {run}/extract/<cell>/).", ""]
    rows = []
    for item in results.extractions:
        text = item.netlist.read_text()
        _, body = kpex.subckt(text, item.cell)
        devices = sum(1 for line in body if line.split()[0][0].upper() == "X")
        capacitors = sum(1 for line in body if line.split()[0][0].upper() == "C")
        floating = sum(1 for line in body if line.split()[0].startswith("Rfloat"))
        rows.append([item.cell, "matched", str(devices), str(capacitors), str(floating)])
    out += table(["Cell", "KLayout-PEX LVS", "Transistors", "Capacitors", "Capacitor-only nets"], rows)

    out += ["Skew at every corner", "--------------------", "",
            "Delays are from D at VDD/2 to PU at VDDIO/2 and to PD at VDD/2 (for the kit's pre-driver, to its "
            "ngate at VDDIO/2); the skew is t(PU) - t(PD), positive when PU is late. The crowbar charge is read "
            "at the stage's sources (R15 of the design review). Runs: "
            f"{run}/magic/<corner>/, {run}/kpex/<corner>/, {run}/kit/<corner>/ and {run}/gates/<corner>/ "
            f"(typ_27C: {run}/chain_{'_'.join(results.chain)}/).", ""]
    header = ["", "PU, rising D (ps)", "PU, falling D (ps)", "PD, rising D (ps)", "PD, falling D (ps)",
              "skew_rise (ps)", "skew_fall (ps)", "Crowbar, rising D (pC)", "Crowbar, falling D (pC)"]
    for corner in corners:
        out += [corner, "~" * len(corner), ""]
        out += table(header, corner_rows(results, corner))

    out += ["Limits on the KLayout-PEX netlists", "----------------------------------", ""]
    rows = []
    for limit in limits:
        judged = [corner for corner in corners if not limit.corners or corner in limit.corners]
        values = [results.runs["kpex"][corner][limit.figure] for corner in judged]
        worst = max(judged, key=lambda corner: abs(results.runs["kpex"][corner][limit.figure]))
        rows.append([limit.row, f"{limit.low:g} to {limit.high:g}", ", ".join(judged) if limit.corners else "all seven",
                     f"{min(values):+.1f} to {max(values):+.1f}",
                     f"{results.runs['kpex'][worst][limit.figure]:+.1f} at {worst}"])
    out += table(["Row", "Limit (ps)", "Corners", "KLayout-PEX (ps)", "Farthest from zero"], rows)
    if found:
        out += ["Misses:", ""] + [f"* {miss.row} at {miss.corner}: {miss.value:+.1f} ps" for miss in found] + [""]
    else:
        out += ["Every skew row holds on the KLayout-PEX netlists at every corner it judges.", ""]

    out += ["Extraction ratios", "-----------------", "",
            "Each path delay on the KLayout-PEX netlists over the same path on the Magic netlists (runs "
            f"{run}/kpex/<corner>/ and {run}/magic/<corner>/). These are figures, not gates: R19 of the design "
            "review explains why no 5 % bound between extractors can hold.", ""]
    ratios = skew_runs.delay_ratios(("kpex", results.runs["kpex"]), ("magic", results.runs["magic"]))
    path_names = {"t_y_rise": "Y, rising D", "t_y_fall": "Y, falling D", "t_pu_rise": "PU, rising D",
                  "t_pu_fall": "PU, falling D", "t_pd_rise": "PD, rising D", "t_pd_fall": "PD, falling D"}
    rows = [[corner] + [f"{ratios[corner][path]:.3f}" for path in skew_runs.PATHS] for corner in corners]
    out += table(["Corner"] + [path_names[path] for path in skew_runs.PATHS], rows)
    every = [value for values in ratios.values() for value in values.values()]
    out += [f"Over the seven corners the ratios run from {min(every):.3f} to {max(every):.3f}.", "",
            "Total capacitance on each signal net of the four cells, every capacitor that touches the net "
            f"summed, from the two netlists ({run}/nets.csv):", ""]
    rows = [[cell, net, f"{ours:.3f}", f"{theirs:.3f}", f"{ratio:.3f}"] for cell, net, ours, theirs, ratio in results.caps]
    out += table(["Cell", "Net", "KLayout-PEX (fF)", "Magic (fF)", "Ratio"], rows)
    values = [row[4] for row in results.caps]
    out += [f"The ratios run from {min(values):.3f} to {max(values):.3f}.", ""]

    if hand is not None:
        out += hand_section(hand, run)

    out += delay_gate_section(results, run)
    out += converter_section(results, lef_dir, pdk)
    page = Path(page)
    page.write_text("\n".join(out))
    return page


def hand_section(hand, run):
    def ff(value):
        return f"{value / 1000:.3f}"

    title = f"{hand.net} of {hand.cell} from the kit's layer capacitances"
    out = [title, "-" * len(title), "",
           f"The net {hand.net} of {hand.cell} carries "
           f"{hand.kpex_total * 1e15:.3f} fF in the KLayout-PEX netlist and {hand.magic_total * 1e15:.3f} fF in "
           "Magic's. dovetail.study.hand_cap works it out from the kit's layer capacitances (the nominal block "
           "of libs.tech/magic/ihp-sg13g2-extract.tech, which both extractors read) and the drawn shapes of "
           "every net in KLayout-PEX's LVS report: plates to the first conductor above and below or to the "
           "substrate, a sidewall term for each stretch of edge that faces another net's edge within 8 um "
           "(the nearer one), and the kit's perimeter fringe scaled as Magic scales it by the distance to the "
           "nearest facing conductor. Each term is an area or a length times a coefficient. The sidewall "
           "term is taken two ways: with the table's Cs / (s + offset) as the coupling of one facing pair, "
           "and with the coupling that a two-dimensional field solution (dovetail.study.field2d) gives for "
           "one pair of wires of the layer's least width at spacing s in the kit's layer stack "
           f"(libs.tech/parasitics/itf), alone over the substrate. Runs: the KLayout-PEX extraction in "
           f"{run}/extract/{hand.cell}/, the field solutions and terms in {run}/hand.csv.", ""]
    rows = []
    for label, terms in (("table", hand.by_table), ("field solution", hand.by_field)):
        rows.append([f"calculated, sidewall from the {label}", ff(sum(terms.plate.values())),
                     ff(sum(terms.sidewall.values())), ff(sum(terms.fringe.values())), ff(terms.total)])
    rows.append(["KLayout-PEX", "", "", "", f"{hand.kpex_total * 1e15:.3f}"])
    rows.append(["Magic", "", "", "", f"{hand.magic_total * 1e15:.3f}"])
    out += table(["", "Plates (fF)", "Sidewall (fF)", "Fringe (fF)", "Total (fF)"], rows)
    out += [f"Coupling from {hand.net} to its three largest neighbours: the calculated sidewall term alone "
            "(every facing stretch, with no other net counted as a shield between them) against each "
            "netlist's capacitance between the two nets.", ""]
    rows = [[other, ff(table_value), ff(field_value), f"{ours * 1e15:.3f}", f"{theirs * 1e15:.3f}"]
            for other, table_value, field_value, ours, theirs in hand.partners]
    out += table(["Neighbour", "Calculated, table (fF)", "Calculated, field solution (fF)", "KLayout-PEX (fF)",
                  "Magic (fF)"], rows)
    out += ["The field solution against the table, per um of one facing pair (aF/um):", ""]
    spacings = [spacing for spacing, _, _ in next(iter(hand.points.values()))]
    rows = []
    for layer, values in hand.points.items():
        rows.append([layer] + [f"{coupling:.1f} / {stated:.1f}" for _, coupling, stated in values])
    out += table(["Layer"] + [f"s = {spacing:g} um, field / table" for spacing in spacings], rows)

    metals = [values for layer, values in hand.points.items() if layer != "poly"]
    first = [values[0][1] / values[0][2] for values in metals]
    inner = [coupling / stated for values in metals for spacing, coupling, stated in values if 0.5 <= spacing <= 3.0]
    least, middle = (min(first), max(first)), (min(inner), max(inner))
    nearer = "Magic" if abs(hand.by_field.total - hand.magic_total * 1e18) < \
        abs(hand.by_field.total - hand.kpex_total * 1e18) else "KLayout-PEX"
    shares = [(ours * 1e18 / value, theirs * 1e18 / value) for _, value, _, ours, theirs in hand.partners
              if value > 0]
    if not shares:
        raise hand_cap.HandError(f"{hand.net} faces none of {', '.join(PARTNERS)}")
    out += [f"With the field-solved pair coupling the calculated figure is {ff(hand.by_field.total)} fF, "
            f"{hand.by_field.total / (hand.magic_total * 1e18):.2f} times Magic's and "
            f"{hand.by_field.total / (hand.kpex_total * 1e18):.2f} times KLayout-PEX's, so it supports "
            f"{nearer}'s figure. On the three largest neighbours KLayout-PEX's coupling is "
            f"{min(s[0] for s in shares):.2f} to {max(s[0] for s in shares):.2f} of the table's sidewall term "
            f"and Magic's {min(s[1] for s in shares):.2f} to {max(s[1] for s in shares):.2f}. The field solution "
            f"puts one pair of metal wires at {least[0]:.2f} to {least[1]:.2f} of the table at "
            f"{spacings[0]:g} um and at {middle[0]:.2f} to {middle[1]:.2f} of it from 0.5 to 3 um. "
            "The calculation leaves out the shielding by conductors of the other layers and by the net's own "
            "shapes, so it reads high, and it is no field solution of the whole net.", ""]
    return out


def delay_gate_section(results, run):
    target = results.runs["magic"][skew_runs.TYPICAL]
    out = ["Kit delay gates in the pull-down path", "-------------------------------------", "",
           "The pull-down path is rebuilt from the kit's delay gates: D runs through a chain of "
           "sg13g2_dlygate4sd1_1 to sd3_1 into dovetail_taper_lv, in place of the converter and the matching "
           "delay; the pull-up path, the wires and the stage stay. Every chain of one to four gates runs at "
           f"typ_27C ({run}/chain_<gates>/), and the chain whose skews lie nearest our own on the worse edge "
           f"(skew_rise {target['skew_rise_ps']:+.1f} ps, skew_fall {target['skew_fall_ps']:+.1f} ps on the "
           f"Magic netlists) is {' '.join(results.chain)}.", ""]
    picked = skew_runs.tuning_error(results.tuning[results.chain], target)
    out += [f"That chain is {picked:.1f} ps off ours on its worse edge: the gates come in steps too coarse to "
            "come nearer with four of them or fewer.", ""]
    ranked = sorted(results.tuning.items(), key=lambda item: skew_runs.tuning_error(item[1], target))[:5]
    rows = [[" ".join(chain), f"{values['skew_rise_ps']:+.1f}", f"{values['skew_fall_ps']:+.1f}",
             f"{skew_runs.tuning_error(values, target):.1f}"] for chain, values in ranked]
    out += table(["Chain (the five nearest)", "skew_rise (ps)", "skew_fall (ps)", "Worse edge off ours (ps)"], rows)
    rows = []
    for corner, values in results.runs["gates"].items():
        ours = results.runs["magic"][corner]
        rows.append([corner, f"{ours['skew_rise_ps']:+.1f}", f"{ours['skew_fall_ps']:+.1f}",
                     f"{values['skew_rise_ps']:+.1f}", f"{values['skew_fall_ps']:+.1f}"])
    out += ["The picked chain at every corner, beside our cells on the same netlists:", ""]
    out += table(["Corner", "Ours, skew_rise (ps)", "Ours, skew_fall (ps)", "Delay gates, skew_rise (ps)",
                  "Delay gates, skew_fall (ps)"], rows)
    spread = {}
    for source in ("magic", "gates"):
        for edge in ("skew_rise_ps", "skew_fall_ps"):
            values = [figures[edge] for figures in results.runs[source].values()]
            spread[(source, edge)] = max(values) - min(values)
    out += [f"Over the seven corners our skew_rise spans {spread[('magic', 'skew_rise_ps')]:.1f} ps and skew_fall "
            f"{spread[('magic', 'skew_fall_ps')]:.1f} ps, and with the delay gates "
            f"{spread[('gates', 'skew_rise_ps')]:.1f} and {spread[('gates', 'skew_fall_ps')]:.1f} ps. Their 1.2 V "
            "gates follow the thin-oxide devices, the converter and the 3.3 V taper follow the thick-oxide "
            "ones, so the two paths part at the skewed corners (sf, fs).", ""]
    return out


def converter_section(results, lef_dir, pdk):
    out = ["Converter and pre-driver against the kit's", "------------------------------------------", "",
           "dovetail_levelup against sg13g2_LevelUp on 10 fF, from A at VDD/2 to Y at VDDIO/2; the energy is "
           "that drawn from both supplies over one 40 ns cycle of A, 20 ns at each level, static current "
           "included (python -m dovetail.study.levelup_kit's "
           "decks, runs build/study/levelup/skew_study/kpex/<cell>/<corner>/ and "
           "build/study/levelup/skew_study/magic/).", ""]
    rows = []
    for corner in results.runs["magic"]:
        cells = [corner]
        for label in ("kpex", "magic", "kit"):
            row = results.levelup[label].row(corner)
            cells += [f"{row['rise_ps']:.0f}", f"{row['fall_ps']:.0f}", f"{row['energy_fj']:.1f}"]
        rows.append(cells)
    out += table(["Corner", "Ours, KLayout-PEX: rise (ps)", "fall (ps)", "energy (fJ)",
                  "Ours, Magic: rise (ps)", "fall (ps)", "energy (fJ)",
                  "Kit: rise (ps)", "fall (ps)", "energy (fJ)"], rows)
    ours = our_area("dovetail_levelup", lef_dir)
    path = sum(our_area(cell, lef_dir) for cell in skew_runs.CELLS)
    kit = kit_areas(pdk)
    out += [f"Area: dovetail_levelup is {ours:.1f} um2 against {kit['sg13g2_LevelUp']:.1f} um2 for "
            f"sg13g2_LevelUp ({ours / kit['sg13g2_LevelUp']:.2f} times); our four path cells take {path:.1f} um2 "
            f"against {kit['sg13g2_GateLevelUpInv']:.1f} um2 for sg13g2_GateLevelUpInv "
            f"({path / kit['sg13g2_GateLevelUpInv']:.2f} times), from the LEF sizes on the {SLICE_HEIGHT:g} um "
            "slice and the bounding boxes of the kit's I/O GDS.", ""]
    return out
