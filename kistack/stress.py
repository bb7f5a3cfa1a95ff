from itertools import combinations
from typing import NamedTuple

import numpy as np

from kistack.netlist import KIT_DEVICES
from kistack.raw import RawFileError

HV_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
LV_PAIRS = tuple(combinations("dgsb", 2))
STRESS_FIGURES = ("hv_stress_v", "junction_forward_v", "lv_stress_v")
RATING_FIGURES = ("junction_reverse_pct", "mim_voltage_pct")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

# breakdown in volts. The process specification gives none for the two well
# edges, so they take the kit's isolbox model at -40 C, where it is lowest.
N_PLUS_BREAKDOWN = 12.0
P_PLUS_BREAKDOWN = 12.0
NWELL_SUBSTRATE_BREAKDOWN = 12.7
ISOLATED_PWELL_BREAKDOWN = 9.25
MIM_BREAKDOWN = 15.0

# junctions as (anode, cathode, breakdown)
NMOS_JUNCTIONS = (("b", "s", N_PLUS_BREAKDOWN), ("b", "d", N_PLUS_BREAKDOWN))
PMOS_JUNCTIONS = (("s", "b", P_PLUS_BREAKDOWN), ("d", "b", P_PLUS_BREAKDOWN),
                  ("substrate", "b", NWELL_SUBSTRATE_BREAKDOWN))
ISOLATED_PWELL = ("isosub", "nwell", ISOLATED_PWELL_BREAKDOWN)
DEEP_NWELL_EDGE = ("bn", "nwell", NWELL_SUBSTRATE_BREAKDOWN)
JUNCTIONS = {
    "sg13_hv_nmos": NMOS_JUNCTIONS,
    "sg13_lv_nmos": NMOS_JUNCTIONS,
    "sg13_hv_pmos": PMOS_JUNCTIONS,
    "sg13_lv_pmos": PMOS_JUNCTIONS,
    "isolbox": (ISOLATED_PWELL, DEEP_NWELL_EDGE),
    "dpwdnw": (ISOLATED_PWELL,),
    "ddnwpsub": (DEEP_NWELL_EDGE,),
    "dantenna": (("1", "2", N_PLUS_BREAKDOWN),),
    "dpantenna": (("1", "2", P_PLUS_BREAKDOWN),),
}
MIM_MODELS = ("cap_cmim",)

MISSING = {"hv_stress_v": "sg13_hv device", "junction_forward_v": "device with a junction",
           "lv_stress_v": "sg13_lv device", "junction_reverse_pct": "device with a junction",
           "mim_voltage_pct": "cap_cmim"}


class StressError(Exception):
    pass


class Stress(NamedTuple):
    value: float
    device: str
    pair: str
    time: float


def checks(model):
    """Yield (figure, (first, second), absolute, scale) for every voltage
    watched on a device. The figure is scale times V(first) - V(second), or
    times its magnitude where absolute, so a junction's forward pair is anode
    then cathode and its reverse pair cathode then anode."""
    if model in MOS_MODELS:
        kind = model.split("_")[1]
        figure, pairs = ("hv_stress_v", HV_PAIRS) if kind == "hv" else ("lv_stress_v", LV_PAIRS)
        for pair in pairs:
            yield figure, pair, True, 1.0
    for anode, cathode, breakdown in JUNCTIONS.get(model, ()):
        yield "junction_forward_v", (anode, cathode), False, 1.0
        yield "junction_reverse_pct", (cathode, anode), False, 100 / breakdown
    if model in MIM_MODELS:
        yield "mim_voltage_pct", ("plus", "minus"), True, 100 / MIM_BREAKDOWN


def terminal_voltages(raw, device, terminals):
    expected = KIT_DEVICES.get(device.model)
    if expected is None or set(device.nodes) != set(expected):
        raise StressError(
            f"{device.name}: {device.model} given terminals {', '.join(device.nodes)}, "
            f"expected {', '.join(expected or ())}")

    voltages = {"substrate": np.zeros(len(raw.time))}
    for terminal in terminals:
        if terminal in voltages:
            continue
        node = device.nodes[terminal]
        try:
            voltages[terminal] = np.real(raw.signal(node))
        except RawFileError:
            raise StressError(
                f"{raw.path}: node {node} ({device.name} terminal {terminal}) "
                "is not in the raw file") from None
    return voltages


def device_stress(raw, device, figures=None):
    """Worst of each watched figure on one device, as {figure: Stress}, for
    the figures named (every one watched when None)."""
    watched = [check for check in checks(device.model) if figures is None or check[0] in figures]
    if not watched:
        return {}
    voltages = terminal_voltages(raw, device, {terminal for check in watched for terminal in check[1]})

    worst = {}
    for figure, (first, second), absolute, scale in watched:
        difference = voltages[first] - voltages[second]
        if absolute:
            difference = np.abs(difference)
        step = int(np.argmax(difference))
        value = float(difference[step]) * scale
        if figure not in worst or value > worst[figure].value:
            worst[figure] = Stress(value, device.name, f"{first}-{second}", float(raw.time[step]))
    return worst


def stress_figures(raw, devices, figures=STRESS_FIGURES):
    """Worst of each figure over every device and every instant. Each of
    figures must find a device to measure."""
    worst = {}
    for device in devices:
        for figure, stress in device_stress(raw, device, figures).items():
            if figure not in worst or stress.value > worst[figure].value:
                worst[figure] = stress

    for figure in figures:
        if figure not in worst:
            raise StressError(f"no {MISSING.get(figure, 'device')} in the netlist, so {figure} cannot be measured")
    return {figure: worst[figure] for figure in figures}
