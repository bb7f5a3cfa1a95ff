import hashlib
import json
import os

import numpy as np
import pytest

from kistack.results import (ResultsError, Row, check_inputs, number, read_values, replace_block,
                             status, worst)

STRESS = Row("hv_stress", -np.inf, 3.6, "V", "stress", False)
WIDTH = Row("width_error", -8.0, 8.0, "ns", "width", False)
SWING = Row("swing", 94.0, np.inf, "%", "swing", False)


def write_values(folder, text):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as file:
        file.write(text)
    return str(folder)


@pytest.mark.parametrize("value, row, text", [
    (3.6004, STRESS, "3.6004"),
    (3.59996, STRESS, "3.59996"),
    (3.6, STRESS, "3.6"),
    (0.30338, Row("junction", -np.inf, 0.3, "V", "", False), "0.303"),
    (93.99, SWING, "93.99"),
    (-8.004, WIDTH, "-8.004"),
    (1.5123, STRESS, "1.51"),
])
def test_a_miss_never_rounds_into_a_pass(value, row, text):
    assert number(value, row) == text


def test_worst_is_the_smallest_margin_in_either_order():
    assert worst({"tt": [3.5], "ff_hot": [3.7]}, STRESS) == ("ff_hot", 3.7)
    assert worst({"ff_hot": [3.7], "tt": [3.5]}, STRESS) == ("ff_hot", 3.7)
    assert worst({"tt": [94.5], "ss_hot": [99.0]}, SWING) == ("tt", 94.5)
    assert worst({"ss_hot": [99.0], "tt": [94.5]}, SWING) == ("tt", 94.5)
    # both bounds: the value nearer either edge
    assert worst({"tt": [-2.0], "ss_cold": [7.5], "ff_hot": [-7.0]}, WIDTH) == ("ss_cold", 7.5)
    assert worst({"ff_hot": [-7.9], "ss_cold": [7.5]}, WIDTH) == ("ff_hot", -7.9)


def test_status_of_a_miss_names_its_pending_row():
    assert status({"tt": [3.5]}, STRESS, set()) == "met"
    assert status({"tt": [3.5], "ff_hot": [3.7]}, STRESS, {"hv_stress"}) == "missed, pending"
    assert status({"ff_hot": [3.7]}, STRESS, set()) == "missed"
    assert status({"ff_hot": [3.7]}, STRESS._replace(stretch=True), set()) == "missed (stretch)"


def test_values_are_read_by_row_and_place(tmp_path):
    folder = write_values(tmp_path, "row,where,value,unit,netlist\n"
                                    "swing,tt,99.8,%,schematic\nswing,ff_hot,99.7,%,extracted\n"
                                    "swing,ff_hot,99.5,%,extracted\n")
    values, netlists = read_values(folder)
    assert values == {"swing": {"tt": [99.8], "ff_hot": [99.7, 99.5]}}
    assert netlists == {"swing": "extracted"}


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nswing,tt,high,%,schematic\n",
    "row,where,value,unit,netlist\nswing,tt,nan,%,schematic\n",
    "row,where,value,unit,netlist\n",
    "name,corner\nswing,tt\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ResultsError):
        read_values(write_values(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(ResultsError, match="cannot read"):
        read_values(str(tmp_path))


def test_a_run_of_other_sources_is_refused(tmp_path, monkeypatch):
    from kistack import results
    monkeypatch.setattr(results, "read_stamp", lambda folder: {"revision": "abc1234", "inputs": {}})
    monkeypatch.setattr(results, "source_digests", dict)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "deck.sp").write_text("title\n")
    digest = hashlib.sha256(b"title\n").hexdigest()
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {"deck.sp": digest}}))
    assert check_inputs(str(tmp_path))["verdict"] == "OPEN"

    (tmp_path / "deck.sp").write_text("changed\n")
    with pytest.raises(ResultsError, match="deck.sp has changed"):
        check_inputs(str(tmp_path))


