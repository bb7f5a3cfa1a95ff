import json
import math

import pytest

from kistack import tof
from kistack.results import ResultsError

DRIFT = """figure,edge,value,unit,runs
delay_temperature_slope,rise,40,ps/K,a
delay_temperature_slope,fall,33,ps/K,a
delay_vlogic_sensitivity,rise,-3,ps/mV,b
delay_vlogic_sensitivity,fall,-2,ps/mV,b
delay_vdd_sensitivity,rise,-4,ps/mV,c
delay_vdd_sensitivity,fall,-5,ps/mV,c
delay_vhv_sensitivity,rise,-0.5,ps/mV,d
delay_vhv_sensitivity,fall,0.25,ps/mV,d
"""
VALUES = """row,where,value,unit,netlist
delay_sigma_rise,"tt, sigma of 30 samples",0.05,ns,configured
delay_sigma_fall,"tt, sigma of 30 samples",0.1,ns,configured
delay_rise,tt,16.5,ns,configured
delay_fall,tt,13.2,ns,configured
width_error,tt,-3.3,ns,configured
"""


def run_folder(tmp_path, model="jitter_rise_ps = 0.3\njitter_fall_ps = 0.1\n"):
    folder = tmp_path / "run"
    (folder / "spec" / "model" / "tt").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "spec" / "model" / "tt" / "command.log").write_text(model)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    drift = tmp_path / "drift.csv"
    drift.write_text(DRIFT)
    return str(folder), str(drift)


def test_pair_terms(tmp_path, monkeypatch):
    monkeypatch.setattr(tof, "revision", lambda folder: "abc1234")
    monkeypatch.setattr(tof, "check_inputs", lambda folder: None)
    folder, drift = run_folder(tmp_path)
    rows, summary = tof.budget(folder, "signoff/kistack.toml", drift)
    table = {row[0]: row[1] for row in rows}

    # sqrt(2) of 50 and 100 ps, then scaled by 40 ps/K over 165 K on 16.5 ns and 33 ps/K on 13.2 ns
    assert table["Delay difference between two instances, rising / falling"] == "70.7 / 141 ps rms"
    assert table["Drift of that difference from -40 to 125 C (estimate)"] == "28.3 / 58.3 ps rms"
    assert math.isclose(math.sqrt(2) * 50 * 40 * 165 / 16500, 28.28, rel_tol=1e-3)
    assert table["Delay sensitivity to VDD3, rising / falling"] == "-4 / -5 ps/mV"
    assert table["Jitter per shot, rising / falling (estimate from .noise)"].startswith("0.3 / 0.1 ps rms")
    assert "estimate from .noise" in summary


def test_a_missing_model_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tof, "revision", lambda folder: "abc1234")
    monkeypatch.setattr(tof, "check_inputs", lambda folder: None)
    folder, drift = run_folder(tmp_path, model="jitter_rise_ps = 0.3\n")
    with pytest.raises(ResultsError, match="jitter_fall_ps"):
        tof.budget(folder, "signoff/kistack.toml", drift)


def test_a_garbled_drift_line_fails(tmp_path):
    path = tmp_path / "drift.csv"
    path.write_text("figure,edge,value,unit,runs\ndelay_temperature_slope,rise,fast,ps/K,a\n")
    with pytest.raises(ResultsError, match="drift.csv:2"):
        tof.read_drift(str(path))
