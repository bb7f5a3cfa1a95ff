import numpy as np
import pytest

from kistack.edges import (MeasurementError, crossings, dead_time_moves, dead_time_windows, dead_times, good_pulses_pct,
                           pulse_measurements, worst)

VHV = 6.6
VDDL = 1.2
TIME_NS = np.arange(0, 2600, 0.1)
RISES = (100, 900, 1700)

# out against each trigger rise: (start offset, width, rise, fall, high) in ns and V
CLEAN = (10, 376.5, 10, 20, 6.6)
SLOW = (14, 380, 12, 24, 6.3)


def waveforms(trapezoid, outs, rails=False):
    trig = trapezoid(TIME_NS, [(rise, 384, 1, 1, VDDL) for rise in RISES], VDDL)
    out = trapezoid(TIME_NS, [(rise + start, width, up, down, high)
                              for rise, (start, width, up, down, high) in zip(RISES, outs)], VHV)
    vddl = np.full(len(TIME_NS), VDDL) if rails else VDDL
    vhv = np.full(len(TIME_NS), VHV) if rails else VHV
    return pulse_measurements(TIME_NS * 1e-9, out, trig, vddl, vhv)


def test_crossings_interpolate_with_direction():
    times, directions = crossings([0, 1, 2, 3, 4], [0, 1, 2, 1, 0], 1.5)
    assert np.allclose(times, [1.5, 2.5])
    assert list(directions) == [1, -1]


def test_crossings_follow_a_level_waveform():
    times, directions = crossings([0, 1, 2], [1, 1, 1], [0, 0.5, 2])
    assert np.allclose(times, [1 + 0.5 / 1.5])
    assert list(directions) == [-1]


def test_sample_on_level_counts_once():
    times, directions = crossings([0, 1, 2, 3, 4], [0, 1, 2, 1, 1], 1)
    assert np.allclose(times, [1, 3])
    assert list(directions) == [1, -1]


