"""The PU load's gate capacitance, simulated against the gate worked out from the kit's model card."""

import pytest

from dovetail.study import levelup as study
from dovetail.study import pu_load

TYP = study.Corner("typ_27C", "tt", 1.2, 3.3, 27)


def test_deck_places_the_stage_pull_up():
    assert "Xload vddio g vddio vddio sg13_hv_pmos w=6.66u l=0.6u m=16" in pu_load.deck(TYP)


def test_simulated_load_against_the_model_card(tmp_path):
    card = pu_load.card_capacitance(TYP)
    values = pu_load.simulate(TYP, tmp_path / "run")
    # the inverted channel sits a little below the oxide, so the gate capacitance is somewhat
    # under the card's figure; a factor of 2 either way falls outside
    assert 0.80 < values["c_inv"] / card < 1.05
    # charge over the 0 to VDDIO swing: the plan's 268 fF, from the kit's netlist
    assert values["c_swing"] * 1e15 == pytest.approx(268, rel=0.03)
