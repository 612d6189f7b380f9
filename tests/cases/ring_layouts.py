"""Guard-ring test layouts."""

import klayout.db as kdb

from lattx import kit

GRID = kit.GRID_NM
CONT = kit.CUT_RULES["Cont"]["size"]
SPACE = kit.CUT_RULES["Cont"]["space"]
PITCH = CONT + SPACE
VIA = kit.CUT_RULES["Via1"]["size"]

# A 0.48 um ring of 10 um outline has 9.52 um between its corner contacts, exactly 28
# contact pitches, so its contacts all stand 0.18 um apart.
WIDTH = 480
SIZE = (10000, 10000)


def layer(layout, name, purpose="drawing"):
    return layout.layer(*kit.LAYERS[(name, purpose)])


def spread(total, count):
    """Count lengths that add up to total, as even as the grid allows."""
    assert total % GRID == 0 and count > 0
    units, extra = divmod(total // GRID, count)
    return [(units + (index < extra)) * GRID for index in range(count)]


def side_gaps(length, gap=None):
    """Spaces between the contacts of one side, corner contact to corner contact.
    A given gap is placed in the middle and the other spaces share what is left."""
    room = length - CONT
    count = (room - SPACE) // PITCH
    if gap is None:
        return spread(room - count * CONT, count + 1)
    count -= 1
    others = spread(room - count * CONT - gap, count)
    return others[:count // 2] + [gap] + others[count // 2:]


def box(region, left, bottom, right, top):
    region.insert(kdb.Box(left, bottom, right, top))


def inset(outline, distance):
    """Corners of a Manhattan outline, listed counter-clockwise, moved inwards."""
    moved = []
    for before, corner, after in zip(outline[-1:] + outline[:-1], outline,
                                     outline[1:] + outline[:1]):
        shift = [0, 0]
        for start, end in ((before, corner), (corner, after)):
            # the inside of a counter-clockwise outline lies left of each edge
            shift[0] -= distance * ((end[1] > start[1]) - (end[1] < start[1]))
            shift[1] += distance * ((end[0] > start[0]) - (end[0] < start[0]))
        moved.append((corner[0] + shift[0], corner[1] + shift[1]))
    return moved


class Ring:
    """A guard ring drawn in a cell of its own, all sizes in nm. The outline is a
    rectangle of the given size unless its corners are listed counter-clockwise from
    (0, 0), and contacts are numbered from there along the bottom side. A cut or a
    crossing wire on the bottom side is given as (left, width), a patch of another layer
    across it as (layer name, left, width), and a moved contact as index: (dx, dy)."""

    def __init__(self, kind="substrate", size=SIZE, outline=None, width=WIDTH, label="vss",
                 label_on="Metal1", bottom_gap=None, skip=(), metal_cut=None,
                 diffusion_cut=None, implant_cut=None, crossing=None, extra_labels=(),
                 skip_via=None, bar=False, corner_notch=False, purposes=("pin", "text"),
                 island=False, moved=None, patch=None):
        self.kind = kind
        self.outline = outline or [(0, 0), (size[0], 0), size, (0, size[1])]
        self.size = (max(x for x, y in self.outline), max(y for x, y in self.outline))
        self.width = width
        self.label = label
        self.label_on = label_on
        self.bottom_gap = bottom_gap
        self.skip = set(skip)
        self.metal_cut = metal_cut
        self.diffusion_cut = diffusion_cut
        self.implant_cut = implant_cut
        self.crossing = crossing
        self.extra_labels = extra_labels
        self.skip_via = skip_via
        self.bar = bar
        self.corner_notch = corner_notch
        self.purposes = purposes
        self.island = island
        self.moved = moved or {}
        self.patch = patch

    def contacts(self):
        corners = inset(self.outline, self.width // 2)
        centres = []
        for side, (start, end) in enumerate(zip(corners, corners[1:] + corners[:1])):
            length = abs(end[0] - start[0]) + abs(end[1] - start[1])
            step = ((end[0] > start[0]) - (end[0] < start[0]),
                    (end[1] > start[1]) - (end[1] < start[1]))
            gaps = side_gaps(length, self.bottom_gap if side == 0 else None)
            along = 0
            centres.append(start)
            for gap in gaps[:-1]:
                along += gap + CONT
                centres.append((start[0] + step[0] * along, start[1] + step[1] * along))
        shifts = [self.moved.get(index, (0, 0)) for index in range(len(centres))]
        return [(x + dx, y + dy) for index, ((x, y), (dx, dy)) in enumerate(zip(centres, shifts))
                if index not in self.skip]

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        width, (right, top) = self.width, self.size
        points = [kdb.Point(*corner) for corner in self.outline]
        inner = [kdb.Point(*corner) for corner in inset(self.outline, width)]
        shape = kdb.Region(kdb.Polygon(points)) - kdb.Region(kdb.Polygon(inner))

        # diffusion and implant or well
        activ = shape.dup()
        if self.bar:
            box(activ, width, top // 2 - width // 2, right - width, top // 2 + width // 2)
        if self.diffusion_cut:
            activ -= kdb.Region(kdb.Box(right // 2, 0, right // 2 + self.diffusion_cut, width))
        if self.corner_notch:
            # leave the bottom and right sides touching at one point only
            activ -= kdb.Region(kdb.Box(right - width, 0, right, width))
        cell.shapes(layer(layout, "Activ")).insert(activ)
        if self.kind == "substrate":
            implant = activ.sized(100)
            if self.implant_cut:
                implant -= kdb.Region(kdb.Box(right // 2, -200, right // 2 + self.implant_cut,
                                              width + 200))
            cell.shapes(layer(layout, "pSD")).insert(implant)
        else:
            cell.shapes(layer(layout, "NWell")).insert(kdb.Box(-400, -400, right + 400,
                                                               top + 400))
        if self.patch:
            patch_layer, left, length = self.patch
            cell.shapes(layer(layout, patch_layer)).insert(kdb.Box(left, -200, left + length,
                                                                   width + 200))

        # contacts and their Metal1
        for x, y in self.contacts():
            cell.shapes(layer(layout, "Cont")).insert(
                kdb.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2))
        metal = shape.dup()
        if self.metal_cut:
            left, length = self.metal_cut
            metal -= kdb.Region(kdb.Box(left, 0, left + length, width))
        if self.crossing:
            # a Metal1 wire of another net through the cut, between two contacts
            left, length = self.crossing
            box(metal, left, -1000, left + length, 2000)
        cell.shapes(layer(layout, "Metal1")).insert(metal)

        # supply label, on Metal1 or at the end of a via stack at the left side
        x, y = width // 2, top // 2
        metals = kit.METALS[:kit.METALS.index(self.label_on) + 1]
        for upper in metals[1:]:
            if upper != self.skip_via:
                self.via(layout, cell, upper, x, y)
            cell.shapes(layer(layout, upper)).insert(kdb.Box(x - 240, y - 500, x + 240, y + 500))
        if self.island:
            # a Metal1 island in the hole, joined to the ring on Metal2
            x = width + 1500
            cell.shapes(layer(layout, "Metal1")).insert(kdb.Box(x - 300, y - 300, x + 300,
                                                                y + 300))
            cell.shapes(layer(layout, "Metal2")).insert(kdb.Box(0, y - 240, x + 300, y + 240))
            self.via(layout, cell, "Metal2", width // 2, y)
            if self.skip_via != "Metal2":
                self.via(layout, cell, "Metal2", x, y)
        if "pin" in self.purposes:
            cell.shapes(layer(layout, self.label_on, "pin")).insert(
                kdb.Box(x - 200, y - 200, x + 200, y + 200))
        for text in (self.label,) + tuple(self.extra_labels):
            for purpose in self.purposes:
                cell.shapes(layer(layout, self.label_on, purpose)).insert(
                    kdb.Text(text, kdb.Trans(x, y)))
        return cell

    @staticmethod
    def via(layout, cell, metal, x, y):
        half = VIA // 2
        cell.shapes(layer(layout, kit.CUTS[metal])).insert(
            kdb.Box(x - half, y - half, x + half, y + half))


def octagon_ring(layout, name, size=10000, width=WIDTH, cut=1500):
    """A ring with its corners cut at 45 degrees, labelled vss on Metal1."""
    cell = layout.create_cell(name)

    def octagon(low, high, corner):
        return kdb.Polygon([kdb.Point(*point) for point in (
            (low + corner, low), (high - corner, low), (high, low + corner),
            (high, high - corner), (high - corner, high), (low + corner, high),
            (low, high - corner), (low, low + corner))])

    outline = kdb.Region(octagon(0, size, cut)) - kdb.Region(octagon(width, size - width, cut))
    cell.shapes(layer(layout, "Activ")).insert(outline)
    cell.shapes(layer(layout, "pSD")).insert(outline.sized(100))
    cell.shapes(layer(layout, "Metal1")).insert(outline)
    half = width // 2
    for index in range(4):
        x = cut + 400 + index * PITCH
        cell.shapes(layer(layout, "Cont")).insert(
            kdb.Box(x - CONT // 2, half - CONT // 2, x + CONT // 2, half + CONT // 2))
    cell.shapes(layer(layout, "Metal1", "pin")).insert(kdb.Box(2000, 0, 2400, width))
    cell.shapes(layer(layout, "Metal1", "text")).insert(kdb.Text("vss", kdb.Trans(2200, half)))
    return cell


def write(path, top, rings, extra=None):
    """Write a GDS whose top cell holds each (ring, x, y) as an instance, with optional
    further shapes as (layer, datatype, box)."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    cell = layout.create_cell(top)
    for index, (ring, x, y) in enumerate(rings):
        child = (ring(layout, f"{top}_ring{index}") if callable(ring)
                 else ring.draw(layout, f"{top}_ring{index}"))
        cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))
    for number, datatype, shape in extra or ():
        cell.shapes(layout.layer(number, datatype)).insert(shape)
    layout.write(str(path))
    return path


def tap_row(path, kind="substrate", contacts=4, label="vss", bare=0):
    """Write a straight tap row of contacts at their pitch under Metal1 and a label; the
    last `bare` contacts get no Metal1."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    cell = layout.create_cell("row")
    length = contacts * PITCH + 2 * 90
    cell.shapes(layer(layout, "Activ")).insert(kdb.Box(0, 0, length, 460))
    if kind == "substrate":
        cell.shapes(layer(layout, "pSD")).insert(kdb.Box(-30, -30, length + 30, 490))
    else:
        cell.shapes(layer(layout, "NWell")).insert(kdb.Box(-240, -240, length + 240, 700))
    for index in range(contacts):
        x = 90 + SPACE // 2 + index * PITCH
        cell.shapes(layer(layout, "Cont")).insert(kdb.Box(x, 150, x + CONT, 150 + CONT))
        if index < contacts - bare:
            cell.shapes(layer(layout, "Metal1")).insert(kdb.Box(x - 20, 100, x + CONT + 20, 360))
    cell.shapes(layer(layout, "Metal1", "text")).insert(kdb.Text(label, kdb.Trans(180, 230)))
    layout.write(str(path))
    return path