def test_block_is_replaced_between_its_own_markers(tmp_path):
    path = tmp_path / "notes.md"
    path.write_text("top\n<!-- results: begin kistack -->\nold\n<!-- results: end kistack -->\n"
                    "<!-- results: begin kistack_fls -->\nkept\n<!-- results: end kistack_fls -->\n")
    replace_block(str(path), "kistack", ["new"], lambda text: f"<!-- {text} -->")
    lines = path.read_text().splitlines()
    assert lines[2] == "new" and "old" not in lines and "kept" in lines
    # a second pass finds the generated markers again
    replace_block(str(path), "kistack", ["newer"], lambda text: f"<!-- {text} -->")
    assert "newer" in path.read_text() and "new\n" not in path.read_text()


def test_block_without_markers_fails(tmp_path):
    path = tmp_path / "notes.md"
    path.write_text("<!-- results: begin kistack_fls -->\n<!-- results: end kistack_fls -->\n")
    with pytest.raises(ResultsError, match="results: begin kistack'"):
        replace_block(str(path), "kistack", ["new"], lambda text: text)


def test_crossed_table_gathers_every_run_at_the_configuration_corners(tmp_path, monkeypatch):
    from kistack import results
    monkeypatch.setattr(results, "read_stamp", lambda folder: {"revision": "abc1234", "inputs": {}})
    monkeypatch.setattr(results, "source_digests", dict)
    config = tmp_path / "crossed.toml"
    config.write_text('[[corner]]\nname = "ss_cold_high"\n[[corner]]\nname = "ff_hot_low"\n'
                      '[[spec]]\nname = "stress"\nfigure = "b.s"\nmax = 3.6\nunit = "V"\n')
    for run, corner, value in (("b.ss_cold_high", "ss_cold_high", 3.5), ("b.ff_hot_low", "ff_hot_low", 3.7)):
        write_values(tmp_path / "runs" / run, f"row,where,value,unit,netlist\nstress,{corner},{value},V,schematic\n")
    page = tmp_path / "crossed.rst"
    page.write_text(".. results: begin crossed\n.. results: end crossed\n")

    results.crossed(str(tmp_path / "runs"), str(config), str(page))
    text = page.read_text()
    assert "revision abc1234" in text and "b.ff_hot_low, b.ss_cold_high" in text
    cells = [line.strip() for line in text.splitlines() if line.strip().startswith(("* -", "-"))]
    assert cells[cells.index("* - stress (stress)") + 1:][:4] == ["- 3.5", "- 3.7", "- <= 3.6 V", "- missed"]


CASES = os.path.join(os.path.dirname(__file__), "cases")


def table_cells(lines):
    """{first cell: the other cells} of a list-table."""
    table, cells = {}, None
    for line in lines:
        if line.startswith("   * - "):
            cells = table.setdefault(line[7:], [])
        elif line.startswith("     - ") or line == "     -":
            cells.append(line[7:])
    return table


def test_characteristics_land_in_their_group_and_column():
    from kistack.results import CHARACTERISTICS, characteristics_table, model_figures, read_rows
    rows = read_rows(os.path.join(CASES, "results_model.toml"))
    extracted, _ = read_values(os.path.join(CASES, "results_model"))
    schematic, _ = read_values(os.path.join(CASES, "results_model_schematic"))
    model = model_figures(rows, extracted)
    table = table_cells(characteristics_table(rows, [("Schematic", schematic), ("Extracted", extracted)], model))
    label = {name or figure: text for text, name, figure in CHARACTERISTICS}

    assert table["Parameter"] == ["Unit", "Limit", "Schematic min", "typ", "max", "Extracted min", "typ", "max",
                                  "Model min", "typ", "max"]
    assert table[label["delay_rise"]] == ["ns", "<= 30 ns", "9.39", "13.8", "21.7", "12.4", "18.5", "29.1",
                                          "11.8", "17.2", "27.8"]
    # no model figure for the rise time: empty, never zero
    assert table[label["rise_time"]][2:] == ["6.04", "8.59", "13", "6.1", "8.8", "13.2", "", "", ""]
    # tt alone has no spread
    assert table[label["power"]][2:] == ["", "1.59", "", "", "1.62", "", "", "", ""]
    # at-points count to their corner, and a run without the row leaves its cells empty
    assert table[label["parked_hv_current"]][2:] == ["", "", "", "1.45", "1.91", "2.67", "", "", ""]
    # model only; typ is the worst of the two tt figures
    assert table[label["model.delay_error_pct"]] == ["%", "-10 to 10 %", "", "", "", "", "", "",
                                                     "-7.5", "4.5", "6.5"]
    assert label["fall_time"] not in table


