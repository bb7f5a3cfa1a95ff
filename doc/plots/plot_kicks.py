"""Writes doc/plots/kicks_ff.png: the worst kick of every node of the low
and floating domains beyond its rails, in the pulse bench at ff_cold and
ff_hot, against the 60 mV budget.

Run `make kicks`, which runs the pulse bench at both corners and then
this script.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from kistack.kicks import kicks
from kistack.netlist import flatten, read_netlist
from kistack.raw import read_raw
from kistack.results import replace_block

RUNS = "build/kicks/{corner}/spec/pulse/{corner}"
CORNERS = ("ff_cold", "ff_hot")
BUDGET_MV = 60
# The stack's middle and top-gate nodes follow OUT by design, and the FLS
# kick gates are meant to leave VHV, so their stress rows judge them instead.
EXCLUDED = ("xdrv.x1", "xdrv.x2", "xdrv.y1", "xdrv.y2", "xdrv.g3n", "xdrv.g3p",
            "xfls.kgate_q", "xfls.kgate_qb")
OUTPUT = os.path.join(os.path.dirname(__file__), "kicks_ff.png")
TABLE = os.path.join(os.path.dirname(__file__), "..", "kick_budget.rst")


def corner_kicks(corner):
    folder = RUNS.format(corner=corner)
    devices = flatten(read_netlist(os.path.join(folder, "run.sp")))
    nodes = sorted({node for device in devices if device.model.startswith("sg13_")
                    for node in device.nodes.values()
                    if node.startswith("xdut.") and node.removeprefix("xdut.") not in EXCLUDED})
    return {kick.node: kick for kick in kicks(read_raw(os.path.join(folder, "pulse.raw")), nodes)}


def main():
    found = {corner: corner_kicks(corner) for corner in CORNERS}
    nodes = sorted(set().union(*found.values()),
                   key=lambda node: -max(found[corner][node].value for corner in CORNERS
                                         if node in found[corner]))
    shown = nodes[:30]

    figure, axis = plt.subplots(figsize=(9, 3.6))
    width = 0.4
    for number, corner in enumerate(CORNERS):
        heights = [found[corner][node].value * 1e3 if node in found[corner] else 0 for node in shown]
        axis.bar([x + (number - 0.5) * width for x in range(len(shown))], heights, width, label=corner)
    axis.axhline(BUDGET_MV, color="red", linewidth=0.8, label=f"{BUDGET_MV} mV budget")
    axis.set_xticks(range(len(shown)))
    axis.set_xticklabels([node.removeprefix("xdut.") for node in shown], rotation=70, fontsize=6)
    axis.set_ylabel("kick beyond rail (mV)")
    axis.set_title(f"pulse bench, schematic: the {len(shown)} largest of {len(nodes)} nodes", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    # the table of every node over the budget or near it
    rows = [node for node in nodes
            if max(found[corner][node].value for corner in CORNERS if node in found[corner]) > 0.04]
    table = ["", "Nodes within 20 mV of the budget or past it, from the same runs:", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Node", "     - Domain"]
    table += [f"     - {corner} (mV)" for corner in CORNERS]
    for node in rows:
        kick = next(found[corner][node] for corner in CORNERS if node in found[corner])
        table += [f"   * - {node.removeprefix('xdut.')}", f"     - {kick.domain}"]
        table += [f"     - {found[corner][node].value * 1e3:.1f}" if node in found[corner] else "     -"
                  for corner in CORNERS]
    replace_block(TABLE, "kicks", table + [""], lambda text: f".. {text}",
                  generator="doc/plots/plot_kicks.py, make kicks")


if __name__ == "__main__":
    main()
