"""Guard-ring check."""

import argparse
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb

from lattx import kit

KINDS = ("substrate", "nwell")
KEYS = ("name", "gds", "cell", "kind", "supply", "inside")
TAP_KEYS = ("name", "gds", "cell", "kind", "supply", "contacts")
TECH = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech")
SOURCE = re.compile(r"\s*(\d+)/(\d+)(@\d+)?\s*")

# contact pitch, the longest stretch a ring may go without a contact or Metal1
PITCH_UM = (kit.CUT_RULES["Cont"]["size"] + kit.CUT_RULES["Cont"]["space"]) / 1000


class RingError(Exception):
    """A ring list, layout or ring that cannot pass."""


def layer_table(folder):
    """Every (layer, datatype) pair of the kit's layer properties and stream map."""
    properties = os.path.join(folder, "sg13g2.lyp")
    stream_map = os.path.join(folder, "sg13g2.map")
    for path in (properties, stream_map):
        if not os.path.isfile(path):
            raise RingError(f"the kit's layer table {path} is missing")

    known = set()
    try:
        tree = ElementTree.parse(properties)
    except (ElementTree.ParseError, OSError) as error:
        raise RingError(f"{properties}: cannot read ({error})") from None
    for source in tree.iter("source"):
        found = SOURCE.fullmatch(source.text or "")
        if not found:
            raise RingError(f"{properties}: cannot read the layer source '{source.text}'")
        known.add((int(found[1]), int(found[2])))

    with open(stream_map) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
                raise RingError(f"{stream_map} line {number}: cannot read '{line.strip()}'")
            known.add((int(fields[2]), int(fields[3])))
    if not known:
        raise RingError(f"{properties} names no layer")
    return known


class Ring:
    """One [[ring]] entry."""

    keys = KEYS

    def __init__(self, entry, where):
        if not isinstance(entry, dict):
            raise RingError(f"{where} is not a table")
        missing = [key for key in self.keys if key not in entry]
        if missing:
            raise RingError(f"{where} has no {', '.join(missing)}")
        unknown = sorted(set(entry) - set(self.keys))
        if unknown:
            raise RingError(f"{where} has the unknown key {unknown[0]}")
        for key in ("name", "gds", "cell", "kind", "supply"):
            if not isinstance(entry[key], str) or not entry[key].strip():
                raise RingError(f"{where}: {key} must be a non-empty string")

        self.name = entry["name"]
        self.gds = entry["gds"]
        self.cell = entry["cell"]
        self.kind = entry["kind"]
        self.supply = entry["supply"]
        if self.kind not in KINDS:
            raise RingError(f"{where} ({self.name}): unknown kind '{self.kind}' "
                            f"(give {' or '.join(KINDS)})")

        self.read_place(entry, where)

    def read_place(self, entry, where):
        inside = entry["inside"]
        if (not isinstance(inside, list) or len(inside) != 2
                or any(isinstance(value, bool) or not isinstance(value, (int, float))
                       or not math.isfinite(value) for value in inside)):
            raise RingError(f"{where} ({self.name}): inside must be [x, y] in um")
        self.inside = tuple(float(value) for value in inside)


class TapRow(Ring):
    """One [[tap_row]] entry: a straight row of taps with its number of contacts."""

    keys = TAP_KEYS

    def read_place(self, entry, where):
        contacts = entry["contacts"]
        if isinstance(contacts, bool) or not isinstance(contacts, int) or contacts < 1:
            raise RingError(f"{where} ({self.name}): contacts must be a whole number above 0")
        self.contacts = contacts


