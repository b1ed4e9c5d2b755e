"""The extracted converter against the kit: figures checked on a cell with a known answer."""

import math
import pytest

from dovetail.study import levelup as study
from dovetail.study import levelup_kit as kit

TYP = study.Corner("typ_27C", "tt", 1.2, 3.3, 27)

# Y is switched to VDDIO through 10 kOhm while A is high and to VSS through 20 kOhm while A is
# low, so the rise is 10k * 10 fF * ln 2 = 69.3 ps, the fall twice that, and a cycle draws
# C * VDDIO^2 = 108.9 fJ from VDDIO and nothing from VDD.
SWITCHED = """* switched stand-in for the converter
.subckt dovetail_levelup A Y VDD VDDIO VSS
Sup VDDIO Y A VSS up
Sdown Y VSS VSS A down
.model up sw vt=0.6 vh=0 ron=10k roff=1e15
.model down sw vt=-0.6 vh=0 ron=20k roff=1e15
.ends dovetail_levelup
"""

@pytest.fixture
def switched(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path / "runs")
    netlist = tmp_path / "switched.spice"
    netlist.write_text(SWITCHED)
    return netlist


def test_figures_against_a_hand_calculation(switched):
    ours, = kit.compare("hand", switched, [TYP], with_kit=False)
    assert not ours.errors
    row = ours.row(TYP.name)
    rc = 10e3 * kit.LOAD * math.log(2) * 1e12
    assert row["rise_ps"] == pytest.approx(rc, rel=0.03)
    assert row["fall_ps"] == pytest.approx(2 * rc, rel=0.03)
    assert row["energy_fj"] == pytest.approx(kit.LOAD * TYP.vddio ** 2 * 1e15, rel=0.03)
    assert row["i_vddio_na"] < 0.01
    assert row["i_vdd_na"] < 0.01


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt nokit_inv A Y VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit dovetail_levelup"):
        kit.read_netlist(netlist, kit.OURS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.read_netlist(tmp_path / "absent.spice", kit.OURS)


def result(run, values, error=""):
    return study.Result(run, values, error)


def test_a_failed_measure_is_an_error_not_a_figure():
    run = "x/dovetail_levelup/typ_27C"
    results = {
        run: result(run, {"delay_rise": 1e-10, "delay_fall": None, "e_vdd": 1e-15, "e_vddio": 1e-13}),
        run + "_a_high": result(run, {"i_vddio": -1e-9, "i_vdd": -1e-10}),
        run + "_a_low": result(run, {"i_vddio": -1e-9, "i_vdd": -1e-10}),
    }
    figures = kit.collect("x", kit.OURS, [TYP], results)
    assert "delay_fall" in figures.errors[TYP.name]
    assert TYP.name not in figures.rows


def test_a_garbled_log_is_an_error():
    run = "x/dovetail_levelup/typ_27C"
    results = {
        run: result(run, {}, "measure e_vddio: value '1.0#e-13' is not a number (ngspice exit 0)"),
        run + "_a_high": result(run, {"i_vddio": -1e-9, "i_vdd": -1e-10}),
        run + "_a_low": result(run, {"i_vddio": -1e-9, "i_vdd": -1e-10}),
    }
    figures = kit.collect("x", kit.OURS, [TYP], results)
    assert "not a number" in figures.errors[TYP.name]


def test_static_current_takes_the_larger_state_either_way():
    base = {"delay_rise": 1e-10, "delay_fall": 2e-10, "e_vdd": 1e-15, "e_vddio": 1e-13,
            "i_vdd_high": -1e-10, "i_vdd_low": -1e-10}
    high = kit.Figures("a", {TYP.name: dict(base, i_vddio_high=-5e-9, i_vddio_low=-1e-9)})
    low = kit.Figures("b", {TYP.name: dict(base, i_vddio_high=-1e-9, i_vddio_low=-5e-9)})
    assert high.row(TYP.name)["i_vddio_na"] == pytest.approx(5.0)
    assert low.row(TYP.name)["i_vddio_na"] == pytest.approx(5.0)


# figures read back for the study page

from dovetail.study.levelup_report import read_figures  # noqa: E402

FIGURES = """# written by dovetail.study.levelup_kit
cell,corner,rise_ps,fall_ps,energy_fj,i_vddio_na,i_vdd_na,error
dovetail_levelup,typ_27C,196.0,354.6,828.9,7.75,0.15,
sg13g2_LevelUp,typ_27C,550.7,637.8,797.0,0.00,0.18,
"""


def test_read_figures(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text(FIGURES)
    rows = read_figures(path)
    assert rows["dovetail_levelup", "typ_27C"]["fall_ps"] == pytest.approx(354.6)
    assert rows["sg13g2_LevelUp", "typ_27C"]["rise_ps"] == pytest.approx(550.7)


def test_read_figures_refuses_a_row_with_an_error(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text(FIGURES.replace("0.18,\n", "0.18,measure delay_rise missing\n"))
    with pytest.raises(ValueError, match="missing"):
        read_figures(path)


def test_read_figures_refuses_a_garbled_number(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text(FIGURES.replace("354.6", "35#4.6"))
    with pytest.raises(ValueError, match="unreadable"):
        read_figures(path)


def test_read_figures_refuses_an_empty_or_missing_file(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text(FIGURES.splitlines()[1] + "\n")
    with pytest.raises(ValueError, match="no figures"):
        read_figures(path)
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "absent.csv")
