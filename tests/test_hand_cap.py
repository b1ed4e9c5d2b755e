"""The hand calculation of a net's wiring capacitance, on shapes whose answer is plain arithmetic."""

import math

import klayout.db as db
import pytest

from dovetail import parasitics, spice
from dovetail.study import hand_cap

TEXT = (spice.pdk_root() / parasitics.MAGIC_RULES).read_text()
DBU = 0.001


@pytest.fixture(scope="module")
def table():
    return hand_cap.read_table(TEXT)


def box(left, bottom, right, top):
    return db.Region(db.Box(int(left / DBU), int(bottom / DBU), int(right / DBU), int(top / DBU)))


def empty():
    return {name: db.Region() for name in ("poly", "metal1", "metal2", "metal3", "diffusion")}


def test_the_kit_table_reads(table):
    assert table.area["allm1"] == pytest.approx(35.015)
    assert table.perimeter["allm2"] == pytest.approx(34.798)
    assert table.overlap[("allm2", "allm1")] == pytest.approx(67.225)
    assert table.sidewall["allm1"] == pytest.approx((28.735, -0.057))


@pytest.mark.parametrize("garbled, error, message", [
    (TEXT.replace("defaultareacap     allm1 metal1 35.015", "defaultareacap     allm1 metal1 3x.015", 1),
     parasitics.ParasiticsError, "not a number"),
    (TEXT.replace("defaultsidewall    allm2 metal2 40.981 -0.033", "", 1), hand_cap.HandError, "sidewall allm2"),
    (TEXT.replace("\nvariants ()\n", "\nvariants (x)\n", 1), parasitics.ParasiticsError, "no nominal variant"),
    (TEXT.replace("defaultoverlap     allm2 metal2 allm1 metal1 67.225", "defaultoverlap     allm2 metal2 67.225", 1),
     parasitics.ParasiticsError, "fields"),
])
def test_a_garbled_table_fails(garbled, error, message):
    with pytest.raises(error, match=message):
        hand_cap.read_table(garbled)


def test_a_lone_wire_is_plate_and_fringe(table):
    own, others = empty(), empty()
    own["metal1"] = box(0, 0, 10, 1)
    terms = hand_cap.net_terms(own, others, db.Region(), table, DBU)
    assert terms.plate["metal1"] == pytest.approx(35.015 * 10.0)
    assert terms.sidewall["metal1"] == 0
    fraction = (2 / math.pi) * math.atan(0.02 * 35.015 * hand_cap.HALO)
    assert terms.fringe["metal1"] == pytest.approx(39.585 * 22.0 * fraction)
    assert terms.total == pytest.approx(35.015 * 10.0 + 39.585 * 22.0 * fraction)


def test_a_facing_wire_adds_its_sidewall_and_shortens_the_fringe(table):
    own, others = empty(), empty()
    own["metal1"] = box(0, 0, 10, 1)
    others["metal1"] = box(0, 1.5, 10, 2.5)
    terms = hand_cap.net_terms(own, others, db.Region(), table, DBU)
    assert terms.sidewall["metal1"] == pytest.approx(28.735 * 10.0 / (0.5 - 0.057), rel=1e-6)
    near = (2 / math.pi) * math.atan(0.02 * 35.015 * 0.5)
    far = (2 / math.pi) * math.atan(0.02 * 35.015 * hand_cap.HALO)
    assert terms.fringe["metal1"] == pytest.approx(39.585 * (10.0 * near + 12.0 * far), rel=1e-6)
    # the same wire twice as far couples less
    others["metal1"] = box(0, 2.0, 10, 3.0)
    assert hand_cap.net_terms(own, others, db.Region(), table, DBU).sidewall["metal1"] < terms.sidewall["metal1"]


def test_plates_go_to_the_first_conductor_above_and_below(table):
    own, others = empty(), empty()
    own["metal2"] = box(0, 0, 10, 1)
    others["metal1"] = box(0, 0, 4, 1)            # under 4 um2
    others["metal3"] = box(6, 0, 10, 1)           # over 4 um2
    terms = hand_cap.net_terms(own, others, db.Region(), table, DBU)
    expected = 67.225 * 4 + 18.18 * 6 + table.overlap[("allm3", "allm2")] * 4
    assert terms.plate["metal2"] == pytest.approx(expected)
    # the net's own Metal1 under the rest counts nothing and shields the substrate
    own["metal1"] = box(5, 0, 10, 1)
    terms = hand_cap.net_terms(own, others, db.Region(), table, DBU)
    assert terms.plate["metal2"] == pytest.approx(67.225 * 4 + 18.18 * 1 + table.overlap[("allm3", "allm2")] * 4)


def test_the_channels_are_the_device_models(table):
    own, others = empty(), empty()
    own["poly"] = box(0, 0, 0.13, 3)
    activ = box(-1, 1, 1, 2)
    terms = hand_cap.net_terms(own, others, activ, table, DBU)
    assert terms.plate["poly"] == pytest.approx(87.433 * 0.13 * 2)


def test_pair_of_sidewalls_and_fringe_limits():
    assert hand_cap.sidewall_cap(1.0, 0.5, 28.735, -0.057) == pytest.approx(28.735 / 0.443)
    with pytest.raises(hand_cap.HandError):
        hand_cap.sidewall_cap(1.0, 0.05, 28.735, -0.057)
    with pytest.raises(hand_cap.HandError):
        hand_cap.fringe_fraction(0.0, 35.0)
    assert hand_cap.fringe_fraction(0.2, 35.0) < hand_cap.fringe_fraction(2.0, 35.0) < 1.0


def test_a_missing_lvs_report_fails(tmp_path):
    with pytest.raises(hand_cap.HandError):
        hand_cap.load(tmp_path / "none.lvsdb", tmp_path / "none.gds", "cell", {})
