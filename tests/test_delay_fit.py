import math

import pytest

from dovetail.cells import delay
from dovetail.study import delay_fit, skew_fit
from dovetail.study.levelup import Corner


def test_fingers_split_at_the_band_and_keep_the_least_width():
    assert delay_fit.fingers(2.50, "hvn") == (1, 2.50)
    assert delay_fit.fingers(2.51, "hvn") == (2, 1.255)
    assert delay_fit.fingers(3.00, "lvp", even=True) == (2, 1.50)
    assert delay_fit.fingers(2.00, "lvp", even=True) == (2, 1.00)
    with pytest.raises(ValueError, match="least width"):
        delay_fit.fingers(0.29, "hvn")


def test_written_schematic_is_one_the_generator_draws(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(delay_fit.schematic(delay_fit.CENTRE, "dovetail_delay_fixed_p99"))
    devices = delay.sizes(path, "dovetail_delay_fixed_p99")
    assert devices["XN3"].m == devices["XP3"].m
    assert devices["XN3"].w * devices["XN3"].m == pytest.approx(delay_fit.CENTRE["n3"], abs=0.01)
    assert devices["XLP_YB"].m % 2 == 0


def test_schematic_refuses_missing_sizes():
    sizes = dict(delay_fit.CENTRE)
    del sizes["lny"]
    with pytest.raises(ValueError, match="lny"):
        delay_fit.schematic(sizes)


def test_grids_are_fixed_and_each_inner_point_has_two_neighbours_per_parameter():
    grid = delay_fit.points()
    assert len({point.label for point in grid}) == len(grid)
    for prefix, base, family in delay_fit.FAMILIES:
        members = [point for point in grid if point.label.startswith(prefix)]
        assert len(members) == math.prod(len(values) for values in family.values())
        assert all(point.sizes[key] == value for point in members for key, value in base.items())
        middle = next(point for point in members
                      if all(point.sizes[key] == values[len(values) // 2] for key, values in family.items()))
        found = delay_fit.neighbours(middle, grid)
        assert len(found) == 2 * len(family)
        assert all(point.label.startswith(prefix) for point in found)


def test_a_point_of_no_grid_fails():
    with pytest.raises(ValueError, match="in no grid"):
        delay_fit.family(skew_fit.Point("z00", {}))


def test_boost_is_written_only_where_it_has_a_width():
    assert f"XUP_Y VDD a2 Y VSS sg13_hv_nmos w={delay_fit.CENTRE['up']:.3f}u" in delay_fit.schematic(delay_fit.CENTRE)
    plain = dict(delay_fit.CENTRE, up=0.0)
    assert "XUP_Y" not in delay_fit.schematic(plain)


def test_supply_points_hold_each_corner_and_its_box_once():
    corners = [Corner("typ_27C", "tt", 1.2, 3.3, 27), Corner("slow_125C", "ss", 1.08, 3.0, 125)]
    names = [corner.name for corner in delay_fit.supply_points(corners)]
    assert names == ["typ_27C", "typ_27C@1.08_3.0", "typ_27C@1.08_3.6", "typ_27C@1.32_3.0", "typ_27C@1.32_3.6",
                     "slow_125C", "slow_125C@1.08_3.6", "slow_125C@1.32_3.0", "slow_125C@1.32_3.6"]
    box = delay_fit.supply_points(corners)[6]
    assert (box.process, box.vdd, box.vddio, box.temp) == ("ss", 1.08, 3.6, 125)


def test_supply_points_of_the_seven_corners():
    from dovetail.study.levelup import load_corners
    assert len(delay_fit.supply_points(load_corners())) == 31


def test_spread_of_samples():
    mean, sigma, least, greatest = delay_fit.spread([1.0, 3.0])
    assert (mean, least, greatest) == (2.0, 1.0, 3.0)
    assert sigma == pytest.approx(math.sqrt(2))
    assert delay_fit.spread([3.0, 1.0])[2:] == (1.0, 3.0)
    with pytest.raises(ValueError, match="at least two"):
        delay_fit.spread([1.0])


def test_mismatch_reads_back_and_refuses_garbled_rows(tmp_path):
    path = tmp_path / "mismatch.csv"
    delay_fit.write_mismatch([("p13", 1, 2.5, -1.0), ("p13", 2, 3.5, -2.0)], path)
    assert delay_fit.read_mismatch(path) == {"p13": {"rise": [2.5, 3.5], "fall": [-1.0, -2.0]}}
    path.write_text(path.read_text().replace("3.50", "x"))
    with pytest.raises(ValueError, match="garbled"):
        delay_fit.read_mismatch(path)
    with pytest.raises(FileNotFoundError):
        delay_fit.read_mismatch(tmp_path / "none.csv")


def test_pair_bench_puts_the_pair_in_place_of_both_cells():
    text = delay_fit.pair_bench("dovetail_delay_pair_p00")
    assert "Xpair y_delay pd_out vdd vddio vss dovetail_delay_pair_p00" in text
    assert "dovetail_delay_fixed\n" not in text and "dovetail_taper_lv\n" not in text
    assert "lane_wire_matched\n" not in text and "lane_wire_pd\n" in text


def test_pair_bench_takes_cells_joined_directly(tmp_path, monkeypatch):
    bench = tmp_path / "skew.sp"
    bench.write_text("* title\nXdelay y yd vdd vddio vss dovetail_delay_fixed\n"
                     "Xtaper_lv yd pd vdd vddio vss dovetail_taper_lv\n")
    monkeypatch.setattr(skew_fit, "BENCH", bench)
    assert delay_fit.pair_bench("p").splitlines() == ["* title", "Xpair y pd vdd vddio vss p"]


def test_pair_bench_refuses_a_stage_that_the_delay_does_not_drive(tmp_path, monkeypatch):
    bench = tmp_path / "skew.sp"
    bench.write_text("* title\nXdelay y yd vdd vddio vss dovetail_delay_fixed\n"
                     "Xwire yd other vss lane_wire_matched\n"
                     "Xtaper_lv yd_in pd vdd vddio vss dovetail_taper_lv\n")
    monkeypatch.setattr(skew_fit, "BENCH", bench)
    with pytest.raises(ValueError, match="does not take the matching delay's output"):
        delay_fit.pair_bench("p")


def test_pair_bench_refuses_a_bench_without_the_matching_delay(tmp_path, monkeypatch):
    bench = tmp_path / "skew.sp"
    bench.write_text("* title\nXtaper_lv yd pd vdd vddio vss dovetail_taper_lv\n")
    monkeypatch.setattr(skew_fit, "BENCH", bench)
    with pytest.raises(ValueError, match="dovetail_delay_fixed 0 times"):
        delay_fit.pair_bench("dovetail_delay_pair_p00")


def _point():
    values = {name: 1e-10 * (index + 1) for index, name in enumerate(skew_fit.DELAYS)}
    values.update(skew_rise_ps=-100.0, skew_fall_ps=-100.0)
    return skew_fit.Point("p00", dict(delay_fit.CENTRE), [skew_fit.Run("typ_27C", values)])


def test_figures_read_back_as_written(tmp_path):
    path = tmp_path / "figures.csv"
    delay_fit.write_csv([_point()], path)
    (point,) = delay_fit.read_csv(path)
    assert point.sizes == delay_fit.CENTRE
    assert point.runs[0].values["t_pd_fall"] == pytest.approx(6e-10)
    assert point.runs[0].skew("rise") == -100.0


def test_missing_or_garbled_figures_are_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay_fit.read_csv(tmp_path / "none.csv")
    path = tmp_path / "figures.csv"
    delay_fit.write_csv([_point()], path)
    path.write_text(path.read_text().replace("-100.00", "n/a", 1))
    with pytest.raises(ValueError, match="garbled"):
        delay_fit.read_csv(path)


def test_committed_schematic_holds_the_fit_choice():
    from dovetail.study.levelup import load_corners
    grid = delay_fit.read_csv(delay_fit.FIGURES)
    _, chosen = delay_fit.keep(grid, delay_fit.supply_points(load_corners()))
    committed = delay.sizes()
    expected = delay_fit.schematic(chosen.sizes).splitlines()[1:-1]
    lines = [line for line in (delay_fit.REPO / "cells" / f"{delay.NAME}.spice").read_text().splitlines()
             if line.startswith("X")]
    assert lines == expected
    assert committed["XLN_Y"].m * committed["XLN_Y"].w == pytest.approx(chosen.sizes["lny"], abs=0.01)
