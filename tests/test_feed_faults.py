"""Planted input-plate feed that the per-terminal check must catch"""

import os
import shutil
import subprocess
from pathlib import Path

from goodmatch import feeds
from goodmatch.connectivity import Drawing, pin_net

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "input_plate_far_end.patch"

# Input pin of each stage, on the input block's far plate
STAGE_INPUTS = {"a1b": "ain", "b1b": "bin", "a2b": "a1l", "b2b": "b1l"}


def draw(folder, patch=None):
    """Draw the core from a copy of layout/core.py, patched if asked; return its GDS."""
    copy = folder / "layout" / "core.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "core.py", copy)
    if patch is not None:
        print(f"applying {patch.name} to a copy of layout/core.py")
        result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name} does not apply to layout/core.py:\n{result.stdout}{result.stderr}"
    gds = folder / "core.gds"
    environment = dict(os.environ, GDS=str(gds),
                       KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    print(f"drawing the {'patched' if patch else 'committed'} core")
    result = subprocess.run(["klayout", "-zz", "-r", str(copy)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return gds


def input_plate_ohm(gds):
    """Feed resistance of each stage's input-block plate, by stage base pin."""
    drawing = Drawing(gds)
    rows = feeds.feed_resistances(drawing)
    found = {}
    for pin, outer in STAGE_INPUTS.items():
        input_net = pin_net(drawing, outer)
        blocks = {t.instance for t in drawing.net(input_net).terminals if t.kind == "cmim"}
        figures = [row["ohm"] for row in rows if row["pin"] == pin and row["terminal"].instance in blocks]
        assert len(figures) == 1, f"{pin}: {len(figures)} input-block plates on the base net"
        found[pin] = figures[0]
    return found


def test_input_plate_at_the_far_end_fails_the_feed_check(tmp_path, capsys):
    committed = input_plate_ohm(draw(tmp_path / "committed"))
    gds = draw(tmp_path / "patched", PATCH)
    patched = input_plate_ohm(gds)
    for pin in STAGE_INPUTS:
        print(f"{pin}: input plate {committed[pin]:.3f} ohm committed, {patched[pin]:.3f} ohm patched")

    with capsys.disabled():
        status = feeds.main([str(gds)])
    assert status == 1
    for pin in STAGE_INPUTS:
        assert patched[pin] > feeds.BOUND_OHM
        assert patched[pin] > committed[pin] + 0.3, f"{pin}: the patch did not move the plate's feed away"
