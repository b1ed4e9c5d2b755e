import subprocess
import sys

import pytest

from dovetail.pcells import fallbacks
from dovetail.pcells.fallbacks import Part, ReportError, read_report, verdict

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>{cell}</top-cell>
 <cells>
  <cell><name>{cell}</name></cell>
 </cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = "  <item><category>'{rule}'</category><cell>{cell}</cell><multiplicity>{count}</multiplicity></item>"


def report_of(cell, items):
    return REPORT.format(cell=cell, items="\n".join(ITEM.format(rule=rule, cell=cell, count=count)
                                                    for rule, count in items))


def run_dir(folder, items, logs=("activ", "thickgateox"), complete=True, report=None, cell="part"):
    folder.mkdir(parents=True, exist_ok=True)
    for table in logs:
        text = "Executing rule X\n" + ("KLayout DRC run for tables completed in 1.0 seconds\n" if complete else "")
        (folder / f"{cell}_{cell}_{table}.log").write_text(text)
    (folder / "drc_run_2026.log").write_text("runner log\n")
    if report is None:
        report = report_of(cell, items)
    (folder / f"{cell}_{cell}_full.lyrdb").write_text(report)
    return folder


def test_counts_markers_per_rule(tmp_path):
    counts = read_report(run_dir(tmp_path, [("TGO.c", 1), ("Gat.a3", 2), ("TGO.c", 1)]), "part")
    assert counts == {"TGO.c": 2, "Gat.a3": 2}


def test_clean_run_has_no_rules(tmp_path):
    assert read_report(run_dir(tmp_path, []), "part") == {}


def test_missing_report_fails(tmp_path):
    run_dir(tmp_path, [])
    (tmp_path / "part_part_full.lyrdb").unlink()
    with pytest.raises(ReportError, match="expected one"):
        read_report(tmp_path, "part")


def test_garbled_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_report(run_dir(tmp_path, [], report="<report-database><items><item>"), "part")


def test_other_xml_fails(tmp_path):
    with pytest.raises(ReportError, match="not a KLayout report"):
        read_report(run_dir(tmp_path, [], report="<html/>"), "part")


def test_marker_without_rule_fails(tmp_path):
    report = REPORT.format(cell="part", items="  <item><cell>part</cell></item>")
    with pytest.raises(ReportError, match="without a rule"):
        read_report(run_dir(tmp_path, [], report=report), "part")


def test_garbled_multiplicity_fails(tmp_path):
    report = REPORT.format(cell="part", items="  <item><category>'TGO.f'</category><cell>part</cell>"
                                              "<multiplicity>two</multiplicity></item>")
    with pytest.raises(ReportError, match="no number"):
        read_report(run_dir(tmp_path, [], report=report), "part")


def test_deck_that_did_not_complete_fails(tmp_path):
    with pytest.raises(ReportError, match="did not report completion"):
        read_report(run_dir(tmp_path, [], complete=False), "part")


def test_no_deck_logs_fails(tmp_path):
    with pytest.raises(ReportError, match="no deck logs"):
        read_report(run_dir(tmp_path, [], logs=()), "part")


def test_report_named_for_another_cell_fails(tmp_path):
    run_dir(tmp_path, [], cell="other")
    with pytest.raises(ReportError, match="not named for part"):
        read_report(tmp_path, "part")


def test_report_of_another_top_cell_fails(tmp_path):
    run_dir(tmp_path, [("TGO.c", 1)], report=report_of("other", [("TGO.c", 1)]))
    with pytest.raises(ReportError, match="a report of other, not of part"):
        read_report(tmp_path, "part")


def test_report_without_a_top_cell_fails(tmp_path):
    report = report_of("part", []).replace(" <top-cell>part</top-cell>\n", "")
    with pytest.raises(ReportError, match="a report of no top cell"):
        read_report(run_dir(tmp_path, [], report=report), "part")


def test_top_cell_missing_from_the_cells_fails(tmp_path):
    report = report_of("part", []).replace("<name>part</name>", "<name>other</name>")
    with pytest.raises(ReportError, match="part is not among the report's cells"):
        read_report(run_dir(tmp_path, [], report=report), "part")


def test_marker_in_a_cell_outside_the_report_fails(tmp_path):
    report = report_of("part", [("TGO.c", 1)]).replace("<cell>part</cell><multiplicity>",
                                                       "<cell>other</cell><multiplicity>")
    with pytest.raises(ReportError, match="a marker in other"):
        read_report(run_dir(tmp_path, [], report=report), "part")


def test_marker_in_a_child_cell_counts(tmp_path):
    report = report_of("part", [("TGO.c", 1)]).replace(
        "<cell>part</cell><multiplicity>", "<cell>child</cell><multiplicity>").replace(
        "  <cell><name>part</name></cell>\n", "  <cell><name>part</name></cell>\n  <cell><name>child</name></cell>\n")
    assert read_report(run_dir(tmp_path, [], report=report), "part") == {"TGO.c": 1}


PART = Part("mixed", "a mixed pair", frozenset({"TGO.c", "Gat.a3"}), frozenset({"LU.a"}))


