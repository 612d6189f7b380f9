"""Logic stages and the tapered chain."""

import collections
import json
import os
import subprocess

import klayout.db as kdb
import pytest

from conftest import ROOT, kit_env, port_labels as labels
from lattx import cells, kit
from lattx.primitives import chain, logic

PIN_LAYERS = {"Metal2": (10, 2), "Metal3": (30, 2)}
LENGTHS = {("n", "strong"): 0.45, ("p", "strong"): 0.40, ("n", "weak"): 0.6, ("p", "weak"): 1.0}


def region(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"layout has no layer {layer}/{datatype}"
    return kdb.Region(top.begin_shapes_rec(index))


def drawn_gates(layout, top):
    """Every gate as (polarity, length um, finger width um), from poly over active."""
    gates = (region(layout, top, 5, 0) & region(layout, top, 1, 0)).merged()
    well = region(layout, top, 31, 0).merged()
    found = collections.Counter()
    for polygon in gates.each():
        box = polygon.bbox()
        polarity = "p" if well.interacting(kdb.Region(box)).count() else "n"
        length = round(box.width() * layout.dbu, 3)
        found[(polarity, length, round(box.height() * layout.dbu, 3))] += 1
    return found


def expected_gates(stages):
    found = collections.Counter()
    for stage, _ in stages:
        for polarity, mos in (("p", stage.pmos), ("n", stage.nmos)):
            finger = round(mos.width / mos.fingers, 3)
            found[(polarity, round(mos.length, 3), finger)] += mos.fingers
    return found


@pytest.mark.parametrize("name", sorted(cells.CHAINS))
def test_chain_sizes_skew_every_stage(name):
    params = cells.CHAINS[name]
    stages = chain.sizes(**params)
    print(name, [(stage, idle) for stage, idle in stages])
    assert len(stages) == params["stages"]
    for index, (stage, idle) in enumerate(stages):
        expected_idle = params["idle_input"] if index % 2 == 0 else \
            {"high": "low", "low": "high"}[params["idle_input"]]
        assert idle == expected_idle
        size = params["last_size"] / params["taper"] ** (params["stages"] - 1 - index)
        strong, weak = (("n", "p") if idle == "high" else ("p", "n"))
        devices = {"n": stage.nmos, "p": stage.pmos}
        assert devices[strong].length == LENGTHS[(strong, "strong")]
        assert devices[weak].length == LENGTHS[(weak, "weak")]
        strong_width = size * (3.0 if strong == "p" else 1.0)
        weak_width = max(0.3, params["weak_ratio"] * size * (3.0 if weak == "p" else 1.0))
        if index == params["stages"] - 1 and params.get("last_weak") is not None:
            weak_width = params["last_weak"]
        for mos, width in ((devices[strong], strong_width), (devices[weak], weak_width)):
            assert mos.width == pytest.approx(width, abs=0.0025 * mos.fingers + 1e-9)
        for mos in devices.values():
            assert round(mos.width * 1000) % (kit.GRID_NM * mos.fingers) == 0
            assert mos.width / mos.fingers <= logic.MAX_FINGER_WIDTH + 1e-9


def test_chain_last_weak_and_fingers():
    stages = chain.sizes(stages=2, taper=5, last_size=100, weak_ratio=0.25, idle_input="low",
                         last_weak=2.5, max_finger_width=30)
    first, last = stages[0][0], stages[1][0]
    print(stages)
    assert (stages[0][1], stages[1][1]) == ("low", "high")
    assert first.pmos == logic.Mos(width=60.0, length=0.4, fingers=2)
    assert first.nmos == logic.Mos(width=5.0, length=0.6, fingers=1)
    assert last.nmos == logic.Mos(width=100.0, length=0.45, fingers=4)
    assert last.pmos == logic.Mos(width=2.5, length=1.0, fingers=1)


def test_small_weak_device_stays_at_kit_minimum():
    stages = chain.sizes(stages=4, taper=4, last_size=4, weak_ratio=0.1)
    print(stages)
    assert stages[0][0].pmos.width == 0.3
    assert stages[1][0].nmos.width == 0.3


@pytest.mark.parametrize("params, name", [
    ({"stages": 0}, "stages"),
    ({"stages": -3}, "stages"),
    ({"stages": 2.5}, "stages"),
    ({"taper": 0.8}, "taper"),
    ({"taper": "steep"}, "taper"),
    ({"idle_input": "floating"}, "idle_input"),
    ({"last_size": 20.003}, "last_size"),
    ({"last_size": 0.2}, "last_size"),
    ({"last_weak": 1.0001}, "last_weak"),
    ({"weak_ratio": 0}, "weak_ratio"),
    ({"pmos_ratio": -3.0}, "pmos_ratio"),
    ({"max_finger_width": 40.002}, "max_finger_width"),
])
def test_chain_sizes_refuse(params, name):
    values = dict(cells.CHAINS["tapered_chain_3"], **params)
    with pytest.raises(kit.ParameterError) as error:
        chain.sizes(**values)
    assert error.value.name == name


@pytest.mark.parametrize("stage, name", [
    (logic.Inverter(pmos=logic.Mos(1.003, 1.0), nmos=logic.Mos(1.0, 0.45)), "stages[0].pmos.width"),
    (logic.Inverter(pmos=logic.Mos(1.0, 1.0), nmos=logic.Mos(1.0, 0.4)), "stages[0].nmos.length"),
    (logic.Inverter(pmos=logic.Mos(1.005, 1.0, 2), nmos=logic.Mos(1.0, 0.45)),
     "stages[0].pmos.width"),
    (logic.Inverter(pmos=logic.Mos(0.5, 1.0, 2), nmos=logic.Mos(1.0, 0.45)),
     "stages[0].pmos.width"),
    (logic.Inverter(pmos=logic.Mos(1.0, 1.0, 0), nmos=logic.Mos(1.0, 0.45)),
     "stages[0].pmos.fingers"),
    (logic.Nand2(pmos_a=logic.Mos(1.0, 1.0), pmos_b=logic.Mos(1.0, 1.0),
                 nmos_a=logic.Mos(1.0, 0.45), nmos_b=logic.Mos(1.0, 0.45), inner="c"),
     "stages[0].inner"),
])
def test_stage_sizes_refuse(stage, name):
    with pytest.raises(kit.ParameterError) as error:
        logic.check([stage])
    assert error.value.name == name


def test_stage_columns():
    nand = logic.Nand2(pmos_a=logic.Mos(1.0, 1.0), pmos_b=logic.Mos(2.0, 0.4),
                       nmos_a=logic.Mos(3.0, 0.45), nmos_b=logic.Mos(4.0, 0.6, 2), inner="b")
    plan = logic.check([nand, logic.Inverter(pmos=logic.Mos(1.0, 1.0), nmos=logic.Mos(1.0, 0.45))])
    print(plan)
    assert [(c["pin"], c["drain"], c["source"]) for c in plan[0]] == [("b", "out", "mid"),
                                                                     ("a", "mid", "vss")]
    assert plan[0][1]["n_params"] == {"w": 3000, "l": 450, "ng": 1}
    assert plan[0][0]["n_params"] == {"w": 4000, "l": 600, "ng": 2}
    assert [(c["pin"], c["drain"], c["source"]) for c in plan[1]] == [("in", "out", "vss")]
    with pytest.raises(kit.ParameterError) as error:
        logic.check([])
    assert error.value.name == "stages"


def test_split_into_fingers():
    assert logic.split(logic.NMOS, 85.0, 0.45) == logic.Mos(85.005, 0.45, 3)
    assert logic.split(logic.PMOS, 0.1, 1.0) == logic.Mos(0.3, 1.0, 1)
    assert logic.split(logic.PMOS, 40.0, 0.4) == logic.Mos(40.0, 0.4, 1)


@pytest.mark.parametrize("params, name", [
    ("stages=0", "stages"),
    ("stages=-2", "stages"),
    ("taper=0.5", "taper"),
    ("idle_input=middle", "idle_input"),
    ("last_size=20.003", "last_size"),
    ("last_weak=0.4441", "last_weak"),
    ("weak_ratio=0", "weak_ratio"),
])
def test_chain_bad_parameter_stops(generator, params, name):
    result = generator("tapered_chain_3", params)
    assert result.returncode == 2
    assert f"parameter {name}=" in result.stderr
    assert not os.path.exists(generator.out / "tapered_chain_3.gds")


@pytest.mark.parametrize("name, overrides", [
    ("tapered_chain_5", ""),
    ("tapered_chain_3", "idle_input=low,max_finger_width=6,last_weak=2.5"),
])
def test_chain_ports_and_gates(generator, built, name, overrides):
    # draw the overridden chain, and read the default one as make built it
    if overrides:
        result = generator(name, overrides)
        assert result.returncode == 0
        path = generator.out / f"{name}.gds"
    else:
        path = built(name)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    assert labels(layout, top) == {"in": PIN_LAYERS["Metal2"], "out": PIN_LAYERS["Metal2"],
                                   "vdd": PIN_LAYERS["Metal3"], "vss": PIN_LAYERS["Metal3"]}

    # one gate per drawn finger, each with its stage's length and finger width
    params = dict(cells.CHAINS[name])
    for item in [i for i in overrides.split(",") if i]:
        key, _, value = item.partition("=")
        params[key] = value if key == "idle_input" else float(value)
    stages = chain.sizes(**params)
    found = drawn_gates(layout, top)
    print("drawn gates", dict(found))
    assert found == expected_gates(stages)

    # the device off while idle is the long one
    for stage, idle in stages:
        weak = stage.pmos if idle == "high" else stage.nmos
        assert weak.length == (1.0 if idle == "high" else 0.6)
        assert found[("p" if idle == "high" else "n", weak.length,
                      round(weak.width / weak.fingers, 3))] >= weak.fingers


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    out = tmp_path_factory.mktemp("place_block")
    command = ["klayout", "-zz", "-r", os.path.join(ROOT, "tests", "place_block.py"),
               "-rd", f"out={out}"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=kit_env(), capture_output=True, text=True,
                            timeout=600)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    with open(out / "pins.json") as handle:
        return out, json.load(handle)


TRANSFORMS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


@pytest.mark.parametrize("transform", sorted(TRANSFORMS))
def test_placed_block_is_moved_copy(placed, transform):
    out, pins = placed
    original = kdb.Layout()
    original.read(str(out / "block.gds"))
    copy = kdb.Layout()
    copy.read(str(out / f"placed_{transform}.gds"))
    x, y = pins[transform]["at"]
    rotation, mirror = TRANSFORMS[transform]
    move = kdb.Trans(rotation, mirror, x, y)
    for index in original.layer_indexes():
        info = original.get_info(index)
        before = kdb.Region(original.cell("block").begin_shapes_rec(index)).transformed(move)
        other = copy.find_layer(info.layer, info.datatype)
        after = kdb.Region(copy.cell(f"placed_{transform}").begin_shapes_rec(other)) \
            if other is not None else kdb.Region()
        difference = before ^ after
        print(transform, info, "differs in", difference.count(), "shapes")
        assert difference.count() == 0 and difference.area() == 0

    # pins read back from the placed block sit where the moved original puts them
    for stage, moved_pins in zip(pins["block"]["stages"], pins[transform]["stages"]):
        for name, box in stage.items():
            expected = kdb.Box(*box).transformed(move)
            assert kdb.Box(*moved_pins[name]) == expected
    wires = kdb.Region(copy.cell(f"placed_{transform}").begin_shapes_rec(
        copy.find_layer(10, 0)))
    for stage in pins[transform]["stages"]:
        for name, box in stage.items():
            assert (kdb.Region(kdb.Box(*box)) - wires).area() == 0, f"{name} is not on Metal2"
    assert kdb.Box(*pins[transform]["bbox"]) == kdb.Box(*pins["block"]["bbox"]).transformed(move)