def test_the_model_group_is_left_out_when_the_run_has_no_model_figures(tmp_path, monkeypatch):
    from kistack import results
    monkeypatch.setattr(results, "read_stamp", lambda folder: {"revision": "abc1234", "inputs": {}})
    monkeypatch.setattr(results, "source_digests", dict)
    folder = tmp_path / "run"
    with open(os.path.join(CASES, "results_model", "spec", "values.csv")) as file:
        kept = [line for line in file if not line.startswith("model_")]
    write_values(folder, "".join(kept))
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    page = tmp_path / "sheet.rst"
    page.write_text(".. results: begin results_model\n.. results: end results_model\n"
                    ".. results: begin results_model_characteristics\n"
                    ".. results: end results_model_characteristics\n")

    assert results.main(["--schematic", os.path.join(CASES, "results_model_schematic"), str(folder),
                         os.path.join(CASES, "results_model.toml"), str(page)]) == 0
    text = page.read_text()
    block = text[text.index("begin results_model_characteristics"):]
    assert "no figures of the model bench yet" in block and "Model min" not in block
    assert "revision abc1234" in block and "Schematic min" in block


def test_the_model_group_is_written_from_the_sign_off_run(tmp_path, monkeypatch):
    from kistack import results
    monkeypatch.setattr(results, "read_stamp", lambda folder: {"revision": "abc1234", "inputs": {}})
    monkeypatch.setattr(results, "source_digests", dict)
    page = tmp_path / "sheet.rst"
    page.write_text(".. results: begin results_model\n.. results: end results_model\n"
                    ".. results: begin results_model_characteristics\n"
                    ".. results: end results_model_characteristics\n")

    assert results.main([os.path.join(CASES, "results_model"), os.path.join(CASES, "results_model.toml"),
                         str(page)]) == 0
    block = page.read_text().split("begin results_model_characteristics")[1]
    assert "from the model bench of the same sign-off run" in block and "Model min" in block
    assert "schematic group is left out" in block and "Schematic min" not in block


def test_model_figures_come_from_the_model_bench_logs(tmp_path):
    from kistack.results import bench_figures, model_figures
    for corner, energy in (("tt", "1.29716"), ("ss_hot", "1.31")):
        log = tmp_path / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"term_fls_ns = 4.43\nenergy_nj = {energy}\nkistack.modelbench: done\n")

    figures = bench_figures(str(tmp_path), "model")
    assert figures["model.energy_nj"] == {"ss_hot": [1.31], "tt": [1.29716]}
    found = model_figures([], {}, str(tmp_path))
    row, by_where = found["model.energy_nj"]
    assert row.unit == "nJ" and by_where["tt"] == [1.29716]
    assert found["model.term_fls_ns"][0].unit == "ns"


def test_a_garbled_model_log_line_fails(tmp_path):
    from kistack.results import bench_figures
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("energy_nj = 1.2.3\n")
    with pytest.raises(ResultsError, match="not a number"):
        bench_figures(str(tmp_path), "model")


