"""Antenna report reading"""

import pytest

from goodmatch import antenna

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>core</top-cell>
 <categories><category><name>Ant.b_Metal1</name></category></categories>
 <cells><cell><name>core</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = "  <item><category>'{rule}'</category><cell>core</cell><values/></item>"


def test_markers_are_counted_by_rule(tmp_path):
    report = tmp_path / "core_core_antenna.lyrdb"
    report.write_text(REPORT.format(items="\n".join(ITEM.format(rule=r) for r in ("Ant.b_Metal1", "Ant.b_Metal1", "Ant.d_Via1"))))
    assert antenna.markers(report) == {"Ant.b_Metal1": 2, "Ant.d_Via1": 1}


def test_an_empty_report_has_no_markers(tmp_path):
    report = tmp_path / "core_core_antenna.lyrdb"
    report.write_text(REPORT.format(items=""))
    assert sum(antenna.markers(report).values()) == 0


@pytest.mark.parametrize("text", ["", "<report-database>", "<other/>", "<report-database></report-database>"])
def test_an_unreadable_report_fails(tmp_path, text):
    report = tmp_path / "core_core_antenna.lyrdb"
    report.write_text(text)
    with pytest.raises(antenna.ReportError):
        antenna.markers(report)


def test_a_missing_layout_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "core.gds"), "--dir", str(tmp_path / "run")]) == 1
    assert "no such layout" in capsys.readouterr().out
