"""Table of the core's DC terminal currents"""

import shutil
from pathlib import Path

import pytest

from goodmatch import currents

CASES = Path(__file__).resolve().parent / "cases"


def case_classes(*logs):
    devices, pins = currents.flatten(currents.read_subcircuits(CASES / "currents_case.sp"))
    return currents.classes(devices, pins, [currents.read_log(log) for log in logs])


def test_netlist_is_flattened_with_pins_kept():
    devices, pins = currents.flatten(currents.read_subcircuits(CASES / "currents_case.sp"))
    print(devices)
    assert pins == {"col", "sup", "emit", "bias", "vcc", "vss"}
    assert ("xs1.xq1", "npn13G2", ["col", "xs1.base", "emit", "vss"]) in devices
    assert ("xs1.xdq", "rppd", ["col", "sup", "vss"]) in devices
    assert len(devices) == 8


def test_classes_by_hand():
    found = case_classes(CASES / "currents_case.log")
    for key, entry in sorted(found.items()):
        print(key, entry)

    # Largest of the two units, into the collector, out of the emitter
    collector = found[("npn13G2", "collector", "col", "c=col b=- e=emit")]
    assert collector["current"] == pytest.approx(0.8e-3) and collector["direction"] == "in"
    assert collector["devices"] == 2
    emitter = found[("npn13G2", "emitter", "emit", "c=col b=- e=emit")]
    assert emitter["current"] == pytest.approx(0.8004e-3) and emitter["direction"] == "out"

    # A negative body current flows from the second node to the first
    assert found[("rppd", "head", "col", "sup")]["direction"] == "out"
    assert found[("rppd", "head", "sup", "col")]["direction"] == "in"
    assert found[("rppd", "head", "vcc", "sup")]["current"] == pytest.approx(1.3e-3)
    assert found[("rppd", "head", "vcc", "sup")]["direction"] == "in"

    # PMOS conducts from source to drain; a current near zero has no direction
    assert found[("pmos", "diffusion", "vcc", "bias")]["direction"] == "in"
    assert found[("pmos", "diffusion", "bias", "vcc")]["direction"] == "out"
    assert found[("nmos", "diffusion", "vss", "-")]["direction"] == "either"
    assert not any(key[0] == "cap_cmim" for key in found)


def test_largest_run_wins_in_both_orders(tmp_path):
    doubled = tmp_path / "doubled.log"
    doubled.write_text((CASES / "currents_case.log").read_text().replace(
        "current xfeed body = 0.0013", "current xfeed body = 0.0026"))
    key = ("rppd", "head", "vcc", "sup")
    for order in ((CASES / "currents_case.log", doubled), (doubled, CASES / "currents_case.log")):
        assert case_classes(*order)[key]["current"] == pytest.approx(2.6e-3)


def test_table_round_trip(tmp_path):
    found = case_classes(CASES / "currents_case.log")
    table = tmp_path / "table.csv"
    currents.write_table(found, table, "fast_cold")
    read = currents.read_table(table)
    assert read[("npn13G2", "collector", "col", "c=col b=- e=emit")] == (pytest.approx(0.8), "in")
    assert len(read) == len(found)


def test_missing_device_current_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in (CASES / "currents_case.log").read_text().splitlines()
                             if "xs1.xq2 base" not in line))
    with pytest.raises(currents.CurrentError, match="no base current of xs1.xq2"):
        case_classes(log)


@pytest.mark.parametrize("text, reason", [
    ("current xs1.xq1 collector = abc\n", "not a number"),
    ("current xs1.xq1 collector 0.0007\n", "cannot read"),
    ("no currents here\n", "no device currents"),
])
def test_garbled_log_fails(tmp_path, text, reason):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(currents.CurrentError, match=reason):
        currents.read_log(log)


@pytest.mark.parametrize("text, reason", [
    ("kind,role,net,others,current_ma,direction,devices\nnpn13G2,base,a,b,1,in,1\n", "generator"),
    ("# Written by python3 -m goodmatch.currents\nkind,role,net\n", "columns"),
    ("# Written by python3 -m goodmatch.currents\nkind,role,net,others,current_ma,direction,devices\n"
     "npn13G2,base,a,b,x,in,1\n", "not a number"),
    ("# Written by python3 -m goodmatch.currents\nkind,role,net,others,current_ma,direction,devices\n"
     "npn13G2,base,a,b,1,sideways,1\n", "direction"),
    ("# Written by python3 -m goodmatch.currents\nkind,role,net,others,current_ma,direction,devices\n",
     "no rows"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    table = tmp_path / "table.csv"
    table.write_text(text)
    with pytest.raises(currents.CurrentError, match=reason):
        currents.read_table(table)


def test_main_needs_fast_cold(tmp_path, capsys):
    corner = tmp_path / "dc_currents" / "typ"
    corner.mkdir(parents=True)
    (corner / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    shutil.copy(CASES / "currents_case.log", corner / "run.log")
    out = tmp_path / "table.csv"
    arguments = [str(tmp_path / "dc_currents"), "--netlist", str(CASES / "currents_case.sp"), "--out", str(out)]
    assert currents.main(arguments) == 1
    assert "no run at fast_cold" in capsys.readouterr().out

    cold = tmp_path / "dc_currents" / "fast_cold"
    cold.mkdir()
    (cold / "run.sp").write_text("* run at ff, 1.32 V, -40 C, res bcs\n")
    shutil.copy(CASES / "currents_case.log", cold / "run.log")
    assert currents.main(arguments) == 0
    assert out.read_text().startswith("# Written by python3 -m goodmatch.currents")
    assert "Corners fast_cold, typ" in out.read_text()


def test_committed_table_reads():
    table = currents.read_table()
    print(f"{len(table)} classes in {currents.TABLE}")
    assert table[("rppd", "head", "vcc", "a1s")][1] == "in"
    assert 5 < table[("rppd", "head", "vcc", "a1s")][0] < 10
