"""Current-density check on small drawn cores"""

import re

import pytest

from goodmatch import density
from tests.cases import drawn_case


def run(tmp_path, capsys, **lists):
    gds = drawn_case.write_core(tmp_path / "core.gds", **lists.pop("core", {}))
    drawn_case.write_sidecar(tmp_path / "core.wires.json", **lists)
    status = density.main([str(gds)])
    return status, capsys.readouterr().out


def ratios(text):
    return {name.strip(): float(ratio) for name, ratio in
            re.findall(r"^(.+?)\s+[\d.]+\s+\S.*?\s([\d.]+)\s([\d.]+)$", text, re.M)}


def test_known_widths_and_cuts(tmp_path, capsys):
    status, text = run(tmp_path, capsys)
    print(text)
    assert status == 0
    assert "2.00 um m1" in text and "1.00 um m2" in text and "6 v1 cuts" in text
    # 1.5 mA on 2.0 um of Metal1, 3.0 mA on Metal1 and Metal2 (2 + 2 mA), 2.0 mA in six 0.4 mA cuts
    assert re.search(r"^bus\s+1\.50\s+2\.00 um m1\s+2\.00\s+0\.75$", text, re.M)
    assert re.search(r"^bus, both layers\s+3\.00 .*\s4\.00\s+0\.75$", text, re.M)
    assert re.search(r"^via field\s+2\.00\s+6 v1 cuts\s+2\.40\s+0\.83$", text, re.M)


def test_half_width_bus_fails(tmp_path, capsys):
    # The same 1.5 mA on a bus half as wide is 1.5 times the limit
    status, text = run(tmp_path, capsys, core=dict(bus_width_m1=1.0))
    print(text)
    assert status == 1
    assert re.search(r"^bus\s+1\.50\s+1\.00 um m1\s+1\.00\s+1\.50\s+over the limit$", text, re.M)


def test_twice_the_current_fails(tmp_path, capsys):
    dc = [{"name": "bus", "current_ma": 3.0, "metal": "m1", "box": [-1, 19.9, 3, 20.1], "across": "x"}]
    status, text = run(tmp_path, capsys, dc=dc)
    assert status == 1
    assert "1.50  over the limit" in text


def test_narrow_metal1_has_a_fixed_limit():
    assert density.metal_capacity_ma("m1", 0.3) == pytest.approx(0.36)
    assert density.metal_capacity_ma("m1", 0.5) == pytest.approx(0.5)
    assert density.metal_capacity_ma("m2", 0.25) == pytest.approx(0.6)
    assert density.metal_capacity_ma("tm2", 2.0) == pytest.approx(32)


@pytest.mark.parametrize("entry, reason", [
    ({"name": "empty", "current_ma": 1, "metal": "m1", "box": [50, 50, 60, 51], "across": "x"}, "no m1 crosses"),
    ({"name": "no cuts", "current_ma": 1, "cut": "v1", "box": [50, 50, 60, 51]}, "no v1 cut"),
    ({"name": "no current", "metal": "m1", "box": [-1, 19.9, 3, 20.1], "across": "x"}, "current_ma"),
    ({"name": "bad layer", "current_ma": 1, "metal": "m9", "box": [-1, 19.9, 3, 20.1], "across": "x"}, "m9"),
    ({"name": "no direction", "current_ma": 1, "metal": "m1", "box": [-1, 19.9, 3, 20.1]}, "across"),
    ({"name": "both", "current_ma": 1, "metal": "m1", "cut": "v1", "box": [-1, 19.9, 3, 20.1], "across": "x"},
     "exactly one"),
])
def test_an_entry_that_cannot_be_measured_fails(tmp_path, capsys, entry, reason):
    status, text = run(tmp_path, capsys, dc=[entry])
    assert status == 1
    assert "cannot be measured" in text and reason in text


def test_missing_inputs_fail(tmp_path, capsys):
    assert density.main([str(tmp_path / "none.gds")]) == 1
    assert "no such layout" in capsys.readouterr().out
    gds = drawn_case.write_core(tmp_path / "core.gds")
    assert density.main([str(gds)]) == 1
    assert "no such sidecar" in capsys.readouterr().out
    (tmp_path / "core.wires.json").write_text("{\"dc\": [")
    assert density.main([str(gds)]) == 1
    assert "not JSON" in capsys.readouterr().out
    (tmp_path / "core.wires.json").write_text("{\"rf\": []}")
    assert density.main([str(gds)]) == 1
    assert "no dc list" in capsys.readouterr().out


def test_missing_layer_fails(tmp_path, capsys):
    status, text = run(tmp_path, capsys, core=dict(layers=["m1", "m3", "tm2"]))
    assert status == 1
    assert "no layer m2" in text or "layer v1" in text
