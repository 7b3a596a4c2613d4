"""The README's main command on a fresh clone"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_make_benches_on_a_fresh_clone(tmp_path):
    # Clone the committed tree, so that nothing built here helps the run
    revision = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    clone = tmp_path / "ba24"
    print(f"cloning {revision[:12]} into {clone}")
    subprocess.run(["git", "clone", "--quiet", "--no-checkout", str(ROOT), str(clone)], check=True)
    subprocess.run(["git", "-C", str(clone), "checkout", "--quiet", revision], check=True)
    assert not (clone / "build").exists()

    # Run the main command at one bench
    print("running make benches MAIN_BENCHES=power in the clone")
    result = subprocess.run(["make", "benches", "MAIN_BENCHES=power"], cwd=clone,
                            capture_output=True, text=True, timeout=900)
    print(result.stdout[-3000:], result.stderr[-3000:])
    assert result.returncode == 0, "make benches failed on a fresh clone"
    assert "there is no file" not in result.stdout + result.stderr

    # Check the printed table
    assert (clone / "build" / "core.gds").is_file()
    row = re.search(r"^\| Supply power.*\| at most 40 \| ([\d.]+) \| mW \| typ \|.*\| met", result.stdout, re.M)
    assert row, "the power row is not in the printed table"
    assert 20 < float(row.group(1)) < 40
