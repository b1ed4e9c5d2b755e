"""The dovetail PCells in the KLayout application, through tools/klayout.sh and the venv of
make klayout-venv."""

import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from dovetail.pcells import rules

ROOT = Path(__file__).resolve().parents[1]
LAUNCHER = ROOT / "tools" / "klayout.sh"
SCRIPT = ROOT / "tests" / "application" / "place_pcells.py"

# least and wide, many-finger points of each flavour
GOOD = {
    "inverter_lv_least": ("inverter", {"flavour": "lv", "wn": 0.30, "wp": 0.30, "l": 0.13, "fingers": 1}),
    "inverter_lv_wide": ("inverter", {"flavour": "lv", "wn": 1.90, "wp": 2.20, "l": 0.13, "fingers": 32}),
    "inverter_hv_least": ("inverter", {"flavour": "hv", "wn": 0.30, "wp": 0.30, "l": 0.45, "fingers": 1}),
    "inverter_hv_wide": ("inverter", {"flavour": "hv", "wn": 2.50, "wp": 2.50, "l": 0.45, "fingers": 32}),
    "pair_lv_least": ("stacked_pair", {"type": "nmos", "flavour1": "lv", "flavour2": "lv", "w1": 0.30,
                                       "w2": 0.30, "l1": 0.13, "l2": 0.13, "fingers": 1}),
    "pair_lv_wide": ("stacked_pair", {"type": "pmos", "flavour1": "lv", "flavour2": "lv", "w1": 4.00,
                                      "w2": 4.00, "l1": 0.13, "l2": 0.13, "fingers": 16,
                                      "middle_contact": True}),
    "pair_hv_least": ("stacked_pair", {"type": "pmos", "flavour1": "hv", "flavour2": "hv", "w1": 0.30,
                                       "w2": 0.30, "l1": 0.45, "l2": 0.45, "fingers": 1}),
    "pair_hv_wide": ("stacked_pair", {"type": "nmos", "flavour1": "hv", "flavour2": "hv", "w1": 4.00,
                                      "w2": 4.00, "l1": 0.45, "l2": 0.45, "fingers": 16}),
    "pair_mixed_least": ("stacked_pair", {"type": "nmos", "flavour1": "lv", "flavour2": "hv", "w1": 0.30,
                                          "w2": 0.30, "l1": 0.13, "l2": 0.45, "fingers": 1}),
    "pair_mixed_wide": ("stacked_pair", {"type": "pmos", "flavour1": "hv", "flavour2": "lv", "w1": 4.00,
                                         "w2": 4.00, "l1": 0.45, "l2": 0.13, "fingers": 16,
                                         "middle_contact": True}),
    "tap_least": ("tap", {"width": 2.0}),
    "tap_substrate": ("tap", {"substrate": True, "lv_nwell": False, "hv_nwell": False, "width": 2.0}),
    "tap_lv_nwell": ("tap", {"substrate": False, "lv_nwell": True, "hv_nwell": False, "width": 2.0}),
    "tap_hv_nwell": ("tap", {"substrate": False, "lv_nwell": False, "hv_nwell": True, "width": 2.0}),
    "tap_wide": ("tap", {"width": 20.0}),
}

# each must leave its cell empty with this message
BAD = {
    "inverter_narrow": ("inverter", {"wn": 0.295}, "wn = 0.295 um is below the least width 0.3 um"),
    "inverter_hv_short": ("inverter", {"flavour": "hv", "fitted_flavour": "hv", "wn": 1.0, "wp": 2.0,
                                       "l": 0.445}, "l = 0.445 um is below the hv least length 0.45 um"),
    "inverter_no_fingers": ("inverter", {"fingers": 0}, "fingers = 0 must be a whole number of at least 1"),
    "pair_lv_short": ("stacked_pair", {"flavour1": "lv", "fitted_flavour1": "lv", "l1": 0.125},
                      "l1 = 0.125 um is below the lv least length 0.13 um"),
    "tap_narrow": ("tap", {"width": 1.5}, "width = 1.5 um is below the least tap width 2.0 um"),
}