def stamped_project(tmp_path, monkeypatch, changed=False):
    from kistack import results
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(results, "git_revision", lambda: ("abc1234", changed))
    (tmp_path / "kistack").mkdir(exist_ok=True)
    (tmp_path / "kistack" / "stress.py").write_text("a = 1\n")
    (tmp_path / "run").mkdir(exist_ok=True)
    (tmp_path / "run" / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    results.stamp("run")
    return results


def test_the_stamp_names_the_revision_of_the_run(tmp_path, monkeypatch):
    results = stamped_project(tmp_path, monkeypatch)
    assert results.revision("run") == "abc1234"
    assert results.check_inputs("run")["verdict"] == "OPEN"

    results = stamped_project(tmp_path, monkeypatch, changed=True)
    assert results.revision("run") == "abc1234 with uncommitted changes"


def test_a_changed_measure_refuses_the_run(tmp_path, monkeypatch):
    results = stamped_project(tmp_path, monkeypatch)
    (tmp_path / "kistack" / "stress.py").write_text("a = 2\n")
    with pytest.raises(ResultsError, match="kistack/stress.py has changed"):
        results.check_inputs("run")


def test_a_new_source_refuses_the_run(tmp_path, monkeypatch):
    results = stamped_project(tmp_path, monkeypatch)
    (tmp_path / "kistack" / "edges.py").write_text("b = 1\n")
    with pytest.raises(ResultsError, match="kistack/edges.py is new"):
        results.check_inputs("run")


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"inputs": {}})])
def test_a_missing_or_garbled_stamp_fails(tmp_path, monkeypatch, text):
    results = stamped_project(tmp_path, monkeypatch)
    os.remove("run.stamp.json")
    if text is not None:
        (tmp_path / "run.stamp.json").write_text(text)
    with pytest.raises(ResultsError, match="cannot read the run's stamp"):
        results.revision("run")


def test_a_configuration_with_no_drawn_block_has_a_schematic_group(tmp_path, monkeypatch):
    from kistack import results
    monkeypatch.setattr(results, "read_stamp", lambda folder: {"revision": "abc1234", "inputs": {}})
    monkeypatch.setattr(results, "source_digests", dict)
    config = tmp_path / "schematic.toml"
    with open(os.path.join(CASES, "results_model.toml")) as file:
        config.write_text(file.read().split("\n\n", 1)[1])
    page = tmp_path / "sheet.rst"
    page.write_text(".. results: begin schematic\n.. results: end schematic\n"
                    ".. results: begin schematic_characteristics\n"
                    ".. results: end schematic_characteristics\n")

    assert results.main([os.path.join(CASES, "results_model"), str(config), str(page)]) == 0
    block = page.read_text().split("begin schematic_characteristics")[1]
    assert "The schematic group is from `signoff run" in block and "every cell from its schematic" in block
    assert "Schematic min" in block and "Extracted min" not in block and "left out" not in block


