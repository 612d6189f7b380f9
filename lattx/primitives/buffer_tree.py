"""Buffer tree: a, b, clamp and the code bits from the level shifters to the group drivers."""

from lattx import stages
from lattx.primitives import group_driver


def generate(name, templates, grids):
    """Draw the tree's stages in one row, signal by signal; ports in stages.TREE_PORTS."""
    return group_driver.stage_row(name, stages.buffer_tree(), stages.TREE_PORTS, templates,
                                  grids)
