import numpy as np

PULSE_FIGURES = ("swing_pct", "rise_ns", "fall_ns", "delay_rise_ns", "delay_fall_ns", "width_error_ns")


class MeasurementError(Exception):
    pass


def crossings(time, values, level):
    """Return the times and directions (+1 rising, -1 falling) at which values cross level.

    level is a number or a waveform on the same time axis. A sample exactly on
    the level counts as below it.
    """
    time = np.asarray(time, dtype=float)
    offset = np.asarray(values, dtype=float) - np.asarray(level, dtype=float)
    above = offset > 0
    steps = np.flatnonzero(above[:-1] != above[1:])
    before = offset[steps]
    after = offset[steps + 1]
    fraction = before / (before - after)
    times = time[steps] + fraction * (time[steps + 1] - time[steps])
    directions = np.where(above[steps + 1], 1, -1)
    return times, directions


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def window_extremes(time, values, start, stop):
    inside = values[(time > start) & (time < stop)]
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    samples = np.concatenate([inside, ends])
    return samples.min(), samples.max()


def select(times, directions, direction, start, stop):
    return times[(directions == direction) & (times >= start) & (times < stop)]


def pulse_measurements(time, out, trig, vddl, vhv):
    """Measure out against every trigger pulse and return one dict a pulse.

    time is in seconds and the figures come back in ns and percent. vddl and
    vhv are numbers or waveforms. Thresholds follow the rails at each instant,
    and swing is referred to VHV at the trigger fall.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    vddl = np.broadcast_to(np.asarray(vddl, dtype=float), time.shape)
    vhv = np.broadcast_to(np.asarray(vhv, dtype=float), time.shape)

    trig_times, trig_directions = crossings(time, trig, 0.5 * vddl)
    rises = trig_times[trig_directions > 0]
    falls = trig_times[trig_directions < 0]
    if len(rises) == 0:
        raise MeasurementError("trig never rises through 50 % of VDDL")

    # a trigger pulse cut off by the end of the run is not counted
    if len(falls) == 0 or falls[-1] < rises[-1]:
        if len(rises) == 1:
            raise MeasurementError("trig is still high at the end of the run")
        pulse_rises, stops = rises[:-1], rises[1:]
    else:
        pulse_rises, stops = rises, np.append(rises[1:], np.inf)

    edges = {fraction: crossings(time, out, fraction * vhv) for fraction in (0.1, 0.5, 0.9)}
    pulses = []
    for rise, stop in zip(pulse_rises, stops):
        fall = falls[falls > rise][0]
        pulses.append(measure_pulse(time, out, vhv, edges, rise, fall, stop))
    return pulses


def measure_pulse(time, out, vhv, edges, rise, fall, stop):
    last = min(stop, time[-1])
    rising = select(*edges[0.5], 1, rise, fall)
    falling = select(*edges[0.5], -1, fall, stop)

    # pulse shape
    _, top = window_extremes(time, out - 0.9 * vhv, rise, fall)
    bottom, _ = window_extremes(time, out - 0.1 * vhv, fall, last)
    low_at_rise = value_at(time, out - 0.1 * vhv, rise) < 0
    good = len(rising) == 1 and len(falling) == 1 and top >= 0 and low_at_rise and bottom < 0

    # edges at 50 %
    delay_rise = rising[0] - rise if len(rising) else np.nan
    delay_fall = falling[0] - fall if len(falling) else np.nan
    width_error = (falling[0] - rising[0]) - (fall - rise) if len(rising) and len(falling) else np.nan

    # 10 to 90 %
    rise_time = np.nan
    high = select(*edges[0.9], 1, rise, fall)
    if len(high):
        start = select(*edges[0.1], 1, rise, high[0])
        if len(start):
            rise_time = high[0] - start[-1]
    fall_time = np.nan
    low = select(*edges[0.1], -1, fall, stop)
    if len(low):
        start = select(*edges[0.9], -1, fall, low[0])
        if len(start):
            fall_time = low[0] - start[-1]

    swing = (value_at(time, out, fall) - value_at(time, out, last)) / value_at(time, vhv, fall)
    figures = {
        "trigger_rise_ns": rise * 1e9,
        "trigger_fall_ns": fall * 1e9,
        "swing_pct": swing * 100,
        "rise_ns": rise_time * 1e9,
        "fall_ns": fall_time * 1e9,
        "delay_rise_ns": delay_rise * 1e9,
        "delay_fall_ns": delay_fall * 1e9,
        "width_error_ns": width_error * 1e9,
    }
    return {"good": bool(good)} | {name: float(value) for name, value in figures.items()}


def good_pulses_pct(pulses):
    return 100.0 * sum(pulse["good"] for pulse in pulses) / len(pulses)


def worst(pulses, name):
    """Worst of one figure over all pulses: smallest swing, largest width error
    by magnitude with its sign, largest of the others."""
    values = np.array([pulse[name] for pulse in pulses], dtype=float)
    missing = np.flatnonzero(~np.isfinite(values))
    if len(missing):
        raise MeasurementError(
            f"{name}: out has no complete edge to measure in trigger pulse {missing[0] + 1}")
    if name == "swing_pct":
        return float(values.min())
    if name == "width_error_ns":
        return float(values[np.argmax(np.abs(values))])
    return float(values.max())


def dead_time_windows(time, gn, gp, vdd3, vhv):
    """Start and end instants of every dead time, as {name: (starts, ends)}.

    MN1 counts as on while GN is above 20 % of VDD3, and MP1 while GP is more
    than 20 % of VDD3 below VHV. dead_rise runs from MN1 off to MP1 on,
    dead_fall from MP1 off to MN1 on; an end before its start is an overlap.
    """
    time = np.asarray(time, dtype=float)
    vdd3 = np.broadcast_to(np.asarray(vdd3, dtype=float), time.shape)
    vhv = np.broadcast_to(np.asarray(vhv, dtype=float), time.shape)
    gn_times, gn_directions = crossings(time, gn, 0.2 * vdd3)
    gp_times, gp_directions = crossings(time, gp, vhv - 0.2 * vdd3)

    windows = {}
    for name, nmos_direction, pmos_direction in (("dead_rise_ns", -1, -1), ("dead_fall_ns", 1, 1)):
        nmos = gn_times[gn_directions == nmos_direction]
        pmos = gp_times[gp_directions == pmos_direction]
        if len(nmos) == 0 or len(nmos) != len(pmos):
            raise MeasurementError(
                f"{name}: GN has {len(nmos)} and GP {len(pmos)} such edges, so they cannot be paired")
        windows[name] = (nmos, pmos) if name == "dead_rise_ns" else (pmos, nmos)
    return windows


def dead_times(time, gn, gp, vdd3, vhv):
    """Break-before-make margins of the two stacks, one pair of values per
    output pulse, in ns; a negative value is an overlap."""
    return {name: (ends - starts) * 1e9
            for name, (starts, ends) in dead_time_windows(time, gn, gp, vdd3, vhv).items()}


def dead_time_moves(time, out, windows):
    """How far OUT moves towards its next level within each dead time: up in
    the rising dead times, down in the falling ones, the largest of each."""
    moves = {}
    for name, sign in (("dead_rise_ns", 1), ("dead_fall_ns", -1)):
        starts, ends = windows[name]
        moved = [sign * (value_at(time, out, end) - value_at(time, out, start))
                 for start, end in zip(starts, ends)]
        moves[name.replace("dead_", "out_dead_").replace("_ns", "_v")] = float(max(moved))
    return moves
