"""The matching delay's layout: its edges, its oxide and the schematic it accepts."""

import klayout.db as db
import pytest

from dovetail import slice as sl
from dovetail.cells import delay, schematic
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import LayoutError


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, delay.draw(layout)


def test_pins_sit_at_either_edge(drawn):
    layout, cell = drawn
    width = cell.dbbox_per_layer(layout.layer(*r.LAYERS["boundary"])).width()
    assert sl.sites(width) > 0
    text = layout.layer(*r.LAYERS["metal2_text"])
    pins = {shape.text_string: shape.text_dpos for shape in cell.shapes(text).each() if shape.is_text()}
    assert (pins["A"].x, pins["A"].y) == pytest.approx((sl.ROUTE_OFFSET, delay.TRACKS["A"]))
    assert (pins["Y"].x, pins["Y"].y) == pytest.approx((width - sl.ROUTE_OFFSET, delay.TRACKS["Y"]))


def test_thick_oxide_is_the_slice_band_alone(drawn):
    layout, cell = drawn
    oxide = db.Region(cell.begin_shapes_rec(layout.layer(*r.LAYERS["thickgateox"]))).merged()
    assert oxide.count() == 1
    box = oxide.bbox().to_dtype(layout.dbu)
    assert (box.bottom, box.top) == pytest.approx(sl.TGO_SPAN)


def test_3v3_nwell_has_a_tie(drawn):
    layout, cell = drawn
    region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*r.LAYERS[layer]))).merged()
    band = db.DBox(0, sl.HVP_BAND[0], cell.dbbox().right, sl.HVP_BAND[1]).to_itype(layout.dbu)
    ties = (region("activ") & db.Region(band)) - region("psd")
    assert not ties.is_empty()


def test_schematic_without_the_detector_is_refused(tmp_path):
    text = (schematic.ROOT / "cells" / f"{delay.NAME}.spice").read_text()
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XSENSE ")) + "\n")
    with pytest.raises(LayoutError, match="lacks XSENSE"):
        delay.sizes(path)


@pytest.mark.parametrize("old, new, message", [
    ("XHOLD_Y Y ok", "XHOLD_Y yb ok", "XHOLD_Y must have drain Y"),
    ("XUP_Y VDD a2 Y", "XUP_Y VDD a2 yb", "XUP_Y must have drain VDD, gate a2 and source Y"),
])
def test_a_device_on_the_other_latch_node_is_refused(tmp_path, old, new, message):
    text = (schematic.ROOT / "cells" / f"{delay.NAME}.spice").read_text()
    path = tmp_path / "cell.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(LayoutError, match=message):
        delay.sizes(path)


def test_boost_of_two_fingers_is_refused(tmp_path):
    text = (schematic.ROOT / "cells" / f"{delay.NAME}.spice").read_text()
    path = tmp_path / "cell.spice"
    lines = [line + " m=2" if line.startswith("XUP_Y") else line for line in text.splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LayoutError, match="XUP_Y has one finger"):
        delay.sizes(path)



@pytest.mark.parametrize("apart, crowded", [(0.19, False), (0.20, True), (0.40, True), (0.41, False)])
def test_drops_of_one_net_merge_or_keep_a_pitch(apart, crowded):
    assert delay._crowded([("Y", 5.0)], [("Y", 5.0 + apart)]) is crowded
    assert delay._crowded([("Y", 5.0 + apart)], [("Y", 5.0)]) is crowded


def test_drops_of_two_nets_clash_only_where_their_tracks_bring_them_together():
    # a leg's drop up to Y (11.5 um) passes the PMOS's drop down to yb (10.0 um); up to yb it does not
    assert delay._crowded([("Y", 5.0)], [("yb", 5.3)])
    assert not delay._crowded([("yb", 5.0)], [("Y", 5.3)])
    assert not delay._crowded([("Y", 5.0)], [("yb", 5.41)])
