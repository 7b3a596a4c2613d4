"""Tables of a run, one for each bench"""

import shutil
from pathlib import Path

import pytest

from goodmatch import tables

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, text=None):
    (tmp_path / "spec").mkdir(parents=True)
    table = tmp_path / "spec" / "table.md"
    if text is None:
        shutil.copy(CASES / "tables_case.md", table)
    else:
        table.write_text(text)
    return tmp_path


def test_rows_follow_their_bench_through_includes():
    rows = tables.read_rows("tests/cases/tables_case.toml")
    print(rows)
    assert rows == {"S21 at 24.125 GHz": "sp", "Supply power": "power", "Branch balance": "balance"}


@pytest.mark.parametrize("benches", [["power", "sp"], ["sp", "power"]])
def test_each_bench_gets_its_rows_in_the_order_asked(tmp_path, capsys, benches):
    assert tables.main(["tests/cases/tables_case.toml", str(run_folder(tmp_path))] + benches) == 0
    text = capsys.readouterr().out
    print(text)
    first, second = (text.index(f"{bench}:") for bench in benches)
    assert first < second
    power = text[text.index("power:"):]
    assert "| Supply power |" in power.split("\n\n")[0] and "S21" not in power.split("\n\n")[0]
    # A row of a bench not asked for, or of none, is still printed
    assert "other rows:" in text and "| Branch balance |" in text and "| A row of no bench |" in text


def test_bench_without_rows_says_so(tmp_path, capsys):
    assert tables.main(["tests/cases/tables_case.toml", str(run_folder(tmp_path)), "noise"]) == 0
    assert "noise:\nno rows" in capsys.readouterr().out


def test_missing_or_garbled_inputs_fail(tmp_path, capsys):
    assert tables.main(["tests/cases/tables_case.toml", str(tmp_path), "sp"]) == 1
    assert "no such table" in capsys.readouterr().out
    assert tables.main(["tests/cases/none.toml", str(run_folder(tmp_path)), "sp"]) == 1
    assert "no such configuration" in capsys.readouterr().out
    garbled = run_folder(tmp_path / "garbled", "| Row | Limit |\n|---|---|\nS21 without bars\n")
    assert tables.main(["tests/cases/tables_case.toml", str(garbled), "sp"]) == 1
    assert "cannot read" in capsys.readouterr().out