# a flavour chosen in the parameter editor: what is given, what is chosen, what must follow
CHANGES = {
    "inverter_to_hv": ("inverter", {}, {"flavour": "hv"}, {"wn": 0.74, "wp": 1.12, "l": 0.45}),
    "inverter_to_lv": ("inverter", {"flavour": "hv", "fitted_flavour": "hv", "wn": 2.5, "wp": 2.5, "l": 0.45},
                       {"flavour": "lv"}, {"wn": 1.90, "wp": 2.20, "l": 0.45}),
    "pair_second_to_hv": ("stacked_pair", {"flavour1": "lv", "flavour2": "lv", "fitted_flavour1": "lv",
                                           "fitted_flavour2": "lv", "l1": 0.13, "l2": 0.13},
                          {"flavour2": "hv"}, {"l1": 0.13, "l2": 0.45}),
}


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    if not (ROOT / ".venv-klayout" / ".done").exists():
        pytest.fail("no .venv-klayout: make klayout-venv builds it")
    out = tmp_path_factory.mktemp("application")
    cases = {name: {"pcell": pcell, "parameters": parameters} for name, (pcell, parameters) in GOOD.items()}
    cases.update({name: {"pcell": pcell, "parameters": parameters}
                  for name, (pcell, parameters, _) in BAD.items()})
    cases.update({name: {"pcell": pcell, "parameters": given, "coerce": chosen}
                  for name, (pcell, given, chosen, _) in CHANGES.items()})
    listing = out / "cases.json"
    listing.write_text(json.dumps(cases))
    run = application("-b", "-r", SCRIPT, "-rd", f"cases={listing}", "-rd", f"out={out}")
    assert run.returncode == 0, run.stdout + run.stderr
    layout = db.Layout()
    layout.read(str(out / "pcells.gds"))
    return layout, json.loads((out / "coerced.json").read_text()), run.stdout + run.stderr


def application(*arguments, launcher=LAUNCHER):
    return subprocess.run([str(launcher), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, timeout=600)


def drawn_layers(layout, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name} in the application's GDS"
    drawn = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            drawn.add((info.layer, info.datatype))
    return drawn


@pytest.mark.parametrize("name", GOOD)
def test_every_pcell_draws_in_the_application(placed, name):
    layout, _, _ = placed
    drawn = drawn_layers(layout, name)
    for layer in ("activ", "metal1"):
        assert rules.LAYERS[layer] in drawn, f"{name} has nothing on {layer}"
    if GOOD[name][0] != "tap":
        assert rules.LAYERS["gatpoly"] in drawn, f"{name} has no gate"


@pytest.mark.parametrize("name", BAD)
def test_a_bad_parameter_gives_a_layout_error(placed, name):
    layout, _, output = placed
    assert drawn_layers(layout, name) == set()
    assert f"LayoutError: {BAD[name][2]}" in output


@pytest.mark.parametrize("name", CHANGES)
def test_a_new_flavour_moves_the_sizes(placed, name):
    layout, coerced, _ = placed
    _, _, chosen, expected = CHANGES[name]
    parameters = coerced[name]
    for key, value in {**chosen, **expected}.items():
        assert parameters[key] == pytest.approx(value) if isinstance(value, float) else parameters[key] == value, \
            f"{name}: {key} = {parameters[key]}, expected {value}"
    assert rules.LAYERS["gatpoly"] in drawn_layers(layout, name)


def test_the_launcher_fails_without_the_venv(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(LAUNCHER, tools / "klayout.sh")
    run = application("-b", "-r", SCRIPT, launcher=tools / "klayout.sh")
    assert run.returncode == 1
    assert "make klayout-venv" in run.stderr


def test_a_missing_case_list_fails(tmp_path):
    run = application("-b", "-r", SCRIPT, "-rd", f"cases={tmp_path / 'none.json'}", "-rd", f"out={tmp_path}")
    assert run.returncode != 0
    assert not (tmp_path / "pcells.gds").exists()


def test_a_garbled_case_list_fails(tmp_path):
    listing = tmp_path / "cases.json"
    listing.write_text('{"inverter_lv_least": {"pcell": "inverter", "parameters": ')
    run = application("-b", "-r", SCRIPT, "-rd", f"cases={listing}", "-rd", f"out={tmp_path}")
    assert run.returncode != 0
    assert not (tmp_path / "pcells.gds").exists()


def test_the_venv_is_of_the_application_python():
    embedded = subprocess.run(["klayout", "-b", "-r", str(ROOT / "tools" / "klayout_python.py")],
                              capture_output=True, text=True, timeout=120)
    assert embedded.returncode == 0, embedded.stderr
    venv = subprocess.run([str(ROOT / ".venv-klayout" / "bin" / "python"), "-c",
                           "import sys; print(f'{sys.version_info.major}.{sys.version_info.minor}')"],
                          capture_output=True, text=True)
    assert embedded.stdout.strip() == venv.stdout.strip() != ""
