"""Model bench: the block benches and the whole pulser at one corner, the
model's terms taken from the blocks, and its delays held against the pulser's.

Run by signoff as a command bench, `python3 -m kistack.modelbench [HV_RAIL]`,
with vhv for the 6.6 V pulser (the default) and vhv10 for the 10 V pulser; it
reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, so the drawn blocks are
their extracted netlists.
"""
import os
import sys
from dataclasses import dataclass

import numpy as np

from kistack import model
from kistack.deck import run_deck
from kistack.edges import crossings, pulse_measurements
from kistack.post import BenchError, average_power, report, sls_energy, window_mean
from kistack.raw import read_raw


@dataclass(frozen=True)
class Pulser:
    """The rail that OUT swings to, the one under it on which GP rests while
    MP1 is on, every rail whose power the driver bench counts, the decks in
    the order they run, and the figures that each noise deck must print."""

    hv: str
    gp_low: str
    rails: tuple
    decks: dict
    figures: dict


SLS_NOISE_FIGURES = ("input_noise_uv", "slew_v_per_ns_rise", "slew_v_per_ns_fall")

PULSERS = {
    "vhv": Pulser("vhv", "vdd3", ("vhv", "vdd3"), {
        "sls": "benches/sls.sp",
        "nchain": "benches/nchain.sp",
        "driver": "benches/driver.sp",
        "pulse": "benches/pulse.sp",
        "sls_noise": "benches/model/sls_noise.sp",
        "fls_noise": "benches/model/fls_noise.sp",
    }, {
        "sls_noise": SLS_NOISE_FIGURES,
        "fls_noise": ("input_noise_uv_rise", "slew_v_per_ns_rise"),
    }),
    # the 10 V shifter's held and pulsing copies failed their operating point together, so they
    # are two decks and the slew is read here
    "vhv10": Pulser("vhv10", "vhv", ("vhv10", "vhv", "vdd3"), {
        "sls": "benches/kistack10/sls.sp",
        "nchain": "benches/kistack10/nchain.sp",
        "driver": "benches/kistack10/driver.sp",
        "pulse": "benches/kistack10/pulse.sp",
        "sls_noise": "benches/model/sls10_noise.sp",
        "fls_noise": "benches/model/fls10_noise.sp",
        "fls_slew": "benches/model/fls10_slew.sp",
    }, {
        "sls_noise": SLS_NOISE_FIGURES,
        "fls_noise": ("input_noise_uv_rise", "threshold_v"),
    }),
}

# the load of the driver and pulse benches
LOAD_PF = 15.0
LOAD_KOHM = 80.0


def edge(raw, node, level, direction, after, label):
    """First crossing of node through level in direction after a time."""
    times, directions = crossings(raw.time, np.real(raw.signal(node)), level)
    found = times[(directions == direction) & (times > after)]
    if len(found) == 0:
        way = "rising" if direction > 0 else "falling"
        raise BenchError(f"{label}: no {way} crossing of {node} after {after * 1e9:.1f} ns")
    return float(found[0])


def delay_ns(raw, start, end, label, after=0.0):
    """50 % of one node to 50 % of the next; each is (node, level, direction)."""
    begin = edge(raw, *start, after, label)
    return (edge(raw, *end, begin, label) - begin) * 1e9


def rail(raw, name):
    return float(np.real(raw.signal(name))[-1])


def sls_terms(folder):
    raw = read_raw(os.path.join(folder, "sls.raw"))
    trig = 0.5 * rail(raw, "vddl")
    y = 0.5 * rail(raw, "vdd3")
    rise = delay_ns(raw, ("trig", trig, 1), ("y", y, 1), "sls rise")
    fall = delay_ns(raw, ("trig", trig, -1), ("y", y, -1), "sls fall")
    return {"sls_rise_ns": rise, "sls_fall_ns": fall}


def nchain_terms(folder):
    raw = read_raw(os.path.join(folder, "nchain.raw"))
    half = 0.5 * rail(raw, "vdd3")
    start = 200e-9
    return {
        "chain_off_ns": delay_ns(raw, ("in", half, -1), ("gn", half, -1), "chain off", start),
        "chain_on_ns": delay_ns(raw, ("in", half, 1), ("gn", half, 1), "chain on", start),
    }