@pytest.mark.parametrize("found, problems", [
    ({"TGO.c": 1, "Gat.a3": 1}, []),
    ({"TGO.c": 1, "Gat.a3": 1, "LU.a": 1}, []),
    ({"TGO.c": 1}, ["expected Gat.a3 did not fire"]),
    ({"Gat.a3": 1}, ["expected TGO.c did not fire"]),
    ({}, ["expected Gat.a3, TGO.c did not fire"]),
    ({"TGO.c": 1, "Gat.a3": 1, "M1.b": 3}, ["unexpected M1.b"]),
])
def test_verdict(found, problems):
    assert verdict(PART, found) == problems


def test_a_clean_part_must_stay_clean():
    part = Part("tie", "a tie", frozenset())
    assert verdict(part, {}) == []
    assert verdict(part, {"TGO.f": 1}) == ["unexpected TGO.f"]


def test_every_part_has_a_drawer():
    assert {part.name for part in fallbacks.PARTS} == set(fallbacks.DRAWERS)


# run_drc and main

# The kit's runner exits 1 whenever a rule fires, so run_drc keeps its output and not its exit code.
class Completed:
    stdout = "runner says\n"
    stderr = "runner warns\n"
    returncode = 1


def test_run_drc_runs_the_part_without_density_in_a_cleared_folder(monkeypatch, tmp_path):
    commands = []
    monkeypatch.setattr(fallbacks.subprocess, "run", lambda command, **kwargs: commands.append(command) or Completed())
    folder = tmp_path / "mixed_pair"
    folder.mkdir()
    (folder / "old_old_full.lyrdb").write_text("<report-database/>")
    (folder / "old_old_activ.log").write_text("old\n")
    gds = tmp_path / "mixed_pair.gds"

    assert fallbacks.run_drc(gds, "mixed_pair", folder, "/kit/run_drc.py") == folder
    assert commands == [[sys.executable, "/kit/run_drc.py", f"--path={gds}", "--topcell=mixed_pair",
                         f"--run_dir={folder}", "--no_density", "--mp=2"]]
    assert sorted(path.name for path in folder.iterdir()) == ["run_drc.out"]
    assert (folder / "run_drc.out").read_text() == "runner says\nrunner warns\n"


def test_run_drc_makes_its_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(fallbacks.subprocess, "run", lambda command, **kwargs: Completed())
    folder = fallbacks.run_drc(tmp_path / "part.gds", "part", tmp_path / "runs" / "part", "run_drc.py")
    assert (folder / "run_drc.out").is_file()


@pytest.fixture
def kit(monkeypatch, tmp_path):
    runner = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    runner.parent.mkdir(parents=True)
    runner.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: pytest.fail("no real DRC in these tests"))

    def write_part(part, out):
        path = tmp_path / "out" / f"{part.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(part.name)
        return path

    monkeypatch.setattr(fallbacks, "write_part", write_part)
    return runner


def fake_drc(monkeypatch, reports):
    """A run_drc that writes each part's listed rules into its folder. reports maps a part to the part
    whose report goes there instead, or to None for no report at all."""
    calls = []

    def run_drc(gds, topcell, folder, drc):
        calls.append((gds.name, topcell, folder.name, drc))
        shown = reports.get(topcell, topcell)
        if shown is not None:
            part = next(part for part in fallbacks.PARTS if part.name == shown)
            run_dir(folder, [(rule, 1) for rule in sorted(part.fails)], cell=shown)
        return folder

    monkeypatch.setattr(fallbacks, "run_drc", run_drc)
    return calls


def test_main_passes_when_every_part_fails_as_listed(kit, monkeypatch, tmp_path, capsys):
    calls = fake_drc(monkeypatch, {})
    assert fallbacks.main(["--out", str(tmp_path / "out"), "--jobs", "2"]) == 0
    assert sorted(calls) == sorted((f"{part.name}.gds", part.name, part.name, str(kit)) for part in fallbacks.PARTS)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == [part.name for part in fallbacks.PARTS]
    assert all("as listed" in line for line in lines)


def test_main_names_the_part_without_a_report(kit, monkeypatch, tmp_path, capsys):
    fake_drc(monkeypatch, {"hv_nwell_tie_least": None})
    assert fallbacks.main(["--out", str(tmp_path / "out")]) == 1
    missing = [line for line in capsys.readouterr().out.splitlines() if "no result" in line]
    assert len(missing) == 1 and missing[0].startswith("hv_nwell_tie_least ")
    assert "expected one *_full.lyrdb, found 0" in missing[0]


def test_main_fails_on_the_report_of_the_wrong_part(kit, monkeypatch, tmp_path, capsys):
    # both parts are clean, so only the report's cell tells them apart
    fake_drc(monkeypatch, {"hv_nwell_tie_slice": "mixed_pair_bridged"})
    assert fallbacks.main(["--out", str(tmp_path / "out")]) == 1
    wrong = [line for line in capsys.readouterr().out.splitlines() if "no result" in line]
    assert len(wrong) == 1 and wrong[0].startswith("hv_nwell_tie_slice ")


def test_main_fails_without_the_kits_drc_runner(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(fallbacks, "write_part", lambda part, out: pytest.fail("drew a part without a DRC runner"))
    assert fallbacks.main(["--out", str(tmp_path / "out")]) == 1
    assert "missing the kit's DRC runner" in capsys.readouterr().err
