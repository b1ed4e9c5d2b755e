import pytest

from dovetail.pcells import fallbacks
from dovetail.pcells.fallbacks import Part, ReportError, read_report, verdict

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = "  <item><category>'{rule}'</category><cell>part</cell><multiplicity>{count}</multiplicity></item>"


def run_dir(tmp_path, items, logs=("activ", "thickgateox"), complete=True, report=None):
    for table in logs:
        text = "Executing rule X\n" + ("KLayout DRC run for tables completed in 1.0 seconds\n" if complete else "")
        (tmp_path / f"part_part_{table}.log").write_text(text)
    (tmp_path / "drc_run_2026.log").write_text("runner log\n")
    if report is None:
        report = REPORT.format(items="\n".join(ITEM.format(rule=rule, count=count) for rule, count in items))
    (tmp_path / "part_part_full.lyrdb").write_text(report)
    return tmp_path


def test_counts_markers_per_rule(tmp_path):
    counts = read_report(run_dir(tmp_path, [("TGO.c", 1), ("Gat.a3", 2), ("TGO.c", 1)]))
    assert counts == {"TGO.c": 2, "Gat.a3": 2}


def test_clean_run_has_no_rules(tmp_path):
    assert read_report(run_dir(tmp_path, [])) == {}


def test_missing_report_fails(tmp_path):
    run_dir(tmp_path, [])
    (tmp_path / "part_part_full.lyrdb").unlink()
    with pytest.raises(ReportError, match="expected one"):
        read_report(tmp_path)


def test_garbled_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_report(run_dir(tmp_path, [], report="<report-database><items><item>"))


def test_other_xml_fails(tmp_path):
    with pytest.raises(ReportError, match="not a KLayout report"):
        read_report(run_dir(tmp_path, [], report="<html/>"))


def test_marker_without_rule_fails(tmp_path):
    report = REPORT.format(items="  <item><cell>part</cell></item>")
    with pytest.raises(ReportError, match="without a rule"):
        read_report(run_dir(tmp_path, [], report=report))


def test_garbled_multiplicity_fails(tmp_path):
    report = REPORT.format(items="  <item><category>'TGO.f'</category><multiplicity>two</multiplicity></item>")
    with pytest.raises(ReportError, match="no number"):
        read_report(run_dir(tmp_path, [], report=report))


def test_deck_that_did_not_complete_fails(tmp_path):
    with pytest.raises(ReportError, match="did not report completion"):
        read_report(run_dir(tmp_path, [], complete=False))


def test_no_deck_logs_fails(tmp_path):
    with pytest.raises(ReportError, match="no deck logs"):
        read_report(run_dir(tmp_path, [], logs=()))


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
