"""Stepped Activ on the slice and the level converter's device chains."""

import klayout.db as db
import pytest

from dovetail import slice as sl
from dovetail.cells import levelup, schematic
from dovetail.cells.levelup import Chain
from dovetail.pcells import rules as r
from dovetail.pcells.canvas import Canvas, LayoutError


@pytest.fixture
def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, "chain", 11.0)


def activ(canvas):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layers["activ"])).merged()


# stepped Activ

def test_step_sits_beside_the_narrow_gate(canvas):
    device = canvas.mos("hvp", 1.0, [2.4, 0.6], 0.45, ["A", "x"], ["VDDIO", None, "xb"])
    low = sl.HVP_BAND[0]
    region = activ(canvas)
    assert region.count() == 1
    # the wide part reaches over the middle diffusion, up to Gat.d from the narrow gate
    narrow_left = device.x0 + device.columns()[1][1] - 0.225
    probe = db.DBox(narrow_left - r.POLY_ACTIV_SPACE - 0.01, low + 2.3, narrow_left - r.POLY_ACTIV_SPACE, low + 2.35)
    assert not (region & db.Region(probe.to_itype(0.001))).is_empty()
    gap = db.DBox(narrow_left - r.POLY_ACTIV_SPACE + 0.001, low + 2.3, narrow_left, low + 2.35)
    assert (region & db.Region(gap.to_itype(0.001))).is_empty()


def test_uncontacted_step_keeps_act_c_from_the_wide_gate(canvas):
    even = canvas.mos("hvp", 1.0, [0.6, 0.6], 0.45, ["A", "x"], ["VDDIO", None, "xb"])
    stepped = canvas.mos("hvp", 4.0, [2.4, 0.6], 0.45, ["A", "x"], ["VDDIO", None, "xb"])
    middle = lambda device: device.columns()[1][1] - device.columns()[1][0] - 0.45
    assert middle(even) == pytest.approx(0.25)
    assert middle(stepped) == pytest.approx(r.ACTIV_STEP_SPACE + r.POLY_ACTIV_SPACE)


def test_contacts_stay_inside_the_narrower_neighbour(canvas):
    device = canvas.mos("hvn", 1.0, [2.4, 1.0], 0.45, ["an", "miss"], ["VSS", "x", "VSS"])
    strip = [t for t in device.terminals if t.net == "x"][0]
    assert strip.high == pytest.approx(sl.HVN_BAND[0] + 1.0 - r.ACTIV_CONT_ENCLOSURE)


def test_one_bar_needs_one_width(canvas):
    with pytest.raises(LayoutError, match="share a bar"):
        canvas.mos("hvn", 1.0, [2.4, 1.0], 0.45, ["A", "A"], ["VSS", "xb", "VSS"])


def test_one_width_per_gate(canvas):
    with pytest.raises(LayoutError, match="one width"):
        canvas.mos("hvn", 1.0, [2.4], 0.45, ["A", "A"], ["VSS", "xb", "VSS"])


def test_width_past_the_band_fails(canvas):
    with pytest.raises(LayoutError, match="does not fit"):
        canvas.mos("hvn", 1.0, [2.4, 2.505], 0.45, ["A", "B"], ["VSS", "xb", "VSS"])


# chains of the converter

DEVICES = schematic.read(levelup.NAME)


def test_chain_shares_the_end_diffusion():
    chain = Chain(DEVICES).device("XOUT_N", "Y").device("XLEG_XB")
    assert chain.diffusions[:4] == ["Y", "VSS", "xb", "VSS"]
    assert chain.gates[:2] == ["xb", "A"]


def test_chain_refuses_a_device_without_the_shared_net():
    with pytest.raises(LayoutError, match="no diffusion on Y"):
        Chain(DEVICES).device("XOUT_N", "Y").device("XCROSS_X", "Y")
    with pytest.raises(LayoutError, match="cannot share"):
        Chain(DEVICES).device("XOUT_N", "Y").device("XLEG_XB", "xb")


