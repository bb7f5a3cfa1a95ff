import numpy as np
import pytest

from kistack.netlist import Device
from kistack.raw import read_raw
from kistack.stress import StressError, stress_figures

TIME_NS = np.arange(0, 200.05, 0.1)


def mos(name, model, d, g, s, b):
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, {})


# one quiet device of each class, so every figure has something to measure
QUIET = [
    mos("xq.xhv", "sg13_hv_nmos", "q_hv", "0", "0", "0"),
    mos("xq.xlv", "sg13_lv_nmos", "q_lv", "0", "0", "0"),
]


def bump(trapezoid, base, peak, start, hold):
    """base, rising by 1 ns to peak, held for hold ns, back by 1 ns"""
    return base + trapezoid(TIME_NS, [(start, 1 + hold, 1, 1, peak - base)], peak - base)


def figures(write_raw, nodes, devices):
    signals = {"time": TIME_NS * 1e-9, "v(q_hv)": np.full(len(TIME_NS), 1.0),
               "v(q_lv)": np.full(len(TIME_NS), 0.5)}
    signals.update({f"v({node})": values for node, values in nodes.items()})
    return stress_figures(read_raw(write_raw(signals)), devices)


@pytest.mark.parametrize("reverse", [False, True])
def test_hv_stress_names_device_pair_and_instant(write_raw, trapezoid, reverse):
    nodes = {
        "xa.x1": bump(trapezoid, 3.0, 3.9, 50, 0),
        "xa.x2": bump(trapezoid, 3.0, 3.7, 120, 0),
        "gate": np.full(len(TIME_NS), 1.0),
        # an inner node of the kit model, to be ignored
        "n.xa.xmn1.nsg13_hv_nmos#bi": np.full(len(TIME_NS), 20.0),
    }
    devices = [mos("xa.xmn1", "sg13_hv_nmos", "xa.x1", "gate", "0", "0"),
               mos("xa.xmn2", "sg13_hv_nmos", "xa.x2", "gate", "0", "0")]
    worst = figures(write_raw, nodes, (devices[::-1] if reverse else devices) + QUIET)

    hv = worst["hv_stress_v"]
    assert hv.value == pytest.approx(3.9, abs=1e-9)
    assert (hv.device, hv.pair) == ("xa.xmn1", "d-s")
    assert hv.time == pytest.approx(51e-9, abs=1e-12)


def test_pmos_drain_above_its_well_fails_the_junction_limit(write_raw, trapezoid):
    # drain 0.65 V above the well (tied to the source) for 2 ns
    nodes = {"xd.y1": np.full(len(TIME_NS), 3.3), "xd.y2": bump(trapezoid, 3.0, 3.95, 100, 2),
             "vdd3": np.full(len(TIME_NS), 3.3)}
    devices = [mos("xd.xmp2", "sg13_hv_pmos", "xd.y2", "vdd3", "xd.y1", "xd.y1")]
    junction = figures(write_raw, nodes, devices + QUIET)["junction_forward_v"]

    assert junction.value == pytest.approx(0.65, abs=0.01)
    assert junction.value > 0.3
    assert (junction.device, junction.pair) == ("xd.xmp2", "d-b")
    assert 101e-9 <= junction.time <= 103e-9


def test_nmos_bulk_above_source(write_raw, trapezoid):
    nodes = {"xb.src": bump(trapezoid, 0.2, -0.35, 40, 3), "xb.drn": np.full(len(TIME_NS), 2.0)}
    devices = [mos("xb.xmn", "sg13_hv_nmos", "xb.drn", "0", "xb.src", "0")]
    junction = figures(write_raw, nodes, devices + QUIET)["junction_forward_v"]

    assert junction.value == pytest.approx(0.35, abs=1e-9)
    assert (junction.device, junction.pair) == ("xb.xmn", "b-s")


def test_pmos_well_below_substrate(write_raw, trapezoid):
    nodes = {"xw.well": bump(trapezoid, 3.3, -0.4, 70, 5)}
    devices = [mos("xw.xmp", "sg13_hv_pmos", "xw.well", "xw.well", "xw.well", "xw.well")]
    junction = figures(write_raw, nodes, devices + QUIET)["junction_forward_v"]

    assert junction.value == pytest.approx(0.4, abs=1e-9)
    assert (junction.device, junction.pair) == ("xw.xmp", "substrate-b")


def test_lv_device_sees_every_terminal_pair(write_raw, trapezoid):
    # the gate undershoots to -0.25 V against a drain at 1.2 V
    nodes = {"xi.d": np.full(len(TIME_NS), 1.2), "xi.g": bump(trapezoid, 0.0, -0.25, 30, 0)}
    devices = [mos("xi.xn", "sg13_lv_nmos", "xi.d", "xi.g", "0", "0")]
    lv = figures(write_raw, nodes, devices + QUIET)["lv_stress_v"]

    assert lv.value == pytest.approx(1.45, abs=1e-9)
    assert lv.value > 1.32
    assert (lv.device, lv.pair) == ("xi.xn", "d-g")
    assert lv.time == pytest.approx(31e-9, abs=1e-12)


def test_missing_terminal_node_fails(write_raw):
    devices = [mos("xa.xmn1", "sg13_hv_nmos", "xa.absent", "0", "0", "0")] + QUIET
    with pytest.raises(StressError, match=r"xa\.absent \(xa\.xmn1 terminal d\)"):
        figures(write_raw, {}, devices)


def test_missing_device_class_fails(write_raw):
    with pytest.raises(StressError, match="no sg13_lv device"):
        figures(write_raw, {}, QUIET[:1])


def test_other_kit_devices_are_not_stressed(write_raw):
    resistor = Device("xr", "rppd", {"1": "absent", "2": "0", "bn": "0"}, {})
    worst = figures(write_raw, {}, [resistor] + QUIET)
    assert worst["hv_stress_v"].value == pytest.approx(1.0)



def test_figures_can_leave_out_a_device_class(write_raw):
    hv_only = QUIET[:1]
    signals = {"time": TIME_NS * 1e-9, "v(q_hv)": np.full(len(TIME_NS), 1.0)}
    raw = read_raw(write_raw(signals))
    figures = stress_figures(raw, hv_only, ("hv_stress_v", "junction_forward_v"))
    assert set(figures) == {"hv_stress_v", "junction_forward_v"}
    assert figures["hv_stress_v"].value == pytest.approx(1.0)
    with pytest.raises(StressError, match="lv_stress_v"):
        stress_figures(raw, hv_only)
