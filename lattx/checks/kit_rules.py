"""Kit rules the DRC deck misses."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb

from lattx.cells import CELLS
from lattx.checks import guard_ring

RULES = os.path.join("drc", "rule_decks", "sg13g2_tech_default.json")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
DEVICES = ("Activ", "pSD", "NWell")

# sides of the polygon that stands for the LU.b circle
SIDES = 64


class RuleError(Exception):
    """A rule table, layer table or layout that cannot be checked."""


def read_rules(path):
    """Wide-line rules as (name, metal, space, width, run) and the LU.b reach, in um."""
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError):
        raise RuleError(f"{path}: no drc_rules table") from None

    # read one rule as a length
    def value(key):
        if key not in table:
            raise RuleError(f"{path}: no rule {key}")
        number = table[key]
        if (isinstance(number, bool) or not isinstance(number, (int, float))
                or not math.isfinite(number) or number <= 0):
            raise RuleError(f"{path}: {key} is {number!r}, not a length in um")
        return float(number)

    wide = []
    for index, metal in enumerate(METALS, 1):
        for letter in "ef":
            key = f"{'M1' if index == 1 else 'Mn'}_{letter}"
            wide.append((f"M{index}.{letter}", metal, value(key), value(f"{key}_w"),
                         value(f"{key}_cr")))
    return wide, value("LU_b")


def kit_layers(folder):
    """Drawing (layer, datatype) of the metals from the stream map and of the device
    layers from the layer properties, which the map does not hold."""
    found = {}

    # take the metals from the stream map
    with open(os.path.join(folder, "sg13g2.map")) as handle:
        for line in handle:
            fields = line.split()
            if (len(fields) == 4 and fields[0] in METALS and "NET" in fields[1].split(",")
                    and fields[0] not in found):
                found[fields[0]] = (int(fields[2]), int(fields[3]))

    # take the device layers from the layer properties
    for properties in ElementTree.parse(os.path.join(folder, "sg13g2.lyp")).iter("properties"):
        name = (properties.findtext("name") or "").removesuffix(".drawing")
        source = guard_ring.SOURCE.fullmatch(properties.findtext("source") or "")
        if name in DEVICES and source and name not in found:
            found[name] = (int(source[1]), int(source[2]))
    missing = [name for name in METALS + DEVICES if name not in found]
    if missing:
        raise RuleError(f"the kit's layer tables in {folder} give no drawing layer for "
                        f"{', '.join(missing)}")
    return found


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return kdb.Region()
    shapes = kdb.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def run_length(pair):
    """Overlap of the two edges along the first one."""
    first, second = pair.first, pair.second
    length = first.length()

    def along(point):
        return (point.x * first.dx() + point.y * first.dy()) / length
    low = sorted((along(first.p1), along(first.p2)))
    high = sorted((along(second.p1), along(second.p2)))
    return max(0.0, min(low[1], high[1]) - max(low[0], high[0]))


def wide_spaces(metal, space, width, run):
    """Edge pairs closer than space beside the parts of metal wider than width, over a
    parallel run longer than run, all in database units."""
    # open by half the width, which removes a line of exactly that width
    half = width // 2
    wide = metal.sized(-half).sized(half)

    # Leave shielding off, because each edge of the wide part lies on its own metal edge,
    # which would shield every pair.
    pairs = metal.separation_check(wide, space, False, kdb.Region.Euclidian, None, run + 1,
                                   None, False)

    # count two wide lines once
    unique = {}
    for pair in pairs.each():
        unique.setdefault(frozenset((pair.first, pair.second)), pair)
    return sorted(unique.values(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom))


def far_from_ties(activ, implant, well, reach):
    """Parts of N+ active in the p-substrate beyond reach of every pSD tie.

    Each tie is grown by a polygon of SIDES sides whose corners lie on the circle of the
    reach, rounded inwards to the grid. The grown tie stays inside the true reach, so
    a point up to reach * (1 - cos(pi / SIDES)) within it (24 nm of 20 um) can fail,
    and a point beyond it never passes.
    """
    active = activ - well
    tie = active & implant

    # grow the ties and keep what is left of the N+ active
    shape = kdb.Polygon([kdb.Point(math.trunc(reach * math.cos(2 * math.pi * side / SIDES)),
                                   math.trunc(reach * math.sin(2 * math.pi * side / SIDES)))
                         for side in range(SIDES)])
    grown = tie.minkowski_sum(shape)
    far = (active - implant) - grown
    return sorted(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def check_cell(layouts, folder, cell, wide_rules, reach, layers):
    """Counts per rule and one line for each violation of one cell."""
    layout = layouts.load(os.path.join(folder, f"{cell}.gds"))
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"{cell}.gds has no cell {cell}")
    dbu = layout.dbu
    counts = {}
    found = []

    # measure the wide-line spaces of each metal
    for name, metal, space, width, run in wide_rules:
        pairs = wide_spaces(region(layout, top, layers[metal]), round(space / dbu),
                            round(width / dbu), round(run / dbu))
        counts[name] = len(pairs)
        for pair in pairs:
            centre = pair.bbox().center()
            found.append(f"  {name}: space {pair.distance() * dbu:.3f} um, run "
                         f"{run_length(pair) * dbu:.3f} um at ({centre.x * dbu:.3f}, "
                         f"{centre.y * dbu:.3f}) um")

    # find N+ active out of reach of the ties
    far = far_from_ties(*(region(layout, top, layers[name]) for name in DEVICES),
                        round(reach / dbu))
    counts["LU.b"] = len(far)
    for polygon in far:
        box = polygon.bbox().to_dtype(dbu)
        found.append(f"  LU.b: N+ active beyond {reach:g} um of every tie in "
                     f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um")
    return counts, found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lattx.checks.kit_rules",
        description="Check the wide-line spaces M1.e, M1.f, Mn.e and Mn.f and the latch-up "
                    "rule LU.b on the kit's values, which the kit's DRC deck misses.")
    parser.add_argument("folder", metavar="FOLDER", help="folder of CELL.gds files")
    parser.add_argument("cells", metavar="CELL", nargs="*",
                        help="cells to check (default every cell of lattx.cells)")
    arguments = parser.parse_args(argv)

    try:
        cells = arguments.cells or list(CELLS)
        unknown = [cell for cell in cells if cell not in CELLS]
        if unknown:
            raise RuleError(f"unknown cell {', '.join(unknown)}")
        if not os.path.isdir(arguments.folder) or not os.access(arguments.folder,
                                                                os.R_OK | os.X_OK):
            raise RuleError(f"{arguments.folder}: no readable folder")

        # read the rule values and the layers from the kit
        tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), guard_ring.TECH)
        path = os.path.join(tech, RULES)
        wide_rules, reach = read_rules(path)
        print(f"rules: {path}")
        for index, (name, metal, space, width, run) in enumerate(wide_rules[:4]):
            name, metal = (name, metal) if index < 2 else (f"Mn{name[2:]}", "Metal2 to 5")
            print(f"  {name}: {space:g} um beside {metal} wider than {width:g} um over "
                  f"more than {run:g} um")
        print(f"  LU.b: N+ active within {reach:g} um of a pSD tie")
        layouts = guard_ring.Layouts(guard_ring.layer_table(tech))
        layers = kit_layers(tech)
        print("layers: " + ", ".join(f"{name} {pair[0]}/{pair[1]}"
                                     for name, pair in layers.items()))
    except (RuleError, guard_ring.RingError) as error:
        print(f"kit rules: FAIL ({error})")
        return 1
    except (OSError, ElementTree.ParseError, ValueError) as error:
        print(f"kit rules: FAIL (cannot read the kit's layer tables: {error})")
        return 1

    # check every cell, so that one failure does not hide another
    failed = []
    for cell in cells:
        try:
            counts, found = check_cell(layouts, arguments.folder, cell, wide_rules, reach,
                                       layers)
        except (RuleError, guard_ring.RingError) as error:
            print(f"{cell}: FAIL ({error})")
            failed.append(cell)
            continue
        verdict = "FAIL" if found else "pass"
        print(f"{cell}: " + ", ".join(f"{name} {count}" for name, count in counts.items())
              + f": {verdict}")
        for line in found:
            print(line)
        if found:
            failed.append(cell)

    passed = len(cells) - len(failed)
    if failed:
        print(f"kit rules: FAIL ({passed} of {len(cells)} cells pass, failed "
              f"{', '.join(failed)})")
        return 1
    print(f"kit rules: {passed} of {len(cells)} cells pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
