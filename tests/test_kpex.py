"""KLayout-PEX's netlists for the skew bench: the LVS schematic, the LVS verdict, the conversion."""

import shutil
from pathlib import Path

import pytest

from dovetail.study import kpex

REPO = Path(__file__).resolve().parents[1]

SCHEMATIC = """* a made-up cell
.subckt cell A Y VDD VDDIO VSS
XN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u m=2
XP1 Y A VDDIO VDDIO sg13_hv_pmos w=2.0u l=0.45u
.ends cell
"""

# what KLayout-PEX writes: its own port order, numbered internal nets, no pre_layout
EXTRACTED = """* NGSPICE file created by KLayout-PEX
.SUBCKT cell_unit VDDIO VSS A Y VDD
X$1 Y A VSS VSS sg13_hv_nmos w=1e-06 l=4.5e-07
+ as=1e-13 ad=1e-13 ps=1e-06 pd=1e-06
X$2 \\$3 A VDDIO VDDIO sg13_hv_pmos w=2e-06 l=4.5e-07
Cext_1 \\$3 A 1.5f
Cext_2 Y VSS 0.25f
Cext_3 \\$7 Y 2e-16
.ENDS cell_unit
"""
NAMES = {"$3": "Y", "A": "A", "Y": "Y", "VDD": "VDD", "VDDIO": "VDDIO", "VSS": "VSS"}


def test_lvs_schematic_writes_m_lines_and_one_device_per_finger():
    text, ports = kpex.lvs_schematic("cell", SCHEMATIC)
    assert ports == ["A", "Y", "VDD", "VDDIO", "VSS"]
    lines = [line for line in text.splitlines() if line.startswith("M")]
    assert lines == ["MN1_0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u",
                     "MN1_1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u",
                     "MP1 Y A VDDIO VDDIO sg13_hv_pmos w=2.0u l=0.45u"]
    assert ".subckt cell_unit A Y VDD VDDIO VSS" in text


def test_lvs_schematic_refuses_what_is_not_a_transistor():
    with pytest.raises(kpex.ExtractionError, match="transistors alone"):
        kpex.lvs_schematic("cell", SCHEMATIC.replace("XP1 Y A VDDIO VDDIO sg13_hv_pmos", "XP1 Y A VDDIO VDDIO other"))
    with pytest.raises(kpex.ExtractionError, match="no subcircuit"):
        kpex.lvs_schematic("nocell", SCHEMATIC)


def test_bench_netlist_takes_the_schematic_ports_and_names():
    text = kpex.bench_netlist(EXTRACTED, "cell", ["A", "Y", "VDD", "VDDIO", "VSS"], NAMES)
    lines = text.splitlines()
    assert lines[1] == ".subckt cell A Y VDD VDDIO VSS"
    assert lines[2].startswith("X0 Y A VSS VSS sg13_hv_nmos w=1e-06") and lines[2].endswith("pre_layout=0")
    assert lines[3].startswith("X1 Y A VDDIO VDDIO sg13_hv_pmos")
    assert "$" not in text
    # a net with capacitors alone is tied to VSS through 1e15 ohm
    assert "Rfloat0 floating_0 VSS 1e15" in text


def test_bench_netlist_keeps_every_capacitance():
    text = kpex.bench_netlist(EXTRACTED, "cell", ["A", "Y", "VDD", "VDDIO", "VSS"], NAMES)
    totals = kpex.net_capacitance(text, "cell")
    assert totals["Y"] == pytest.approx(1.5e-15 + 0.25e-15 + 0.2e-15)
    assert totals["A"] == pytest.approx(1.5e-15)


def test_bench_netlist_fails_on_ports_other_than_the_schematics():
    with pytest.raises(kpex.ExtractionError, match="ports"):
        kpex.bench_netlist(EXTRACTED.replace("VDDIO VSS A Y VDD", "VDDIO VSS A Y VDD sub!"), "cell",
                           ["A", "Y", "VDD", "VDDIO", "VSS"], NAMES)


def test_bench_netlist_fails_on_a_transistor_on_an_unnamed_net():
    with pytest.raises(kpex.ExtractionError, match="did not name"):
        kpex.bench_netlist(EXTRACTED, "cell", ["A", "Y", "VDD", "VDDIO", "VSS"],
                           {key: value for key, value in NAMES.items() if key != "$3"})


@pytest.mark.parametrize("garbled", [
    EXTRACTED.replace("1.5f", "1.5x"),                       # not a number
    EXTRACTED.replace("Cext_2 Y VSS 0.25f", "Cext_2 Y VSS"),  # no value
    EXTRACTED.replace(".ENDS cell_unit", ""),                # cut off
    EXTRACTED.replace("X$2", "Q$2"),                         # an element the bench does not take
    "",
])
def test_bench_netlist_fails_on_a_garbled_netlist(garbled):
    with pytest.raises(kpex.ExtractionError):
        kpex.bench_netlist(garbled, "cell", ["A", "Y", "VDD", "VDDIO", "VSS"], NAMES)


