"""Long records on the behavioural model"""

import argparse
import os
import sys
from pathlib import Path

from goodmatch import linearity, model, rf
from goodmatch.rf import DataError, band_figures, read_touchstone
from goodmatch.values import F0_HZ

# Stepped-power sweep, 1 dB a step held 1 ns, as the transistor P1dB bench
STEP_FIRST_DBM = -50
STEP_INCREMENT_DB = 1
STEP_COUNT = 46
STEP_SETTLE_S = 3e-9
STEP_DWELL_S = 1e-9

# Two-tone levels, each tone's available power; the intercept is read at the lowest
TONE_LEVELS_DBM = (-40, -35, -30)
TONE_SETTLE_S = 5e-9

# Forty points a period of 24.125 GHz
TIME_STEP_S = 1 / (40 * F0_HZ)

# Both branches on, then each enable low
CASES = {"on": (1, 1), "ena_low": (0, 1), "enb_low": (1, 0)}


# Deck parts

def _ground(index, suffix):
    """VSS node of one model copy; copies after the first get their own drawn ground."""
    if index == 0:
        return "vss", []
    node = f"vss_{suffix}"
    return node, [f"lground_{suffix} {node} ground_{suffix} {{lground}}", f"rground_{suffix} ground_{suffix} 0 {{rground}}"]


def _copy(index, suffix, enables, rfin, rfout):
    vss, lines = _ground(index, suffix)
    ena, enb = enables
    return [f"x{suffix} {rfin} {rfout} {vss} ba24_model ena={ena} enb={enb}"] + lines


