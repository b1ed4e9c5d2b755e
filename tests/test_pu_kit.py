"""The kit-ratio run of the pull-up path: deck assembly, ratios, worst corners and limits."""

import pytest

from dovetail import spice
from dovetail.study import levelup as study
from dovetail.study import pu_kit

TYP = study.Corner("typ_27C", "tt", 1.2, 3.3, 27)
BOUNDS = {"rise": 0.85, "fall": 0.85}


def test_ratios_keep_each_edge_apart():
    row = pu_kit.Row("typ_27C", (300e-12, 600e-12), (1000e-12, 800e-12))
    assert row.ratios["rise"] == pytest.approx(0.30)
    assert row.ratios["fall"] == pytest.approx(0.75)


def test_worst_is_the_greatest_ratio_in_either_order():
    low = pu_kit.Row("typ_27C", (500e-12, 500e-12), (1000e-12, 1000e-12))
    high = pu_kit.Row("fs_125C", (700e-12, 400e-12), (1000e-12, 1000e-12))
    for rows in ([low, high], [high, low]):
        assert pu_kit.worst(rows, "rise").corner == "fs_125C"
        assert pu_kit.worst(rows, "fall").corner == "typ_27C"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no rows"):
        pu_kit.worst([], "rise")


def test_a_ratio_just_past_its_bound_is_a_miss():
    at = pu_kit.Row("typ_27C", (850e-12, 100e-12), (1000e-12, 1000e-12))
    past = pu_kit.Row("fs_125C", (100e-12, 850.1e-12), (1000e-12, 1000e-12))
    assert pu_kit.misses([at, past], BOUNDS) == [("fs_125C", "fall", pytest.approx(0.8501))]


def test_limits_come_from_the_specification():
    assert pu_kit.limits() == BOUNDS


def test_limits_without_the_row_fail(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('kind = "cells"\n[[spec]]\nname = "pu_vs_kit_rise"\nfigure = "skew.x"\nmax = 0.85\n')
    with pytest.raises(ValueError, match="no row pu_vs_kit_fall"):
        pu_kit.limits(path)


def test_deck_puts_the_corner_after_the_title(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = pu_kit.deck("* title\nVa a 0 {vdd}\n.end\n", TYP, [netlist])
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:6] == [".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt",
                          ".param vdd = 1.2", ".param vddio = 3.3", ".temp 27"]
    assert lines[6] == f".include {netlist.resolve()}"
    assert lines[7:] == ["Va a 0 {vdd}", ".end"]


def test_deck_takes_the_bench_includes_from_the_bench_folder(tmp_path):
    for folder in ("wires", "benches"):
        (tmp_path / folder).mkdir()
    (tmp_path / "wires" / "lane.sp").write_text("* wires\n")
    text = pu_kit.deck("* title\n.include ../wires/lane.sp\n.end\n", TYP, [], tmp_path / "benches")
    assert f".include {(tmp_path / 'wires' / 'lane.sp').resolve()}" in text.splitlines()


def test_deck_with_an_include_that_is_not_there_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    with pytest.raises(FileNotFoundError, match="lane.sp, which is not there"):
        pu_kit.deck("* title\n.include ../wires/lane.sp\n.end\n", TYP, [], tmp_path / "benches")


def test_skew_bench_includes_the_lane_wires():
    assert "\n.include ../build/lane/lane_wires.sp\n" in pu_kit.OURS_DECK.read_text()


def test_deck_without_a_title_fails():
    with pytest.raises(ValueError, match="title"):
        pu_kit.deck("Va a 0 1\n.end\n", TYP, [])


def test_a_delay_that_never_comes_fails(tmp_path):
    # D never rises, so neither crossing exists
    body = ("* no edge\nVd d 0 0\nVpu pu 0 {vddio}\n.tran 10p 1n\n"
            ".meas tran t_pu_rise TRIG v(d) VAL=0.6 RISE=1 TARG v(pu) VAL=1.65 FALL=1\n"
            ".meas tran t_pu_fall TRIG v(d) VAL=0.6 FALL=1 TARG v(pu) VAL=1.65 RISE=1\n"
            ".control\nrun\n.endc\n.end\n")
    with pytest.raises(spice.MeasureError, match="no delay for t_pu_rise, t_pu_fall"):
        pu_kit.run_deck(pu_kit.deck(body, TYP, []), tmp_path / "run")


def test_both_benches_share_stimulus_and_load():
    def shared(path):
        return [line for line in path.read_text().splitlines()
                if line.startswith((".param", "Vv", "Vd ", "Xpu_load", ".tran", "meas tran t_pu_", "let half_"))]
    assert shared(pu_kit.OURS_DECK) == shared(pu_kit.KIT_DECK)
    assert any(line.startswith("Xpu_load") for line in shared(pu_kit.OURS_DECK))
    assert sum(line.startswith("meas tran t_pu_") for line in shared(pu_kit.OURS_DECK)) == 2


def test_kit_path_against_the_first_design_review(tmp_path):
    # R1 of the first design review: the kit's pre-driver on the same PU load takes 1104/1205 ps
    # at typ_27C before extraction. 1 % catches a swapped edge (9 % apart) and a factor of 2.
    rise, fall = pu_kit.kit_delays(TYP, tmp_path / "kit")
    assert rise * 1e12 == pytest.approx(1104, rel=0.01)
    assert fall * 1e12 == pytest.approx(1205, rel=0.01)


def fake_rows(monkeypatch, tmp_path, ours):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in pu_kit.OUR_CELLS:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(pu_kit, "BUILD", tmp_path / "runs")
    monkeypatch.setattr(pu_kit, "measure",
                        lambda corner, folder, paths: pu_kit.Row(corner.name, ours, (1e-9, 1e-9)))
    return ["--netlists", str(netlists), "--jobs", "1", "--check"]


def test_check_fails_on_a_miss(monkeypatch, tmp_path):
    assert pu_kit.main(fake_rows(monkeypatch, tmp_path, (0.70e-9, 0.8501e-9))) == 1


def test_check_passes_at_the_bound(monkeypatch, tmp_path):
    assert pu_kit.main(fake_rows(monkeypatch, tmp_path, (0.85e-9, 0.70e-9))) == 0
    assert (tmp_path / "runs" / "extracted" / "figures.csv").read_text().count("\n") == 8


def test_missing_netlist_fails(tmp_path):
    assert pu_kit.main(["--netlists", str(tmp_path), "--check"]) == 1
