"""The two-dimensional field solution against a plate capacitor worked out from the kit's stack."""

import pytest

from dovetail import parasitics, spice
from dovetail.study import field2d, hand_cap

ITF = (spice.pdk_root() / parasitics.LAYER_STACK).read_text()


@pytest.fixture(scope="module")
def stack():
    return parasitics.read_stack(ITF)


def test_the_kit_stack_reads(stack):
    assert stack.conductors["Metal1"] == pytest.approx((1.08, 1.50))
    assert stack.conductors["Metal2"] == pytest.approx((2.00, 2.49))
    assert stack.widths["Metal2"] == pytest.approx(0.2)
    assert stack.sheets["Metal2"] == pytest.approx(0.088)
    assert stack.permittivity(0.2) == pytest.approx(3.95)
    assert stack.permittivity(1.5) == pytest.approx(4.1)


def test_plate_per_area_is_the_series_stack_under_metal1(stack):
    """Two wide Metal1 wires of 10 and 20 um differ by 10 um of plate: the fringe cancels, and
    the plate per area is eps0 / sum(t / er) of fox, nitride and dummyOx, 33.6 aF/um2, which
    the kit's table gives as 35.0 aF/um2."""
    wide = field2d.solve([field2d.Wire("Metal1", 0.0, 20.0)], stack, step=0.04)[0, 0]
    narrow = field2d.solve([field2d.Wire("Metal1", 0.0, 10.0)], stack, step=0.04)[0, 0]
    by_hand = field2d.EPSILON_0 / (0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1)
    assert by_hand == pytest.approx(33.6, abs=0.05)
    assert (wide - narrow) / 10.0 == pytest.approx(by_hand, rel=0.03)
    table = hand_cap.read_table((spice.pdk_root() / parasitics.MAGIC_RULES).read_text())
    assert table.area["allm1"] == pytest.approx(by_hand, rel=0.05)


def test_the_matrix_is_symmetric_and_coupling_falls_with_spacing(stack):
    near = field2d.solve([field2d.Wire("Metal2", 0.0, 0.2), field2d.Wire("Metal2", 0.4, 0.6)], stack, step=0.04)
    far = field2d.solve([field2d.Wire("Metal2", 0.0, 0.2), field2d.Wire("Metal2", 1.2, 1.4)], stack, step=0.04)
    assert near[0, 1] == pytest.approx(near[1, 0], rel=1e-6)
    assert near[0, 1] < 0 and near[0, 0] > -near[0, 1]
    assert -far[0, 1] < -near[0, 1]


@pytest.mark.parametrize("garbled", [
    "",
    "DIELECTRIC ox {ER=4.1}\n",                               # no thickness
    "DIELECTRIC ox {THICKNESS=abc ER=4.1}\n",
    "DIELECTRIC ox {THICKNESS=1.0 ER=0.5}\n",                 # below vacuum
    "CONDUCTOR Metal1 {THICKNESS=0.4 WMIN=x}\nDIELECTRIC ox {THICKNESS=1 ER=4}\n",
])
def test_a_garbled_stack_fails(garbled):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.read_stack(garbled)


def test_solve_refuses_what_it_cannot_grid(stack):
    with pytest.raises(field2d.FieldError, match="no conductor"):
        field2d.solve([field2d.Wire("Metal9", 0.0, 1.0)], stack)
    with pytest.raises(field2d.FieldError, match="narrower"):
        field2d.solve([field2d.Wire("Metal1", 0.0, 0.01)], stack)
    with pytest.raises(field2d.FieldError, match="overlaps"):
        field2d.solve([field2d.Wire("Metal1", 0.0, 1.0), field2d.Wire("Metal1", 0.5, 1.5)], stack, step=0.04)


def test_interpolate_goes_through_its_points_and_on_as_a_power_law():
    points = [(0.4, 60.0), (0.2, 100.0), (0.8, 30.0)]
    assert field2d.interpolate(points, 0.2) == pytest.approx(100.0)
    assert field2d.interpolate(points, 0.8) == pytest.approx(30.0)
    assert field2d.interpolate(points, 1.6) == pytest.approx(15.0)      # 1/s beyond the last two
    assert 60.0 < field2d.interpolate(points, 0.3) < 100.0
    for bad in ([(0.2, 100.0)], [(0.2, 100.0), (0.2, 50.0)], [(0.2, 0.0), (0.4, 10.0)]):
        with pytest.raises(field2d.FieldError):
            field2d.interpolate(bad, 0.3)
    with pytest.raises(field2d.FieldError):
        field2d.interpolate(points, 0.0)