def test_spice_numbers():
    assert kpex.spice_number("1.27009f") == pytest.approx(1.27009e-15)
    assert kpex.spice_number("3e-07") == pytest.approx(3e-7)
    assert kpex.spice_number("2meg") == pytest.approx(2e6)
    for text in ("", "f", "1.2.3", "1x"):
        with pytest.raises(kpex.ExtractionError):
            kpex.spice_number(text)


def test_lvs_log_must_say_match():
    kpex.check_log("... INFO : Congratulations! Netlists match.", "cell")
    with pytest.raises(kpex.ExtractionError, match="don't match"):
        kpex.check_log("ERROR : Netlists don't match", "cell")
    with pytest.raises(kpex.ExtractionError, match="no verdict"):
        kpex.check_log("LVS Total Run time 4.6 seconds", "cell")


def test_net_names_need_every_pair_matched():
    pairs = [kpex.Pair("circuit", "cell_unit", "CELL_UNIT", "Match"),
             kpex.Pair("net", "$3", "A1", "Match"), kpex.Pair("net", "Y", "Y", "Match")]
    assert kpex.net_names(pairs, "cell") == {"$3": "A1", "Y": "Y"}
    for broken in (kpex.Pair("net", "$4", "", "NoMatch"), kpex.Pair("device", "$1", "MN1", "Mismatch"),
                   kpex.Pair("pin", "", "A", "NoMatch"),
                   # matched by topology, but a labelled net against another name, or one side missing
                   kpex.Pair("net", "A", "Y", "Match"), kpex.Pair("pin", "Y", "A", "Match"),
                   kpex.Pair("net", "", "VDDIO", "Match")):
        with pytest.raises(kpex.ExtractionError, match="did not match"):
            kpex.net_names(pairs + [broken], "cell")
    with pytest.raises(kpex.ExtractionError, match="no circuit"):
        kpex.net_names(pairs[1:], "cell")
    # a port that no device of the schematic touches has no layout net, and only such a port
    assert kpex.net_names(pairs + [kpex.Pair("net", "", "VDD", "Match")], "cell", unused=["VDD"]) == \
        {"$3": "A1", "Y": "Y"}
    with pytest.raises(kpex.ExtractionError, match="did not match"):
        kpex.net_names(pairs + [kpex.Pair("net", "", "VDDIO", "Match")], "cell", unused=["VDD"])


def test_unused_ports():
    assert kpex.unused_ports(SCHEMATIC, "cell") == ["VDD"]


def test_a_missing_or_garbled_lvs_report_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no LVS report"):
        kpex.cross_reference(tmp_path / "none.lvsdb")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n not a report")
    with pytest.raises(kpex.ExtractionError):
        kpex.cross_reference(garbled)


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no schematic"):
        kpex.extract("dovetail_inv_hv", tmp_path, cells_dir=tmp_path)


def test_kpex_lvs_mismatch_is_refused(tmp_path):
    """KLayout-PEX on dovetail_inv_hv with gate and drain swapped in its schematic: KLayout-PEX
    itself exits 0 and writes a netlist, and the extraction must stop on the LVS report."""
    if not kpex.KPEX.is_file():
        pytest.fail(f"no KLayout-PEX at {kpex.KPEX} (make kpex-venv)")
    for path in (REPO / "build" / "gds" / "dovetail_inv_hv.gds", REPO / "build" / "lef" / "dovetail_tap.lef"):
        if not path.is_file():
            pytest.fail(f"no {path} (make gds lef)")
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (REPO / "cells" / "dovetail_inv_hv.spice").read_text()
    swapped = text.replace("XN Y A ", "XN A Y ").replace("XP Y A ", "XP A Y ")
    assert swapped.count(" A Y ") == 3
    (cells / "dovetail_inv_hv.spice").write_text(swapped)
    with pytest.raises(kpex.ExtractionError, match="match"):
        kpex.extract("dovetail_inv_hv", tmp_path / "run", cells_dir=cells)
    # the report alone, without the log's verdict, is refused too
    lvsdb, _, netlist = kpex.outputs(tmp_path / "run" / "kpex", "dovetail_inv_hv")
    assert netlist.is_file()
    with pytest.raises(kpex.ExtractionError, match="did not match"):
        kpex.net_names(kpex.cross_reference(lvsdb), "dovetail_inv_hv", ["VDD"])
    # the same cell with its own schematic matches
    found = kpex.extract("dovetail_inv_hv", tmp_path / "good")
    assert found.netlist.is_file()
    shutil.rmtree(tmp_path / "good")