@pytest.mark.parametrize("rails", [False, True])
def test_clean_pulses_have_known_figures(trapezoid, rails):
    pulses = waveforms(trapezoid, [CLEAN] * 3, rails)

    assert len(pulses) == 3
    assert good_pulses_pct(pulses) == 100
    for pulse in pulses:
        assert pulse["delay_rise_ns"] == pytest.approx(14.5, abs=1e-3)
        assert pulse["delay_fall_ns"] == pytest.approx(12.0, abs=1e-3)
        assert pulse["rise_ns"] == pytest.approx(8.0, abs=1e-3)
        assert pulse["fall_ns"] == pytest.approx(16.0, abs=1e-3)
        assert pulse["width_error_ns"] == pytest.approx(-2.5, abs=1e-3)
        assert pulse["swing_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("order", [[CLEAN, SLOW, CLEAN], [SLOW, CLEAN, CLEAN], [CLEAN, CLEAN, SLOW]])
def test_worst_over_pulses_in_any_order(trapezoid, order):
    pulses = waveforms(trapezoid, order)

    # the slow pulse tops out at 6.3 V, so its fall reaches 50 % after 3.0 / 6.6 of 24 ns
    fall_50 = 14 + 380 + 24 * 3.0 / 6.6
    assert worst(pulses, "swing_pct") == pytest.approx(100 * 6.3 / 6.6, abs=1e-6)
    assert worst(pulses, "rise_ns") == pytest.approx(9.6, abs=1e-3)
    assert worst(pulses, "fall_ns") == pytest.approx(19.2, abs=1e-3)
    assert worst(pulses, "delay_rise_ns") == pytest.approx(19.5, abs=1e-3)
    assert worst(pulses, "delay_fall_ns") == pytest.approx(fall_50 - 384.5, abs=1e-3)
    assert worst(pulses, "width_error_ns") == pytest.approx(-2.5, abs=1e-3)


@pytest.mark.parametrize("values, expected", [([-2.0, 3.0], 3.0), ([3.0, -4.0], -4.0), ([-4.0, 3.0], -4.0)])
def test_width_error_keeps_sign_of_largest(values, expected):
    pulses = [{"width_error_ns": value} for value in values]
    assert worst(pulses, "width_error_ns") == expected


def test_low_pulse_is_not_good(trapezoid):
    pulses = waveforms(trapezoid, [CLEAN, (10, 376.5, 10, 20, 5.0), CLEAN])

    assert good_pulses_pct(pulses) == pytest.approx(200 / 3)
    assert [pulse["good"] for pulse in pulses] == [True, False, True]
    assert worst(pulses, "delay_rise_ns") == pytest.approx(14.5, abs=1e-3)
    with pytest.raises(MeasurementError, match="pulse 2"):
        worst(pulses, "rise_ns")


def test_glitch_is_not_good(trapezoid):
    trig = trapezoid(TIME_NS, [(rise, 384, 1, 1, VDDL) for rise in RISES], VDDL)
    out = trapezoid(TIME_NS, [(110, 100, 10, 10, VHV), (220, 266.5, 10, 20, VHV),
                              (910, 376.5, 10, 20, VHV), (1710, 376.5, 10, 20, VHV)], VHV)
    pulses = pulse_measurements(TIME_NS * 1e-9, out, trig, VDDL, VHV)

    assert [pulse["good"] for pulse in pulses] == [False, True, True]


def test_output_still_high_at_next_trigger_is_not_good(trapezoid):
    pulses = waveforms(trapezoid, [(10, 800, 10, 20, VHV), CLEAN, CLEAN])
    assert [pulse["good"] for pulse in pulses] == [False, False, True]


def test_flat_output_has_nothing_to_measure(trapezoid):
    trig = trapezoid(TIME_NS, [(rise, 384, 1, 1, VDDL) for rise in RISES], VDDL)
    pulses = pulse_measurements(TIME_NS * 1e-9, np.zeros(len(TIME_NS)), trig, VDDL, VHV)

    assert good_pulses_pct(pulses) == 0
    with pytest.raises(MeasurementError, match="no complete edge"):
        worst(pulses, "delay_rise_ns")


def test_no_trigger_pulse_fails():
    with pytest.raises(MeasurementError, match="trig never rises"):
        pulse_measurements(TIME_NS * 1e-9, np.zeros(len(TIME_NS)), np.zeros(len(TIME_NS)), VDDL, VHV)


def test_trigger_pulse_cut_off_by_the_end_is_not_counted(trapezoid):
    trig = trapezoid(TIME_NS, [(100, 384, 1, 1, VDDL), (2500, 384, 1, 1, VDDL)], VDDL)
    out = trapezoid(TIME_NS, [(110, 376.5, 10, 20, VHV), (2510, 376.5, 10, 20, VHV)], VHV)
    pulses = pulse_measurements(TIME_NS * 1e-9, out, trig, VDDL, VHV)

    assert len(pulses) == 1 and pulses[0]["good"]
    assert pulses[0]["swing_pct"] == pytest.approx(100.0)


def test_trigger_high_to_the_end_fails(trapezoid):
    trig = trapezoid(TIME_NS, [(2500, 384, 1, 1, VDDL)], VDDL)
    with pytest.raises(MeasurementError, match="still high"):
        pulse_measurements(TIME_NS * 1e-9, np.zeros(len(TIME_NS)), trig, VDDL, VHV)



def gate_waveforms(trapezoid, gp_start, gp_width):
    """GN low from 100 to 300 ns, GP low from gp_start for gp_width, 1 ns edges."""
    time = np.arange(0, 400, 0.01)
    gn = 3.3 - trapezoid(time, [(100, 200, 1, 1, 3.3)], 3.3)
    gp = 6.6 - trapezoid(time, [(gp_start, gp_width, 1, 1, 3.3)], 3.3)
    return time * 1e-9, gn, gp


def test_dead_times_known_margins(trapezoid):
    # MN1 off at 100.8 ns, MP1 on at 104.2; MP1 off at 293.8, MN1 on at 300.2
    margins = dead_times(*gate_waveforms(trapezoid, 104, 189), 3.3, 6.6)
    assert margins["dead_rise_ns"] == pytest.approx([3.4], abs=0.02)
    assert margins["dead_fall_ns"] == pytest.approx([6.4], abs=0.02)


def test_dead_times_overlap_is_negative(trapezoid):
    # MP1 on at 97.2 ns, before MN1 is off; off at 310.8, after MN1 is on
    margins = dead_times(*gate_waveforms(trapezoid, 97, 213), 3.3, 6.6)
    assert margins["dead_rise_ns"] == pytest.approx([-3.6], abs=0.02)
    assert margins["dead_fall_ns"] == pytest.approx([-10.6], abs=0.02)


def test_dead_times_unpaired_edges_fail(trapezoid):
    time, gn, gp = gate_waveforms(trapezoid, 104, 189)
    with pytest.raises(MeasurementError):
        dead_times(time, gn, np.full_like(gp, 6.6), 3.3, 6.6)


def test_dead_time_moves_known_answer(trapezoid):
    # OUT rises at 0.1 V/ns from 100 ns and falls at 0.05 V/ns from 290 ns, so it
    # moves 0.34 V up from 100.8 to 104.2 ns and 0.32 V down from 293.8 to 300.2 ns
    time, gn, gp = gate_waveforms(trapezoid, 104, 189)
    out = np.interp(time * 1e9, [0, 100, 120, 290, 330], [0, 0, 2, 2, 0])
    moves = dead_time_moves(time, out, dead_time_windows(time, gn, gp, 3.3, 6.6))
    assert moves["out_dead_rise_v"] == pytest.approx(0.34, abs=2e-3)
    assert moves["out_dead_fall_v"] == pytest.approx(0.32, abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_dead_time_moves_take_the_largest_in_either_order(order):
    time = np.linspace(0, 100e-9, 1001)
    out = np.interp(time, [0, 100e-9], [0, 10])
    starts, ends = np.array([10e-9, 50e-9])[::order], np.array([12e-9, 55e-9])[::order]
    windows = {"dead_rise_ns": (starts, ends), "dead_fall_ns": (ends, starts)}
    moves = dead_time_moves(time, out, windows)
    assert moves["out_dead_rise_v"] == pytest.approx(0.5)
    assert moves["out_dead_fall_v"] == pytest.approx(0.5)
