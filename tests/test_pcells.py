import klayout.db as db
import pytest

from dovetail.pcells import inverter as inverter_module
from dovetail.pcells import library, rules
from dovetail.pcells.canvas import LayoutError
from dovetail.pcells.inverter import draw_inverter
from dovetail.pcells.stacked_pair import draw_stacked_pair
from dovetail.pcells.tap import draw_tap


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def inverter(layout, **changes):
    parameters = {"flavour": "lv", "wn": 0.74, "wp": 1.12, "l": 0.13, "fingers": 1}
    parameters.update(changes)
    return draw_inverter(layout, f"inv{layout.cells()}", **parameters)


def pair(layout, **changes):
    return draw_stacked_pair(layout, f"pair{layout.cells()}", **changes)


# parameter limits
@pytest.mark.parametrize("changes, parameter", [
    ({"wn": 0.295}, "wn"),
    ({"wp": 0.295}, "wp"),
    ({"wn": 0.302}, "wn"),
    ({"l": 0.125}, "l"),
    ({"flavour": "hv", "wn": 1.0, "wp": 2.0, "l": 0.445}, "l"),
    ({"fingers": 0}, "fingers"),
    ({"flavour": "mv"}, "flavour"),
])
def test_inverter_rejects(layout, changes, parameter):
    with pytest.raises(LayoutError, match=rf"^{parameter} ="):
        inverter(layout, **changes)


@pytest.mark.parametrize("changes", [
    {"wn": 0.30, "wp": 0.30},
    {"l": 0.13},
    {"flavour": "hv", "wn": 0.30, "wp": 0.30, "l": 0.45},
])
def test_inverter_accepts_limits(layout, changes):
    assert inverter(layout, **changes).bbox().width() > 0


@pytest.mark.parametrize("changes, parameter", [
    ({"w1": 0.295}, "w1"),
    ({"w2": 0.302}, "w2"),
    ({"flavour1": "lv", "l1": 0.125}, "l1"),
    ({"l2": 0.445}, "l2"),
    ({"fingers": 0}, "fingers"),
    ({"flavour2": "mv"}, "flavour2"),
    ({"type": "bjt"}, "type"),
])
def test_stacked_pair_rejects(layout, changes, parameter):
    with pytest.raises(LayoutError, match=rf"^{parameter} ="):
        pair(layout, **changes)


def test_stacked_pair_accepts_limits(layout):
    cell = pair(layout, flavour1="lv", flavour2="hv", w1=0.30, w2=0.30, l1=0.13, l2=0.45,
                middle_contact=True)
    labels = {shape.text.string for shape in cell.shapes(layout.layer(8, 25)).each()}
    assert labels == {"D", "G1", "G2", "S", "M", "B"}


def test_tap_rejects(layout):
    with pytest.raises(LayoutError, match="substrate"):
        draw_tap(layout, "tap_none", False, False, False, 2.0)
    with pytest.raises(LayoutError, match="^width ="):
        draw_tap(layout, "tap_narrow", width=1.5)
    with pytest.raises(LayoutError, match="^width ="):
        draw_tap(layout, "tap_off_site", width=2.25)


# the KLayout library
@pytest.mark.parametrize("name, layers", [
    ("inverter", ("activ", "gatpoly", "metal1", "metal2")),
    ("stacked_pair", ("activ", "gatpoly", "metal1")),
    ("tap", ("activ", "metal1")),
])
def test_library_defaults(layout, name, layers):
    registered = library.register()
    assert db.Library.library_by_name("dovetail") is registered
    assert registered.layout().pcell_declaration(name) is not None

    cell = layout.create_cell(name, "dovetail", {})
    assert cell is not None
    for layer in layers:
        index = layout.layer(*rules.LAYERS[layer])
        assert not cell.begin_shapes_rec(index).at_end(), f"{name} has nothing on {layer}"


def test_library_unknown_pcell(layout):
    library.register()
    assert layout.create_cell("no_such_cell", "dovetail", {}) is None


# risers across the top and bottom edges

def _canvas(layout):
    from dovetail.pcells.canvas import Canvas
    return Canvas(layout, "edge_riser", 4.0)


def test_riser_across_an_edge_must_sit_on_a_track(layout):
    from dovetail import slice as sl
    canvas = _canvas(layout)
    canvas.riser("VDD", 1.25, 14.0, sl.HEIGHT, via1=(sl.HEIGHT,))
    canvas.riser("VSS", 2.75, 1.0, 0.0, via1=(0.0,))
    for x in (1.26, 1.24, 1.0):
        with pytest.raises(LayoutError, match="off the routing grid"):
            canvas.riser("VDD", x, 14.0, sl.HEIGHT)
    with pytest.raises(LayoutError, match="off the routing grid"):
        canvas.riser("VSS", 2.74, 1.0, 0.0)


