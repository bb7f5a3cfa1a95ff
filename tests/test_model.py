import math

import pytest

from kistack import model

TERMS = {
    "sls_rise_ns": 2.0,
    "sls_fall_ns": 4.0,
    "ncmd_gate_ns": 1.0,
    "tbbm_ns": 5.0,
    "chain_off_ns": 1.5,
    "chain_on_ns": 2.0,
    "pcmd_gate_ns": 0.5,
    "fls_ns": 4.0,
    "pmos_gate_ns": 6.0,
    "nmos_gate_ns": 5.0,
    "pmos_ohm": 300.0,
    "nmos_ohm": 200.0,
    "bench_load_pf": 15.0,
    "bench_load_kohm": 80.0,
    "vhv": 6.6,
    "static_mw": 1.0,
    "switching_nj": 0.1,
    "sls_noise_uv": 120.0,
    "sls_slew_rise_v_per_ns": 1.2,
    "sls_slew_fall_v_per_ns": 0.6,
    "fls_noise_uv": 300.0,
    "fls_slew_v_per_ns": 0.5,
}


def close(value, expected):
    return value == pytest.approx(expected, rel=1e-4)


def test_paths_at_the_bench_load():
    prediction = model.predict(model.Parameters.from_dict(TERMS))

    # rising: 2 + 1 + 1.5 + 0.5 + 4 + 6, falling: 4 + 5 + 2 + 5
    assert close(prediction.delay_rise_ns, 15.0)
    assert close(prediction.delay_fall_ns, 16.0)
    assert close(prediction.width_error_ns, 1.0)

    # ln 9 (300 || 80 k) 15 pF and ln 9 (200 || 80 k) 15 pF
    assert close(prediction.rise_ns, 9.8505)
    assert close(prediction.fall_ns, 6.5754)


def test_stack_terms_follow_the_load():
    prediction = model.predict(model.Parameters.from_dict(TERMS), load_pf=30.0)

    # each stack adds ln 2 (R || 80 k) 15 pF more
    assert close(prediction.delay_rise_ns, 15.0 + 3.1075)
    assert close(prediction.delay_fall_ns, 16.0 + 2.0744)
    assert close(prediction.rise_ns, 2 * 9.8505)


def test_energy_of_one_pulse():
    prediction = model.predict(model.Parameters.from_dict(TERMS))

    # 15 pF 6.6^2, 6.6^2 / 80 k over 385 ns, 1 mW over 800 ns, 0.1 nJ of gates
    assert close(prediction.energy_nj, 0.6534 + 0.20964 + 0.8 + 0.1)


def test_energy_of_one_pulse_to_vhv10():
    prediction = model.predict(model.Parameters.from_dict(TERMS | {"vhv": 9.9}))

    # 15 pF 9.9^2, 9.9^2 / 80 k over 385 ns, 1 mW over 800 ns, 0.1 nJ of gates
    assert close(prediction.energy_nj, 1.47015 + 0.47167 + 0.8 + 0.1)
    assert close(prediction.delay_rise_ns, 15.0)


def test_jitter_from_noise_and_slew():
    prediction = model.predict(model.Parameters.from_dict(TERMS))

    # 120 uV at 1.2 V/ns is 0.1 ps and at 0.6 V/ns 0.2 ps, 300 uV at 0.5 V/ns is 0.6 ps
    assert close(prediction.jitter_fall_ps, 0.2)
    assert close(prediction.jitter_rise_ps, math.sqrt(0.1 ** 2 + 0.6 ** 2))


def test_on_resistance_inverts_the_edge():
    edge = model.LN9 * model.time_constant_ns(250.0, 15.0, 80.0)
    assert close(model.on_resistance(edge, 15.0, 80.0), 250.0)


def test_an_edge_slower_than_the_load_alone_is_refused():
    with pytest.raises(model.ModelError, match="slower than the load"):
        model.on_resistance(5000.0, 15.0, 80.0)


def test_worst_error_in_both_orders():
    assert model.worst_error([3.0, -5.0]) == -5.0
    assert model.worst_error([-5.0, 3.0]) == -5.0
    assert model.worst_error([2.0, 7.5, -1.0]) == 7.5
    assert model.worst_error([-4.0, 4.0]) == -4.0


def test_error_is_model_less_transistors():
    assert close(model.error_pct(22.0, 20.0), 10.0)
    assert close(model.error_pct(18.0, 20.0), -10.0)


def test_no_error_without_delays():
    with pytest.raises(model.ModelError):
        model.worst_error([])
    with pytest.raises(model.ModelError):
        model.worst_error([1.0, float("nan")])
    with pytest.raises(model.ModelError):
        model.error_pct(20.0, 0.0)


def test_missing_parameter_is_named():
    terms = dict(TERMS)
    del terms["fls_ns"]
    with pytest.raises(model.ModelError, match="fls_ns"):
        model.Parameters.from_dict(terms)


def test_unknown_parameter_is_named():
    with pytest.raises(model.ModelError, match="fls_delay"):
        model.Parameters.from_dict(TERMS | {"fls_delay": 4.0})


@pytest.mark.parametrize("value", ["4.0 ns", None, float("nan"), float("inf"), True])
def test_garbled_parameter_is_refused(value):
    with pytest.raises(model.ModelError, match="tbbm_ns"):
        model.Parameters.from_dict(TERMS | {"tbbm_ns": value})


@pytest.mark.parametrize("name", ["pmos_ohm", "bench_load_pf", "fls_slew_v_per_ns", "sls_noise_uv"])
def test_non_positive_parameter_is_refused(name):
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.from_dict(TERMS | {name: 0.0})
