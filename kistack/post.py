import os
import sys

import numpy as np

from kistack.edges import (PULSE_FIGURES, crossings, dead_time_moves, dead_time_windows, good_pulses_pct,
                           pulse_measurements, value_at, worst)
from kistack.netlist import flatten, read_netlist
from kistack.power import capacitor_watts, divider_watts, reference_ohms, touches
from kistack.raw import read_raw
from kistack.stress import RATING_FIGURES, STRESS_FIGURES, device_stress, stress_figures

RAILS = ("vhv10", "vhv", "vdd3", "vddl")


class BenchError(Exception):
    pass


def report(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def window_mean(time, values, start, stop):
    """Mean of the linearly interpolated waveform between start and stop."""
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]])
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return area / (stop - start)


def average_power(raw):
    """Power delivered by the three rails, averaged over whole trigger periods
    from the first trigger rise."""
    time = raw.time
    times, directions = crossings(time, raw.signal("trig"), 0.5 * raw.signal("vddl"))
    rises = times[directions > 0]
    if len(rises) < 2:
        raise BenchError("power needs at least two trigger rises to find the period")

    spacing = np.diff(rises)
    period = spacing.mean()
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise BenchError("trigger rises are not evenly spaced, so the period is undefined")
    stop = rises[0] + len(rises) * period
    if stop > time[-1] + 1e-6 * period:
        raise BenchError(
            f"the run ends at {time[-1] * 1e9:.1f} ns, inside the last trigger period "
            f"(ends at {stop * 1e9:.1f} ns)")

    present = [rail for rail in RAILS if f"i({rail})" in raw.index]
    if "vdd3" not in present:
        raise BenchError("the raw file has no rail currents, so power cannot be measured")
    power = -sum(raw.signal(rail) * raw.signal(f"i({rail})") for rail in present)
    return window_mean(time, power, rises[0], min(stop, time[-1]))


def bench_devices(folder):
    """Every kit device of the run's deck, with its terminals' nodes."""
    return flatten(read_netlist(os.path.join(folder, "run.sp")))


def report_stress(raw, folder, figures=STRESS_FIGURES, under="", label="", devices=None):
    """Print the worst of each figure over the devices whose names start with
    under, each figure's name led by label; devices are the deck's, read
    from the run folder unless given."""
    if devices is None:
        devices = bench_devices(folder)
    chosen = [device for device in devices if device.name.startswith(under)]
    if not chosen:
        raise BenchError(f"no device under {under} in the netlist")
    for figure, stress in stress_figures(raw, chosen, figures).items():
        report(label + figure, stress.value)
        print(f"{label}{figure} worst: {stress.device} {stress.pair} at {stress.time * 1e9:.3f} ns")
    return chosen


def report_dead_times(raw, prefix, hv):
    """The smallest dead time of each edge and, since the middle-node holds
    pre-charge OUT from VDD3 through the stack in the dead time, how far OUT
    moves in it."""
    windows = dead_time_windows(raw.time, raw.signal(prefix + "gn"), raw.signal(prefix + "gp"),
                                raw.signal("vdd3"), raw.signal(hv))
    for name, (starts, ends) in windows.items():
        report(name, float(np.min(ends - starts)) * 1e9)
    moves = dead_time_moves(raw.time, np.real(raw.signal("out")), windows)
    for name, value in moves.items():
        report(name, value)
    return moves


def pulse(folder, hv):
    raw = read_raw(os.path.join(folder, "pulse.raw"))
    pulses = pulse_measurements(raw.time, raw.signal("out"), raw.signal("trig"),
                                raw.signal("vddl"), raw.signal(hv))
    report("good_pulses_pct", good_pulses_pct(pulses))
    figures = {name: worst(pulses, name) for name in PULSE_FIGURES}
    for name, value in figures.items():
        report(name, value)
    report("power_mw", average_power(raw) * 1e3)
    report_dead_times(raw, "xdut.", hv)
    report_stress(raw, folder, STRESS_FIGURES + RATING_FIGURES)