def test_riser_inside_the_cell_may_sit_anywhere(layout):
    canvas = _canvas(layout)
    canvas.riser("a", 1.26, 4.0, 6.0, via1=(4.0, 6.0))


def test_nearest_and_next_track():
    from dovetail import slice as sl
    assert sl.nearest_track(14.76) == 14.75 and sl.nearest_track(14.49) == 14.25
    assert sl.next_track(10.08) == 10.25 and sl.next_track(10.25) == 10.25
    assert sl.on_route_grid(10.25) and not sl.on_route_grid(10.26)


# a flavour chosen in the parameter editor
@pytest.mark.parametrize("flavour, given, expected", [
    ("hv", (0.74, 1.12, 0.13), (0.74, 1.12, 0.45)),
    ("lv", (2.50, 2.50, 0.45), (1.90, 2.20, 0.45)),
    ("lv", (1.905, 2.205, 0.13), (1.90, 2.20, 0.13)),
    ("lv", (1.90, 2.20, 0.13), (1.90, 2.20, 0.13)),
    ("lv", (2.30, 1.00, 0.13), (1.90, 1.00, 0.13)),
    ("lv", (1.00, 2.30, 0.13), (1.00, 2.20, 0.13)),
    ("hv", (0.295, 0.20, 0.445), (0.30, 0.30, 0.45)),
    ("hv", (2.50, 2.505, 2.00), (2.50, 2.50, 2.00)),
    ("mv", (0.10, 0.10, 0.10), (0.10, 0.10, 0.10)),
])
def test_inverter_fits_a_new_flavour(flavour, given, expected):
    assert inverter_module.fit_flavour(flavour, *given) == pytest.approx(expected)


@pytest.mark.parametrize("flavour, given, expected", [
    ("hv", 0.13, 0.45), ("hv", 0.445, 0.45), ("lv", 0.45, 0.45), ("lv", 0.125, 0.13), ("mv", 0.10, 0.10),
])
def test_length_fits_a_new_flavour(flavour, given, expected):
    assert inverter_module.fit_length(flavour, given) == pytest.approx(expected)


def coerce(layout, pcell, given, chosen):
    library.register()
    return library.coerced(layout, pcell, {**given, **chosen})


def test_coercion_of_an_unknown_pcell_fails(layout):
    library.register()
    with pytest.raises(KeyError, match="no PCell no_such_cell"):
        library.coerced(layout, "no_such_cell", {})


def test_library_moves_an_inverter_to_its_new_flavour(layout):
    to_hv = coerce(layout, "inverter", {}, {"flavour": "hv"})
    assert (to_hv["l"], to_hv["wn"], to_hv["wp"], to_hv["fitted_flavour"]) == (0.45, 0.74, 1.12, "hv")
    back = coerce(layout, "inverter", {**to_hv, "wn": 2.5, "wp": 2.5}, {"flavour": "lv"})
    assert (back["l"], back["wn"], back["wp"]) == pytest.approx((0.45, 1.90, 2.20))
    assert layout.create_cell("inverter", "dovetail", to_hv).bbox().width() > 0


def test_library_moves_each_device_of_a_pair(layout):
    given = {"flavour1": "lv", "flavour2": "lv", "fitted_flavour1": "lv", "fitted_flavour2": "lv",
             "l1": 0.13, "l2": 0.13}
    assert [coerce(layout, "stacked_pair", given, {"flavour2": "hv"})[key] for key in ("l1", "l2")] == [0.13, 0.45]
    assert [coerce(layout, "stacked_pair", given, {"flavour1": "hv"})[key] for key in ("l1", "l2")] == [0.45, 0.13]


@pytest.mark.parametrize("pcell, parameters", [
    ("inverter", {"wn": 0.295}),
    ("inverter", {"flavour": "hv", "fitted_flavour": "hv", "l": 0.445, "wn": 1.0, "wp": 2.0}),
    ("stacked_pair", {"flavour1": "lv", "fitted_flavour1": "lv", "l1": 0.125}),
])
def test_library_leaves_a_bad_size_of_the_same_flavour(layout, pcell, parameters):
    assert coerce(layout, pcell, parameters, {}) == {**coerce(layout, pcell, {}, {}), **parameters}
    assert layout.create_cell(pcell, "dovetail", parameters).bbox().area() == 0
