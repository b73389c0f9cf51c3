import pytest

from rims.params import GRID_UM, Capacitor, Mosfet, ParameterError, Resistor, device

STEP = GRID_UM


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mosfet_bounds_are_accepted(model):
    Mosfet(model, width=0.15, length=0.13, fingers=1)
    Mosfet(model, width=10.0, length=10.0, fingers=100)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("sizes", [
    {"width": 0.15 - STEP}, {"width": 10.0 + STEP},
    {"length": 0.13 - STEP}, {"length": 10.0 + STEP},
    {"fingers": 0}, {"fingers": 101},
])
def test_mosfet_just_past_each_bound_is_refused(model, sizes):
    values = {"width": 1.0, "length": 0.13, "fingers": 1} | sizes
    with pytest.raises(ParameterError):
        Mosfet(model, **values)


@pytest.mark.parametrize("sizes", [
    {"width": "2x"}, {"width": "2u"}, {"length": None}, {"width": True},
    {"fingers": 2.0}, {"fingers": "4"}, {"width": float("nan")}, {"width": 1.0025},
])
def test_mosfet_garbled_value_is_refused(sizes):
    values = {"width": 1.0, "length": 0.13, "fingers": 1} | sizes
    with pytest.raises(ParameterError):
        Mosfet("sg13_lv_nmos", **values)


def test_capacitor_bounds():
    Capacitor(width=1.14, length=1.14)
    assert Capacitor(width=70.71, length=70.71).capacitance_pf == pytest.approx(7.511, abs=0.001)
    with pytest.raises(ParameterError):
        Capacitor(width=1.14 - STEP, length=10.0)
    with pytest.raises(ParameterError):
        Capacitor(width=10.0, length=1.14 - STEP)


def test_capacitor_just_over_8_pf_is_refused():
    # 73.0 um square is 7.9935 pF + 11.7 fF of edge = 8.005 pF; 72.96 um square is 7.997 pF
    assert Capacitor(width=72.96, length=72.96).capacitance_pf < 8.0
    with pytest.raises(ParameterError):
        Capacitor(width=73.0, length=73.0)


@pytest.mark.parametrize("model, low_length", [("rppd", 0.5), ("rhigh", 0.96)])
def test_resistor_bounds(model, low_length):
    Resistor(model, width=0.5, length=low_length)
    Resistor(model, width=1000.0, length=1000.0)
    for sizes in ({"width": 0.5 - STEP, "length": 5.0}, {"width": 1000.0 + STEP, "length": 5.0},
                  {"width": 1.0, "length": low_length - STEP}, {"width": 1.0, "length": 1000.0 + STEP}):
        with pytest.raises(ParameterError):
            Resistor(model, **sizes)


@pytest.mark.parametrize("model", ["nokit_nmos", "nokit", "sg13_hv_nmos", "cap_rfcmim", "rsil", ""])
def test_unknown_device_is_refused(model):
    with pytest.raises(ParameterError):
        device(model, width=1.0, length=1.0)


@pytest.mark.parametrize("cls, args", [
    (Mosfet, ("nokit_nmos", 1.0, 0.13)),
    (Resistor, ("nokit", 1.0, 1.0)),
])
def test_unknown_model_is_refused_by_the_class_too(cls, args):
    with pytest.raises(ParameterError):
        cls(*args)
    with pytest.raises(ParameterError):
        Capacitor(width=10.0, length=10.0, model="nokit")


def test_unknown_size_name_is_refused():
    with pytest.raises(ParameterError):
        device("sg13_lv_nmos", width=1.0, length=0.13, multiplier=2)


def test_parameters_are_frozen():
    switch = Mosfet("sg13_lv_nmos", width=1.0, length=0.13, fingers=2)
    with pytest.raises(AttributeError):
        switch.width = 2.0
    assert switch.total_width == 2.0
