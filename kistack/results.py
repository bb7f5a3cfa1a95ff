"""Results tables of README.md and doc/datasheet.rst, written from the
spec/values.csv that signoff leaves after a run.

usage: python3 -m kistack.results [--schematic FOLDER] FOLDER CONFIG FILE...
       python3 -m kistack.results --stamp FOLDER...
       python3 -m kistack.results --layout FOLDER CONFIG PAGE

FOLDER is a signoff output folder (build/signoff/NAME) of `signoff run
CONFIG`, and the optional schematic folder one of `signoff sim CONFIG
BENCH... --schematic`. Each FILE holds a block between the lines
"results: begin NAME" and "results: end NAME", NAME being the
configuration's, which is replaced. A .rst FILE also gets the block
NAME_characteristics when the configuration judges any of the datasheet's
characteristics. `--layout` writes a drawn block's own run (DRC, LVS,
extraction and its rows) into its layout page, as the block NAME_checks.

signoff's report.json hashes only the decks and cells that it ran, and names
no revision, so `--stamp FOLDER` records beside each output folder, before
the run, the revision and the hash of every file that makes a figure
(FOLDER.stamp.json). The tables name that revision and refuse a run whose
sources have changed since.
"""
import csv
import glob
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from typing import NamedTuple

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# every file that makes or judges a figure
SOURCES = ("circuits/*.spice", "benches/*.sp", "benches/*/*.sp", "kistack/*.py", "layout/*.tcl",
           "layout/*.py", "signoff/*.toml", "signoff/*/*.toml", "signoff/pending")

# electrical characteristics of the datasheet: label, row, model figure
CHARACTERISTICS = (
    ("Trigger to output delay, rising edge", "delay_rise", "model.delay_rise_ns"),
    ("Trigger to output delay, falling edge", "delay_fall", "model.delay_fall_ns"),
    ("Rise time, 10 to 90 %", "rise_time", "model.rise_ns"),
    ("Fall time, 90 to 10 %", "fall_time", "model.fall_ns"),
    ("Pulse width less trigger width", "width_error", "model.width_error_ns"),
    ("Output swing, share of the HV rail", "swing", None),
    ("Average power, pulsing continuously", "power", None),
    ("Energy per pulse", None, "model.energy_nj"),
    ("Delay jitter, rising edge (estimate from .noise)", None, "model.jitter_rise_ps"),
    ("Delay jitter, falling edge (estimate from .noise)", None, "model.jitter_fall_ps"),
    ("Model delay less extracted delay", None, "model.delay_error_pct"),
    ("Dead time, MN1 off to MP1 on", "dead_rise", None),
    ("Dead time, MP1 off to MN1 on", "dead_fall", None),
    ("HV rail current, output parked low, 125 C", "parked_hv_current", None),
    ("Largest sg13_hv device voltage, pulsing", "hv_stress_pulsing", None),
    ("Largest junction forward bias, pulsing", "junction_pulsing", None),
    ("Largest sg13_lv device voltage, pulsing", "lv_stress_pulsing", None),
    ("Largest sg13_hv device voltage, rail ramp", "hv_stress_ramp", None),
    ("Largest junction forward bias, rail ramp", "junction_ramp", None),
    ("Largest sg13_lv device voltage, rail ramp", "lv_stress_ramp", None),
    ("Output after the rail ramp, share of the HV rail", "settles_low", None),
    ("Largest junction reverse bias, pulsing, share of its breakdown", "junction_reverse_pulsing", None),
    ("Largest MIM voltage, pulsing, share of its breakdown", "mim_voltage_pulsing", None),
    ("Largest junction reverse bias, rail ramp, share of its breakdown", "junction_reverse_ramp", None),
    ("Largest MIM voltage, rail ramp, share of its breakdown", "mim_voltage_ramp", None),
    ("Largest junction reverse bias, output parked low, share of its breakdown", "junction_reverse_parked", None),
    ("Largest MIM voltage, output parked low, share of its breakdown", "mim_voltage_parked", None),
    ("Largest sg13_hv device voltage, short trigger pulses", "shortpulse_hv_stress", None),
    ("Largest junction forward bias, short trigger pulses", "shortpulse_junction", None),
)


class ResultsError(Exception):
    pass


class Row(NamedTuple):
    name: str
    minimum: float
    maximum: float
    unit: str
    about: str
    stretch: bool
    figure: str = ""


class Run(NamedTuple):
    title: str
    values: dict
    netlists: dict


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None


