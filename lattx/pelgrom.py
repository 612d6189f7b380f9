"""Pelgrom hand figures of the matched cells from the kit's mismatch parameters."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from lattx import kit
from lattx.tables import matched

PARAMETERS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")

# A hand figure agrees with a simulated one within this share of it. The sigma of 20
# samples scatters by about 16 % (one standard error), so 0.35 is over two standard errors
# and still refuses a factor of 2 either way.
TOLERANCE = 0.35

# Rows of signoff/primitives.toml: cell, the drain nets of the two sides, kind
ROWS = {
    "pair_2x2_offset": (matched.PAIR_2X2, ("da", "db"), "offset"),
    "pair_4x8_offset": (matched.PAIR_4X8, ("da", "db"), "offset"),
    "mirror_1to1_error": (matched.MIRROR_1TO1, ("in", "out"), "ratio"),
    "mirror_1to4_error": (matched.MIRROR_1TO4, ("in", "out"), "ratio"),
}


@dataclass(frozen=True)
class Side:
    """One device as Magic extracts it: instances of one finger each, sizes in um."""
    model: str
    instances: int
    width: float
    length: float


def library_paths(model, root=None):
    """The kit's parameter and model files of a device's mismatch."""
    root = root or os.environ.get("PDK_ROOT", "/opt/pdk")
    family = "moslv" if model.startswith("sg13_lv") else "moshv"
    folder = os.path.join(root, MODELS)
    return (os.path.join(folder, f"sg13g2_{family}_mismatch.lib"),
            os.path.join(folder, f"sg13g2_{family}_mod_mismatch.lib"))


def _prefix(model):
    kit.device(model)
    return "sg13g2_" + model[len("sg13_"):]


def parameters(model, text):
    """Mismatch parameters of a model from the .param lines of the kit's mismatch library:
    delvto in V um, factuo in um, dw and dl in um."""
    prefix = _prefix(model)
    found = {name.lower(): value for name, value in
             re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I)}
    values = {}
    for name in PARAMETERS:
        key = f"{prefix}_{name}"
        if key not in found:
            raise kit.ParameterError(key, None, "is missing from the kit's mismatch library")
        try:
            values[name] = float(found[key])
        except ValueError:
            raise kit.ParameterError(key, found[key], "is not a number") from None
    return {"delvto": values["delvto_mm"], "factuo": values["factuo_mm"],
            "dw": values["dw_mm"] * 1e6, "dl": values["dl_mm"] * 1e6}


def check_scaling(model, text):
    """Stop unless the kit's model library draws delvto and factuo per instance over
    sqrt(m l w) and dw and dl as absolute deviations, which the figures below assume."""
    prefix = _prefix(model)
    plain = re.sub(r"\s+", "", text)
    wanted = [f"delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)",
              f"factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)",
              f"w='agauss(w,{prefix}_dw_mm,",
              f"l='agauss(l,{prefix}_dl_mm,"]
    for form in wanted:
        if form not in plain:
            raise kit.ParameterError(f"{model}.mismatch", form,
                                     "is not in the kit's model library")


def read(model, root=None):
    """Parameters of a model read from the installed kit."""
    values_path, models_path = library_paths(model, root)
    with open(models_path) as handle:
        check_scaling(model, handle.read())
    with open(values_path) as handle:
        return parameters(model, handle.read())


def sides(table, drains):
    """The extracted sides of a cell: every finger of the units on each drain net."""
    found = []
    for drain in drains:
        units = [device for device in table.devices if device.drain == drain]
        if not units:
            raise kit.ParameterError(f"{table.name}.drain", drain, "is on no device")
        shapes = {(device.model, device.width / device.fingers, device.length)
                  for device in units}
        if len(shapes) != 1:
            raise kit.ParameterError(f"{table.name}.{drain}", sorted(shapes),
                                     "units differ in size")
        model, width, length = shapes.pop()
        found.append(Side(model, sum(device.fingers for device in units), width, length))
    return found


def threshold_sigma(values, side):
    """Sigma of the threshold of a side, in V; the instances average their own draws."""
    return values["delvto"] / math.sqrt(side.instances * side.width * side.length)


def gain_sigma(values, side):
    """Relative sigma of the current factor of a side from mobility, width and length."""
    area = side.instances * side.width * side.length
    return math.sqrt(values["factuo"] ** 2 / area
                     + (values["dw"] / side.width) ** 2 / side.instances
                     + (values["dl"] / side.length) ** 2 / side.instances)


def pair_offset(values, first, second, id_over_gm):
    """Sigma of the gate difference of two diode-connected sides at equal currents, in V."""
    return math.sqrt(threshold_sigma(values, first) ** 2 + threshold_sigma(values, second) ** 2
                     + id_over_gm ** 2 * (gain_sigma(values, first) ** 2
                                          + gain_sigma(values, second) ** 2))


def mirror_error(values, diode, output, id_over_gm):
    """Relative sigma of a mirror's current ratio."""
    return math.sqrt((threshold_sigma(values, diode) ** 2 + threshold_sigma(values, output) ** 2)
                     / id_over_gm ** 2
                     + gain_sigma(values, diode) ** 2 + gain_sigma(values, output) ** 2)


def figure(row, values, id_over_gm_mv):
    """Hand figure of a row in the row's unit (mV, or a share for a ratio)."""
    table, drains, kind = ROWS[row]
    first, second = sides(table, drains)
    id_over_gm = id_over_gm_mv / 1000
    if kind == "offset":
        return 1000 * pair_offset(values, first, second, id_over_gm)
    return mirror_error(values, first, second, id_over_gm)


def agrees(simulated, hand, tolerance=TOLERANCE):
    return abs(simulated / hand - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the Pelgrom hand figures of the matched-cell rows.")
    parser.add_argument("--id-over-gm", action="append", default=[], metavar="ROW=MV",
                        help="Id/gm of a row's devices from the nominal bench, in mV")
    parser.add_argument("--pdk-root", help="kit folder (default $PDK_ROOT or /opt/pdk)")
    options = parser.parse_args(argv)
    given = {}
    for item in options.id_over_gm:
        row, equals, value = item.partition("=")
        if not equals or row not in ROWS:
            parser.error(f"--id-over-gm {item}: give ROW=MV with ROW one of {', '.join(ROWS)}")
        given[row] = float(value)
    try:
        for row, mv in given.items():
            model = sides(ROWS[row][0], ROWS[row][1])[0].model
            print(f"{row} = {figure(row, read(model, options.pdk_root), mv):.4g}")
    except (kit.ParameterError, OSError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
