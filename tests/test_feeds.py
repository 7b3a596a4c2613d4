"""Per-terminal feed check on small drawn nets"""

import pytest

from goodmatch import feeds
from goodmatch.connectivity import Drawing
from goodmatch.drawn import DrawnError
from tests.cases import net_case

# Four Via1 cuts at the entry, 1 A; four at each unit, 0.5 A each
CUTS_OHM = 9.0 / 4 + 2 * 0.25 * 9.0 / 4
# Between the units, 0.5 A over 2 squares of Metal2
BETWEEN_OHM = 0.25 * 2 * 0.088


def entry_ohm(tmp_path, x):
    drawing = Drawing(net_case.write_bar(tmp_path / f"entry_{x}.gds", entry_at=x))
    rows = feeds.feed_resistances(drawing)
    assert [(row["pin"], row["terminal"].kind, row["units"]) for row in rows] == [("a1b", "rppd", 2)]
    return rows[0]["ohm"]


@pytest.mark.parametrize("x, squares", [(9.5, 1.5), (3.0, 3.0)])
def test_entry_feed_by_hand(tmp_path, x, squares):
    expected = CUTS_OHM + 0.088 * squares + BETWEEN_OHM
    figure = entry_ohm(tmp_path, x)
    print(f"entry at x = {x}: {figure:.4f} ohm, by hand {expected:.4f}")
    assert figure == pytest.approx(expected, abs=0.01)


def test_farther_entry_reads_higher(tmp_path):
    near, far = entry_ohm(tmp_path, 9.5), entry_ohm(tmp_path, 3.0)
    # 1.5 squares more of Metal2 at 1 A
    assert far - near == pytest.approx(0.088 * 1.5, rel=0.1)


def test_bound_decides(tmp_path, capsys):
    gds = net_case.write_bar(tmp_path / "core.gds", entry_at=9.5)
    assert feeds.main([str(gds)]) == 1
    text = capsys.readouterr().out
    assert "FAIL    rppd head_2 at (9.5, 0.5)" in text and "feeds: FAIL, 1 of 1" in text
    assert feeds.main([str(gds), "--bound", "4.0"]) == 0
    assert "feeds: pass, 1 entry terminals" in capsys.readouterr().out


@pytest.mark.parametrize("order", [(9.5, 3.0), (3.0, 9.5)])
def test_worst_entry_in_either_order(tmp_path, capsys, order):
    gds = net_case.write_bar(tmp_path / "core.gds", entry_at=order)
    assert feeds.main([str(gds), "--bound", "3.6"]) == 1
    text = capsys.readouterr().out
    print(text)
    far = CUTS_OHM + 0.088 * 3.0 + BETWEEN_OHM
    worst = float(text.split("worst ")[1].split(" ohm")[0])
    assert "feeds: FAIL, 1 of 2 entry terminals above 3.60 ohm" in text
    assert worst == pytest.approx(far, abs=0.01)


def test_base_net_without_entry_fails(tmp_path):
    drawing = Drawing(net_case.write_bar(tmp_path / "core.gds"))
    with pytest.raises(DrawnError, match="no signal-entry terminal on the base net of a1b"):
        feeds.check(drawing)


def test_base_net_without_units_fails(tmp_path, capsys):
    gds = net_case.write_bar(tmp_path / "core.gds", units=False, entry_at=9.5)
    assert feeds.main([str(gds)]) == 1
    assert "holds no unit of a stage" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path, capsys):
    assert feeds.main([str(tmp_path / "core.gds")]) == 1
    assert "no such layout" in capsys.readouterr().out