def config_name(config):
    """The configuration's name: its own key, else its file's stem."""
    return read_toml(config).get("name", os.path.splitext(os.path.basename(config))[0])


def read_rows(config):
    """Every [[spec]] row of a configuration and what it includes, in order."""
    settings = read_toml(config)
    rows = []
    if "include" in settings:
        rows += read_rows(settings["include"])
    for spec in settings.get("spec", []):
        rows.append(Row(spec["name"], spec.get("min", -np.inf), spec.get("max", np.inf),
                        spec.get("unit", ""), spec.get("about", spec["name"]),
                        bool(spec.get("stretch", False)), spec.get("figure", "")))
    return rows


def read_values(folder):
    """{row: {where: [values]}} and {row: netlist} from a run's values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None

    values, netlists = {}, {}
    for number, line in enumerate(lines, 2):
        try:
            row, where, value = line["row"], line["where"], float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}:{number}: not a row, place and number") from None
        if not np.isfinite(value):
            raise ResultsError(f"{path}:{number}: {row} is {value}")
        values.setdefault(row, {}).setdefault(where, []).append(value)
        netlists[row] = line.get("netlist") or "unstated"
    if not values:
        raise ResultsError(f"{path}: no figures")
    return values, netlists


def digest(path):
    try:
        with open(path, "rb") as file:
            return hashlib.sha256(file.read()).hexdigest()
    except OSError:
        return None


def source_digests():
    return {path: digest(path) for pattern in SOURCES for path in sorted(glob.glob(pattern))}


def git_revision():
    """The checkout's revision, and whether any tracked file differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ResultsError("the revision cannot be named: git failed") from None
    return head, bool(changes)


def stamp_path(folder):
    return os.path.normpath(folder) + ".stamp.json"


def stamp(folder):
    head, changed = git_revision()
    with open(stamp_path(folder), "w") as file:
        json.dump({"revision": head, "changed": changed, "inputs": source_digests()}, file, indent=1)
    print(f"kistack.results: {stamp_path(folder)} written")


def read_stamp(folder):
    path = stamp_path(folder)
    try:
        with open(path) as file:
            record = json.load(file)
        record["revision"], record["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: cannot read the run's stamp ({error}); "
                           "make signoff and make schematic write it before each run") from None
    return record


def revision(folder):
    record = read_stamp(folder)
    return record["revision"] + (" with uncommitted changes" if record.get("changed") else "")


def check_inputs(folder):
    """Every input that the run's report hashes, and every source that the
    stamp hashes, must equal the file as it is now, so the tables never
    describe other sources."""
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as file:
            report = json.load(file)
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path}: cannot read the run's report ({error})") from None
    for name, value in report.get("inputs", {}).items():
        if digest(name) != value:
            raise ResultsError(f"{name} has changed since the run in {folder}; run it again")
    check_sources(folder)
    return report


def check_sources(folder):
    recorded = read_stamp(folder)["inputs"]
    now = source_digests()
    for name, value in recorded.items():
        if now.get(name) != value:
            raise ResultsError(f"{name} has changed since the run in {folder}; run it again")
    added = sorted(set(now) - set(recorded))
    if added:
        raise ResultsError(f"{added[0]} is new since the run in {folder}; run it again")


def margin(value, row):
    """Distance inside the nearer bound, negative outside."""
    return min(value - row.minimum, row.maximum - value)


def worst(by_where, row):
    """(where, value) of the smallest margin over every place and value."""
    pairs = [(where, value) for where, values in by_where.items() for value in values]
    return min(pairs, key=lambda pair: margin(pair[1], row))


def number(value, row):
    """Three significant digits, or as many more as keep a value on its own
    side of each bound, so a miss never prints as a pass."""
    for digits in range(3, 10):
        text = f"{value:.{digits}g}"
        shown = float(text)
        if all((shown > bound) == (value > bound) and (shown < bound) == (value < bound)
               for bound in (row.minimum, row.maximum) if np.isfinite(bound)):
            return text
    return repr(value)


def limit(row):
    low, high = np.isfinite(row.minimum), np.isfinite(row.maximum)
    if low and high:
        return f"{row.minimum:g} to {row.maximum:g} {row.unit}".strip()
    if high:
        return f"<= {row.maximum:g} {row.unit}".strip()
    return f">= {row.minimum:g} {row.unit}".strip()


