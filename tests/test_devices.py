"""Device strings through PDKMaster: placement, grid, clipping, and which parts fall back."""

import klayout.db as db
import pytest

from dovetail import slice as sl
from dovetail.cells import build
from dovetail.pcells import devices, rules
from dovetail.pcells.canvas import Canvas, Mos
from dovetail.pcells.stacked_pair import draw_stacked_pair

GRID_DBU = 5        # 0.005 um in database units


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*rules.LAYERS[name]))).merged()


def off_grid(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        for shape in db.Region(cell.begin_shapes_rec(index)).each():
            for point in shape.each_point_hull():
                if point.x % GRID_DBU or point.y % GRID_DBU:
                    return layout.get_info(index), point
    return None


def test_string_activ_is_one_piece_of_the_planned_width(layout):
    canvas = Canvas(layout, "string", 6.0)
    device = canvas.mos("lvn", 0.5, 0.74, 0.13, ["A", "A", "B"], ["VSS", "Y", "VSS", "Z"])
    activ = list(region(canvas.cell, "activ").each())
    assert len(activ) == 1
    box = activ[0].bbox().to_dtype(layout.dbu)
    assert box.left == pytest.approx(0.5)
    assert box.right == pytest.approx(0.5 + device.width)
    assert box.bottom == pytest.approx(sl.LVN_BAND[0])


def test_contact_column_of_odd_height_lands_on_grid(layout):
    # 0.745 um is an odd number of grid steps, so a centred wire would sit half a step off
    canvas = Canvas(layout, "odd", 4.0)
    canvas.mos("hvn", 0.5, 0.745, 0.45, ["A"], ["VSS", "Y"])
    assert off_grid(canvas.cell) is None
    box = region(canvas.cell, "activ").bbox().to_dtype(layout.dbu)
    assert box.bottom == pytest.approx(sl.HVN_BAND[0])
    assert box.top == pytest.approx(sl.HVN_BAND[0] + 0.745)


def test_stepped_activ_steps_act_c_from_the_wider_gate(layout):
    canvas = Canvas(layout, "stepped", 6.0)
    device = canvas.mos("hvp", 0.5, [0.60, 1.50], 0.45, ["P", "Q"], ["VDDIO", None, "Y"])
    _, gates, _ = device.columns()
    wide_gate_left = 0.5 + gates[1] - 0.45 / 2
    activ = region(canvas.cell, "activ")
    # just above the narrow gate's top, Activ starts Act.c left of the wide gate
    probe_y = sl.HVP_BAND[0] + 0.60 + 0.05
    row = activ & db.Region(db.DBox(0, probe_y, 6.0, probe_y + 0.01).to_itype(layout.dbu))
    left = row.bbox().to_dtype(layout.dbu).left
    assert left == pytest.approx(wide_gate_left - rules.ACTIV_STEP_SPACE)


def test_band_layers_stay_inside_the_cell(layout):
    canvas = Canvas(layout, "edge", 2.0)
    canvas.furniture()
    canvas.mos("hvp", sl.EDGE_MARGIN, 1.0, 0.45, ["A"], ["VDDIO", "Y"])
    for name in ("nwell", "psd", "thickgateox"):
        box = region(canvas.cell, name).bbox().to_dtype(layout.dbu)
        assert box.left >= -1e-6 and box.right <= 2.0 + 1e-6, name


def test_pdkmaster_draws_every_gate_and_column(layout, monkeypatch):
    calls = {"transistor": 0, "diffusion_contact": 0, "gate_contact": 0}
    for name in calls:
        original = getattr(devices.Drawing, name)

        def counted(self, *args, _name=name, _original=original, **kwargs):
            calls[_name] += 1
            return _original(self, *args, **kwargs)
        monkeypatch.setattr(devices.Drawing, name, counted)
    canvas = Canvas(layout, "count", 6.0)
    canvas.mos("lvp", 0.5, 1.0, 0.13, ["A", "A", "B"], ["VDD", "Y", None, "Z"])
    assert calls == {"transistor": 3, "diffusion_contact": 3, "gate_contact": 3}


@pytest.mark.parametrize("flavours, bridges", [(("hv", "hv"), 0), (("lv", "lv"), 0), (("lv", "hv"), 2)])
def test_pairs_draw_through_pdkmaster_and_a_mixed_pair_adds_bridges(layout, monkeypatch, flavours, bridges):
    transistors, activ = [], []
    original = devices.Drawing.transistor
    monkeypatch.setattr(devices.Drawing, "transistor",
                        lambda self, *args, **kwargs: (transistors.append(args), original(self, *args, **kwargs)))
    box = Canvas.box
    monkeypatch.setattr(Canvas, "box", lambda self, layer, *args, **kwargs: (
        activ.append(args) if layer == "activ" else None, box(self, layer, *args, **kwargs))[1])
    lengths = [0.13 if flavour == "lv" else 0.45 for flavour in flavours]
    draw_stacked_pair(layout, "pair", flavours[0], flavours[1], "nmos", 0.5, 0.5, *lengths, 2, False)
    assert len(transistors) == 4
    assert len(activ) == bridges


def test_mixed_pair_keeps_its_oxide_off_the_thin_gate(layout):
    cell = draw_stacked_pair(layout, "mixed", "lv", "hv", "nmos", 1.2, 0.3, 0.13, 0.45, 1, False)
    oxide = region(cell, "thickgateox")
    gate = region(cell, "gatpoly") & region(cell, "activ")
    thin = [polygon for polygon in gate.each() if polygon.bbox().width() == 130]
    assert len(thin) == 1
    grown = db.Region(thin[0]).sized(round(0.34 / layout.dbu) - 1)
    assert (grown & oxide).is_empty()


def test_row_cells_on_grid(layout):
    for name in build.GENERATORS:
        cell = build.GENERATORS[name](layout)
        assert off_grid(cell) is None, name


def test_row_cells_match_the_planned_columns(layout):
    cell = build.GENERATORS["dovetail_inv_lv"](layout)
    contacts = region(cell, "cont")
    planned = Mos("lvn", 0.74, 0.13, ["A"], ["VSS", "Y"]).columns()[0]
    xs = sorted({round(polygon.bbox().center().x * layout.dbu, 3) for polygon in contacts.each()
                 if polygon.bbox().center().y * layout.dbu < sl.LVN_BAND[0] + 0.74})
    assert xs == pytest.approx([0.30 + x for x in planned])
