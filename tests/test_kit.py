"""Parameter checks of the generator."""

import pytest

from lattx import kit


def test_good_row_sizes():
    sizes = kit.mos("sg13_hv_nmos", 2.0, 0.45, 16)
    assert sizes == {"device": "sg13_hv_nmos", "pcell": "nmosHV", "finger_width": 2000,
                     "length": 450, "fingers": 16}


@pytest.mark.parametrize("fingers", [0, -2])
def test_fingers_must_be_positive(fingers):
    with pytest.raises(kit.ParameterError) as error:
        kit.mos("sg13_hv_pmos", 2.0, 0.45, fingers)
    assert error.value.name == "fingers"


@pytest.mark.parametrize("fingers", [2.5, "4", True, None])
def test_fingers_must_be_whole(fingers):
    with pytest.raises(kit.ParameterError) as error:
        kit.mos("sg13_hv_pmos", 2.0, 0.45, fingers)
    assert error.value.name == "fingers"


@pytest.mark.parametrize("width", [2.003, 1.0001, 0.4321])
def test_width_off_grid(width):
    with pytest.raises(kit.ParameterError) as error:
        kit.mos("sg13_hv_nmos", width, 0.45, 2)
    assert error.value.name == "finger_width"
    assert "grid" in str(error.value)


def test_width_just_below_minimum():
    kit.mos("sg13_hv_nmos", 0.300, 0.45, 2)
    with pytest.raises(kit.ParameterError) as error:
        kit.mos("sg13_hv_nmos", 0.295, 0.45, 2)
    assert error.value.name == "finger_width"


@pytest.mark.parametrize("device, shortest, too_short",
                         [("sg13_hv_nmos", 0.45, 0.445), ("sg13_hv_pmos", 0.40, 0.395),
                          ("sg13_lv_nmos", 0.13, 0.125), ("sg13_lv_pmos", 0.13, 0.125)])
def test_length_just_below_minimum(device, shortest, too_short):
    kit.mos(device, 1.0, shortest, 2)
    with pytest.raises(kit.ParameterError) as error:
        kit.mos(device, 1.0, too_short, 2)
    assert error.value.name == "length"


@pytest.mark.parametrize("width", [0, -1.0, "2u", None])
def test_width_garbled(width):
    with pytest.raises(kit.ParameterError) as error:
        kit.mos("sg13_hv_nmos", width, 0.45, 2)
    assert error.value.name == "finger_width"


def test_unknown_device():
    with pytest.raises(kit.ParameterError) as error:
        kit.mos("nokit_nmos", 2.0, 0.45, 2)
    assert error.value.name == "device"
    assert "nokit_nmos" in str(error.value)


def test_resistor_is_not_a_row():
    with pytest.raises(kit.ParameterError) as error:
        kit.mos("rppd", 2.0, 2.0, 2)
    assert error.value.name == "device"