def status(by_where, row, pending):
    met = all(margin(value, row) >= 0 for values in by_where.values() for value in values)
    word = "met" if met else "missed"
    if row.stretch:
        return word + " (stretch)"
    if not met and row.name in pending:
        return "missed, pending"
    return word


def read_pending(path, name):
    rows = set()
    with open(path) as file:
        for line in file:
            key = line.split()[0] if line.strip() else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
                rows.add(parts[2].split("/")[0])
    return rows


def summary_table(rows, runs, pending):
    """Markdown: each row's limit, and the worst of each run with its place."""
    head = ["Row", "Limit"]
    for run in runs:
        head += [f"{run.title}, worst", "Where"]
    head.append("Status")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row.name, limit(row)]
        for run in runs:
            by_where = run.values.get(row.name)
            if by_where:
                where, value = worst(by_where, row)
                cells += [number(value, row), where]
            else:
                cells += ["not run", ""]
        main = runs[0].values.get(row.name)
        cells.append(status(main, row, pending) if main else "not run, pending"
                     if row.name in pending else "not run")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def list_table(head, rows):
    """reStructuredText list-table with a header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def corner_table(rows, run, pending, corners=CORNERS):
    """reStructuredText: each row at each corner, for one run."""
    head = ["Row", *corners, "Limit", "Status"]
    body = [head]
    for row in rows:
        by_where = run.values.get(row.name)
        if not by_where:
            continue
        cells = [f"{row.about} ({row.name})"]
        for corner in corners:
            values = by_where.get(corner)
            cells.append(number(worst({corner: values}, row)[1], row) if values else "")
        extra = sorted(set(by_where) - set(corners))
        for where in extra:
            cells[0] += f", {where}: {number(worst({where: by_where[where]}, row)[1], row)}"
        body.append(cells + [limit(row), status(by_where, row, pending)])
    return list_table(body[0], body[1:])


def at_corners(by_where):
    """{corner: values} of the five corners, with any at-point (tt temp=125)
    counted to its corner and mismatch samples left out."""
    found = {}
    for where, values in by_where.items():
        corner, *settings = where.split(" ")
        if corner in CORNERS and all(re.fullmatch(r"\w+=\S+", word) for word in settings):
            found.setdefault(corner, []).extend(values)
    return found


def spread(by_where, row):
    """(min, typ, max) over the corners; typ is the worst at tt, and min and max
    are None when fewer than two corners were run."""
    found = at_corners(by_where or {})
    typical = worst({"tt": found["tt"]}, row)[1] if "tt" in found else None
    if len(found) < 2:
        return None, typical, None
    numbers = [value for values in found.values() for value in values]
    return min(numbers), typical, max(numbers)


UNITS = {"ns": "ns", "ps": "ps", "pct": "%", "nj": "nJ", "mw": "mW", "ohm": "Ohm", "pf": "pF",
         "kohm": "kOhm", "uv": "uV"}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def bench_figures(folder, bench, log="command.log"):
    """{figure: {corner: [values]}} of every `name = number` line that a
    bench printed in a run, read from its log at each corner (command.log of
    a command bench, post.log of a deck's post)."""
    found = {}
    root = os.path.join(folder, "spec", bench)
    for corner in sorted(os.listdir(root)) if os.path.isdir(root) else []:
        path = os.path.join(root, corner, log)
        if not os.path.isfile(path):
            continue
        with open(path) as file:
            for line in file:
                match = FIGURE_LINE.match(line.strip())
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise ResultsError(f"{path}: {line.strip()} is not a number") from None
                found.setdefault(f"{bench}.{match.group(1)}", {}).setdefault(corner, []).append(value)
    return found


RAIL_CURRENTS = (("vhv10", "VHV10"), ("vhv", "VHV"), ("vdd3", "VDD3"), ("vddl", "VDDL"))


def parked_block(folder, source):
    """Every rail's current in each parked run, one row a run, or [] when
    the run has no parked bench."""
    figures = bench_figures(folder, "parked", "post.log")
    rails = [(rail, label) for rail, label in RAIL_CURRENTS if f"parked.{rail}_current_ua" in figures]
    if not rails:
        return []
    runs = sorted({where for rail, _ in rails for where in figures[f"parked.{rail}_current_ua"]},
                  key=lambda where: (CORNERS.index(where.split("_temp_")[0]) if where.split("_temp_")[0]
                                     in CORNERS else len(CORNERS), where))
    body = []
    for where in runs:
        corner, _, temperature = where.partition("_temp_")
        cells = [corner + (f", {temperature} C" if temperature else "")]
        for rail, _ in rails:
            values = figures[f"parked.{rail}_current_ua"].get(where)
            if not values:
                raise ResultsError(f"{folder}: parked run {where} has no {rail}_current_ua")
            cells.append(f"{values[-1]:.3g}")
        body.append(cells)
    return ["", f"From the parked bench of {source}, the mean over the second half of the 4 us run. "
            "A negative current flows back into its rail.", "",
            *list_table(["Corner", *(f"{label} (uA)" for _, label in rails)], body), ""]


POWER_LINES = (
    ("Whole pulser, every rail", "pulse.power_mw", 1.0),
    ("Driver bench, every rail of the driver", "driver.driver_mw", 1.0),
    ("CMUT capacitance, C V^2 f from the swing of OUT", "driver.cmut_cv2f_mw", 1.0),
    ("CMUT resistance, mean of OUT^2 over 80 kOhm", "driver.cmut_r_mw", 1.0),
    ("Driver's own, its rails less the two CMUT lines", "driver.driver_own_mw", 1.0),
    ("of which the dividers, V^2 / R of every rhigh unit", "driver.divider_mw", 1.0),
    ("of which the tap capacitors, C dV^2 f (estimate)", "driver.tap_capacitor_mw", 1.0),
    ("of which the middle-node capacitors, C dV^2 f (estimate)", "driver.middle_node_capacitor_mw", 1.0),
    ("of which the logic loads, C dV^2 f (estimate)", "driver.logic_capacitor_mw", 1.0),
    ("Dead-time pre-charge of OUT, drawn from VDD3 in place of VHV10", "driver.precharge_mw", 1.0),
    ("Gate drive of MN1, the chain's VDD3", "driver.gn_drive_mw", 1.0),
    ("FLS10 and its buffer into MP1, its three rails", "driver.gp_drive_mw", 1.0),
    ("SLS and trigger inverters at 1.25 MHz, VDD3 and VDDL", "sls.power_uw", 1e-3),
)


def power_block(folder, source, benches, corner="tt"):
    """Each line of the power budget as its bench measured it at one corner,
    or [] when the configuration has not every bench of the lines or its
    driver bench does not split the driver's power."""
    needed = {figure.split(".")[0] for _, figure, _ in POWER_LINES}
    if not needed <= set(benches):
        return []
    figures = {}
    for bench in needed:
        for log in ("run.log", "post.log"):
            figures |= bench_figures(folder, bench, log)
    if "driver.divider_mw" not in figures:
        return []
    body = []
    for label, figure, scale in POWER_LINES:
        bench, name = figure.split(".")
        values = figures.get(figure, {}).get(corner)
        if not values:
            raise ResultsError(f"{folder}: the {bench} bench has no {name} at {corner}")
        body.append([label, bench, f"{values[-1] * scale:.3g}"])
    return ["", f"From the benches of {source}, at {corner}, over one 800 ns period. The estimates count "
            "each capacitor as charged once a period through the stack from a rail. Because the taps and "
            "middle nodes pass charge to one another, they add up to more than the driver's own line, "
            "which is measured.", "",
            *list_table(["Line", "Bench", "Power (mW)"], body), ""]


def model_figures(rows, values, folder=None):
    """{figure: (row, by_where)} of every model figure, from the rows that
    judge one and from the model bench's own logs in the run folder."""
    found = {}
    for row in rows:
        if row.figure.startswith("model.") and row.name in values:
            found.setdefault(row.figure, (row, values[row.name]))
    if folder:
        for figure, by_where in bench_figures(folder, "model").items():
            unit = UNITS.get(figure.rsplit("_", 1)[-1], "")
            row = Row(figure, -np.inf, np.inf, unit, figure, False, figure)
            found.setdefault(figure, (row, by_where))
    return found


def characteristics_table(rows, groups, model):
    """reStructuredText: min, typ and max of each characteristic, in one column
    group for each run, and for the model when it has figures. Empty cells are
    figures that the run does not make."""
    by_name = {row.name: row for row in rows}
    head = ["Parameter", "Unit", "Limit"]
    for title, _ in groups:
        head += [f"{title} min", "typ", "max"]
    if model is not None:
        head += ["Model min", "typ", "max"]
    body = [head]

    for label, name, figure in CHARACTERISTICS:
        row = by_name.get(name)
        judged = model.get(figure) if model is not None and figure else None
        if row is None and judged is None:
            continue
        shown = row or judged[0]
        cells = [label, shown.unit, limit(shown) if np.isfinite([shown.minimum, shown.maximum]).any() else ""]
        for _, values in groups:
            by_where = values.get(name) if row else None
            cells += ["" if value is None else number(value, shown) for value in spread(by_where, shown)]
        if model is not None:
            if judged:
                cells += ["" if value is None else number(value, judged[0])
                          for value in spread(judged[1], judged[0])]
            else:
                cells += ["", "", ""]
        body.append(cells)
    return list_table(body[0], body[1:])


def replace_block(path, name, text, comment, generator="kistack/results.py, make results"):
    begin, end = f"results: begin {name}", f"results: end {name}"
    try:
        with open(path) as file:
            lines = file.read().split("\n")
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    starts = [number for number, line in enumerate(lines) if re.search(rf"{begin}(?!\w)", line)]
    ends = [number for number, line in enumerate(lines) if re.search(rf"{end}(?!\w)", line)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ResultsError(f"{path}: needs exactly one '{begin}' line and one '{end}' line after it")
    block = [comment(f"{begin} (generated by {generator}; do not edit)")]
    block += text + [comment(end)]
    lines[starts[0]:ends[0] + 1] = block
    with open(path, "w") as file:
        file.write("\n".join(lines))


def netlists(config):
    """Which cells the configuration simulates from their drawn layouts."""
    settings = read_toml(config)
    library = settings.get("library", {})
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        drawn = library.get("cells", [])
    others = [cell for cell in library.get("cells", []) if cell not in drawn]
    if not drawn:
        return "every cell from its schematic"
    text = f"{', '.join(drawn)} from the extracted layout"
    return text + (f", {', '.join(others)} from the schematic" if others else "")


def crossed(folder, config, path):
    """One table of every row at the configuration's own corners, from the
    runs of make crossed, each in folder/BENCH.CORNER."""
    corners = [corner["name"] for corner in read_toml(config).get("corner", [])]
    values, kinds = {}, {}
    runs = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not runs:
        raise ResultsError(f"{folder}: no runs")
    for name in runs:
        found, labels = read_values(os.path.join(folder, name))
        kinds.update(labels)
        for row, by_where in found.items():
            for where, numbers in by_where.items():
                values.setdefault(row, {}).setdefault(where, []).extend(numbers)
    check_sources(folder)
    text = ["", f"From `make crossed` on the sources of revision {revision(folder)}: "
            f"{', '.join(runs)}.", "",
            *corner_table(read_rows(config), Run("crossed", values, kinds), set(), corners), ""]
    replace_block(path, config_name(config), text, lambda line: f".. {line}",
                  generator="kistack/results.py, make crossed_table")
    print(f"kistack.results: {path} written")
    return 0


LAYOUT_CHECKS = (("drc", "DRC, the kit's KLayout deck"), ("lvs", "LVS, Magic and netgen"),
                 ("pex", "extraction, capacitance only"))


def layout_block(folder, config):
    """The drawn block's own sign-off run as the layout page gives it: DRC,
    LVS, extraction, its figures and each row, from the run's report."""
    report = check_inputs(folder)
    checks = report.get("checks", {})
    body = []
    for check, label in LAYOUT_CHECKS:
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise ResultsError(f"{folder}: the run has no {check} result")
        body += [[f"{label} ({check})", f"{item['status']}: {item['text']}"] for item in items]
    for figure, value in sorted(report.get("figures", {}).items()):
        if figure.endswith((".area_um2", ".wiring_fF")):
            body.append([f"``{figure}``", f"{value:.1f}"])
    for item in checks.get("spec", {}).get("items", []):
        if item["name"] != "corners":
            body.append([f"row {item['name']}", f"{item['status']}: {item['text']}"])
    return ["", f"From `signoff run {config}` on the sources of revision {revision(folder)} "
            f"(verdict {report['verdict']}).", "", *list_table(["Check", "Result"], body), ""]


def main(arguments):
    if arguments[:1] == ["--stamp"]:
        for folder in arguments[1:]:
            stamp(folder)
        return 0
    if arguments[:1] == ["--layout"]:
        if len(arguments) != 4:
            raise ResultsError("usage: python3 -m kistack.results --layout FOLDER CONFIG PAGE")
        folder, config, page = arguments[1:]
        replace_block(page, f"{config_name(config)}_checks", layout_block(folder, config), lambda line: f".. {line}")
        print(f"kistack.results: {page} written")
        return 0
    if arguments[:1] == ["--crossed"]:
        if len(arguments) != 4:
            raise ResultsError("usage: python3 -m kistack.results --crossed FOLDER CONFIG FILE")
        return crossed(*arguments[1:])
    schematic = None
    if arguments[:1] == ["--schematic"]:
        if len(arguments) < 2:
            raise ResultsError("--schematic needs a folder")
        schematic, arguments = arguments[1], arguments[2:]
    if len(arguments) < 3:
        raise ResultsError("usage: python3 -m kistack.results [--schematic FOLDER] FOLDER CONFIG FILE...")
    folder, config, files = arguments[0], arguments[1], arguments[2:]

    name = config_name(config)
    report = check_inputs(folder)
    rows = read_rows(config)
    pending = read_pending("signoff/pending", name)
    commit = revision(folder)
    runs = [Run("Sign-off", *read_values(folder))]
    if schematic:
        check_sources(schematic)
        runs.append(Run("Schematic", *read_values(schematic)))

    source = (f"From `signoff run {config}` on the sources of revision {commit} "
              f"(verdict {report['verdict']}; {netlists(config)})")
    if schematic:
        source += (f", and the schematic column from `signoff sim {config} ... --schematic` "
                   "on the same sources")
    readme = [source + ". Worst is over every corner and sample at which the row is run.",
              "", *summary_table(rows, runs, pending), ""]
    drawn = [f"{figure.split('.')[0]} {value:.1f} um2"
             for figure, value in sorted(report.get("figures", {}).items())
             if figure.endswith(".area_um2")]
    if drawn:
        readme += [f"Drawn area: {', '.join(drawn)}.", ""]
    sheet = []
    for run in runs:
        title = "sign-off run" if run is runs[0] else "schematic run"
        sheet += ["", f"{source}: the {title}.", "", *corner_table(rows, run, pending), ""]

    if drawn:
        sheet += [f"Drawn area: {', '.join(drawn)}.", ""]
    characteristics = characteristics_block(config, commit, report, rows, runs, schematic, folder)
    run = f"`signoff run {config}` on the sources of revision {commit}"
    parked = parked_block(folder, run)
    benches = [bench["name"] for bench in read_toml(config).get("bench", [])]
    power = power_block(folder, run, benches)

    for path in files:
        if path.endswith(".md"):
            replace_block(path, name, ["", *readme], lambda text: f"<!-- {text} -->")
        else:
            replace_block(path, name, sheet, lambda text: f".. {text}")
            if characteristics:
                replace_block(path, f"{name}_characteristics", characteristics, lambda text: f".. {text}")
            if parked:
                replace_block(path, f"{name}_parked", parked, lambda text: f".. {text}")
            if power:
                replace_block(path, f"{name}_power", power, lambda text: f".. {text}")
        print(f"kistack.results: {path} written")
    return 0


def characteristics_block(config, commit, report, rows, runs, schematic, folder=None):
    """The datasheet's block of min, typ and max, or [] when the configuration
    has none of its rows."""
    names = {row.name for row in rows}
    model = model_figures(rows, runs[0].values, folder) or None
    if not any(name in names for _, name, _ in CHARACTERISTICS) and not model:
        return []

    drawn = netlists(config) != "every cell from its schematic"
    first = "Extracted" if drawn else "Schematic"
    groups = [(first, runs[0].values)]
    text = [f"The {first.lower()} group is from `signoff run {config}` on the sources of revision {commit} "
            f"(verdict {report['verdict']}; {netlists(config)})."]
    if schematic:
        groups.insert(0, ("Schematic", runs[1].values))
        text.append(f"The schematic group is from `signoff sim {config} ... --schematic` on the same sources.")
    if model:
        text.append("The model group is from the model bench of the same sign-off run.")
    notes = []
    if drawn and not schematic:
        notes.append("No schematic run was given, so the schematic group is left out.")
    if not model:
        notes.append("The sign-off run has no figures of the model bench yet, so the model group is left out.")
    notes.append("Min and max are over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and typ is "
                 "the tt figure. A row run at tt alone has no min or max.")
    return ["", " ".join(text), "", " ".join(notes), "", *characteristics_table(rows, groups, model), ""]


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ResultsError as error:
        print(f"kistack.results: {error}", file=sys.stderr)
        sys.exit(1)
