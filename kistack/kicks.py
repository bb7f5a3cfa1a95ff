from typing import NamedTuple

import numpy as np

# a node belongs to a domain while it stays this close to the domain's rails
SLACK = 0.6


class Kick(NamedTuple):
    node: str
    domain: str
    value: float
    time: float


def domain_of(values, vdd3, vhv):
    if np.all(values < vdd3 + SLACK) and np.all(values > -SLACK):
        return "low"
    if np.all(values > vdd3 - SLACK) and np.all(values < vhv + SLACK):
        return "floating"
    return None


def kicks(raw, nodes):
    """Worst excursion of each node beyond the rails of its domain, VSS to
    VDD3 (low) or VDD3 to VHV (floating), positive outside. Nodes that
    swing across both domains, such as the stack's, are left out."""
    vdd3 = np.real(raw.signal("vdd3"))
    vhv = np.real(raw.signal("vhv"))
    found = []
    for node in nodes:
        values = np.real(raw.signal(node))
        domain = domain_of(values, vdd3, vhv)
        if domain is None:
            continue
        low, high = (0.0, vdd3) if domain == "low" else (vdd3, vhv)
        beyond = np.maximum(values - high, low - values)
        step = int(np.argmax(beyond))
        found.append(Kick(node, domain, float(beyond[step]), float(raw.time[step])))
    return sorted(found, key=lambda kick: -kick.value)
