import numpy as np
import pytest

from kistack.netlist import Device, NetlistError, flatten, read_netlist
from kistack.raw import read_raw
from kistack.stress import RATING_FIGURES, STRESS_FIGURES, StressError, stress_figures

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


def figures(write_raw, nodes, devices, chosen=STRESS_FIGURES):
    signals = {"time": TIME_NS * 1e-9, "v(q_hv)": np.full(len(TIME_NS), 1.0),
               "v(q_lv)": np.full(len(TIME_NS), 0.5)}
    signals.update({f"v({node})": values for node, values in nodes.items()})
    return stress_figures(read_raw(write_raw(signals)), devices, chosen)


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


# ratings: junction reverse bias and mim voltage

ALL_FIGURES = STRESS_FIGURES + RATING_FIGURES
QUIET_MIM = Device("xq.xc", "cap_cmim", {"plus": "q_hv", "minus": "0"}, {})


def flat(value):
    return np.full(len(TIME_NS), value)


def test_nmos_drain_reverse_bias(write_raw, trapezoid):
    # 9 V on the drain over a body at 0 V is 75 % of the 12 V n+ rating
    nodes = {"xr.d": bump(trapezoid, 2.0, 9.0, 60, 0), "xr.s": flat(0.5), "xr.g": flat(0.0)}
    devices = [mos("xr.xmn", "sg13_hv_nmos", "xr.d", "xr.g", "xr.s", "0")]
    worst = figures(write_raw, nodes, devices + QUIET + [QUIET_MIM], ALL_FIGURES)

    reverse = worst["junction_reverse_pct"]
    assert reverse.value == pytest.approx(75.0, abs=1e-9)
    assert (reverse.device, reverse.pair) == ("xr.xmn", "d-b")
    assert reverse.time == pytest.approx(61e-9, abs=1e-12)
    assert worst["junction_forward_v"].value == pytest.approx(0.0, abs=1e-9)


def test_pmos_well_reverse_bias_to_the_substrate(write_raw, trapezoid):
    # drain, source and well together at 10.16 V: 80 % of the 12.7 V well edge
    well = bump(trapezoid, 6.6, 10.16, 30, 4)
    nodes = {"xp.w": well, "xp.g": flat(5.0)}
    devices = [mos("xp.xmp", "sg13_hv_pmos", "xp.w", "xp.g", "xp.w", "xp.w")]
    reverse = figures(write_raw, nodes, devices + QUIET + [QUIET_MIM],
                      ALL_FIGURES)["junction_reverse_pct"]

    assert reverse.value == pytest.approx(80.0, abs=1e-9)
    assert (reverse.device, reverse.pair) == ("xp.xmp", "b-substrate")
    assert 31e-9 <= reverse.time <= 35e-9


def test_pmos_drain_below_its_well(write_raw, trapezoid):
    # drain pulled 7.2 V under a well at 7.2 V, 60 %; the well edge sees 56.7 %
    nodes = {"xp.w": flat(7.2), "xp.d": bump(trapezoid, 6.0, 0.0, 90, 0), "xp.g": flat(5.0)}
    devices = [mos("xp.xmp", "sg13_hv_pmos", "xp.d", "xp.g", "xp.w", "xp.w")]
    reverse = figures(write_raw, nodes, devices + QUIET + [QUIET_MIM],
                      ALL_FIGURES)["junction_reverse_pct"]

    assert reverse.value == pytest.approx(60.0, abs=1e-9)
    assert (reverse.device, reverse.pair) == ("xp.xmp", "b-d")
    assert reverse.time == pytest.approx(91e-9, abs=1e-12)


def isolbox(name, isosub, nwell, bn):
    return Device(name, "isolbox", {"isosub": isosub, "nwell": nwell, "bn": bn}, {})


def test_isolbox_inner_junction_against_its_own_rating(write_raw, trapezoid):
    # 7.4 V across the inner junction is 80 % of 9.25 V; the edge sees 8.4 V, 66 %
    nodes = {"xi.pw": flat(1.0), "xi.nw": bump(trapezoid, 3.0, 8.4, 140, 0)}
    devices = [isolbox("xi.xbox", "xi.pw", "xi.nw", "0")]
    worst = figures(write_raw, nodes, devices + QUIET + [QUIET_MIM], ALL_FIGURES)

    reverse = worst["junction_reverse_pct"]
    assert reverse.value == pytest.approx(80.0, abs=1e-9)
    assert (reverse.device, reverse.pair) == ("xi.xbox", "nwell-isosub")
    assert reverse.time == pytest.approx(141e-9, abs=1e-12)


def test_isolbox_edge_against_the_well_rating(write_raw, trapezoid):
    # well and p-well together at 11.43 V over the substrate: 90 % of 12.7 V
    well = bump(trapezoid, 6.6, 11.43, 20, 0)
    nodes = {"xi.pw": well, "xi.nw": well}
    devices = [isolbox("xi.xbox", "xi.pw", "xi.nw", "0")]
    reverse = figures(write_raw, nodes, devices + QUIET + [QUIET_MIM],
                      ALL_FIGURES)["junction_reverse_pct"]

    assert reverse.value == pytest.approx(90.0, abs=1e-9)
    assert (reverse.device, reverse.pair) == ("xi.xbox", "nwell-bn")


