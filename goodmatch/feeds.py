"""Resistance from each signal-entry terminal to the units it feeds"""

import argparse
import re
import sys

from goodmatch.connectivity import Drawing, pin_net, stage_units, unit_terminals
from goodmatch.drawn import DrawnError

# The extraction merges each base net into one node, so the benches cannot hold the
# resistance between an entry terminal and the units. On the schematic at slow_hot, 1 ohm
# in series with every input block and C_M of the four stages cost 0.17 dB of whole S21,
# so the bound of 0.3 ohm, about a tenth of the 2.6 to 3.4 ohm that the tape-out review
# found, leaves out about 0.05 dB in all.
BOUND_OHM = 0.3

STAGE_BASE = re.compile(r"^[ab][12]b$")
STAGE_COLLECTOR = re.compile(r"^[ab][12]c$")


def entries(drawing, pattern, units):
    """(pin, net, entry terminal, unit terminals) for every stage pin matching pattern."""
    found = []
    for pin in sorted(name for name in drawing.pins if pattern.match(name)):
        net = pin_net(drawing, pin)
        loads = unit_terminals(drawing, net, units)
        if not loads:
            raise DrawnError(f"{pin}: net {net} holds no unit of a stage")
        others = [t for t in drawing.net(net).terminals if t.instance not in units]
        found += [(pin, net, terminal, loads) for terminal in others]
    return found


def feed_resistances(drawing, pattern=STAGE_BASE):
    """Resistance from each entry terminal to its net's units, each unit fed an equal share."""
    units = stage_units(drawing)
    rows, networks = [], {}
    for pin, net, terminal, loads in entries(drawing, pattern, units):
        if net not in networks:
            networks[net] = drawing.network(net)
        shares = {load.name: 1.0 for load in loads}
        ohm = networks[net].shared_resistance(shares, terminal.name)
        rows.append(dict(pin=pin, net=net, terminal=terminal, units=len(loads), ohm=ohm))
    return rows


def check(drawing, bound=BOUND_OHM):
    """Rows of every base-net entry terminal, and whether all of them are within the bound."""
    rows = feed_resistances(drawing)
    stages = sorted(name for name in drawing.pins if STAGE_BASE.match(name))
    if not stages:
        raise DrawnError(f"{drawing.path}: no stage base pin")
    missing = sorted(set(stages) - {row["pin"] for row in rows})
    if missing:
        raise DrawnError(f"no signal-entry terminal on the base net of {', '.join(missing)}")
    for row in rows:
        row["pass"] = row["ohm"] <= bound
    return rows, all(row["pass"] for row in rows)


def describe(terminal, dbu):
    x, y = terminal.center_um(dbu)
    return f"{terminal.kind} {terminal.role} at ({x:.1f}, {y:.1f})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.feeds",
                                     description="Check the resistance from each signal-entry terminal to its units.")
    parser.add_argument("gds", nargs="?", default="build/core.gds", help="drawn core (default build/core.gds)")
    parser.add_argument("--bound", type=float, default=BOUND_OHM, help=f"ohm (default {BOUND_OHM})")
    arguments = parser.parse_args(argv)
    print(f"feeds: {arguments.gds}, bound {arguments.bound:.2f} ohm", flush=True)
    try:
        drawing = Drawing(arguments.gds)
        rows, passed = check(drawing, arguments.bound)
        collector_rows = feed_resistances(drawing, STAGE_COLLECTOR)
    except DrawnError as error:
        print(f"feeds: FAIL, {error}")
        return 1

    # Base nets, bounded
    print(f"{'pin':5s} {'units':>5s} {'ohm':>7s}  result  terminal")
    for row in rows:
        print(f"{row['pin']:5s} {row['units']:5d} {row['ohm']:7.3f}  {'pass' if row['pass'] else 'FAIL':6s}  "
              f"{describe(row['terminal'], drawing.dbu)}")

    # Collector nets, printed for the record
    print("collector nets, not bounded:")
    for row in collector_rows:
        print(f"{row['pin']:5s} {row['units']:5d} {row['ohm']:7.3f}  {'-':6s}  {describe(row['terminal'], drawing.dbu)}")

    worst = max(rows, key=lambda row: row["ohm"])
    if not passed:
        failed = sum(not row["pass"] for row in rows)
        print(f"feeds: FAIL, {failed} of {len(rows)} entry terminals above {arguments.bound:.2f} ohm, "
              f"worst {worst['ohm']:.3f} ohm on {worst['pin']}")
        return 1
    print(f"feeds: pass, {len(rows)} entry terminals, worst {worst['ohm']:.3f} ohm on {worst['pin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
