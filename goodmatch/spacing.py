"""Wide-line spaces of the drawn core"""

import argparse
import json
import sys

import klayout.db as kdb

from goodmatch.drawn import LAYERS, DrawnError, kit_klayout, read_layout

# Measured here because the kit's deck states these rules but reports no marker
# where they are broken. Metals covered, with the rule family of each
RULE_METALS = {"m1": "M1", "m2": "Mn", "m3": "Mn", "m4": "Mn", "m5": "Mn"}
RULES = ["e", "f"]
# Places printed for each rule that fails
SHOWN = 5


def rule_values():
    """Each rule's (space, width, run) in um: the kit's technology file, its deck's defaults for what that lacks."""
    klayout = kit_klayout()
    values = {}
    for path in (klayout / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json",
                 klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"):
        try:
            values.update(json.loads(path.read_text())["drc_rules"])
        except (OSError, ValueError, KeyError) as error:
            raise DrawnError(f"{path}: no drc_rules read ({error})") from None
    rules = {}
    for family in sorted(set(RULE_METALS.values())):
        for rule in RULES:
            key = f"{family}_{rule}"
            try:
                rules[key] = tuple(float(values[k]) for k in (key, key + "_w", key + "_cr"))
            except (KeyError, TypeError, ValueError):
                raise DrawnError(f"the kit's rules lack a value of {key}") from None
    return rules


def markers(metal, space, width, run, dbu):
    """Edge pairs closer than space over more than run, where one edge bounds a part wider than width."""
    # Keep the parts wider than width, and their edges on the metal's outline
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    outline = wide.edges() & metal.edges()

    # Find every close pair over the run, then keep those beside a wide part
    pairs = metal.space_check(round(space / dbu), False, kdb.Metrics.Euclidian, None,
                              round(run / dbu) + 1, None)
    return [pair for pair in pairs.each()
            if not (kdb.Edges([pair.first]) & outline).is_empty()
            or not (kdb.Edges([pair.second]) & outline).is_empty()]


def check(gds):
    """Markers of every rule on the core, by rule name (M1.e, M2.e, ...)."""
    layout, top = read_layout(gds)
    rules = rule_values()
    found = {}

    # Measure each metal against both rules of its family
    for name, family in RULE_METALS.items():
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        if metal.is_empty():
            raise DrawnError(f"{gds}: nothing drawn on {name}")
        for rule in RULES:
            space, width, run = rules[f"{family}_{rule}"]
            found[f"M{name[1]}.{rule}"] = (markers(metal, space, width, run, layout.dbu), space, width, run)
    return found, layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.spacing",
                                     description="Measure the kit's wide-line space rules on the drawn core.")
    parser.add_argument("gds", help="drawn core, top cell core")
    arguments = parser.parse_args(argv)
    try:
        found, dbu = check(arguments.gds)
    except DrawnError as error:
        print(f"spacing: FAIL, {error}")
        return 1
    total = 0
    for rule, (pairs, space, width, run) in found.items():
        print(f"{rule:6s} {space:.2f} um beside a line wider than {width:g} um over more than {run:g} um: "
              f"{len(pairs)} marker(s)")
        for pair in pairs[:SHOWN]:
            centre = pair.bbox().center()
            print(f"  {pair.distance() * dbu:.3f} um at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
        total += len(pairs)
    if total:
        print(f"spacing: FAIL, {total} marker(s)")
        return 1
    print("spacing: PASS, no markers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
