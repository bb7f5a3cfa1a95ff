"""Timing and energy model of the pulser.

Each output edge is the sum of the delays along its own path, every term
measured at one corner by a block bench into the block's real load:

  rising   trig -> in3 (trigger inverters and SLS)
           in3 -> ncmd (NCMD gate)        ncmd -> gn (chain turns MN1 off)
           gn -> pcmd (MN1-off detector and PCMD gate)
           pcmd -> gp (FLS and buffer)    gp -> out (PMOS stack)
  falling  trig -> in3 (trigger inverters and SLS)
           in3 -> ncmd (TBBM)             ncmd -> gn (chain turns MN1 on)
           gn -> out (NMOS stack)

Every delay runs from 50 % to 50 % of its nodes' swings, so the terms of one
path add up. A stack term is split into a gate delay and the on-resistance
charging the load, which lets the edges follow the CMUT capacitance. No term
counts the devices of a stack, so the same equations serve the 6.6 V pulser
(three high, OUT to VHV) and the 10 V pulser (four high, OUT to VHV10), with
vhv the rail that OUT swings to.
"""
import math
from dataclasses import dataclass, fields

from kistack.noise import combined_ps, jitter_ps

LN2 = math.log(2)
LN9 = math.log(9)

PERIOD_NS = 800.0
WIDTH_NS = 384.0


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's terms. Delays in ns, resistances in ohm, capacitance in
    pF, energy in nJ, power in mW, noise in uV and slews in V/ns. The FLS noise and slew are those of PCMD's
    rising edge, the one on the output's rising path. vhv is the rail that OUT
    swings to, VHV10 in the 10 V pulser."""

    sls_rise_ns: float
    sls_fall_ns: float
    ncmd_gate_ns: float
    tbbm_ns: float
    chain_off_ns: float
    chain_on_ns: float
    pcmd_gate_ns: float
    fls_ns: float
    pmos_gate_ns: float
    nmos_gate_ns: float
    pmos_ohm: float
    nmos_ohm: float
    bench_load_pf: float
    bench_load_kohm: float
    vhv: float
    static_mw: float
    switching_nj: float
    sls_noise_uv: float
    sls_slew_rise_v_per_ns: float
    sls_slew_fall_v_per_ns: float
    fls_noise_uv: float
    fls_slew_v_per_ns: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
        for name in ("pmos_ohm", "nmos_ohm", "bench_load_pf", "bench_load_kohm", "vhv",
                     "sls_noise_uv", "sls_slew_rise_v_per_ns", "sls_slew_fall_v_per_ns",
                     "fls_noise_uv", "fls_slew_v_per_ns"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("static_mw", "switching_nj"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})


@dataclass(frozen=True)
class Prediction:
    delay_rise_ns: float
    delay_fall_ns: float
    rise_ns: float
    fall_ns: float
    width_error_ns: float
    energy_nj: float
    jitter_rise_ps: float
    jitter_fall_ps: float


def parallel(first, second):
    return first * second / (first + second)


def time_constant_ns(on_ohm, load_pf, load_kohm):
    """The stack's on-resistance against the CMUT, ohm and pF to ns."""
    return parallel(on_ohm, load_kohm * 1e3) * load_pf * 1e-3


def on_resistance(edge_ns, load_pf, load_kohm):
    """Effective on-resistance of a stack from its 10 to 90 % edge into the load,
    the inverse of edge_ns = ln 9 (R || R_load) C."""
    conductance = LN9 * load_pf * 1e-3 / edge_ns - 1 / (load_kohm * 1e3)
    if conductance <= 0:
        raise ModelError(f"an edge of {edge_ns} ns into {load_pf} pF is slower than the load alone")
    return 1 / conductance


def stack_delay(gate_ns, on_ohm, bench_pf, bench_kohm, load_pf, load_kohm):
    """Gate 50 % to OUT 50 % into load_pf, from the same delay into the bench's
    load: the part that is not ln 2 R C stays with the gate."""
    own = gate_ns - LN2 * time_constant_ns(on_ohm, bench_pf, bench_kohm)
    return own + LN2 * time_constant_ns(on_ohm, load_pf, load_kohm)


def predict(terms, load_pf=None, load_kohm=None):
    """The pulser's edges into a CMUT of load_pf and load_kohm (default: the
    bench's load)."""
    load_pf = terms.bench_load_pf if load_pf is None else load_pf
    load_kohm = terms.bench_load_kohm if load_kohm is None else load_kohm
    if load_pf <= 0 or load_kohm <= 0:
        raise ModelError(f"the load must be positive, not {load_pf} pF and {load_kohm} kOhm")
    bench = (terms.bench_load_pf, terms.bench_load_kohm)

    pmos = stack_delay(terms.pmos_gate_ns, terms.pmos_ohm, *bench, load_pf, load_kohm)
    nmos = stack_delay(terms.nmos_gate_ns, terms.nmos_ohm, *bench, load_pf, load_kohm)
    delay_rise = (terms.sls_rise_ns + terms.ncmd_gate_ns + terms.chain_off_ns
                  + terms.pcmd_gate_ns + terms.fls_ns + pmos)
    delay_fall = terms.sls_fall_ns + terms.tbbm_ns + terms.chain_on_ns + nmos

    rise = LN9 * time_constant_ns(terms.pmos_ohm, load_pf, load_kohm)
    fall = LN9 * time_constant_ns(terms.nmos_ohm, load_pf, load_kohm)

    # the load's charge and its resistance while high, then the bias and gates
    load = load_pf * 1e-3 * terms.vhv ** 2
    held = terms.vhv ** 2 / (load_kohm * 1e3) * (WIDTH_NS + delay_fall - delay_rise)
    energy = load + held + terms.static_mw * PERIOD_NS * 1e-3 + terms.switching_nj

    # estimates from .noise: the rising edge passes both shifters, the falling edge
    # the static one only, as TBBM and not the FLS times it
    sls_rise = jitter_ps(terms.sls_noise_uv, terms.sls_slew_rise_v_per_ns)
    sls_fall = jitter_ps(terms.sls_noise_uv, terms.sls_slew_fall_v_per_ns)
    fls = jitter_ps(terms.fls_noise_uv, terms.fls_slew_v_per_ns)

    return Prediction(
        delay_rise_ns=delay_rise,
        delay_fall_ns=delay_fall,
        rise_ns=rise,
        fall_ns=fall,
        width_error_ns=delay_fall - delay_rise,
        energy_nj=energy,
        jitter_rise_ps=combined_ps(sls_rise, fls),
        jitter_fall_ps=sls_fall,
    )


def error_pct(model_ns, measured_ns):
    if not measured_ns > 0:
        raise ModelError(f"a measured delay of {measured_ns} ns cannot be compared")
    return 100 * (model_ns - measured_ns) / measured_ns


def worst_error(errors):
    """The error of largest magnitude, with its sign; the first one on a tie."""
    errors = list(errors)
    if not errors:
        raise ModelError("no delay to compare")
    for value in errors:
        if not math.isfinite(value):
            raise ModelError(f"an error of {value} %")
    return max(errors, key=abs)