def write_bench_log(folder, bench, corner, log, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


def write_parked(folder, where, text):
    write_bench_log(folder, "parked", where, "post.log", text)


def test_parked_block_lists_every_rail_of_every_run(tmp_path):
    from kistack.results import parked_block
    write_parked(tmp_path, "ff_hot_temp_125", "hv_current_ua = 3\nvhv_current_ua = 3\nvdd3_current_ua = -2.5\n"
                 "vddl_current_ua = 0.01\n")
    write_parked(tmp_path, "tt", "hv_current_ua = 1\nvhv_current_ua = 1\nvdd3_current_ua = 120\n"
                 "vddl_current_ua = 0\n")
    text = "\n".join(parked_block(str(tmp_path), "a run"))
    assert "VHV (uA)" in text and "VHV10" not in text
    cells = [line.strip() for line in text.splitlines() if line.strip().startswith(("* -", "-"))]
    assert cells[4:8] == ["* - tt", "- 1", "- 120", "- 0"]
    assert cells[8:12] == ["* - ff_hot, 125 C", "- 3", "- -2.5", "- 0.01"]


def test_parked_block_refuses_a_run_without_a_rail(tmp_path):
    from kistack.results import parked_block
    write_parked(tmp_path, "tt", "vhv_current_ua = 1\nvdd3_current_ua = 120\n")
    write_parked(tmp_path, "ss_hot", "vhv_current_ua = 1\n")
    with pytest.raises(ResultsError, match="ss_hot has no vdd3_current_ua"):
        parked_block(str(tmp_path), "a run")
    assert parked_block(str(tmp_path / "none"), "a run") == []


POWER_LOGS = (
    ("pulse", "post.log", "power_mw = 2.85\n"),
    ("driver", "run.log", "driver_mw = 2.81\ncmut_cv2f_mw = 1.83\ncmut_r_mw = 0.58\ndriver_own_mw = 0.4\n"
                          "gn_drive_mw = 0.005\ngp_drive_mw = 0.034\n"),
    ("driver", "post.log", "divider_mw = 0.12\ntap_capacitor_mw = 0.2\nmiddle_node_capacitor_mw = 0.13\n"
                           "logic_capacitor_mw = 0.01\nprecharge_mw = 0.046\n"),
    ("sls", "post.log", "power_uw = 4.3\n"),
)


def test_power_block_gives_every_line_at_tt(tmp_path):
    from kistack.results import power_block
    for bench, log, text in POWER_LOGS:
        write_bench_log(tmp_path, bench, "tt", log, text)
        write_bench_log(tmp_path, bench, "ff_hot", log, text.replace("= ", "= 9"))
    text = "\n".join(power_block(str(tmp_path), "a run", ["pulse", "driver", "sls"]))
    cells = [line.strip() for line in text.splitlines() if line.strip().startswith(("* -", "-"))]
    assert cells[3:6] == ["* - Whole pulser, every rail", "- pulse", "- 2.85"]
    assert cells[-3:] == ["* - SLS and trigger inverters at 1.25 MHz, VDD3 and VDDL", "- sls", "- 0.0043"]
    assert "- 9" not in text


def test_power_block_refuses_a_missing_line(tmp_path):
    from kistack.results import power_block
    assert power_block(str(tmp_path), "a run", ["pulse", "driver", "sls"]) == []
    for bench, log, text in POWER_LOGS:
        write_bench_log(tmp_path, bench, "tt", log, text.replace("gp_drive_mw = 0.034\n", ""))
    with pytest.raises(ResultsError, match="driver bench has no gp_drive_mw at tt"):
        power_block(str(tmp_path), "a run", ["pulse", "driver", "sls"])


def test_power_block_is_for_the_pulser_alone(tmp_path):
    from kistack.results import power_block
    for bench, log, text in POWER_LOGS:
        write_bench_log(tmp_path, bench, "tt", log, text)
    assert power_block(str(tmp_path), "a block run", ["driver"]) == []


def write_block_run(folder, report):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))


BLOCK_REPORT = {
    "verdict": "PASS", "inputs": {},
    "figures": {"cell_a.area_um2": 1234.56, "cell_a.wiring_fF": 98.7},
    "checks": {
        "drc": {"status": "pass", "items": [{"name": "cell_a", "status": "pass", "text": "no violation"}]},
        "lvs": {"status": "pass", "items": [{"name": "cell_a", "status": "pass", "text": "9 devices and 3 ports match"}]},
        "pex": {"status": "pass", "items": [{"name": "cell_a", "status": "pass", "text": "99 fF of wiring"}]},
        "spec": {"status": "pass", "items": [{"name": "stress", "status": "pass", "text": "3.5 V (at most 3.6)"},
                                             {"name": "corners", "status": "pass", "text": "tt"}]},
    },
}


def test_layout_block_gives_the_block_run(tmp_path, monkeypatch):
    from kistack import results
    from kistack.results import layout_block
    monkeypatch.setattr(results, "check_sources", lambda folder: None)
    monkeypatch.setattr(results, "revision", lambda folder: "abc1234")
    write_block_run(tmp_path / "run", BLOCK_REPORT)
    text = "\n".join(layout_block(str(tmp_path / "run"), "signoff/cell_a.toml"))
    assert "revision abc1234 (verdict PASS)" in text
    for expected in ("- pass: 9 devices and 3 ports match", "- ``cell_a.area_um2``", "- 1234.6",
                     "- row stress", "- pass: 3.5 V (at most 3.6)"):
        assert expected in text
    assert "row corners" not in text


def test_layout_block_refuses_a_run_without_drc(tmp_path, monkeypatch):
    from kistack import results
    from kistack.results import layout_block
    monkeypatch.setattr(results, "check_sources", lambda folder: None)
    report = json.loads(json.dumps(BLOCK_REPORT))
    del report["checks"]["drc"]
    write_block_run(tmp_path / "run", report)
    with pytest.raises(ResultsError, match="no drc result"):
        layout_block(str(tmp_path / "run"), "signoff/cell_a.toml")
