"""DC terminal currents of the core's devices by class"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "benches" / "dc_currents.csv"
RUN_COMMAND = ("signoff sim signoff/ba24.toml dc_currents --corner typ,slow_hot,slow_cold,fast_cold --schematic "
               "--samples 0 --out build/signoff/currents")
FIELDS = ["kind", "role", "net", "others", "current_ma", "direction", "devices"]

# Kit devices by their schematic name; capacitors and antenna diodes carry no DC
KINDS = {"npn13G2": "npn13G2", "rppd": "rppd", "sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
NO_DC = {"cap_cmim", "dpantenna"}
NPN_ROLES = ("collector", "base", "emitter")

# Currents below this many amperes take no part in a class's direction
SIGN_FLOOR = 1e-9


class CurrentError(ValueError):
    """A netlist, run log or table that is missing or does not fit."""


# Read the netlist

def _lines(path, seen=None):
    """Logical lines of a SPICE file with its includes, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise CurrentError(f"{path}: no such netlist")
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    merged = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and merged:
            merged[-1] += " " + text[1:].strip()
        else:
            merged.append(text.strip())
    lines = []
    for text in merged:
        if text.lower().startswith(".include"):
            lines += _lines(path.parent / text.split()[1].strip("'\""), seen)
        else:
            lines.append(text)
    return lines


def read_subcircuits(path):
    """Each subcircuit's ports and instance lines (name, nodes, model)."""
    subcircuits, current = {}, None
    for text in _lines(path):
        tokens = text.split()
        word = tokens[0].lower()
        if word == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = subcircuits[tokens[1]] = dict(ports=ports, instances=[])
        elif word == ".ends":
            current = None
        elif current is not None and word.startswith("x"):
            plain = [token for token in tokens if "=" not in token]
            if len(plain) < 3:
                raise CurrentError(f"{path}: cannot read the instance line {text!r}")
            current["instances"].append((plain[0].lower(), plain[1:-1], plain[-1]))
    return subcircuits


def flatten(subcircuits, top="core"):
    """Kit devices under top as (path, model, nodes), with top's ports kept and inner nets named by path."""
    if top not in subcircuits:
        raise CurrentError(f"no subcircuit {top}")
    devices = []

    def visit(name, prefix, mapping):
        for instance, nodes, model in subcircuits[name]["instances"]:
            nets = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            if model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nets):
                    raise CurrentError(f"{prefix}{instance}: {len(nets)} nodes for the {len(ports)} ports of {model}")
                visit(model, f"{prefix}{instance}.", dict(zip(ports, nets)))
            elif model in KINDS or model in NO_DC:
                devices.append((f"{prefix}{instance}", model, nets))
            else:
                raise CurrentError(f"{prefix}{instance}: unknown device {model}")

    visit(top, "", {port: port for port in subcircuits[top]["ports"]})
    return devices, set(subcircuits[top]["ports"])


# Read the run

