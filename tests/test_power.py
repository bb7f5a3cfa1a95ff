import numpy as np
import pytest

from kistack import post
from kistack.netlist import Device
from kistack.power import PowerError, capacitor_watts, divider_watts, mim_farad, reference_ohms
from kistack.raw import read_raw

TIME = np.linspace(0, 800e-9, 801)


def rhigh(name, first, second, width="0.5u", length="16.6u"):
    return Device(name, "rhigh", {"1": first, "2": second, "bn": "0"}, {"w": width, "l": length})


def mim(name, plus, minus, width="10u", length="10u"):
    return Device(name, "cap_cmim", {"plus": plus, "minus": minus}, {"w": width, "l": length})


def constant(value):
    return np.full(len(TIME), value)


def test_reference_unit_gives_its_resistance(write_raw):
    raw = read_raw(write_raw({"time": TIME, "v(r_ref1)": constant(0.5), "i(vr_ref1)": constant(-10e-6)}))
    ohms = reference_ohms(raw, [rhigh("xr_ref1", "r_ref1", "0"), rhigh("xdut.xr1", "a", "b")])
    assert ohms == {(0.5, 16.6): pytest.approx(50e3)}


def test_divider_is_v_squared_over_r_of_each_unit(write_raw):
    # 1 V across the first unit, 2 V across the second for half the period
    second = np.where(TIME < 400e-9, 2.0, 0.0)
    raw = read_raw(write_raw({"time": TIME, "v(a)": constant(1.0) + second, "v(b)": second}))
    devices = [rhigh("xdut.xr1", "a", "b"), rhigh("xdut.xr2", "b", "0")]
    watts = divider_watts(raw, devices, {(0.5, 16.6): 1e3}, 0.0, 800e-9)
    assert watts == pytest.approx(1e-3 + 2e-3, rel=0.01)


def test_unit_of_a_size_without_reference_fails(write_raw):
    raw = read_raw(write_raw({"time": TIME, "v(a)": constant(1.0)}))
    with pytest.raises(PowerError, match="no reference unit"):
        divider_watts(raw, [rhigh("xdut.xr1", "a", "0", length="33.2u")], {(0.5, 16.6): 1e3}, 0.0, 800e-9)


def test_capacitor_counts_its_swing_once_a_period(write_raw):
    swing = np.where((TIME > 100e-9) & (TIME < 500e-9), 3.0, 0.0)
    raw = read_raw(write_raw({"time": TIME, "v(top)": swing + 1.0, "v(bottom)": constant(1.0)}))
    watts = capacitor_watts(raw, [mim("xdut.xc", "top", "bottom")], 0.0, 800e-9)
    assert mim_farad(mim("x", "a", "b")) == pytest.approx(150e-15 + 1.6e-15)
    assert watts == pytest.approx(151.6e-15 * 9 / 800e-9)


def test_garbled_size_fails(write_raw):
    raw = read_raw(write_raw({"time": TIME, "v(top)": constant(1.0)}))
    with pytest.raises(PowerError, match="no numeric w"):
        capacitor_watts(raw, [mim("xdut.xc", "top", "0", width="{wide}")], 0.0, 800e-9)


@pytest.mark.parametrize("with_vddl", [False, True])
def test_sls_energy_of_one_pulse_beyond_its_bias(write_raw, with_vddl):
    # 1 uA of bias from 3.3 V, and 1 mA more for 10 ns at 300 ns
    time = np.linspace(0, 1.6e-6, 16001)
    draw = np.where((time >= 300e-9) & (time < 310e-9), 1e-3, 0.0) + 1e-6
    signals = {"time": time, "v(vdd3)": np.full(len(time), 3.3), "i(vdd3)": -draw}
    if with_vddl:
        signals |= {"v(vddl)": np.full(len(time), 1.2), "i(vddl)": -np.full(len(time), 1e-6)}
    static, energy = post.sls_energy(read_raw(write_raw(signals)))
    assert static == pytest.approx(3.3e-6 + (1.2e-6 if with_vddl else 0.0), rel=1e-6)
    assert energy == pytest.approx(3.3 * 1e-3 * 10e-9, rel=0.01)


def test_sls_energy_needs_vdd3(write_raw):
    raw = read_raw(write_raw({"time": np.linspace(0, 1.6e-6, 101), "v(vddl)": np.full(101, 1.2)}))
    with pytest.raises(post.BenchError, match="no current of vdd3"):
        post.sls_energy(raw)
