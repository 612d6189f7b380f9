"""Cuts on the slice paths of the drawn legs."""

import pytest

from lattx import cells
from lattx.measure import leg_cuts

PATHS = ("pull-up drain", "pull-down drain", "ballast head", "ballast foot")


@pytest.mark.parametrize("cell", ["output_leg_quarter", "output_leg_full"])
def test_every_slice_has_its_own_cut_paths(built, cell):
    found = leg_cuts.slices(built(cell))
    for number, (bottom, paths) in enumerate(found):
        print(f"slice {number} at {bottom} um:", paths)
    assert len(found) == cells.CELLS[cell][1]["slices"]

    # check that each path has cuts on every level it passes
    for _, paths in found:
        assert tuple(paths) == PATHS
        for path in PATHS:
            assert all(count > 0 for count in paths[path].values()), path


def test_ballast_pads_hold_several_rows_of_via1(built):
    params = cells.CELLS["output_leg_full"][1]
    # one row of Via1 at a 0.41 um pitch along the ballast width
    row = params["ballast_width"] / 0.41
    for _, paths in leg_cuts.slices(built("output_leg_full")):
        for end in ("ballast head", "ballast foot"):
            assert paths[end]["Via1"] > 4 * row, end
            assert paths[end]["Cont um"] == pytest.approx(params["ballast_width"] - 0.14)
