"""Writes the pin and outline tables of the drawn blocks into doc/datasheet.rst,
and each block's outline into its layout page.

usage: $PYTHON_EXE doc/plots/pin_table.py
(after make layout and signoff run on each drawn block's configuration)
"""
import hashlib
import json
import os
import re
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from kistack.results import ResultsError, list_table, replace_block, revision

BLOCKS = {"kistack_driver": "layout_driver.rst", "kistack_fls": "layout_fls.rst",
          "kistack10_driver": "layout_driver10.rst", "kistack10_fls": "layout_fls10.rst"}
SHEET = os.path.join(ROOT, "doc", "datasheet.rst")
RUN = os.path.join(ROOT, "build", "signoff", "kistack_driver")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def layer_names():
    """{(layer, datatype): name} from the kit's layer properties."""
    try:
        properties = tree.parse(LAYERS).getroot()
    except (OSError, tree.ParseError) as error:
        raise ResultsError(f"{LAYERS}: cannot read the kit's layer names ({error})") from None
    names = {}
    for entry in properties.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source") or ""
        found = re.match(r"(\d+)/(\d+)", source)
        if name and found:
            names[int(found[1]), int(found[2])] = name.split(".")[0]
    return names


def ports(cell):
    path = os.path.join(ROOT, "circuits", cell + ".spice")
    with open(path) as file:
        for line in file:
            words = line.split()
            if words[:2] == [".subckt", cell]:
                return words[2:]
    raise ResultsError(f"{path}: no .subckt {cell}")


def signed_off_gds(cell):
    """The block's GDS, which must be the one its own sign-off run judged."""
    gds = os.path.join("build", "gds", cell + ".gds")
    report = os.path.join(ROOT, "build", "signoff", cell, "report.json")
    try:
        with open(report) as file:
            digest = json.load(file)["inputs"][gds]
        with open(os.path.join(ROOT, gds), "rb") as file:
            now = hashlib.sha256(file.read()).hexdigest()
    except (OSError, ValueError, KeyError) as error:
        raise ResultsError(f"{cell}: cannot compare {gds} with the run in {report} ({error})") from None
    if now != digest:
        raise ResultsError(f"{gds} has changed since the run in {report}; run it again")
    return os.path.join(ROOT, gds)


def measure(cell, names):
    """Outline of the top cell, and every port label in it, in um."""
    layout = db.Layout()
    layout.read(signed_off_gds(cell))
    top = layout.cell(cell)
    if top is None:
        raise ResultsError(f"{cell}.gds has no cell {cell}")

    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            labels.append((text.string, names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}"),
                           text.x, text.y))

    wanted = ports(cell)
    found = sorted((label for label in labels if label[0] in wanted), key=lambda label: wanted.index(label[0]))
    missing = [name for name in wanted if name not in {label[0] for label in found}]
    if missing:
        raise ResultsError(f"{cell}.gds: no label for the port(s) {', '.join(missing)}")
    return top.dbbox(), found


def main():
    names = layer_names()
    outlines, pins = [], []
    for cell in BLOCKS:
        box, labels = measure(cell, names)
        outlines.append([cell, f"{box.left:.2f}, {box.bottom:.2f}", f"{box.right:.2f}, {box.top:.2f}",
                         f"{box.width():.2f}", f"{box.height():.2f}", f"{box.width() * box.height():.1f}"])
        pins += [[cell, name, layer, f"{x:.2f}", f"{y:.2f}"] for name, layer, x, y in labels]

    gds = " and ".join(f"build/gds/{cell}.gds" for cell in BLOCKS)
    runs = " and ".join(f"`signoff run signoff/{cell}.toml`" for cell in BLOCKS)
    text = ["", f"Measured from {gds} as judged by {runs}, on the sources of revision {revision(RUN)}. "
            "Coordinates are in um in each cell's own frame.", "",
            *list_table(["Block", "Lower left", "Upper right", "Width (um)", "Height (um)", "Area (um2)"], outlines),
            "", *list_table(["Block", "Pin", "Layer", "x (um)", "y (um)"], pins), ""]
    replace_block(SHEET, "pins", text, lambda line: f".. {line}", generator="doc/plots/pin_table.py, make results")
    print(f"pin_table: {SHEET} written")

    for (cell, page), outline in zip(BLOCKS.items(), outlines):
        path = os.path.join(ROOT, "doc", page)
        width, height, area = outline[3:]
        text = ["", f"From build/gds/{cell}.gds as judged by `signoff run signoff/{cell}.toml` on the sources "
                f"of revision {revision(os.path.join(ROOT, 'build', 'signoff', cell))}: the block measures "
                f"{width} um by {height} um, {area} um2.", ""]
        replace_block(path, f"{cell}_outline", text, lambda line: f".. {line}",
                      generator="doc/plots/pin_table.py, make results")
        print(f"pin_table: {path} written")


if __name__ == "__main__":
    if sys.argv[1:]:
        raise SystemExit("usage: $PYTHON_EXE doc/plots/pin_table.py")
    try:
        main()
    except ResultsError as error:
        raise SystemExit(f"pin_table: {error}")