def driver_terms(folder, pulser):
    """The driver's own terms from its first pulse: gates, stacks and the
    energy of one period, less the load's."""
    raw = read_raw(os.path.join(folder, "driver.raw"))
    vdd3 = rail(raw, "vdd3")
    vhv = rail(raw, pulser.hv)
    low = 0.5 * vdd3
    high = 0.5 * (rail(raw, pulser.gp_low) + vhv)
    out = 0.5 * vhv

    start = edge(raw, "in3", low, 1, 0.0, "driver")
    stop = edge(raw, "in3", low, -1, start, "driver")
    next_start = edge(raw, "in3", low, 1, stop, "driver")
    terms = {
        "ncmd_gate_ns": delay_ns(raw, ("in3", low, 1), ("ncmd", low, -1), "ncmd gate", start - 1e-9),
        "pcmd_gate_ns": delay_ns(raw, ("gn", low, -1), ("pcmd", low, 1), "pcmd gate", start),
        "fls_ns": delay_ns(raw, ("pcmd", low, 1), ("gp", high, -1), "fls", start),
        "pmos_gate_ns": delay_ns(raw, ("gp", high, -1), ("out", out, 1), "pmos stack", start),
        "tbbm_ns": delay_ns(raw, ("in3", low, -1), ("ncmd", low, 1), "tbbm", stop - 1e-9),
        "nmos_gate_ns": delay_ns(raw, ("gn", low, 1), ("out", out, -1), "nmos stack", stop),
    }

    pulse = pulse_measurements(raw.time, np.real(raw.signal("out")), np.real(raw.signal("in3")),
                               vdd3, vhv)[0]
    terms["pmos_ohm"] = model.on_resistance(pulse["rise_ns"], LOAD_PF, LOAD_KOHM)
    terms["nmos_ohm"] = model.on_resistance(pulse["fall_ns"], LOAD_PF, LOAD_KOHM)

    # bias power before the first edge, then what one period takes beyond it and the load
    time = raw.time
    power = -sum(np.real(raw.signal(name)) * np.real(raw.signal(f"i({name})")) for name in pulser.rails)
    static = window_mean(time, power, start - 95e-9, start - 5e-9)
    period = next_start - start
    energy = window_mean(time, power, start, next_start) * period
    width = (edge(raw, "out", out, -1, stop, "driver") - edge(raw, "out", out, 1, start, "driver"))
    load = LOAD_PF * 1e-12 * vhv ** 2 + vhv ** 2 / (LOAD_KOHM * 1e3) * width
    terms["static_mw"] = static * 1e3
    terms["switching_nj"] = (energy - static * period - load) * 1e9
    terms["vhv"] = vhv
    return terms


def pcmd_slew(folder, threshold, pulser):
    """PCMD's slew through 60 mV about the shifter's threshold on its first
    rise, with GP checked to follow."""
    raw = read_raw(os.path.join(folder, "fls_slew.raw"))
    start = 140e-9
    below = edge(raw, "pcmd", threshold - 0.03, 1, start, "fls slew")
    above = edge(raw, "pcmd", threshold + 0.03, 1, start, "fls slew")
    edge(raw, "gp", 0.5 * (rail(raw, pulser.gp_low) + rail(raw, pulser.hv)), -1, start, "fls slew")
    if not above > below:
        raise BenchError("fls slew: pcmd does not rise through the threshold")
    return 0.06 / (above - below) * 1e-9


def pulser_figures(folder, pulser):
    raw = read_raw(os.path.join(folder, "pulse.raw"))
    pulses = pulse_measurements(raw.time, np.real(raw.signal("out")), np.real(raw.signal("trig")),
                                np.real(raw.signal("vddl")), np.real(raw.signal(pulser.hv)))
    return pulses, average_power(raw) * model.PERIOD_NS * 1e-9 * 1e9


def main(arguments=()):
    if len(arguments) > 1 or (arguments and arguments[0] not in PULSERS):
        print(f"usage: python3 -m kistack.modelbench [{'|'.join(PULSERS)}]", file=sys.stderr)
        return 2
    pulser = PULSERS[arguments[0] if arguments else "vhv"]

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"kistack.modelbench: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        runs = {}
        for name, deck in pulser.decks.items():
            expected = pulser.figures.get(name, ())
            runs[name] = run_deck(deck, os.path.join(folder, name), header, netlist, expected)

        values = sls_terms(os.path.join(folder, "sls"))
        values |= nchain_terms(os.path.join(folder, "nchain"))
        values |= driver_terms(os.path.join(folder, "driver"), pulser)
        sls_static, sls_switching = sls_energy(read_raw(os.path.join(folder, "sls", "sls.raw")))
        values["static_mw"] += sls_static * 1e3
        values["switching_nj"] += sls_switching * 1e9
        values["bench_load_pf"] = LOAD_PF
        values["bench_load_kohm"] = LOAD_KOHM
        sls, fls = runs["sls_noise"], runs["fls_noise"]
        values["sls_noise_uv"] = sls["input_noise_uv"]
        values["sls_slew_rise_v_per_ns"] = sls["slew_v_per_ns_rise"]
        values["sls_slew_fall_v_per_ns"] = sls["slew_v_per_ns_fall"]
        values["fls_noise_uv"] = fls["input_noise_uv_rise"]
        if "fls_slew" in runs:
            values["fls_slew_v_per_ns"] = pcmd_slew(os.path.join(folder, "fls_slew"), fls["threshold_v"], pulser)
        else:
            values["fls_slew_v_per_ns"] = fls["slew_v_per_ns_rise"]

        terms = model.Parameters.from_dict(values)
        prediction = model.predict(terms)
        pulses, energy = pulser_figures(os.path.join(folder, "pulse"), pulser)

        errors = []
        for pulse in pulses:
            errors.append(model.error_pct(prediction.delay_rise_ns, pulse["delay_rise_ns"]))
            errors.append(model.error_pct(prediction.delay_fall_ns, pulse["delay_fall_ns"]))

        for name, value in sorted(values.items()):
            report(f"term_{name}", value)
        for name, value in prediction.__dict__.items():
            report(name, value)
        report("pulser_delay_rise_ns", max(pulse["delay_rise_ns"] for pulse in pulses))
        report("pulser_delay_fall_ns", max(pulse["delay_fall_ns"] for pulse in pulses))
        report("pulser_energy_nj", energy)
        report("delay_error_pct", model.worst_error(errors))
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"kistack.modelbench: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
