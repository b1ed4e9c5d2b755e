"""The kit-ratio run of the pull-up path: deck assembly, ratios, worst corners and limits."""

import csv

import pytest

from dovetail import spice
from dovetail.study import levelup as study
from dovetail.study import pu_kit

TYP = study.Corner("typ_27C", "tt", 1.2, 3.3, 27)
BOUNDS = {"rise": 0.85, "fall": 0.85}


def figures(rise, fall, crowbar_rise=0.0, crowbar_fall=0.0):
    return pu_kit.Figures(rise, fall, 2e-9, 2e-9, crowbar_rise, crowbar_fall)


def measures_log(**values):
    """An ngspice log with a line for each measure the study reads, some replaced or left out."""
    lines = {"t_pu_rise": "1.0e-09", "t_pu_fall": "1.2e-09", "t_out_rise": "2.4e-09",
             "t_out_fall": "2.1e-09", "crowbar_rise_pc": "0.0", "crowbar_fall_pc": "1.15"}
    lines.update(values)
    return "".join(f"{name} = {value}\n" for name, value in lines.items() if value is not None)


def test_ratios_keep_each_edge_apart():
    row = pu_kit.Row("typ_27C", figures(300e-12, 600e-12), figures(1000e-12, 800e-12))
    assert row.ratios["rise"] == pytest.approx(0.30)
    assert row.ratios["fall"] == pytest.approx(0.75)


def test_worst_is_the_greatest_ratio_in_either_order():
    low = pu_kit.Row("typ_27C", figures(500e-12, 500e-12), figures(1000e-12, 1000e-12))
    high = pu_kit.Row("fs_125C", figures(700e-12, 400e-12), figures(1000e-12, 1000e-12))
    for rows in ([low, high], [high, low]):
        assert pu_kit.worst(rows, "rise").corner == "fs_125C"
        assert pu_kit.worst(rows, "fall").corner == "typ_27C"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no rows"):
        pu_kit.worst([], "rise")


def test_a_ratio_just_past_its_bound_is_a_miss():
    at = pu_kit.Row("typ_27C", figures(850e-12, 100e-12), figures(1000e-12, 1000e-12))
    past = pu_kit.Row("fs_125C", figures(100e-12, 850.1e-12), figures(1000e-12, 1000e-12))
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
    # D never rises, so no crossing exists; the crowbar lines are there, so only the delays fail
    crossings = (("pu_rise", "RISE", "pu", "FALL"), ("pu_fall", "FALL", "pu", "RISE"),
                 ("out_rise", "RISE", "out", "RISE"), ("out_fall", "FALL", "out", "FALL"))
    body = "* no edge\nVd d 0 0\nVpu pu 0 {vddio}\nVout out 0 0\n.tran 10p 1n\n"
    body += "".join(f".meas tran t_{name} TRIG v(d) VAL=0.6 {edge}=1 TARG v({node}) VAL=1.65 {target}=1\n"
                    for name, edge, node, target in crossings)
    body += (".control\nrun\nlet crowbar_rise_pc = 0\nlet crowbar_fall_pc = 0\n"
             "print crowbar_rise_pc crowbar_fall_pc\n.endc\n.end\n")
    with pytest.raises(spice.MeasureError,
                       match="no delay for t_pu_rise, t_pu_fall, t_out_rise, t_out_fall"):
        pu_kit.run_deck(pu_kit.deck(body, TYP, []), tmp_path / "run")


def test_figures_read_in_seconds_and_coulombs():
    found = pu_kit.read_figures(measures_log(), "run")
    assert found == pytest.approx(pu_kit.Figures(1.0e-9, 1.2e-9, 2.4e-9, 2.1e-9, 0.0, 1.15e-12))


def test_a_log_without_crowbar_fall_fails():
    with pytest.raises(spice.MeasureError, match="run: measure crowbar_fall_pc missing"):
        pu_kit.read_figures(measures_log(crowbar_fall_pc=None), "run")


def test_a_garbled_crowbar_fails():
    with pytest.raises(spice.MeasureError, match="crowbar_rise_pc: value '0.3.1' is not a number"):
        pu_kit.read_figures(measures_log(crowbar_rise_pc="0.3.1"), "run")


def test_a_negative_crowbar_fails():
    with pytest.raises(spice.MeasureError, match="no crowbar charge for crowbar_fall_pc"):
        pu_kit.read_figures(measures_log(crowbar_fall_pc="-0.2"), "run")


def test_a_tiny_crowbar_stands():
    found = pu_kit.read_figures(measures_log(crowbar_rise_pc="3.2e-07"), "run")
    assert found.crowbar_rise == pytest.approx(3.2e-19)


