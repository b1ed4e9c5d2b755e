import pytest

from dovetail.study import lane_skew, skew_fit

BENCH = "* bench\n.include ../build/lane/lane_wires.sp\nXwire_d d d_in vss lane_wire_d\n.tran 5p 21n\n.end\n"


def run(corner, rise, fall):
    return skew_fit.Run(corner, {"skew_rise_ps": rise, "skew_fall_ps": fall})


def test_ideal_bench_swaps_only_the_wires(tmp_path):
    decks = lane_skew.benches(BENCH, tmp_path / "ideal.sp")
    assert decks["routed"] == BENCH
    assert decks["ideal"].splitlines() == ["* bench", f".include {(tmp_path / 'ideal.sp').resolve()}",
                                           "Xwire_d d d_in vss lane_wire_d", ".tran 5p 21n", ".end"]


def test_bound_bench_adds_the_bound_on_the_converter_output(tmp_path):
    lines = lane_skew.benches(BENCH, tmp_path / "ideal.sp")["bound"].splitlines()
    assert lines == BENCH.splitlines()[:3] + ["Cbound y vss 1.8f", ".tran 5p 21n", ".end"]


def test_bench_without_one_analysis_fails(tmp_path):
    with pytest.raises(ValueError, match="one .tran line"):
        lane_skew.benches(BENCH.replace(".tran 5p 21n\n", ""), tmp_path / "ideal.sp")


@pytest.mark.parametrize("text", [BENCH.replace(".include", "* .include"),
                                  BENCH.replace("\n.end", "\n.include ../build/lane/lane_wires.sp\n.end")])
def test_bench_without_its_wires_once_fails(tmp_path, text):
    with pytest.raises(ValueError, match="not once"):
        lane_skew.benches(text, tmp_path / "ideal.sp")


def test_table_gives_what_the_wires_and_the_bound_add_per_edge():
    rows = lane_skew.table({"routed": {"typ_27C": run("typ_27C", 9.9, -1.9)},
                            "ideal": {"typ_27C": run("typ_27C", 5.8, -1.7)},
                            "bound": {"typ_27C": run("typ_27C", 11.5, -2.1)}})
    assert rows == [("typ_27C", "rise", 9.9, 5.8, pytest.approx(4.1), pytest.approx(1.6)),
                    ("typ_27C", "fall", -1.9, -1.7, pytest.approx(-0.2), pytest.approx(-0.2))]


@pytest.mark.parametrize("missing", ["ideal", "bound"])
def test_table_needs_every_set_at_the_same_corners(missing):
    runs = {label: {"typ_27C": run("typ_27C", 1, 1)} for label in ("routed", "ideal", "bound")}
    runs[missing] = {"slow_125C": run("slow_125C", 1, 1)}
    with pytest.raises(ValueError, match="same corners"):
        lane_skew.table(runs)
