"""Cuts on the slice paths of a drawn output leg."""

import argparse
import sys

import klayout.db as kdb

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUTS = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125}
ACTIVE = 1
POLY = 5
BALLAST = 128


class Layout:
    """Merged metals and single cuts of one flattened cell."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.metal = {name: self.region(layer).merged() for name, layer in METALS.items()}
        self.cut = {name: self.region(layer) for name, layer in CUTS.items()}
        self.active = self.region(ACTIVE).merged()
        self.poly = self.region(POLY).merged()
        self.bodies = self.region(BALLAST).merged()

    def region(self, layer):
        index = self.layout.find_layer(layer, 0)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index))


def end_path(cell, end):
    """Cuts from one ballast end up through its strap, and the columns it reaches."""
    contacts = cell.cut["Cont"].inside(end)
    pad = cell.metal["Metal1"].interacting(contacts)
    via1 = cell.cut["Via1"].inside(pad)
    lower = cell.metal["Metal2"].interacting(via1)
    via2 = cell.cut["Via2"].inside(lower & cell.metal["Metal3"])
    strap = cell.metal["Metal3"].interacting(via2)
    via3 = cell.cut["Via3"].inside(strap)
    columns = cell.metal["Metal4"].interacting(via3)
    footprint = kdb.Region(strap.bbox())
    via4 = cell.cut["Via4"].inside(footprint & columns)
    top = cell.cut["TopVia1"].inside(footprint & cell.metal["Metal5"].interacting(via4)
                                     & cell.metal["TopMetal1"])
    counts = {"Cont": contacts.count(),
              "Cont um": sum(shape.bbox().width() for shape in contacts.each()) / 1000,
              "Via1": via1.count(), "Via2": via2.count(), "Via3": via3.count(),
              "Via4": via4.count(), "TopVia1": top.count()}
    return counts, footprint, columns


def drain_paths(cell, column, head_footprint):
    """Cuts of each drain stack that the slice's drain column collects."""
    via3 = cell.cut["Via3"].inside(column) - cell.cut["Via3"].inside(head_footprint)
    stacks = {}
    for stack in cell.metal["Metal3"].interacting(via3).each():
        box = kdb.Region(stack.bbox())
        strip = cell.metal["Metal1"].interacting(cell.cut["Via1"].inside(box))
        stacks[stack.bbox().height()] = {
            "length um": stack.bbox().height() / 1000,
            "Cont": cell.cut["Cont"].inside(strip & cell.active).count(),
            "Via1": cell.cut["Via1"].inside(box).count(),
            "Via2": cell.cut["Via2"].inside(box).count(),
            "Via3": cell.cut["Via3"].inside(box).count(),
            "Via4": cell.cut["Via4"].inside(box & column).count()}

    # the pull-up finger is the longer one
    ordered = [stacks[length] for length in sorted(stacks, reverse=True)]
    return dict(zip(("pull-up drain", "pull-down drain"), ordered))


def slices(path):
    """Cut counts of every slice, leftmost first."""
    cell = Layout(path)
    found = []
    for body in cell.bodies.each():
        box = body.bbox()
        ends = cell.poly.interacting(kdb.Region(body)) - cell.bodies
        head = kdb.Region([end for end in ends.each() if end.bbox().bottom >= box.top])
        foot = kdb.Region([end for end in ends.each() if end.bbox().top <= box.bottom])
        head_counts, head_footprint, column = end_path(cell, head)
        foot_counts, _, _ = end_path(cell, foot)
        paths = drain_paths(cell, column, head_footprint)
        paths["ballast head"] = {key: value for key, value in head_counts.items()
                                 if key != "TopVia1"}
        paths["ballast foot"] = foot_counts
        found.append((column.bbox().left, box.bottom / 1000, paths))
    return [(bottom, paths) for _, bottom, paths in sorted(found, key=lambda item: item[0])]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--current-ma", type=float, default=0.0,
                        help="slice current in mA, to print the current per cut")
    arguments = parser.parse_args(argv)
    found = slices(arguments.gds)
    if not found:
        print(f"leg_cuts: no ballast in {arguments.gds}", file=sys.stderr)
        return 1

    # print each slice, with the current per cut when asked
    for number, (bottom, paths) in enumerate(found):
        print(f"slice {number}, ballast at y {bottom:.2f} um")
        for path, counts in paths.items():
            line = ", ".join(f"{key} {value:g}" for key, value in counts.items())
            print(f"  {path}: {line}")
            if arguments.current_ma > 0:
                shares = ", ".join(f"{key} {arguments.current_ma / value:.3f}"
                                   for key, value in counts.items()
                                   if key not in ("length um", "Cont") and value)
                print(f"  {path}, mA per cut (per um of Cont): {shares}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
