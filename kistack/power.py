"""Lines of the driver's power budget from one period of a bench's waveforms.

The dividers are measured: each rhigh unit dissipates (V1 - V2)^2 / R, with R
taken from a copy of a unit of the same size that the deck biases at this
corner. The capacitors are an estimate: a capacitor whose voltage swings by
dV is charged and discharged once a period through the stack, which costs
C dV^2 f, whatever rail the charge comes from.
"""
import numpy as np

from kistack.curves import CurveError, spice_number
from kistack.raw import RawFileError
from kistack.stress import terminal_voltages

# cap_cmim at its nominal density and perimeter term
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18

REFERENCE_PREFIX = "xr_ref"


class PowerError(Exception):
    pass


def size_um(device, name):
    try:
        return spice_number(device.parameters[name]) * 1e6
    except (KeyError, CurveError):
        raise PowerError(f"{device.name}: no numeric {name}") from None


def mim_farad(device):
    width, length = size_um(device, "w"), size_um(device, "l")
    return MIM_AREA_F_PER_UM2 * width * length + MIM_PERIMETER_F_PER_UM * 2 * (width + length)


def reference_ohms(raw, devices):
    """Resistance of each rhigh size, {(w, l): ohm}, from the deck's copies
    xr_refN, each driven from its own source vr_refN."""
    ohms = {}
    for device in devices:
        if device.model != "rhigh" or not device.name.startswith(REFERENCE_PREFIX):
            continue
        source = "v" + device.name[1:]
        try:
            volts = np.real(raw.signal(device.nodes["1"]))[-1] - np.real(raw.signal(device.nodes["2"]))[-1]
            amps = -np.real(raw.signal(f"i({source})"))[-1]
        except RawFileError:
            raise PowerError(f"{device.name}: its source {source} or its nodes are not in the raw file") from None
        if amps <= 0 or volts <= 0:
            raise PowerError(f"{device.name}: {volts:.3g} V and {amps:.3g} A give no resistance")
        ohms[(size_um(device, "w"), size_um(device, "l"))] = volts / amps
    return ohms


def mean_square(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PowerError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    times, squares = time[inside], np.real(values[inside]) ** 2
    area = np.sum(0.5 * (squares[1:] + squares[:-1]) * np.diff(times))
    return area / (times[-1] - times[0])


def divider_watts(raw, devices, ohms, start, stop):
    total = 0.0
    for device in devices:
        if device.model != "rhigh":
            continue
        size = (size_um(device, "w"), size_um(device, "l"))
        if size not in ohms:
            raise PowerError(f"{device.name}: no reference unit of w {size[0]:g} um and l {size[1]:g} um in the deck")
        voltages = terminal_voltages(raw, device, ("1", "2"))
        total += mean_square(raw.time, voltages["1"] - voltages["2"], start, stop) / ohms[size]
    return total


def capacitor_watts(raw, devices, start, stop):
    """C dV^2 f of every cap_cmim over one period from start to stop."""
    inside = (raw.time >= start) & (raw.time <= stop)
    total = 0.0
    for device in devices:
        if device.model != "cap_cmim":
            continue
        voltages = terminal_voltages(raw, device, ("plus", "minus"))
        across = np.real(voltages["plus"] - voltages["minus"])[inside]
        if len(across) == 0:
            raise PowerError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        total += mim_farad(device) * float(across.max() - across.min()) ** 2 / (stop - start)
    return total


def touches(device, nodes):
    return any(node.rsplit(".", 1)[-1] in nodes for node in device.nodes.values())
