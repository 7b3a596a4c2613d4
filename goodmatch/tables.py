"""Tables of a signoff sim run, one for each bench"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(ValueError):
    """A configuration or run table that is missing or cannot be read."""


def read_rows(config, root=ROOT, seen=None):
    """Bench of every row, by the row's description, from a configuration and its includes."""
    path = root / config if not Path(config).is_absolute() else Path(config)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    seen = seen if seen is not None else set()
    if path in seen:
        return {}
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None
    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(read_rows(include, root, seen))
    for spec in data.get("spec", []):
        if "figure" not in spec:
            continue
        bench = spec["figure"].split(".")[0]
        rows[spec.get("about", spec.get("name"))] = bench
    return rows


def read_table(path):
    """Header lines and row lines of a run's table.md."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise TableError(f"{path}: not a table of rows")
    for line in lines[2:]:
        if not (line.startswith("| ") and line.endswith("|")):
            raise TableError(f"{path}: cannot read {line!r}")
    return lines[:2], lines[2:]


def split(rows, header, lines, benches):
    """Lines of text: a table for each bench, then any row that no bench holds."""
    groups = {bench: [] for bench in benches}
    other = []
    for line in lines:
        about = line[2:].split(" | ")[0].strip()
        bench = rows.get(about)
        (groups[bench] if bench in groups else other).append(line)
    text = []
    for bench in benches:
        text.append(f"{bench}:")
        text += header + groups[bench] if groups[bench] else ["no rows"]
        text.append("")
    if other:
        text.append("other rows:")
        text += header + other
        text.append("")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.tables",
                                     description="Print a signoff sim run's table, one for each bench.")
    parser.add_argument("config", help="the configuration that the run used")
    parser.add_argument("run", help="the run's folder (holding spec/table.md)")
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows(arguments.config)
        header, lines = read_table(Path(arguments.run) / "spec" / "table.md")
    except TableError as error:
        print(f"tables: FAIL, {error}")
        return 1
    print("\n".join(split(rows, header, lines, arguments.benches)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
