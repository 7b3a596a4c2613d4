"""Antenna rules of the kit on the drawn core"""

import argparse
import collections
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from goodmatch.drawn import DrawnError, kit_klayout

# The kit's deck takes about 10 s on the core
TIMEOUT_S = 600


class ReportError(DrawnError):
    """An antenna run that did not finish or left no readable report."""


def deck():
    path = kit_klayout() / "tech" / "drc" / "run_drc.py"
    if not path.is_file():
        raise ReportError(f"{path}: the kit's DRC runner is missing")
    return path


def markers(report):
    """Count the markers of a KLayout marker database by rule."""
    report = Path(report)
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{report}: cannot read it ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{report}: not a marker database")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{report}: no items section")
    counts = collections.Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise ReportError(f"{report}: a marker without a rule")
        counts[category.strip("'")] += 1
    return counts


def run(gds, folder):
    """Run the kit's antenna deck on the core and return the markers by rule."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ReportError(f"{gds}: no such layout")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    command = [sys.executable, str(deck()), f"--path={gds}", "--topcell=core", "--antenna_only", "--mp=1",
               f"--run_dir={folder.resolve()}"]
    print("antenna: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReportError(f"the antenna deck ran over {TIMEOUT_S} s") from None
    (folder / "run_drc.out").write_text(result.stdout + result.stderr)
    # The runner exits with 1 when it finds violations, so its report decides
    if result.returncode not in (0, 1):
        raise ReportError(f"the antenna deck stopped with status {result.returncode}, see {folder / 'run_drc.out'}")
    reports = sorted(folder.glob("*antenna*.lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"{folder}: expected one antenna report, found {len(reports)}")
    counts = markers(reports[0])
    if (result.returncode == 1) != bool(counts):
        raise ReportError(f"the runner's status {result.returncode} disagrees with the {sum(counts.values())} marker(s) "
                          f"in {reports[0]}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.antenna",
                                     description="Run the kit's antenna rules on the drawn core.")
    parser.add_argument("gds", help="drawn core, top cell core")
    parser.add_argument("--dir", default="build/antenna", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        counts = run(arguments.gds, arguments.dir)
    except DrawnError as error:
        print(f"antenna: FAIL, {error}")
        return 1
    for rule, count in sorted(counts.items()):
        print(f"{rule:24s} {count} marker(s)")
    total = sum(counts.values())
    if total:
        print(f"antenna: FAIL, {total} marker(s)")
        return 1
    print("antenna: PASS, no markers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
