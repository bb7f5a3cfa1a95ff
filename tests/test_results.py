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
    monkeypatch.setattr(results, "revision", lambda: "abc1234")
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