def compression_deck(includes, cases):
    """Stepped-power transient of one model copy for each case."""
    stop = STEP_SETTLE_S + STEP_COUNT * STEP_DWELL_S - 5e-12
    lines = [
        "* ba24 model, stepped-power compression at 24.125 GHz",
        includes,
        ".include benches/ground.inc",
        "",
        f".param f0={F0_HZ:.6g} settle={STEP_SETTLE_S:.6g} dwell={STEP_DWELL_S:.6g} first={STEP_FIRST_DBM} increment={STEP_INCREMENT_DB}",
        ".csparam settle={settle} dwell={dwell}",
    ]
    for index, case in enumerate(cases):
        lines += [
            "",
            f"bdrive_{case} drive_{case} 0 v = time < settle ? 0 :",
            "+ sqrt(8*50*1e-3*pow(10, (first + increment*floor((time - settle)/dwell))/10))",
            "+ * sin(2*3.141592653589793*f0*time)",
            f"rsource_{case} drive_{case} rfin_{case} 50",
            f"rload_{case} rfout_{case} 0 50",
        ]
        lines += _copy(index, case, CASES[case], f"rfin_{case}", f"rfout_{case}")
    lines += [
        "",
        f".tran {TIME_STEP_S:.8g} {stop:.8g} 0 {TIME_STEP_S:.8g}",
        "",
        ".control",
        "run",
        "linearize",
        "let stepindex = floor((time - settle)/dwell)",
        "set filetype=ascii",
    ]
    for case in cases:
        lines += [f"let drive = v(drive_{case})", f"let out = v(rfout_{case})", f"write compression_{case}.raw stepindex drive out"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def two_tone_deck(includes, levels):
    """Two tones 10 MHz apart into one model copy for each level, over one whole beat period."""
    low, high = F0_HZ - linearity.SPACING_HZ / 2, F0_HZ + linearity.SPACING_HZ / 2
    stop = TONE_SETTLE_S + 1 / linearity.SPACING_HZ
    lines = [
        "* ba24 model, two-tone intermodulation at 24.125 GHz",
        includes,
        ".include benches/ground.inc",
    ]
    for index, level in enumerate(levels):
        peak = (8 * 50 * 1e-3 * 10 ** (level / 10)) ** 0.5
        lines += [
            "",
            f"vtone_low_{index} drive_{index} mid_{index} dc 0 sin(0 {peak:.9g} {low:.9g})",
            f"vtone_high_{index} mid_{index} 0 dc 0 sin(0 {peak:.9g} {high:.9g})",
            f"rsource_{index} drive_{index} rfin_{index} 50",
            f"rload_{index} rfout_{index} 0 50",
        ]
        lines += _copy(index, f"level_{index}", CASES["on"], f"rfin_{index}", f"rfout_{index}")
    lines += [
        "",
        f".tran {TIME_STEP_S:.8g} {stop:.8g} {TONE_SETTLE_S:.6g} {TIME_STEP_S:.8g}",
        "",
        ".control",
        "run",
        "set filetype=ascii",
    ]
    for index in range(len(levels)):
        lines += [f"let drive = v(drive_{index})", f"let out = v(rfout_{index})", f"write two_tone_{index}.raw drive out"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sp_deck(includes, case):
    """Band S-parameters of the model through the hybrids."""
    ena, enb = CASES[case]
    return "\n".join([
        f"* ba24 model, S-parameters across the band, {case.replace('_', ' ')}",
        includes,
        ".include benches/ground.inc",
        "",
        f"xdut rfin rfout vss ba24_model ena={ena} enb={enb}",
        "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        ".csparam Rbase=50",
        "",
        ".control",
        "sp lin 11 24.0g 24.25g",
        f"wrs2p sp_{case}.s2p",
        ".endc",
        ".end",
        "",
    ])


# Records

def _prepare():
    """Fit the model at the signoff corner and return the run folder and the include lines."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not str(folder) or not header or not netlist:
        raise DataError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    print(f"records: fitting the model at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)
    parameters = model.fit_corner(folder, header, netlist)
    work = folder / "records"
    work.mkdir(parents=True, exist_ok=True)
    model.write_spiceinit(work)
    return work, model.include_lines(header, netlist, parameters)


def _sweep_table(work, case, input_dbm, output_dbm):
    """Write the output against the input of one case beside the run's other results."""
    lines = [f"{case.replace('_', ' ')}, output against input at 24.125 GHz", "  Pin dBm   Pout dBm   gain dB"]
    lines += [f"{pin:9.2f} {pout:10.2f} {pout - pin:9.2f}" for pin, pout in zip(input_dbm, output_dbm)]
    (work.parent / f"sweep_{case}.txt").write_text("\n".join(lines) + "\n")


def _compression(work, includes, cases):
    raws = [f"compression_{case}.raw" for case in cases]
    model.run_deck(work, "compression", compression_deck(includes, cases), raws)
    figures = {}
    for case, raw in zip(cases, raws):
        input_dbm, output_dbm = rf.step_powers(work / raw)
        _sweep_table(work, case, input_dbm, output_dbm)
        for name, value in linearity.compression_point(input_dbm, output_dbm).items():
            figures[f"{case}_{name}"] = value
    return figures


def compression():
    work, includes = _prepare()
    figures = _compression(work, includes, ["on"])
    return {name.removeprefix("on_"): value for name, value in figures.items()}


def iip3():
    work, includes = _prepare()
    raws = [f"two_tone_{index}.raw" for index in range(len(TONE_LEVELS_DBM))]
    model.run_deck(work, "two_tone", two_tone_deck(includes, TONE_LEVELS_DBM), raws)
    levels = [linearity.two_tone_figures(work / raw) for raw in raws]

    # Tabulate every level beside the run's other results
    lines = [
        "two tones 10 MHz apart about 24.125 GHz, each level",
        "  tone in dBm   tone out dBm   IM3 low dBm   IM3 high dBm   IM3 dBc   IIP3 dBm   OIP3 dBm",
    ]
    for level in levels:
        lines.append(f"{level['tone_in_dbm']:13.2f} {level['tone_out_dbm']:14.2f} {level['im3_low_dbm']:13.2f} "
                     f"{level['im3_high_dbm']:14.2f} {level['im3_dbc']:9.2f} {level['iip3_dbm']:10.2f} {level['oip3_dbm']:10.2f}")
    (work.parent / "sweep_two_tone.txt").write_text("\n".join(lines) + "\n")
    return linearity.intercept_from_sweep(levels)


def single_branch():
    work, includes = _prepare()
    figures = {}
    for case in CASES:
        model.run_deck(work, f"sp_{case}", sp_deck(includes, case), [f"sp_{case}.s2p"])
        band = band_figures(read_touchstone(work / f"sp_{case}.s2p"))
        for name in ("s21_db", "s11_db", "s22_db"):
            figures[f"{case}_{name}"] = band[name]
    figures.update(_compression(work, includes, list(CASES)))
    for case in ("ena_low", "enb_low"):
        figures[f"{case}_drop_db"] = figures["on_s21_db"] - figures[f"{case}_s21_db"]
    return figures


RECORDS = {"compression": compression, "iip3": iip3, "single-branch": single_branch}


def print_tables(folder):
    """Print the sweep tables that a signoff sim of the records left under folder, corner by corner."""
    tables = sorted(Path(folder).glob("spec/*/*/sweep_*.txt"))
    if not tables:
        raise DataError(f"{folder}: no sweep tables")
    for table in tables:
        print(f"{table.parent.name}, {table.read_text()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.records", description="Fit the model at the signoff corner and run one long record on it.")
    parser.add_argument("record", choices=list(RECORDS) + ["tables"])
    parser.add_argument("folder", nargs="?", help="with tables: the --out folder of a signoff sim of the records")
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "tables":
            if not arguments.folder:
                parser.error("tables needs the folder of a signoff sim")
            print_tables(arguments.folder)
            return 0
        figures = RECORDS[arguments.record]()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if arguments.record == "iip3":
            linearity.check_slope(figures)
    except (DataError, OSError) as error:
        print(f"goodmatch.records {arguments.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
