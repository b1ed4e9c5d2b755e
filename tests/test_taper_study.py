"""The taper sizing study: fingers, the variant kept, and the committed schematic."""

import pytest

from dovetail.cells import taper
from dovetail.study import taper as study

KEPT = study.Sizing(p1=2.4, n2=2.5, p2=3.6, n3=7.5, p3=18.0)


def test_fingers_fit_the_band_on_the_grid():
    assert KEPT.stages() == [(0.30, 2.40, 1), (1.25, 1.80, 2), (0.94, 2.25, 8)]
    assert study.Sizing(p1=2.5, n2=1.5, p2=3.6, n3=7.5, p3=22.5).stages()[0] == (0.30, 2.50, 1)


def test_a_finger_under_the_least_width_fails():
    # 2.6 um of PMOS takes two fingers, which split the 0.30 um NMOS into 0.15 um
    with pytest.raises(ValueError, match="finger of 0.15 um"):
        study.Sizing(p1=2.6, n2=1.5, p2=3.6, n3=7.5, p3=22.5).stages()


def test_committed_schematic_is_the_kept_variant(tmp_path):
    path = tmp_path / "dovetail_taper_hv.spice"
    path.write_text(study.subckt(KEPT))
    assert taper.sizes(taper.HV, path) == taper.sizes(taper.HV)


def test_worst_ratio_in_either_order():
    first = {"fs_125C": {"rise": 0.60, "fall": 0.72}, "fast_m40C": {"rise": 0.70, "fall": 0.65}}
    second = dict(reversed(list(first.items())))
    for ratios in (first, second):
        assert study.worst_ratio(ratios) == (0.72, "fs_125C", "fall")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        study.worst_ratio({})


def test_pick_takes_the_least_worst_then_the_smaller_width():
    small = study.Sizing(p1=1.8, n2=2.5, p2=3.6, n3=7.5, p3=18.0)
    wide = study.Sizing(p1=2.4, n2=2.5, p2=3.6, n3=7.5, p3=22.5)
    better = study.Sizing(p1=2.4, n2=3.5, p2=3.6, n3=7.5, p3=22.5)
    ratios = {small: {"c": {"rise": 0.70, "fall": 0.7204}}, wide: {"c": {"rise": 0.70, "fall": 0.7196}},
              better: {"c": {"rise": 0.70, "fall": 0.7149}}}
    for order in (list(ratios), list(reversed(list(ratios)))):
        assert study.pick({sizing: ratios[sizing] for sizing in order}) == better
    del ratios[better]
    # 0.7204 and 0.7196 round to one figure: the smaller total width is kept
    for order in (list(ratios), list(reversed(list(ratios)))):
        assert study.pick({sizing: ratios[sizing] for sizing in order}) == small


def test_pick_of_nothing_fails():
    with pytest.raises(ValueError, match="no variant"):
        study.pick({})