def test_isolbox_forward_bias_counts(write_raw, trapezoid):
    nodes = {"xi.pw": bump(trapezoid, 0.0, 0.45, 70, 2), "xi.nw": flat(0.0)}
    devices = [isolbox("xi.xbox", "xi.pw", "xi.nw", "0")]
    forward = figures(write_raw, nodes, devices + QUIET)["junction_forward_v"]

    assert forward.value == pytest.approx(0.45, abs=1e-9)
    assert (forward.device, forward.pair) == ("xi.xbox", "isosub-nwell")


def test_mim_voltage_either_polarity(write_raw, trapezoid):
    # minus 9 V above plus is 60 % of the 15 V rating
    nodes = {"xc.top": flat(0.0), "xc.bottom": bump(trapezoid, 1.0, 9.0, 110, 0)}
    devices = [Device("xc.xc1", "cap_cmim", {"plus": "xc.top", "minus": "xc.bottom"}, {})]
    mim = figures(write_raw, nodes, devices + QUIET + [QUIET_MIM], ALL_FIGURES)["mim_voltage_pct"]

    assert mim.value == pytest.approx(60.0, abs=1e-9)
    assert (mim.device, mim.pair) == ("xc.xc1", "plus-minus")
    assert mim.time == pytest.approx(111e-9, abs=1e-12)


@pytest.mark.parametrize("reverse_devices", [False, True])
@pytest.mark.parametrize("larger_first", [False, True])
def test_ratings_find_the_worst_in_any_order(write_raw, trapezoid, reverse_devices, larger_first):
    early, late = (9.6, 8.4) if larger_first else (8.4, 9.6)
    nodes = {"xo.a": bump(trapezoid, 0.0, early, 40, 0) + bump(trapezoid, 0.0, late, 150, 0),
             "xo.b": bump(trapezoid, 0.0, 9.0, 90, 0),
             "xo.c": bump(trapezoid, 0.0, 6.0, 40, 0) + bump(trapezoid, 0.0, 7.5, 150, 0)}
    larger = 41e-9 if larger_first else 151e-9
    devices = [mos("xo.xmn1", "sg13_hv_nmos", "xo.b", "0", "0", "0"),
               mos("xo.xmn2", "sg13_hv_nmos", "xo.a", "0", "0", "0"),
               Device("xo.xc1", "cap_cmim", {"plus": "xo.b", "minus": "0"}, {}),
               Device("xo.xc2", "cap_cmim", {"plus": "0", "minus": "xo.c"}, {})]
    if reverse_devices:
        devices.reverse()
    worst = figures(write_raw, nodes, devices + QUIET, ALL_FIGURES)

    reverse = worst["junction_reverse_pct"]
    assert reverse.value == pytest.approx(80.0, abs=1e-9)
    assert (reverse.device, reverse.pair, reverse.time) == ("xo.xmn2", "d-b", pytest.approx(larger))
    mim = worst["mim_voltage_pct"]
    assert mim.value == pytest.approx(60.0, abs=1e-9)
    assert (mim.device, mim.time) == ("xo.xc1", pytest.approx(91e-9))


def test_mim_node_missing_fails(write_raw):
    devices = QUIET + [Device("xc.xc1", "cap_cmim", {"plus": "xc.absent", "minus": "0"}, {})]
    with pytest.raises(StressError, match=r"xc\.absent \(xc\.xc1 terminal plus\)"):
        figures(write_raw, {}, devices, ALL_FIGURES)


def test_device_with_wrong_terminals_fails(write_raw):
    capacitor = Device("xc.xc1", "cap_cmim", {"plus": "q_hv", "minus": "0", "bn": "0"}, {})
    with pytest.raises(StressError, match="xc.xc1: cap_cmim given terminals plus, minus, bn"):
        figures(write_raw, {}, QUIET + [capacitor], ALL_FIGURES)


def test_no_mim_fails(write_raw):
    with pytest.raises(StressError, match="no cap_cmim in the netlist, so mim_voltage_pct"):
        figures(write_raw, {}, QUIET, ALL_FIGURES)


def test_passive_devices_stay_out_of_the_old_figures(write_raw):
    # a capacitor or resistor whose nodes were not saved must not stop the mos figures
    others = [Device("xc.xc1", "cap_cmim", {"plus": "absent", "minus": "0"}, {}),
              Device("xr.xr1", "rhigh", {"1": "absent", "2": "0", "bn": "0"}, {})]
    worst = figures(write_raw, {}, others + QUIET)
    assert set(worst) == set(STRESS_FIGURES)


def test_netlist_with_a_garbled_capacitor_fails(cases):
    with pytest.raises(NetlistError, match="cap_cmim has 2 terminals, 3 nodes given"):
        flatten(read_netlist(f"{cases}/stress_bad_mim.sp"))


def test_netlist_isolbox_reaches_the_ratings(write_raw, cases):
    devices = flatten(read_netlist(f"{cases}/stress_isolbox.sp"))
    signals = {"time": TIME_NS * 1e-9, "v(xbox.pw)": flat(0.2), "v(xbox.nw)": flat(7.6),
               "v(vhv)": flat(7.6), "v(gate)": flat(3.0)}
    worst = stress_figures(read_raw(write_raw(signals)), devices, RATING_FIGURES)

    reverse = worst["junction_reverse_pct"]
    assert reverse.value == pytest.approx(80.0, abs=1e-9)
    assert (reverse.device, reverse.pair) == ("xbox.xiso", "nwell-isosub")
    assert worst["mim_voltage_pct"].device == "xbox.xc"