def read_log(path):
    """Currents, A, that the deck printed, by (device path, terminal)."""
    path = Path(path)
    if not path.is_file():
        raise CurrentError(f"{path}: no such run log")
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith("current "):
            continue
        match = re.fullmatch(r"current (\S+) (\w+) = (\S+)", line.strip())
        if match is None:
            raise CurrentError(f"{path}: cannot read {line!r}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise CurrentError(f"{path}: {line!r} is not a number") from None
        if not math.isfinite(value):
            raise CurrentError(f"{path}: {line!r} is not finite")
        values[(match.group(1), match.group(2))] = value
    if not values:
        raise CurrentError(f"{path}: no device currents")
    return values


def _value(values, device, terminal):
    if (device, terminal) not in values:
        raise CurrentError(f"the run printed no {terminal} current of {device}")
    return values[(device, terminal)]


def terminal_currents(device, model, nets, values):
    """(role, net, other nets, current into the device from the net, A) for each DC terminal."""
    kind = KINDS[model]
    if kind == "npn13G2":
        collector, base, emitter = nets[:3]
        others = (collector, base, emitter)
        return [(role, net, others, _value(values, device, role))
                for role, net in zip(NPN_ROLES, (collector, base, emitter))]
    if kind == "rppd":
        body = _value(values, device, "body")
        return [("head", nets[0], (nets[1],), body), ("head", nets[1], (nets[0],), -body)]
    # A MOS device conducts from source to drain (PMOS) or from drain to source (NMOS)
    drain, _, source = nets[:3]
    current = max(abs(_value(values, device, "drain")), abs(_value(values, device, "source")))
    sign = 1 if kind == "pmos" else -1
    return [("diffusion", source, (drain,), sign * current), ("diffusion", drain, (source,), -sign * current)]


def class_key(kind, role, net, others, label):
    """Key of a terminal class from pin names, '-' standing for any net without a pin."""
    if kind == "npn13G2":
        rest = " ".join(f"{name}={label(other)}" for name, other in zip("cbe", others))
    else:
        rest = " ".join(label(other) for other in others)
    return (kind, role, label(net), rest)


def classes(devices, pins, runs):
    """Largest current over the runs and direction of every terminal class."""
    label = lambda net: net if net in pins else "-"
    found = {}
    for values in runs:
        for device, model, nets in devices:
            if model in NO_DC:
                continue
            kind = KINDS[model]
            for role, net, others, current in terminal_currents(device, model, nets, values):
                key = class_key(kind, role, net, others, label)
                entry = found.setdefault(key, dict(current=0.0, signs=set(), devices=set()))
                entry["current"] = max(entry["current"], abs(current))
                entry["devices"].add(device)
                if abs(current) >= SIGN_FLOOR:
                    entry["signs"].add(current > 0)
    for entry in found.values():
        signs = entry.pop("signs")
        entry["devices"] = len(entry["devices"])
        entry["direction"] = "in" if signs == {True} else "out" if signs == {False} else "either"
    return found


def write_table(found, out, corners):
    with open(out, "w", newline="") as handle:
        handle.write(f"# Written by python3 -m goodmatch.currents from {RUN_COMMAND}\n")
        handle.write(f"# Corners {corners}; current into the device from its net, the largest of its class\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for key in sorted(found):
            entry = found[key]
            writer.writerow(list(key) + [f"{1e3 * entry['current']:.6g}", entry["direction"], entry["devices"]])


# Read the table

def read_table(path=TABLE):
    """Terminal classes, by (kind, role, net, others), as (current mA, direction)."""
    path = Path(path)
    if not path.is_file():
        raise CurrentError(f"{path}: no such current table")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by python3 -m goodmatch.currents"):
        raise CurrentError(f"{path}: the first line does not name its generator")
    rows = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != FIELDS:
        raise CurrentError(f"{path}: columns {reader.fieldnames}, not {FIELDS}")
    table = {}
    for number, row in enumerate(reader, 2):
        if None in row or any(value is None for value in row.values()):
            raise CurrentError(f"{path}: row {number} has {len(row)} fields")
        try:
            current = float(row["current_ma"])
        except ValueError:
            raise CurrentError(f"{path}: row {number}: current {row['current_ma']!r} is not a number") from None
        if not math.isfinite(current) or current < 0:
            raise CurrentError(f"{path}: row {number}: current {current} is not a non-negative number")
        if row["direction"] not in ("in", "out", "either"):
            raise CurrentError(f"{path}: row {number}: direction {row['direction']!r}")
        table[(row["kind"], row["role"], row["net"], row["others"])] = (current, row["direction"])
    if not table:
        raise CurrentError(f"{path}: no rows")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.currents",
                                     description="Write the table of the core's DC terminal currents from a run.")
    parser.add_argument("bench", help="the run's dc_currents folder, one folder a corner, fast_cold among them")
    parser.add_argument("--netlist", default=str(ROOT / "netlist" / "core.sp"))
    parser.add_argument("--out", default=str(TABLE))
    arguments = parser.parse_args(argv)
    bench = Path(arguments.bench)
    try:
        folders = sorted(folder for folder in bench.glob("*") if (folder / "run.sp").is_file())
        if not folders:
            raise CurrentError(f"{bench}: no corner folder with a run.sp")
        corners = {folder.name: folder.joinpath("run.sp").read_text().splitlines()[0].lstrip("* ").strip()
                   for folder in folders}
        if not any("1.32 V" in line and "-40 C" in line for line in corners.values()):
            raise CurrentError(f"{bench}: no run at fast_cold (1.32 V, -40 C)")
        devices, pins = flatten(read_subcircuits(arguments.netlist))
        runs = []
        for folder in folders:
            print(f"currents: {folder.name}, {corners[folder.name]}")
            runs.append(read_log(folder / "run.log"))
        found = classes(devices, pins, runs)
    except CurrentError as error:
        print(f"currents: FAIL, {error}")
        return 1
    write_table(found, arguments.out, ", ".join(sorted(corners)))
    print(f"currents: {len(devices)} devices, {len(found)} terminal classes written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
