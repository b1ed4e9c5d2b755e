"""Our rule values and slice against the kit's rules as PDKMaster and c4m hold them."""

import pytest
from c4m.pdk import ihpsg13g2

from dovetail import slice as sl
from dovetail.pcells import rules as r

PRIMITIVES = ihpsg13g2.tech.primitives


@pytest.mark.parametrize("layer, attribute, ours", [
    ("Activ", "min_space", r.ACTIV_SPACE),
    ("GatPoly", "min_space", r.POLY_SPACE),
    ("Cont", "width", r.CONT),
    ("Cont", "min_space", r.CONT_SPACE),
    ("Metal1", "min_space", r.M1_SPACE),
    ("Metal2", "min_width", r.M2_WIDTH),
    ("Metal2", "min_space", r.M2_SPACE),
    ("Metal2", "min_area", r.M2_AREA),
    ("Via1", "width", r.VIA),
])
def test_layer_rules_match_pdkmaster(layer, attribute, ours):
    assert getattr(PRIMITIVES[layer], attribute) == pytest.approx(ours)


@pytest.mark.parametrize("flavour", ["lv", "hv"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_rules_match_pdkmaster(flavour, kind):
    computed = PRIMITIVES[f"sg13g2_{flavour}_{kind}"].computed
    assert computed.min_l == pytest.approx(r.MIN_LENGTH[flavour])
    assert computed.min_polyactive_extension == pytest.approx(r.POLY_ENDCAP)
    assert computed.min_contactgate_space == pytest.approx(r.CONT_GATE_SPACE)
    # the PCells need a contact row inside Activ, so their least width is at or above the kit's
    assert r.MIN_WIDTH >= computed.min_w


def test_c4m_canvases_do_not_fit_the_slice():
    heights = [ihpsg13g2.stdcellcanvas._cell_height, ihpsg13g2.stdcell3v3canvas._cell_height]
    assert heights == [pytest.approx(5.31), pytest.approx(5.53)]
    assert all(height < sl.HEIGHT / 2 for height in heights)
