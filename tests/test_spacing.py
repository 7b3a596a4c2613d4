"""Wide-line space check on small drawn cores"""

import re

import klayout.db as kdb
import pytest

from goodmatch import spacing
from goodmatch.drawn import LAYERS


def write_core(path, shapes, metals=("m1", "m2", "m3", "m4", "m5")):
    """A core with one far-off square on each listed metal and the given boxes, um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for metal in metals:
        top.shapes(layout.layer(*LAYERS[metal])).insert(kdb.DBox(-50, -50, -48, -48))
    for metal, corners in shapes:
        top.shapes(layout.layer(*LAYERS[metal])).insert(kdb.DBox(*corners))
    layout.write(str(path))
    return path


def counts(text):
    return {rule: int(n) for rule, n in re.findall(r"^(M\d\.[ef])\s.*: (\d+) marker\(s\)$", text, re.M)}


def run(path, capsys):
    status = spacing.main([str(path)])
    text = capsys.readouterr().out
    print(text)
    return status, counts(text)


def test_narrow_line_beside_a_wide_one_fails(tmp_path, capsys):
    # 1 um wide Metal2 and a 0.2 um line 0.22 um from it over 5 um, where Mn.e asks 0.24 um
    gds = write_core(tmp_path / "core.gds", [("m2", (0, 0, 1, 5)), ("m2", (1.22, 0, 1.42, 5))])
    status, found = run(gds, capsys)
    assert status == 1
    assert found["M2.e"] == 1 and sum(found.values()) == 1


def test_the_wide_line_space_passes(tmp_path, capsys):
    gds = write_core(tmp_path / "core.gds", [("m2", (0, 0, 1, 5)), ("m2", (1.24, 0, 1.44, 5))])
    status, found = run(gds, capsys)
    assert status == 0 and sum(found.values()) == 0 and len(found) == 10


def test_a_run_of_one_um_or_less_passes(tmp_path, capsys):
    gds = write_core(tmp_path / "core.gds", [("m3", (0, 0, 1, 5)), ("m3", (1.22, 2, 1.42, 3))])
    status, found = run(gds, capsys)
    assert status == 0 and found["M3.e"] == 0


def test_two_narrow_lines_at_the_plain_space_pass(tmp_path, capsys):
    # both 0.39 um wide, so no wide line: the plain 0.21 um space holds
    gds = write_core(tmp_path / "core.gds", [("m4", (0, 0, 0.39, 5)), ("m4", (0.6, 0, 0.99, 5))])
    status, found = run(gds, capsys)
    assert status == 0 and found["M4.e"] == 0


def test_metal1_uses_its_own_rule(tmp_path, capsys):
    # a 0.31 um line 0.21 um from its neighbour, where M1.e asks 0.22 um beside a line wider than 0.3 um
    gds = write_core(tmp_path / "core.gds", [("m1", (0, 0, 0.31, 5)), ("m1", (0.52, 0, 0.68, 5))])
    status, found = run(gds, capsys)
    assert status == 1 and found["M1.e"] == 1


def test_very_wide_lines_keep_the_larger_space(tmp_path, capsys):
    # 12 um wide Metal5 and a line 0.5 um from it over 12 um, where Mn.f asks 0.6 um
    gds = write_core(tmp_path / "core.gds", [("m5", (0, 0, 12, 12)), ("m5", (12.5, 0, 13, 12))])
    status, found = run(gds, capsys)
    assert status == 1 and found["M5.f"] == 1 and found["M5.e"] == 0


def test_a_metal_with_nothing_drawn_fails(tmp_path, capsys):
    gds = write_core(tmp_path / "core.gds", [], metals=("m1", "m2", "m3", "m4"))
    assert spacing.main([str(gds)]) == 1
    assert "nothing drawn on m5" in capsys.readouterr().out


def test_a_missing_layout_fails(tmp_path, capsys):
    assert spacing.main([str(tmp_path / "core.gds")]) == 1
    assert "no such layout" in capsys.readouterr().out


def test_rules_without_the_kit_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gds = write_core(tmp_path / "core.gds", [])
    assert spacing.main([str(gds)]) == 1
    assert "no drc_rules read" in capsys.readouterr().out