def read_rings(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise RingError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RingError(f"{path}: not TOML ({error})") from None

    unknown = sorted(set(data) - {"ring", "tap_row"})
    if unknown:
        raise RingError(f"{path}: unknown key {unknown[0]}")
    entries = data.get("ring")
    if not isinstance(entries, list) or not entries:
        raise RingError(f"{path}: no rings (give each as a [[ring]] table)")
    rings = [Ring(entry, f"{path}: ring {index}") for index, entry in enumerate(entries, 1)]
    rows = data.get("tap_row", [])
    if not isinstance(rows, list):
        raise RingError(f"{path}: give each tap row as a [[tap_row]] table")
    rings += [TapRow(entry, f"{path}: tap row {index}") for index, entry in enumerate(rows, 1)]

    names = [ring.name for ring in rings]
    for name in names:
        if names.count(name) > 1:
            raise RingError(f"{path}: two rings are named {name}")
    return rings


class Flat:
    """Flattened shapes of one top cell, each layer merged once and kept for every ring."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}

    def region(self, name, purpose="drawing"):
        if (name, purpose) not in self.regions:
            index = self.layout.find_layer(*kit.LAYERS[(name, purpose)])
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(self.top.begin_shapes_rec(index))
                region.merge()
            self.regions[(name, purpose)] = region
        return self.regions[(name, purpose)]

    def texts(self, name):
        """Labels on the drawing, pin and text purposes of one metal."""
        texts = kdb.Texts()
        for purpose in ("drawing", "pin", "text"):
            index = self.layout.find_layer(*kit.LAYERS[(name, purpose)])
            if index is not None:
                texts += kdb.Texts(self.top.begin_shapes_rec(index))
        return texts

    def diffusion(self, kind):
        activ, implant, well = self.region("Activ"), self.region("pSD"), self.region("NWell")
        if kind == "substrate":
            diffusion = (activ & implant) - well
        else:
            diffusion = (activ & well) - implant

        # Split shapes that only touch at a corner, so that such a joint never closes a loop.
        diffusion.min_coherence = True
        return diffusion


class Layouts:
    """Each GDS read once, and its failure kept for every ring that names it."""

    def __init__(self, known):
        self.known = known
        self.read = {}
        self.cells = {}

    def top(self, path, cell):
        if path not in self.read:
            try:
                self.read[path] = (self.load(path), None)
            except RingError as error:
                self.read[path] = (None, error)
        layout, error = self.read[path]
        if error:
            raise error
        if (path, cell) not in self.cells:
            top = layout.cell(cell)
            if top is None:
                raise RingError(f"{path} has no cell {cell}")
            self.cells[(path, cell)] = Flat(layout, top)
        return self.cells[(path, cell)]

    def load(self, path):
        print(f"reading {path}")
        if not os.path.isfile(path):
            raise RingError(f"{path}: no such file")
        layout = kdb.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "unknown error"
            raise RingError(f"{path}: cannot read the layout ({reason})") from None
        if layout.cells() == 0:
            raise RingError(f"{path}: the layout holds no cell")

        # refuse layers outside the kit's table
        unknown = []
        for index in layout.layer_indexes():
            if all(cell.shapes(index).is_empty() for cell in layout.each_cell()):
                continue
            info = layout.get_info(index)
            if (info.layer, info.datatype) not in self.known:
                unknown.append(f"{info.layer}/{info.datatype}")
        if unknown:
            raise RingError(f"{path}: layer {', '.join(sorted(unknown))} is not in the kit's "
                            f"layer table")
        return layout


def hull(polygon):
    return kdb.Polygon(list(polygon.each_point_hull()))


def contour_length(points):
    return sum(abs(a.x - b.x) + abs(a.y - b.y) for a, b in zip(points, points[1:] + points[:1]))


class CentreLine:
    """Centre line of a ring of one width, in half database units so that an odd width
    still puts it on the grid."""

    def __init__(self, loop, width):
        hole = kdb.Polygon([kdb.Point(2 * point.x, 2 * point.y)
                            for point in loop.each_point_hole(0)])

        # Size the hole as a region, because Polygon.sized leaves a loop at an inner corner.
        grown = list(kdb.Region(hole).sized(width).each_merged())
        points = list(grown[0].each_point_hull())

        # walk the line and keep each straight piece with its start along the loop
        self.segments = []
        self.length = 0
        for start, end in zip(points, points[1:] + points[:1]):
            band = kdb.Box(min(start.x, end.x) - width, min(start.y, end.y) - width,
                           max(start.x, end.x) + width, max(start.y, end.y) + width)
            self.segments.append((start, end, self.length, band))
            self.length += abs(end.x - start.x) + abs(end.y - start.y)

    def covered(self, pieces):
        """Stretches along the loop beside the given shapes, each shape projected onto the
        straight pieces whose band it overlaps."""
        pieces = pieces.transformed(kdb.ICplxTrans(2.0))
        stretches = []
        for start, end, offset, band in self.segments:
            horizontal = start.y == end.y
            first, last = (start.x, end.x) if horizontal else (start.y, end.y)
            low, high = min(first, last), max(first, last)
            for polygon in (pieces & kdb.Region(band)).each():
                box = polygon.bbox()
                span = (box.left, box.right) if horizontal else (box.bottom, box.top)
                ends = [offset + abs(min(max(value, low), high) - first) for value in span]
                stretches.append((min(ends), max(ends)))
        return stretches

    def longest_gap(self, stretches):
        """Longest stretch of the loop outside every given stretch, and where it starts."""
        if not stretches:
            return self.length, 0
        stretches = sorted(stretches)
        gaps = []
        reach = stretches[0][1]
        for start, end in stretches[1:]:
            if start > reach:
                gaps.append((start - reach, reach))
            reach = max(reach, end)
        gaps.append((self.length - reach + stretches[0][0], reach))
        return max(gaps, key=lambda gap: gap[0])

    def point_at(self, distance):
        distance %= self.length
        for start, end, offset, band in self.segments:
            step = abs(end.x - start.x) + abs(end.y - start.y)
            if distance <= offset + step:
                along = distance - offset
                x = start.x + along * ((end.x > start.x) - (end.x < start.x))
                y = start.y + along * ((end.y > start.y) - (end.y < start.y))
                return x / 2, y / 2
        return self.segments[0][0].x / 2, self.segments[0][0].y / 2


def find_loop(diffusion, point, ring):
    """The innermost merged diffusion whose outline holds the point, with one hole around it."""
    where = f"({ring.inside[0]:g}, {ring.inside[1]:g}) um"
    around = [polygon for polygon in diffusion.each_merged() if hull(polygon).inside(point)]
    if not around:
        spans = any(polygon.bbox().contains(point) for polygon in diffusion.each_merged())
        reason = f", and the {ring.kind} diffusion that spans it is open" if spans else ""
        raise RingError(f"no closed {ring.kind} diffusion loop around {where}{reason}")

    loop = min(around, key=lambda polygon: hull(polygon).area())
    if not loop.is_rectilinear():
        raise RingError(f"the {ring.kind} diffusion around {where} is not Manhattan")
    if loop.holes() == 0:
        raise RingError(f"{where} lies on {ring.kind} diffusion without a hole")
    if loop.holes() > 1:
        raise RingError(f"the {ring.kind} diffusion around {where} has {loop.holes()} holes, "
                        f"not one")
    if loop.inside(point):
        raise RingError(f"{where} lies on the ring diffusion, not in its hole")
    return loop


def uniform_width(loop, dbu):
    """Width of a ring of one width all round, in database units."""
    outline = list(loop.each_point_hull())
    hole = list(loop.each_point_hole(0))
    width = 2 * loop.area() / (contour_length(outline) + contour_length(hole))
    rounded = round(width)
    same = False
    if abs(width - rounded) < 1e-6 and rounded > 0:
        grown = kdb.Region(kdb.Polygon(hole)).sized(rounded)
        same = (grown ^ kdb.Region(kdb.Polygon(outline))).is_empty()
    if not same:
        raise RingError(f"the ring is not of one width all round (mean {width * dbu:.3f} um), "
                        f"so its centre line is not defined")
    return rounded


def reached_labels(flat, start):
    """Text of every label on the metal joined to the start shapes on Metal1."""
    metals = {name: flat.region(name) for name in kit.METALS}
    cuts = {name: flat.region(kit.CUTS[name]) for name in kit.METALS[1:]}
    net = {name: kdb.Region() for name in kit.METALS}
    net["Metal1"] = metals["Metal1"].interacting(start)

    # grow the net through the cuts until it stops growing
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for lower, upper in zip(kit.METALS, kit.METALS[1:]):
            up = cuts[upper].interacting(net[lower])
            net[upper] = metals[upper].interacting(net[upper] + up)
            down = cuts[upper].interacting(net[upper])
            net[lower] = metals[lower].interacting(net[lower] + down)

    found = set()
    for name in kit.METALS:
        if not net[name].is_empty():
            found |= {text.string for text in flat.texts(name).interacting(net[name]).each()}
    return found


class Result:
    def __init__(self, ring):
        self.ring = ring
        self.figures = None
        self.gaps = {}
        self.problems = []

    def line(self):
        what = "tap row" if isinstance(self.ring, TapRow) else "ring"
        head = f"{what} {self.ring.name} ({self.ring.kind}, {self.ring.supply})"
        if self.figures is None:
            return f"{head}: FAIL ({self.problems[0]})"
        verdict = f"FAIL ({', '.join(self.problems)})" if self.problems else "pass"
        return f"{head}: {self.figures}: {verdict}"


def check_ring(layouts, ring, supplies):
    result = Result(ring)
    try:
        flat = layouts.top(ring.gds, ring.cell)
        dbu = flat.layout.dbu
        point = kdb.Point(round(ring.inside[0] / dbu), round(ring.inside[1] / dbu))
        loop = find_loop(flat.diffusion(ring.kind), point, ring)
        width = uniform_width(loop, dbu)
    except RingError as error:
        result.problems.append(str(error))
        return result
    centre = CentreLine(loop, width)
    ring_region = kdb.Region(loop)

    # measure contacts and their Metal1 along the centre line
    contacts = flat.region("Cont") & ring_region
    metal = flat.region("Metal1").interacting(contacts) & ring_region
    figures = {}
    for what, pieces in (("contact", contacts), ("Metal1", metal)):
        length, start = centre.longest_gap(centre.covered(pieces))
        gap = length / 2 * dbu
        text = f"{what} gap {gap:.3f} um"
        if length:
            x, y = centre.point_at(start + length / 2)
            text += f" at ({x * dbu:.3f}, {y * dbu:.3f})"
        result.gaps[what] = gap
        figures[what] = text
        if gap > PITCH_UM + 1e-9:
            result.problems.append(f"{what} gap {gap:.3f} um over the {PITCH_UM:.3f} um pitch")

    # follow the ring metal to its labels
    labels = reached_labels(flat, contacts) & supplies
    if ring.supply not in labels:
        result.problems.append(f"{ring.supply} is not reached")
    for other in sorted(labels - {ring.supply}):
        result.problems.append(f"shorted to {other}")

    result.figures = (f"loop {centre.length / 2 * dbu:.3f} um, width {width * dbu:.3f} um, "
                      f"{figures['contact']}, {figures['Metal1']}, "
                      f"labels {', '.join(sorted(labels)) or 'none'}")
    return result


def check_tap_row(layouts, row, supplies):
    """Count the contacts on a tap row's diffusion and follow their metal to the labels."""
    result = Result(row)
    try:
        flat = layouts.top(row.gds, row.cell)
    except RingError as error:
        result.problems.append(str(error))
        return result
    diffusion = flat.diffusion(row.kind)
    if diffusion.is_empty():
        result.problems.append(f"no {row.kind} diffusion")
        return result

    # every contact on the tap must be under Metal1
    contacts = (flat.region("Cont") & diffusion).merged()
    count = contacts.count()
    bare = contacts - flat.region("Metal1")
    if count != row.contacts:
        result.problems.append(f"{count} contacts on the tap, not {row.contacts}")
    if not bare.is_empty():
        result.problems.append(f"{bare.count()} contacts without Metal1")

    labels = reached_labels(flat, contacts) & supplies if count else set()
    if row.supply not in labels:
        result.problems.append(f"{row.supply} is not reached")
    for other in sorted(labels - {row.supply}):
        result.problems.append(f"shorted to {other}")
    result.figures = f"{count} contacts, labels {', '.join(sorted(labels)) or 'none'}"
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lattx.checks.guard_ring",
        description="Check that every listed guard ring is one closed loop of its diffusion, "
                    "covered by contacts and Metal1 to within the contact pitch, and tied to "
                    "its own supply label only.")
    parser.add_argument("rings", metavar="RINGS.toml",
                        help="[[ring]] tables with name, gds, cell, kind, supply and inside")
    arguments = parser.parse_args(argv)

    try:
        rings = read_rings(arguments.rings)
        rows = sum(isinstance(ring, TapRow) for ring in rings)
        print(f"{arguments.rings}: {len(rings) - rows} ring{'s' * (len(rings) - rows > 1)} "
              f"and {rows} tap row{'s' * (rows != 1)}, contact pitch {PITCH_UM:.3f} um")
        folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH)
        known = layer_table(folder)
        print(f"layer table: {len(known)} layer/datatype pairs in {folder}")
    except RingError as error:
        print(f"guard rings: FAIL ({error})")
        return 1

    # check every ring, so that one failure does not hide another
    layouts = Layouts(known)
    supplies = {ring.supply for ring in rings}
    results = []
    for ring in rings:
        check = check_tap_row if isinstance(ring, TapRow) else check_ring
        result = check(layouts, ring, supplies)
        print(result.line())
        results.append(result)

    # name the worst gaps over the rings that were measured
    measured = [result for result in results
                if result.figures is not None and not isinstance(result.ring, TapRow)]
    for what in ("contact", "Metal1"):
        if measured:
            worst = max(measured, key=lambda result: result.gaps[what])
            print(f"worst {what} gap: {worst.gaps[what]:.3f} um in {worst.ring.name}")

    failed = [result.ring.name for result in results if result.problems]
    passed = len(results) - len(failed)
    if failed:
        print(f"guard rings: FAIL ({passed} of {len(results)} pass, failed {', '.join(failed)})")
        return 1
    print(f"guard rings: {passed} of {len(results)} pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