def test_pair_either_way_round():
    from_supply = Chain(DEVICES).pair("XSER_XB", "XCROSS_XB", "VDDIO")
    from_drain = Chain(DEVICES).pair("XSER_XB", "XCROSS_XB", "xb")
    assert from_supply.diffusions == ["VDDIO", None, "xb"]
    assert from_supply.gates == ["A", "x"]
    assert from_drain.diffusions == ["xb", None, "VDDIO"]
    assert from_drain.gates == ["x", "A"]
    assert from_supply.widths == [2.4, 1.5] and from_drain.widths == [1.5, 2.4]


def test_pair_refuses_devices_not_in_series():
    with pytest.raises(LayoutError, match="no stacked pair"):
        Chain(DEVICES).pair("XSER_XB", "XCROSS_X")


def test_chain_needs_one_gate_length(canvas):
    chain = Chain(DEVICES).device("XIN_N", "VSS")
    chain.lengths.add(0.45)
    with pytest.raises(LayoutError, match="one length"):
        chain.place(canvas, "lvn", 0.3)


def test_cell_fits_its_width():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = levelup.draw(layout)
    box = cell.dbbox_per_layer(layout.layer(*r.LAYERS["activ"]))
    assert box.left >= sl.EDGE_MARGIN - 1e-9
    assert box.right <= levelup.WIDTH - sl.EDGE_MARGIN + 1e-9
    assert levelup.WIDTH <= 12.0
    assert round(levelup.WIDTH / sl.SITE_WIDTH) % 2 == 0


def test_the_feed_needs_eleven_and_a_half_um(monkeypatch):
    layout = db.Layout()
    layout.dbu = 0.001
    monkeypatch.setattr(levelup, "WIDTH", 11.5)
    levelup.draw(layout)
    monkeypatch.setattr(levelup, "WIDTH", 11.0)
    with pytest.raises(LayoutError, match="edge margin"):
        levelup.draw(db.Layout())


# the VDD-missing feed

def test_feed_runs_from_vddio_to_miss():
    ends, w, l, gate = levelup.feed_strips(DEVICES)
    assert ends == [("VDDIO", "f1"), ("f1", "f2"), ("f2", "f3"), ("f3", "f4"), ("f4", "miss")]
    assert (w, l, gate) == (0.3, 5.0, "VDD")


def test_feed_refuses_a_break_in_the_series():
    broken = dict(DEVICES)
    device = DEVICES["XFEED_3"]
    broken["XFEED_3"] = schematic.Device(device.name, ("f3", "VDD", "f9", "VDDIO"), device.model,
                                         device.w, device.l, device.m)
    with pytest.raises(LayoutError, match="XFEED_3"):
        levelup.feed_strips(broken)


def test_feed_refuses_two_lengths():
    mixed = dict(DEVICES)
    device = DEVICES["XFEED_5"]
    mixed["XFEED_5"] = schematic.Device(device.name, device.nodes, device.model, device.w, 4.0, device.m)
    with pytest.raises(LayoutError, match="one length"):
        levelup.feed_strips(mixed)


def test_feed_gates_are_five_strips_under_one_poly():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = levelup.draw(layout)
    shapes = lambda key: db.Region(cell.begin_shapes_rec(layout.layer(*r.LAYERS[key]))).merged()
    band = db.Region(db.DBox(0, sl.HVP_BAND[0], levelup.WIDTH, sl.HVP_BAND[1]).to_itype(0.001))
    gates = db.Region([p for p in (shapes("activ") & shapes("gatpoly") & band).each() if p.bbox().width() > 1000])
    boxes = [p.bbox().to_dtype(0.001) for p in gates.each()]
    assert len(boxes) == 5
    assert all(box.width() == pytest.approx(5.0) and box.height() == pytest.approx(0.3) for box in boxes)
    assert len({(box.left, box.right) for box in boxes}) == 1
    assert shapes("gatpoly").interacting(gates).count() == 1
