"""Core drawn from a copy of the layout script"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def draw(folder, patch=None):
    """Draw the core from a copy of layout/core.py, patched if asked; return its GDS and the script's output."""
    copy = folder / "layout" / "core.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "core.py", copy)

    # Apply the planted fault without fuzz, so that a stale patch fails here
    if patch is not None:
        print(f"applying {patch.name} to a copy of layout/core.py")
        result = subprocess.run(["patch", "-p1", "-F0", "-d", str(folder), "-i", str(patch)],
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name} does not apply:\n{result.stdout}{result.stderr}"

    # Draw it
    gds = folder / "core.gds"
    environment = dict(os.environ, GDS=str(gds),
                       KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    print(f"drawing the {'patched' if patch else 'committed'} core")
    result = subprocess.run(["klayout", "-zz", "-r", str(copy)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return gds, result.stdout
