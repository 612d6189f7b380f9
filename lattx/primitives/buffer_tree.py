"""Buffer tree: a, b, clamp and the code bits from the level shifters to the group drivers."""

from lattx.primitives import group_driver


def generate(name, gates, ports, templates, grids):
    """Draw the tree's stages in one row, in the order of the table."""
    return group_driver.stage_row(name, gates, ports, templates, grids)
