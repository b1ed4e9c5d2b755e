"""The PU load's gate capacitance against Cox * W * (L + 2 lov) from the kit's model card."""

import pytest

from dovetail import spice
from dovetail.kit import KIT
from dovetail.study import levelup as study
from dovetail.study import pu_load

TYP = study.Corner("typ_27C", "tt", 1.2, 3.3, 27)
CARD = """.model sg13g2_hv_nmos_psp psp103va type = +1
+ toxo = '7.4256e-09*sg13g2_hv_nmos_toxo' epsroxo = 3.9
+ lov = '6.3866e-08 -((1-pre_layout)*1e-08 )'
.model sg13g2_hv_pmos_psp psp103va type = -1
+ toxo = '6.945e-09*sg13g2_hv_pmos_toxo' epsroxo = 3.9 nsubo = 4.2268e+23
+ toxovo = '6.945e-09*sg13g2_hv_pmos_toxovo'
+ lov = '3.471e-08 -((1-pre_layout)*2.4e-08 )' lovd = 0.0
"""


def test_model_parameters_of_the_pmos_not_the_nmos():
    found = pu_load.model_parameters(CARD)
    assert found == {"toxo": 6.945e-9, "epsroxo": 3.9, "lov": 3.471e-8}


def test_hand_capacitance():
    # 3.9 * 8.854e-12 / 6.945e-9 = 4.972 fF/um2, over 106.56 um by (0.60 + 2 * 0.03471) um
    hand = pu_load.hand_capacitance({"toxo": 6.945e-9, "epsroxo": 3.9, "lov": 3.471e-8})
    assert hand * 1e15 == pytest.approx(354.7, abs=0.1)


def test_card_without_the_model_fails():
    with pytest.raises(ValueError, match="no .model sg13g2_hv_pmos_psp"):
        pu_load.model_parameters(CARD.split(".model sg13g2_hv_pmos_psp")[0])


def test_card_without_toxo_fails():
    with pytest.raises(ValueError, match="no toxo"):
        pu_load.model_parameters(CARD.replace("toxo = '6.945e-09", "tox = '6.945e-09"))


def test_implausible_oxide_fails():
    with pytest.raises(ValueError, match="implausible"):
        pu_load.model_parameters(CARD.replace("6.945e-09*sg13g2_hv_pmos_toxo", "6.945e-06"))


def test_simulated_load_against_the_hand_figure(tmp_path):
    card = (spice.pdk_root() / KIT / pu_load.MODEL_CARD).read_text()
    hand = pu_load.hand_capacitance(pu_load.model_parameters(card))
    values = pu_load.simulate(TYP, tmp_path / "run")
    # the inverted channel sits a little below the oxide, so the gate capacitance is somewhat
    # under Cox; a factor of 2 either way falls outside
    assert 0.80 < values["c_inv"] / hand < 1.05
    # charge over the 0 to VDDIO swing: the plan's 268 fF, from the kit's netlist
    assert values["c_swing"] * 1e15 == pytest.approx(268, rel=0.03)
