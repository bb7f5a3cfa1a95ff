"""Time-of-flight error budget: the table of doc/tof_budget.rst and the
datasheet's summary line, from the sign-off run and the curves runs.

usage: python3 -m kistack.tof SIGNOFF_FOLDER CONFIG DRIFT_CSV BUDGET_FILE DATASHEET_FILE

SIGNOFF_FOLDER is build/signoff/NAME of `signoff run CONFIG` (its inputs must
match the sources), DRIFT_CSV the drift.csv that `make curves` writes.
"""
import csv
import math
import sys

from kistack.results import (ResultsError, bench_figures, check_inputs, list_table, read_values,
                             replace_block, revision)

RAILS = (("vlogic", "VDDL"), ("vdd", "VDD3"), ("vhv", "VHV"))


def read_drift(path):
    """{(figure, edge): (value, runs)} of drift.csv."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    drift = {}
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
            key = (line["figure"], line["edge"])
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}:{number}: not a figure, edge and number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: {line['figure']} is {value}")
        drift[key] = (value, line.get("runs", ""))
    return drift


def needed(table, key, source):
    if key not in table:
        raise ResultsError(f"{source} has no {' '.join(key) if isinstance(key, tuple) else key}")
    return table[key]


def at_tt(by_where, name, source):
    """The value at tt; a mismatch row's place reads "tt, sigma of 30 samples"."""
    values = [value for where, found in by_where.items() if where.split(",")[0] == "tt" for value in found]
    if not values:
        raise ResultsError(f"{source} has no {name} at tt")
    return max(values, key=abs)


def budget(folder, config, drift_path):
    check_inputs(folder)
    values, _ = read_values(folder)
    model = bench_figures(folder, "model")
    drift = read_drift(drift_path)
    run = f"`signoff run {config}` on revision {revision(folder)}"

    jitters = {edge: needed(model, f"model.jitter_{edge}_ps", folder) for edge in ("rise", "fall")}
    jitter = {edge: at_tt(by_where, f"jitter_{edge}_ps", folder) for edge, by_where in jitters.items()}
    worst_jitter, worst_corner = max((value, corner) for by_where in jitters.values()
                                     for corner, found in by_where.items() for value in found)
    sigma = {edge: at_tt(needed(values, f"delay_sigma_{edge}", folder), f"delay_sigma_{edge}", folder) * 1e3
             for edge in ("rise", "fall")}
    width = at_tt(needed(values, "width_error", folder), "width_error", folder)
    slope = {edge: needed(drift, ("delay_temperature_slope", edge), drift_path)[0] for edge in ("rise", "fall")}
    rails = {rail: {edge: needed(drift, (f"delay_{rail}_sensitivity", edge), drift_path)[0]
                    for edge in ("rise", "fall")} for rail, _ in RAILS}

    # two instances differ by sqrt(2) sigma; the fraction by which the delay
    # moves over the range scales that difference, an estimate and not a run
    pair = {edge: math.sqrt(2) * sigma[edge] for edge in sigma}
    span = 165.0
    delay_tt = {edge: at_tt(needed(values, f"delay_{edge}", folder), f"delay_{edge}", folder) * 1e3
                for edge in ("rise", "fall")}
    pair_drift = {edge: pair[edge] * abs(slope[edge]) * span / delay_tt[edge] for edge in pair}

    def both(table, digits=3):
        return f"{table['rise']:.{digits}g} / {table['fall']:.{digits}g}"

    rows = [
        ["Jitter per shot, rising / falling (estimate from .noise)", f"{both(jitter)} ps rms at tt, "
         f"{worst_jitter:.3g} ps at worst ({worst_corner})", f"model bench of {run}", "remains",
         "remains"],
        ["Delay drift with temperature, rising / falling", f"{both(slope)} ps/K",
         "make curves, pulse bench at tt from -40 to 125 C", "cancels", "cancels, except the "
         "change of the instances' difference (below)"],
    ]
    for rail, label in RAILS:
        rows.append([f"Delay sensitivity to {label}, rising / falling", f"{both(rails[rail])} ps/mV",
                     f"make curves, pulse bench at tt with {label} moved by 50 mV each way", "cancels",
                     "cancels for a shared rail"])
    rows += [
        ["Delay difference between two instances, rising / falling", f"{both(pair)} ps rms",
         f"sqrt(2) times the delay sigma over 30 mismatch samples, {run}", "does not arise",
         "remains as a zero-flow offset"],
        ["Drift of that difference from -40 to 125 C (estimate)", f"{both(pair_drift)} ps rms",
         "the difference scaled by the delay's own change over the range", "does not arise", "remains"],
        ["Width error (output less trigger width)", f"{width:.3g} ns at tt", run, "cancels",
         "its difference between instances remains"],
    ]
    summary = (f"The pulser adds {both(jitter)} ps rms of jitter per shot on the rising and falling edge "
               f"at tt (an estimate from .noise), and its delay drifts by {both(slope)} ps/K. One channel "
               f"firing in both directions cancels all but the jitter. Two channels keep a zero-flow offset "
               f"of {both(pair)} ps rms, which moves by an estimated {both(pair_drift)} ps rms from -40 to "
               f"125 C.")
    return rows, summary


def main(arguments):
    if len(arguments) != 5:
        raise ResultsError("usage: python3 -m kistack.tof SIGNOFF_FOLDER CONFIG DRIFT_CSV BUDGET DATASHEET")
    folder, config, drift, page, sheet = arguments
    rows, summary = budget(folder, config, drift)
    head = ["Term", "Figure", "From", "One channel, both directions", "Two channels"]
    comment = lambda text: f".. {text}"  # noqa: E731
    replace_block(page, "tof", ["", *list_table(head, rows), ""], comment, "kistack/tof.py, make tof")
    replace_block(sheet, "tof", ["", summary, ""], comment, "kistack/tof.py, make tof")
    print(f"kistack.tof: {page} and {sheet} written")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ResultsError as error:
        print(f"kistack.tof: {error}", file=sys.stderr)
        sys.exit(1)
