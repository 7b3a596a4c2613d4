"""Planted layout faults that the own checks on the drawn core must catch"""

import re

from goodmatch import antenna, density, spacing
from tests.layout_copy import FAULTS, draw
from tests.test_spacing import counts


def test_narrow_vcc_bus_fails_the_density_check(tmp_path, capsys):
    gds, _ = draw(tmp_path, FAULTS / "narrow_vcc_bus.patch")
    status = density.main([str(gds)])
    text = capsys.readouterr().out
    print(text)
    assert status == 1
    # Both branches' supply currents, about 15 mA with the margin, on 0.6 um of TopMetal1
    for side in (-1, 1):
        lines = [line for line in re.findall(r"^over\s+vcc\s+(1[45]\.\d+) mA in 0\.60 um tm1 at "
                                             r"\((-?[\d.]+), [\d.]+\)\s+9\.000\s+(1\.6\d)$", text, re.M)
                 if float(line[1]) * side > 0]
        assert lines, f"the narrowed vcc bus at {'negative' if side < 0 else 'positive'} x is not reported over the limit"


def test_missing_enable_diode_fails_the_antenna_check(tmp_path, capsys):
    gds, _ = draw(tmp_path, FAULTS / "enable_antenna_diode.patch")
    print("running the kit's antenna deck on the patched core")
    counts = antenna.run(gds, tmp_path / "antenna")
    print(counts)
    assert sum(counts.values()) > 0 and all(rule.startswith("Ant.") for rule in counts)
    assert antenna.main([str(gds), "--dir", str(tmp_path / "antenna")]) == 1
    assert "antenna: FAIL" in capsys.readouterr().out


def test_wide_emitter_bridge_fails_the_spacing_check(tmp_path, capsys):
    gds, _ = draw(tmp_path, FAULTS / "emitter_bridge_space.patch")
    status = spacing.main([str(gds)])
    text = capsys.readouterr().out
    print(text)
    assert status == 1
    found = counts(text)
    assert len(found) == 10 and found["M1.e"] > 0
    assert sum(found.values()) == found["M1.e"], "only the bridge was widened"
    assert re.search(r"^  0\.200 um at ", text, re.M)
