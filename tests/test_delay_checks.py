import pytest

from dovetail.study import delay_checks, skew_fit

NETLIST = """* extracted
.subckt dovetail_delay_fixed A Y VDD VDDIO VSS
X0 Y a3 VSS VSS sg13_hv_nmos w=2u l=0.45u
X1 Y ok VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 VSS Y yb VSS sg13_hv_nmos w=0.3u l=0.45u
C0 A VDD 1e-15
C1 A a1 2e-15
C2 Y VSS 0.5e-15
.ends dovetail_delay_fixed
"""

SCHEMATIC = """* dovetail_delay_fixed
.subckt dovetail_delay_fixed A Y VDD VDDIO VSS
XN1 a1 A VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XLN_Y Y a3 VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends dovetail_delay_fixed
"""


def test_capacitance_counts_at_both_ends_and_leaves_out_supplies():
    found = delay_checks.node_capacitance(NETLIST)
    assert found == pytest.approx({"A": 3e-15, "a1": 2e-15, "Y": 0.5e-15})


def test_garbled_capacitor_is_refused():
    with pytest.raises(ValueError, match="capacitor"):
        delay_checks.node_capacitance("C0 A VDD 1e-15x\n")
    with pytest.raises(ValueError, match="capacitor"):
        delay_checks.node_capacitance("C0 A 1e-15\n")


def test_lumped_schematic_adds_one_capacitor_per_net():
    text = delay_checks.lumped_schematic(SCHEMATIC, {"A": 3e-15, "Y": 5e-16})
    assert "Clumped_A A VSS 3e-15" in text and "Clumped_Y Y VSS 5e-16" in text
    assert text.index("Clumped_Y") < text.index(".ends")
    with pytest.raises(ValueError, match="not in the schematic"):
        delay_checks.lumped_schematic(SCHEMATIC, {"x9": 1e-15})


def test_powerup_devices_are_taken_out_once_each():
    text = delay_checks.without_powerup_devices(NETLIST)
    assert "X1 " not in text and "X2 " not in text and "X0 " in text
    with pytest.raises(ValueError, match="XSET found 0 times"):
        delay_checks.without_powerup_devices(NETLIST.replace("X2 VSS Y yb", "X2 VSS a3 yb"))


def test_skew_per_ff_keeps_the_sense_of_each_edge():
    base = skew_fit.Run("typ_27C", {"skew_rise_ps": 10.0, "skew_fall_ps": -4.0})
    loaded = skew_fit.Run("typ_27C", {"skew_rise_ps": -2.0, "skew_fall_ps": -1.0})
    assert delay_checks.per_ff(base, loaded, 5.0) == pytest.approx({"rise": -2.4, "fall": 0.6})


def test_agreement_catches_a_factor_of_two_and_swapped_edges():
    assert delay_checks.agree((497e-12, 304e-12), (584e-12, 348e-12))
    assert not delay_checks.agree((497e-12, 304e-12), (994e-12, 304e-12))
    assert not delay_checks.agree((497e-12, 304e-12), (304e-12, 497e-12))
    assert not delay_checks.agree((497e-12, 304e-12), (497e-12, 381e-12))
    assert delay_checks.agree((497e-12, 304e-12), (497e-12, 380e-12))


def test_missing_or_garbled_figures_are_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay_checks.read_csv(tmp_path / "none.csv")
    path = tmp_path / "figures.csv"
    delay_checks.write_csv([("skew_per_ff", "typ_27C", 1.5, -0.2, "ps/fF", "sensitivity/typ_27C_*")], path)
    assert delay_checks.read_csv(path)[("skew_per_ff", "typ_27C")] == (1.5, -0.2)
    path.write_text(path.read_text().replace("1.500", "fast"))
    with pytest.raises(ValueError, match="garbled"):
        delay_checks.read_csv(path)


class _Library:
    """Just enough of a parsed Liberty file: the 1.2 V stage's input capacitance."""

    def child(self, kind, name=None):
        return self

    attributes = {"capacitance": "0.005"}


def _tables(monkeypatch, own, edge, stage):
    from dovetail.views.liberty import Table
    grid = [0.001, 0.05, 0.1, 0.5]

    def table(function):
        return Table(grid, grid, [[function(slew, load) for load in grid] for slew in grid])

    found = {"cell_rise": table(own), "cell_fall": table(own), "rise_transition": table(edge),
             "fall_transition": table(edge)}

    def arc_table(library, cell, pin, related, kind):
        return table(stage) if cell == "dovetail_taper_lv" else found[kind]

    monkeypatch.setattr(delay_checks.liberty, "arc_table", arc_table)


def test_liberty_skew_per_ff_is_the_own_slope_when_the_stage_ignores_slew(monkeypatch):
    _tables(monkeypatch, lambda slew, load: 0.5 + 2.0 * load, lambda slew, load: 0.1, lambda slew, load: 0.3)
    found = delay_checks.liberty_skew_per_ff(_Library(), 5.0, 0.1, 0.067)
    assert found == pytest.approx({"rise": -2.0, "fall": -2.0})


def test_liberty_skew_per_ff_adds_what_a_slower_edge_costs_the_stage(monkeypatch):
    _tables(monkeypatch, lambda slew, load: 0.5 + 2.0 * load, lambda slew, load: 0.05 + 10.0 * load,
            lambda slew, load: 0.3 + 0.5 * slew)
    found = delay_checks.liberty_skew_per_ff(_Library(), 5.0, 0.1, 0.067)
    assert found == pytest.approx({"rise": -7.0, "fall": -7.0})
