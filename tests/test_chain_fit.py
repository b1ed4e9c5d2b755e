"""The 1.2 V chain study: its subckt, its deck, its figures and its choice."""

import pytest

from dovetail import spice
from dovetail.study import chain_fit
from dovetail.study import skew_fit
from dovetail.study.levelup import load_corners

CORNERS = load_corners()
BENCH = "* bench\nXlevelup d y vdd vddio vss dovetail_levelup\nXdelay y yd vdd vddio vss dovetail_delay_fixed\n.end\n"


def point(chain, typical, worst):
    """A point whose skews are `typical` ps at typ_27C and `worst` ps at fs_125C, 1 ps elsewhere."""
    runs = []
    for corner in CORNERS:
        skew = typical if corner.name == skew_fit.TYPICAL else worst if corner.name == "fs_125C" else 1.0
        values = {name: 500e-12 for name in skew_fit.DELAYS}
        values.update(skew_rise_ps=skew, skew_fall_ps=-skew)
        runs.append(skew_fit.Run(corner.name, values))
    return skew_fit.Point(chain.label, chain.sizes(), runs)


def test_subckt_alternates_strengths_on_the_grid():
    lines = chain_fit.subckt(chain_fit.Chain(0.42, 1.15)).splitlines()
    assert lines[1] == ".subckt dovetail_chain A Y VDD VDDIO VSS"
    assert lines[2:4] == ["XN1 n1 A VSS VSS sg13_lv_nmos w=0.345u l=0.42u",
                          "XP1 n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.42u"]
    assert lines[8:10] == ["XN4 Y n3 VSS VSS sg13_lv_nmos w=0.3u l=0.42u",
                           "XP4 Y n3 VDD VDD sg13_lv_pmos w=0.69u l=0.42u"]
    assert chain_fit.Chain(0.4123, 1.17).widths() == (0.35, 0.6, 0.3, 0.7)
    assert chain_fit.Chain(0.4123, 1.17).sizes()["length_um"] == 0.41


def test_odd_stage_count_fails():
    with pytest.raises(ValueError, match="even"):
        chain_fit.Chain(0.42, 1.1, stages=3)


def test_sizes_under_the_least_fail():
    with pytest.raises(ValueError, match="length 0.12 um"):
        chain_fit.Chain(0.12, 1.1)
    with pytest.raises(ValueError, match="width 0.27 um"):
        chain_fit.Chain(0.42, 0.9)


def test_deck_swaps_the_delay_for_the_chain():
    lines = chain_fit.deck(BENCH).splitlines()
    assert lines == BENCH.splitlines()[:2] + ["Xchain d yd vdd vddio vss dovetail_chain", ".end"]


def test_the_bench_has_its_delay_once():
    assert "Xchain d yd vdd vddio vss dovetail_chain" in chain_fit.deck(skew_fit.BENCH.read_text())


def test_deck_without_the_delay_or_with_two_fails():
    with pytest.raises(ValueError, match="0 times"):
        chain_fit.deck("* bench\n.end\n")
    with pytest.raises(ValueError, match="2 times"):
        chain_fit.deck(BENCH + BENCH)


def test_chosen_rows_read_back(tmp_path):
    chain = chain_fit.Chain(0.42, 1.1)
    chain_fit.write_csv([point(chain, 5.0, 90.0)], tmp_path / "chosen.csv")
    rows = chain_fit.read_chosen(tmp_path / "chosen.csv")
    assert [row["corner"] for row in rows] == [corner.name for corner in CORNERS]
    assert rows[-1]["skew_fall_ps"] == -90.0 and rows[0]["wn_odd_um"] == 0.33


def test_missing_chosen_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        chain_fit.read_chosen(tmp_path / "chosen.csv")


def test_garbled_chosen_row_fails(tmp_path):
    path = tmp_path / "chosen.csv"
    chain_fit.write_csv([point(chain_fit.Chain(0.42, 1.1), 5.0, 90.0)], path)
    path.write_text(path.read_text().replace(",90.0,", ",ninety,"))
    with pytest.raises(ValueError, match="not a number"):
        chain_fit.read_chosen(path)


def test_choice_takes_the_smaller_worst_skew_in_either_order():
    near = point(chain_fit.Chain(0.40, 1.1), 14.0, 150.0)
    far = point(chain_fit.Chain(0.44, 1.1), 2.0, 220.0)
    for points in ([near, far], [far, near]):
        assert chain_fit.choose(points, CORNERS) is near


def test_choice_passes_over_a_typical_skew_past_the_bound():
    past = point(chain_fit.Chain(0.40, 1.1), 16.0, 100.0)
    held = point(chain_fit.Chain(0.44, 1.1), 15.0, 200.0)
    for points in ([past, held], [held, past]):
        assert chain_fit.choose(points, CORNERS) is held


def test_sweep_keeps_each_chain_with_its_own_runs(monkeypatch, tmp_path, capsys):
    chains = [chain_fit.Chain(0.40, 1.00), chain_fit.Chain(0.42, 1.20), chain_fit.Chain(0.44, 1.10)]
    monkeypatch.setattr(chain_fit, "BUILD", tmp_path)
    monkeypatch.setattr(chain_fit, "measure", lambda chain, corner, bench, netlists: (chain.label, corner.name))
    points = chain_fit.sweep(chains, CORNERS, [], jobs=2)
    assert [point.label for point in points] == [chain.label for chain in chains]
    for point in points:
        assert point.runs == [(point.label, corner.name) for corner in CORNERS]
    assert capsys.readouterr().err.splitlines()[-1] == f"chain fit: {3 * len(CORNERS)} of {3 * len(CORNERS)} runs done"


def test_sweep_stops_at_a_failed_run(monkeypatch, tmp_path):
    def measure(chain, corner, bench, netlists):
        if corner.name == "fs_125C":
            raise spice.MeasureError(f"{chain.label} at {corner.name}: no skew")
        return corner.name

    monkeypatch.setattr(chain_fit, "BUILD", tmp_path)
    monkeypatch.setattr(chain_fit, "measure", measure)
    with pytest.raises(spice.MeasureError, match="no skew"):
        chain_fit.sweep([chain_fit.Chain(0.40, 1.00)], CORNERS, [], jobs=2)