def report_out_final(raw, hv):
    """OUT over the last 100 ns of the run, as a share of the HV rail."""
    time = raw.time
    start = time[-1] - 100e-9
    if start < time[0]:
        raise BenchError("the run is shorter than the 100 ns settling window")
    out = window_mean(time, np.abs(raw.signal("out")), start, time[-1])
    rail = window_mean(time, raw.signal(hv), start, time[-1])
    report("out_final_pct", 100 * out / rail)


def ramp(folder, hv):
    raw = read_raw(os.path.join(folder, "ramp.raw"))
    report_stress(raw, folder, STRESS_FIGURES + RATING_FIGURES)
    report_out_final(raw, hv)


def parked(folder, hv):
    """Mean draw of every rail over the second half of the run. VDD3 can
    sink current, so each rail's draw keeps its sign."""
    raw = read_raw(os.path.join(folder, "parked.raw"))
    time = raw.time
    if time[-1] <= time[0]:
        raise BenchError("the run has no length")
    if f"i({hv})" not in raw.index:
        raise BenchError(f"the raw file has no current of the HV rail {hv}")

    draws = {}
    for rail in RAILS:
        if f"i({rail})" in raw.index:
            draws[rail] = window_mean(time, -raw.signal(f"i({rail})"),
                                      0.5 * (time[0] + time[-1]), time[-1])
    report("hv_current_ua", sum(draws.get(rail, 0.0) for rail in ("vhv10", "vhv")) * 1e6)
    for rail, draw in draws.items():
        report(f"{rail}_current_ua", draw * 1e6)

    report_stress(raw, folder, HV_FIGURES + RATING_FIGURES)


def shortpulse(folder, hv):
    raw = read_raw(os.path.join(folder, "shortpulse.raw"))
    report_stress(raw, folder, HV_FIGURES + RATING_FIGURES)
    report_out_final(raw, hv)


def sls_energy(raw):
    """Bias power of the SLS bench's own rails before the trigger, and the
    energy of one trigger pulse beyond it, over the same windows as the
    model bench."""
    rails = [rail for rail in ("vdd3", "vddl") if f"i({rail})" in raw.index]
    if "vdd3" not in rails:
        raise BenchError("the raw file has no current of vdd3, so the SLS power cannot be measured")
    start, stop = SLS_PULSE
    if raw.time[-1] < stop:
        raise BenchError(f"the run ends at {raw.time[-1] * 1e9:.1f} ns, before the SLS pulse window ends")
    power = -sum(np.real(raw.signal(rail)) * np.real(raw.signal(f"i({rail})")) for rail in rails)
    static = window_mean(raw.time, power, SLS_IDLE[0], SLS_IDLE[1])
    energy = (window_mean(raw.time, power, start, stop) - static) * (stop - start)
    return static, energy


def sls(folder, hv):
    raw = read_raw(os.path.join(folder, "sls.raw"))
    report_stress(raw, folder, HV_FIGURES, under=DUT)
    static, energy = sls_energy(raw)
    report("static_uw", static * 1e6)
    report("pulse_energy_pj", energy * 1e12)
    report("power_uw", (static + energy / PERIOD) * 1e6)


def mismatch(folder, hv):
    raw = read_raw(os.path.join(folder, "mismatch.raw"))
    pulses = pulse_measurements(raw.time, raw.signal("out"), raw.signal("trig"),
                                raw.signal("vddl"), raw.signal(hv))
    for name in ("delay_rise_ns", "delay_fall_ns"):
        report(name, worst(pulses, name))


def block(bench, figures):
    """A block bench: the stress of the block under test, instance xdut, alone."""
    def post(folder, hv):
        raw = read_raw(os.path.join(folder, f"{bench}.raw"))
        report_stress(raw, folder, figures, under=DUT)
    return post


