from itertools import combinations
from typing import NamedTuple

import numpy as np

from kistack.raw import RawFileError

HV_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
LV_PAIRS = tuple(combinations("dgsb", 2))
NMOS_JUNCTIONS = (("b", "s"), ("b", "d"))
PMOS_JUNCTIONS = (("s", "b"), ("d", "b"), ("substrate", "b"))
STRESS_FIGURES = ("hv_stress_v", "junction_forward_v", "lv_stress_v")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class StressError(Exception):
    pass


class Stress(NamedTuple):
    value: float
    device: str
    pair: str
    time: float


def checks(model):
    """Yield (figure, pair, absolute) for every voltage watched on a device.
    A junction pair is anode then cathode, so its voltage is the forward bias."""
    kind, flavour = model.split("_")[1:3]
    if kind == "hv":
        for pair in HV_PAIRS:
            yield "hv_stress_v", pair, True
    else:
        for pair in LV_PAIRS:
            yield "lv_stress_v", pair, True
    for pair in NMOS_JUNCTIONS if flavour == "nmos" else PMOS_JUNCTIONS:
        yield "junction_forward_v", pair, False


def terminal_voltages(raw, device):
    voltages = {"substrate": np.zeros(len(raw.time))}
    for terminal, node in device.nodes.items():
        try:
            voltages[terminal] = np.real(raw.signal(node))
        except RawFileError:
            raise StressError(
                f"{raw.path}: node {node} ({device.name} terminal {terminal}) "
                "is not in the raw file") from None
    return voltages


def device_stress(raw, device):
    """Worst of each watched figure on one device, as {figure: Stress}."""
    voltages = terminal_voltages(raw, device)
    worst = {}
    for figure, (first, second), absolute in checks(device.model):
        difference = voltages[first] - voltages[second]
        if absolute:
            difference = np.abs(difference)
        step = int(np.argmax(difference))
        if figure not in worst or difference[step] > worst[figure].value:
            worst[figure] = Stress(float(difference[step]), device.name,
                                   f"{first}-{second}", float(raw.time[step]))
    return worst


def stress_figures(raw, devices, figures=STRESS_FIGURES):
    """Worst hv, junction and lv stress over every MOS device and every instant.
    Each of figures must find a device to measure."""
    worst = {}
    for device in devices:
        if device.model not in MOS_MODELS:
            continue
        for figure, stress in device_stress(raw, device).items():
            if figure not in worst or stress.value > worst[figure].value:
                worst[figure] = stress

    for figure, model in zip(STRESS_FIGURES, ("sg13_hv", "MOS", "sg13_lv")):
        if figure in figures and figure not in worst:
            raise StressError(f"no {model} device in the netlist, so {figure} cannot be measured")
    return {figure: worst[figure] for figure in figures}