def test_both_benches_share_stimulus_pull_up_and_pad():
    def shared(path):
        return [line for line in path.read_text().splitlines()
                if line.startswith((".param t_", ".param ramp", "Vv", "Vd ", "Vpu_source", "Xpull_up",
                                    "Vpd_source", "Cpad", ".tran", "meas tran t_pu_", "meas tran t_out_",
                                    "let out_", "print out_", "let half_"))]
    assert shared(pu_kit.OURS_DECK) == shared(pu_kit.KIT_DECK)
    assert any(line.startswith("Xpull_up out pu pu_source") for line in shared(pu_kit.OURS_DECK))
    assert sum(line.startswith("meas tran t_") for line in shared(pu_kit.OURS_DECK)) == 4


def test_both_benches_read_the_crowbar_alike():
    def block(path):
        lines = path.read_text().splitlines()
        starts = [index for index, line in enumerate(lines) if line.startswith("* Crowbar charge")]
        assert len(starts) == 1, f"{path} has {len(starts)} crowbar blocks"
        return lines[starts[0]:lines.index("print crowbar_rise_pc crowbar_fall_pc") + 1]
    ours = block(pu_kit.OURS_DECK)
    assert len(ours) > 10
    assert block(pu_kit.KIT_DECK) == ours


def test_kit_path_against_the_first_design_review(tmp_path):
    # R1 of the first design review: the kit's pre-driver takes 1104/1205 ps at typ_27C onto the
    # pull-up with its drain held at VDDIO. 1 % catches a swapped edge (9 % apart) and a factor of 2.
    pull_up = "Xpull_up out pu pu_source vddio"
    body = pu_kit.KIT_DECK.read_text()
    assert pull_up in body
    body = body.replace(pull_up, "Xpull_up pu_source pu pu_source vddio")
    netlist = spice.pdk_root() / pu_kit.KIT / pu_kit.KIT_IO_NETLIST
    log = spice.run(pu_kit.deck(body, TYP, [netlist]), tmp_path / "held")
    values = spice.parse_measures(log, ("t_pu_rise", "t_pu_fall"))
    assert values["t_pu_rise"] * 1e12 == pytest.approx(1104, rel=0.01)
    assert values["t_pu_fall"] * 1e12 == pytest.approx(1205, rel=0.01)


def test_kit_path_onto_the_pad(tmp_path):
    # The pad's swing on the pull-up's drain adds Miller charge at pgate: 1037/1283 ps at typ_27C
    found = pu_kit.kit_delays(TYP, tmp_path / "kit")
    assert found.pu_rise * 1e12 == pytest.approx(1037, rel=0.01)
    assert found.pu_fall * 1e12 == pytest.approx(1283, rel=0.01)
    assert found.out_rise > found.pu_rise and found.out_fall > found.pu_fall
    assert found.crowbar_fall > found.crowbar_rise >= 0


def test_csv_carries_pad_delays_and_crowbar(tmp_path):
    ours = pu_kit.Figures(830e-12, 750e-12, 2158e-12, 2307e-12, 0.0, 2.5e-15)
    kit = pu_kit.Figures(1037e-12, 1283e-12, 2416e-12, 2066e-12, 9.5e-16, 1.151e-12)
    path = tmp_path / "figures.csv"
    pu_kit.write_csv([pu_kit.Row("typ_27C", ours, kit)], path)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert tuple(rows[0]) == pu_kit.FIELDS
    pads = ("ours_out_rise_ps", "ours_out_fall_ps", "kit_out_rise_ps", "kit_out_fall_ps")
    crowbars = ("ours_crowbar_rise_pc", "ours_crowbar_fall_pc", "kit_crowbar_rise_pc", "kit_crowbar_fall_pc")
    assert [rows[0][name] for name in pads] == ["2158.0", "2307.0", "2416.0", "2066.0"]
    assert [rows[0][name] for name in crowbars] == ["0", "0.0025", "0.00095", "1.151"]


def fake_rows(monkeypatch, tmp_path, ours):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in pu_kit.OUR_CELLS:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(pu_kit, "BUILD", tmp_path / "runs")
    monkeypatch.setattr(pu_kit, "measure",
                        lambda corner, folder, paths: pu_kit.Row(corner.name, figures(*ours),
                                                                 figures(1e-9, 1e-9)))
    return ["--netlists", str(netlists), "--jobs", "1", "--check"]


def test_check_fails_on_a_miss(monkeypatch, tmp_path):
    assert pu_kit.main(fake_rows(monkeypatch, tmp_path, (0.70e-9, 0.8501e-9))) == 1


def test_check_passes_at_the_bound(monkeypatch, tmp_path):
    assert pu_kit.main(fake_rows(monkeypatch, tmp_path, (0.85e-9, 0.70e-9))) == 0
    assert (tmp_path / "runs" / "extracted" / "figures.csv").read_text().count("\n") == 8


def test_missing_netlist_fails(tmp_path):
    assert pu_kit.main(["--netlists", str(tmp_path), "--check"]) == 1