def driver(folder, hv):
    raw = read_raw(os.path.join(folder, "driver.raw"))
    vdd3 = raw.signal("vdd3")
    pulses = pulse_measurements(raw.time, raw.signal("out"), raw.signal("in3"), vdd3,
                                raw.signal(hv))
    for name in ("rise_ns", "fall_ns", "delay_rise_ns", "delay_fall_ns"):
        report(name, worst(pulses, name))
    moves = report_dead_times(raw, "", hv)

    stack = STACKS[hv]

    # top of the nmos stack at the end of each high phase
    for node in stack["top"]:
        values = np.real(raw.signal(DUT + node))
        ends = [value_at(raw.time, values, pulse["trigger_fall_ns"] * 1e-9) for pulse in pulses]
        report(f"{node}_high_v", min(ends))

    # top-gate bias range
    for gate in stack["gates"]:
        values = np.real(raw.signal(DUT + gate))
        report(f"{gate}_min_v", float(values.min()))
        report(f"{gate}_max_v", float(values.max()))

    # the driver alone, then every device of the bench with the fls and chain
    everything = bench_devices(folder)
    devices = report_stress(raw, folder, HV_FIGURES + ("junction_reverse_pct",), under=DUT, devices=everything)
    report_stress(raw, folder, HV_FIGURES + ("junction_reverse_pct",), label="all_", devices=everything)

    # every stack device, for the edge-start cases
    for device in devices:
        name = device.name[len(DUT):]
        if name in stack["devices"]:
            stress = device_stress(raw, device)["hv_stress_v"]
            report(f"{name[1:]}_peak_v", stress.value)
            print(f"{name[1:]}_peak_v at: {stress.pair} {stress.time * 1e9:.3f} ns")

    if "power_lines" in stack:
        report_power_lines(raw, everything, devices, pulses[0], stack["power_lines"])

        # the x1 hold lifts out from vdd3 in the rising dead time, charge that mp1 need not bring
        vdd3_level = float(np.real(vdd3)[-1])
        report("precharge_mw", LOAD_FARAD * moves["out_dead_rise_v"] * vdd3_level / PERIOD * 1e3)


def report_power_lines(raw, everything, devices, pulse, groups):
    """The driver's dividers and capacitors over the first period, the
    capacitors grouped by the nodes that they touch; the rhigh units that
    give the dividers' resistance are among every device of the deck."""
    start = pulse["trigger_rise_ns"] * 1e-9 - 10e-9
    stop = start + PERIOD
    ohms = reference_ohms(raw, everything)
    report("divider_mw", divider_watts(raw, devices, ohms, start, stop) * 1e3)
    left = list(devices)
    for group, nodes in groups.items():
        chosen = [device for device in left if touches(device, nodes)]
        left = [device for device in left if device not in chosen]
        report(f"{group}_capacitor_mw", capacitor_watts(raw, chosen, start, stop) * 1e3)
    report("logic_capacitor_mw", capacitor_watts(raw, left, start, stop) * 1e3)


DUT = "xdut."
STACKS = {
    "vhv": {"devices": ("xmn1", "xmn2", "xmn3", "xmp1", "xmp2", "xmp3"),
            "top": ("g3n", "x2"), "gates": ("g3n", "g3p")},
    "vhv10": {"devices": ("xmn1", "xmn2", "xmn3", "xmn4", "xmp1", "xmp2", "xmp3", "xmp4"),
              "top": ("g4n", "x3"), "gates": ("g3n", "g4n", "g3p", "g4p"),
              "power_lines": {"tap": ("g3n", "g4n", "g3p", "g4p"),
                              "middle_node": ("x1", "x2", "x3", "y1", "y2", "y3")}},
}
PERIOD = 800e-9
LOAD_FARAD = 15e-12
SLS_IDLE = (100e-9, 190e-9)
SLS_PULSE = (190e-9, 1500e-9)
HV_FIGURES = ("hv_stress_v", "junction_forward_v")

BENCHES = {"pulse": pulse, "driver": driver, "ramp": ramp, "parked": parked, "mismatch": mismatch,
           "shortpulse": shortpulse,
           "fls": block("fls", HV_FIGURES), "nchain": block("nchain", HV_FIGURES),
           "sls": sls}


def main(arguments):
    """python3 -m kistack.post BENCH [HV_RAIL]: the rail that OUT swings to,
    vhv unless named (vhv10 for the 10 V pulser)."""
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m kistack.post {'|'.join(BENCHES)} [hv rail]", file=sys.stderr)
        return 2
    bench = arguments[0]
    hv = arguments[1] if len(arguments) == 2 else "vhv"
    if hv not in STACKS:
        print(f"kistack.post {bench}: no HV rail {hv}, only {' or '.join(STACKS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"kistack.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # any failure ends the run with one line and no further figures
    try:
        BENCHES[bench](folder, hv)
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"kistack.post {bench}: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
