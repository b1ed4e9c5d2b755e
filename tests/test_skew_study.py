"""The skew study's limits, misses, ratios, delay-gate chains and the kit bench's skew lines."""

from pathlib import Path

import pytest

from dovetail.study import pu_kit, skew_runs, skew_study as study

LIMITS = """
[[spec]]
name = "skew_rise"
figure = "skew.skew_rise_ps"
min = -50
max = 50

[[spec]]
name = "skew_fall"
figure = "skew.skew_fall_ps"
min = -50
max = 50

[[spec]]
name = "skew_rise_typ"
figure = "skew.skew_rise_ps"
min = -15
max = 15
corners = ["typ_27C"]

[[spec]]
name = "skew_fall_typ"
figure = "skew.skew_fall_ps"
min = -15
max = 15
corners = ["typ_27C"]
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return study.skew_limits(path)


def figures(rise, fall):
    return {"skew_rise_ps": rise, "skew_fall_ps": fall}


def test_the_project_limits_read():
    rows = {limit.row: limit for limit in study.skew_limits()}
    assert (rows["skew_rise"].low, rows["skew_rise"].high) == (-50, 50)
    assert rows["skew_fall_typ"].corners == ("typ_27C",)


def test_a_skew_just_past_each_limit_misses(limits):
    inside = {"typ_27C": figures(14.99, -14.99), "slow_125C": figures(49.99, -49.99)}
    assert study.misses(inside, limits) == []
    found = study.misses({"typ_27C": figures(15.01, 0.0), "slow_125C": figures(0.0, -50.01)}, limits)
    assert sorted((miss.row, miss.corner) for miss in found) == [("skew_fall", "slow_125C"),
                                                                 ("skew_rise_typ", "typ_27C")]
    found = study.misses({"slow_125C": figures(50.01, 0.0)}, limits)
    assert [(miss.row, miss.corner, miss.value) for miss in found] == [("skew_rise", "slow_125C", 50.01)]
    # the typical row judges typ_27C alone
    assert study.misses({"slow_125C": figures(20.0, -20.0)}, limits) == []


def test_a_garbled_or_missing_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('name = "skew_fall_typ"', 'name = "other"'))
    with pytest.raises(study.StudyError, match="skew_fall_typ"):
        study.skew_limits(path)
    path.write_text(LIMITS.replace('figure = "skew.skew_rise_ps"\nmin = -50', 'figure = "skew.t_pu_rise"\nmin = -50'))
    with pytest.raises(study.StudyError, match="not a skew"):
        study.skew_limits(path)


def test_a_miss_must_stand_in_pending_with_its_value(tmp_path):
    miss = study.Miss("skew_rise", "slow_125C", -52.34, -50, 50)
    pending = tmp_path / "pending"
    pending.write_text("study:skew_kpex_skew_rise   misses at slow_125C (-52.3 ps) on KLayout-PEX netlists\n")
    assert study.unlisted([miss], study.pending_rows(pending)) == []
    pending.write_text("study:skew_kpex_skew_rise   misses at slow_125C (-51.0 ps)\n")
    assert study.unlisted([miss], study.pending_rows(pending)) == [miss]
    pending.write_text("study:skew_kpex_skew_fall   misses at slow_125C (-52.3 ps)\n")
    assert study.unlisted([miss], study.pending_rows(pending)) == [miss]


def test_ratios_are_klayout_pex_over_magic_in_either_order():
    runs_kpex = {"typ_27C": {path: 90e-12 for path in skew_runs.PATHS}}
    runs_magic = {"typ_27C": {path: 100e-12 for path in skew_runs.PATHS}}
    one = skew_runs.delay_ratios(("kpex", runs_kpex), ("magic", runs_magic))
    other = skew_runs.delay_ratios(("magic", runs_magic), ("kpex", runs_kpex))
    assert one == other
    assert one["typ_27C"]["t_pu_rise"] == pytest.approx(0.9)
    with pytest.raises(study.StudyError):
        skew_runs.delay_ratios(("kpex", runs_kpex), ("kpex", runs_magic))
    with pytest.raises(study.StudyError, match="different corners"):
        skew_runs.delay_ratios(("kpex", runs_kpex), ("magic", {"slow_125C": runs_magic["typ_27C"]}))


CELL_SCHEMATIC = """* cell
.subckt {cell} A Y VDD VDDIO VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends {cell}
"""
CELL_NETLIST = """* cell
.subckt {cell} A Y VDD VDDIO VSS
X0 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 pre_layout=0
C0 A VSS {a}
C1 Y VDD {y}
.ends {cell}
"""


def _netlists(tmp_path, label, a, y):
    paths = {}
    for cell in study.CELLS:
        path = tmp_path / label / f"{cell}.spice"
        path.parent.mkdir(exist_ok=True)
        path.write_text(CELL_NETLIST.format(cell=cell, a=a, y=y))
        paths[cell] = path
    return study.Netlists(label, paths)


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in study.CELLS:
        (folder / f"{cell}.spice").write_text(CELL_SCHEMATIC.format(cell=cell))
    return folder


def test_capacitance_ratios_in_either_order(tmp_path, cells):
    ours, theirs = _netlists(tmp_path, "kpex", "1f", "3f"), _netlists(tmp_path, "magic", "2f", "4f")
    one = study.capacitance_ratios(ours, theirs, cells)
    assert one == study.capacitance_ratios(theirs, ours, cells)
    row = next(row for row in one if row[1] == "A")
    assert row[2:] == pytest.approx((1.0, 2.0, 0.5))
    assert next(row for row in one if row[1] == "Y")[4] == pytest.approx(0.75)


def test_a_missing_or_garbled_netlist_fails(tmp_path, cells):
    ours, theirs = _netlists(tmp_path, "kpex", "1f", "3f"), _netlists(tmp_path, "magic", "2f", "4f")
    ours.paths[study.CELLS[0]].unlink()
    with pytest.raises(study.StudyError, match="no ours, KLayout-PEX netlist"):
        study.capacitance_ratios(ours, theirs, cells)
    ours = _netlists(tmp_path, "kpex", "1f", "3f")
    ours.paths[study.CELLS[1]].write_text(CELL_NETLIST.format(cell=study.CELLS[1], a="1q", y="3f"))
    with pytest.raises(Exception, match="not a SPICE number"):
        study.capacitance_ratios(ours, theirs, cells)
    ours = _netlists(tmp_path, "kpex", "1f", "3f")
    ours.paths[study.CELLS[2]].write_text(CELL_NETLIST.format(cell=study.CELLS[2], a="1f", y="3f")
                                          .replace("C0 A VSS 1f\n", ""))
    with pytest.raises(study.StudyError, match="net A carries no capacitance"):
        study.capacitance_ratios(ours, theirs, cells)


def test_delay_gate_deck_puts_the_chain_in_place_of_the_matching_delay():
    text = pu_kit.OURS_DECK.read_text()
    deck = study.delay_gate_deck(text, ("sd3", "sd1"))
    assert "Xdelay " in text and "Xdelay " not in deck
    assert "Xgate0 gate1 d_in vdd vss sg13g2_dlygate4sd3_1" in deck
    assert "Xgate1 yd gate1 vdd vss sg13g2_dlygate4sd1_1" in deck
    # the 1.2 V taper still takes yd through the matching delay's wire
    assert "Xwire_yd yd yd_in vss lane_wire_matched" in deck
    with pytest.raises(study.StudyError):
        study.delay_gate_deck(text, ("sd4",))
    with pytest.raises(study.StudyError, match="once"):
        study.delay_gate_deck(text.replace("Xdelay ", "Xother "), ("sd1",))


def test_chains_are_a_fixed_list():
    every = study.chains()
    assert len(every) == 34
    assert every[0] == ("sd3",) and ("sd3", "sd2", "sd1") in every and ("sd1", "sd3") not in every


def test_pick_chain_takes_the_nearest_in_either_order():
    target = figures(0.0, -10.0)
    near, far = figures(5.0, -12.0), figures(1.0, -30.0)
    assert study.pick_chain({("sd3",): near, ("sd2",): far}, target) == ("sd3",)
    assert study.pick_chain({("sd2",): far, ("sd3",): near}, target) == ("sd3",)
    # a tie goes to the shorter chain, whichever comes first
    assert study.pick_chain({("sd3", "sd1"): near, ("sd2",): near}, target) == ("sd2",)
    assert study.pick_chain({("sd2",): near, ("sd3", "sd1"): near}, target) == ("sd2",)
    with pytest.raises(study.StudyError):
        study.pick_chain({}, target)


def test_a_path_with_no_delay_voids_the_run():
    with pytest.raises(Exception, match="no figure for t_pd_rise"):
        study.check_delays({"t_pd_rise": -1e-12, "crowbar_rise_pc": 0.0}, "run")
    with pytest.raises(Exception, match="crowbar_fall_pc"):
        study.check_delays({"t_pd_rise": 1e-12, "crowbar_fall_pc": -0.1}, "run")
    assert study.check_delays({"t_pd_rise": 1e-12, "crowbar_fall_pc": 0.0}, "run")


def test_the_kit_bench_reads_skew_in_the_sense_of_ours():
    """t(PU) - t(PD) on both decks, PD being the kit's ngate, which falls on a rising D as our PD does."""
    kit = pu_kit.KIT_DECK.read_text()
    ours = pu_kit.OURS_DECK.read_text()
    for line in ("let skew_rise_ps = (t_pu_rise - t_pd_rise) * 1e12",
                 "let skew_fall_ps = (t_pu_fall - t_pd_fall) * 1e12"):
        assert line in kit and line in ours
    assert "meas tran t_pd_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(ngate) VAL=$&half_vddio FALL=1" in kit
    assert "meas tran t_pd_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(pd) VAL=$&half_vdd FALL=1" in ours
