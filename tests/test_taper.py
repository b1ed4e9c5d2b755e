"""The taper buffers: stages read from the schematics, and the drawn chain."""

import klayout.db as db
import pytest

from dovetail import slice as sl
from dovetail.cells import taper
from dovetail.pcells.canvas import LayoutError

HV_SCHEMATIC = """* nokit taper
.subckt dovetail_taper_hv A Y VDD VDDIO VSS
XN1 n1 A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
XP1 n1 A VDDIO VDDIO sg13_hv_pmos w=2.40u l=0.45u
XN2 n2 n1 VSS VSS sg13_hv_nmos w=1.25u l=0.45u m=2
XP2 n2 n1 VDDIO VDDIO sg13_hv_pmos w=1.80u l=0.45u m=2
XN3 Y n2 VSS VSS sg13_hv_nmos w=0.94u l=0.45u m=8
XP3 Y n2 VDDIO VDDIO sg13_hv_pmos w=2.25u l=0.45u m=8
.ends dovetail_taper_hv
"""


def write(tmp_path, text):
    path = tmp_path / "dovetail_taper_hv.spice"
    path.write_text(text)
    return path


def test_stages_follow_the_schematic(tmp_path):
    flavour, stages = taper.sizes(taper.HV, write(tmp_path, HV_SCHEMATIC))
    assert flavour == "hv"
    assert [(s[4], s[5], s[3]) for s in stages] == [("A", "n1", 1), ("n1", "n2", 2), ("n2", "Y", 8)]
    assert stages[0][:2] == (0.30, 2.40)


def test_committed_schematic_reads():
    _, stages = taper.sizes(taper.HV)
    assert len(stages) == 3


def test_unequal_fingers_fail(tmp_path):
    text = HV_SCHEMATIC.replace("w=1.80u l=0.45u m=2", "w=3.60u l=0.45u m=1")
    with pytest.raises(LayoutError, match="XN2 and XP2 need the same fingers"):
        taper.sizes(taper.HV, write(tmp_path, text))


def test_thin_oxide_device_in_the_3v3_taper_fails(tmp_path):
    text = HV_SCHEMATIC.replace("XN1 n1 A VSS VSS sg13_hv_nmos", "XN1 n1 A VSS VSS sg13_lv_nmos")
    with pytest.raises(LayoutError, match="XN1 is sg13_lv_nmos, not sg13_hv_nmos"):
        taper.sizes(taper.HV, write(tmp_path, text))


def test_miswired_stage_fails(tmp_path):
    text = HV_SCHEMATIC.replace("XP3 Y n2 VDDIO", "XP3 Y n1 VDDIO")
    with pytest.raises(LayoutError, match="XP3 must have drain Y and gate n2"):
        taper.sizes(taper.HV, write(tmp_path, text))


def test_missing_device_fails(tmp_path):
    text = "\n".join(line for line in HV_SCHEMATIC.splitlines() if not line.startswith("XP3"))
    with pytest.raises(KeyError):
        taper.sizes(taper.HV, write(tmp_path, text))


def labels(cell, layout):
    found = {}
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                found[shape.text.string] = shape.text.trans.disp.to_dtype(layout.dbu)
    return found


def test_drawn_chain_has_its_pins_on_the_routing_grid():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = taper.draw_hv(layout)
    width = cell.bbox().width() * layout.dbu
    assert sl.sites(round(cell.dbbox().right, 3)) > 0
    found = labels(cell, layout)
    assert {"A", "Y", "VDD", "VSS", "VDDIO"} <= set(found)
    for pin in ("A", "Y"):
        steps = (found[pin].x - sl.ROUTE_OFFSET) / sl.ROUTE_PITCH
        assert steps == pytest.approx(round(steps), abs=1e-6)
    assert found["A"].x < found["Y"].x < width
