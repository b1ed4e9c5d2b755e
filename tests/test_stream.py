import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dovetail.cells import build

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "block" / "two_lanes.def"
LEFS = sorted((ROOT / "lef").glob("dovetail_*.lef"))
USED = ["dovetail_fill", "dovetail_tap", "dovetail_levelup", "dovetail_taper_hv", "dovetail_taper_lv",
        "dovetail_delay_fixed"]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return [build.build(name, folder)[1] for name in USED]


def stream(def_path, gds, out):
    return subprocess.run([sys.executable, "flow/stream.py", "--def", str(def_path), "--top", "dovetail_block",
                           "--out", str(out), "--lef", *map(str, LEFS), "--gds", *map(str, gds)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cells_come_from_their_gds(cells, tmp_path):
    out = tmp_path / "block.gds"
    done = stream(CASE, cells, out)
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("dovetail_block")
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    cells_placed = [name for name in names if name.startswith("dovetail_")]
    assert set(cells_placed) == set(USED)
    assert len(cells_placed) == 16

    # the converter's Activ (1/0) comes from its GDS, not from a LEF box
    activ = layout.find_layer(1, 0)
    assert activ is not None
    assert not layout.cell("dovetail_levelup").shapes(activ).is_empty()


def test_mirrored_cell_keeps_its_box(cells, tmp_path):
    out = tmp_path / "block.gds"
    assert stream(CASE, cells, out).returncode == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("dovetail_block")
    boundary = layout.find_layer(189, 4)
    for instance in top.each_inst():
        if layout.cell(instance.cell_index).name != "dovetail_levelup":
            continue
        box = layout.cell(instance.cell_index).bbox_per_layer(boundary).transformed(instance.trans)
        assert instance.trans.is_mirror()
        assert box.left in (2000, 82000)
        assert box.width() == 12000


def test_missing_cell_gds_fails(cells, tmp_path):
    done = stream(CASE, [path for path in cells if path.stem != "dovetail_fill"], tmp_path / "block.gds")
    assert done.returncode != 0
    assert "no layout for dovetail_fill" in done.stderr
    assert not (tmp_path / "block.gds").exists()


def test_missing_def_fails(cells, tmp_path):
    done = stream(tmp_path / "dovetail_block.def", cells, tmp_path / "block.gds")
    assert done.returncode != 0
    assert "no such file" in done.stderr
