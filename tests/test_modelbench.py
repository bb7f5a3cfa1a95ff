import os
import subprocess
import sys

import numpy as np
import pytest

from kistack import model, modelbench
from kistack.raw import RawFile


def ramps():
    """a rises through 1 V at 10 ns, b falls through 1 V at 13 ns, c never moves."""
    time = np.linspace(0, 40e-9, 4001)
    a = np.clip((time - 9e-9) / 2e-9, 0, 1) * 2
    b = 2 - np.clip((time - 12e-9) / 2e-9, 0, 1) * 2
    c = np.zeros_like(time)
    return RawFile("case", "ramps", "Transient Analysis", ["time", "v(a)", "v(b)", "v(c)"],
                   np.column_stack([time, a, b, c]))


def test_delay_from_one_node_to_the_next():
    raw = ramps()
    assert modelbench.delay_ns(raw, ("a", 1.0, 1), ("b", 1.0, -1), "case") == pytest.approx(3.0, abs=1e-6)


def test_a_missing_edge_names_its_term_and_node():
    raw = ramps()
    with pytest.raises(modelbench.BenchError, match="pcmd gate: no rising crossing of c"):
        modelbench.delay_ns(raw, ("a", 1.0, 1), ("c", 1.0, 1), "pcmd gate")


def test_the_edge_must_follow_its_start():
    raw = ramps()
    with pytest.raises(modelbench.BenchError, match="no falling crossing of b after 20.0 ns"):
        modelbench.edge(raw, "b", 1.0, -1, 20e-9, "case")


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# rail argument

def test_each_rail_names_its_own_decks():
    assert modelbench.PULSERS["vhv"].decks["driver"] == "benches/driver.sp"
    assert modelbench.PULSERS["vhv10"].decks["driver"] == "benches/kistack10/driver.sp"
    assert modelbench.PULSERS["vhv10"].decks["fls_noise"] == "benches/model/fls10_noise.sp"
    assert (modelbench.PULSERS["vhv10"].hv, modelbench.PULSERS["vhv10"].gp_low) == ("vhv10", "vhv")


def test_every_deck_is_in_the_tree():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for pulser in modelbench.PULSERS.values():
        assert {"sls", "nchain", "driver", "pulse", "sls_noise", "fls_noise"} <= set(pulser.decks)
        assert set(pulser.figures) <= set(pulser.decks)
        for deck in pulser.decks.values():
            assert os.path.isfile(os.path.join(root, deck)), deck


@pytest.mark.parametrize("arguments", [[], ["vhv"], ["vhv10"]])
def test_a_known_rail_goes_on_to_the_environment(arguments, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert modelbench.main(arguments) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [[""], ["vhv1o"], ["VHV 10"], ["vdd3"], ["vhv10", "vhv"]])
def test_a_garbled_or_empty_rail_is_refused(arguments, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    assert modelbench.main(arguments) == 2
    assert "usage: python3 -m kistack.modelbench [vhv|vhv10]" in capsys.readouterr().err


def test_a_garbled_rail_fails_from_the_command_line():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run([sys.executable, "-m", "kistack.modelbench", "vhv100"], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""


# driver terms of the 10 V pulser

def driver10_signals(trapezoid):
    """One pulse of the 10 V driver bench: GP swings between VHV and VHV10 and
    OUT to VHV10. Each 50 % crossing is named below in ns."""
    time = np.arange(200, 1200.05, 0.1)
    flat = np.ones(len(time))
    in3 = trapezoid(time, [(300, 384, 1, 1, 3.3), (1100, 50, 1, 1, 3.3)], 3.3)       # 300.5, 684.5, 1100.5
    ncmd = 3.3 - trapezoid(time, [(301, 391, 1, 1, 3.3)], 3.3)                        # 301.5, 692.5
    gn = 3.3 - trapezoid(time, [(303, 392, 1, 1, 3.3)], 3.3)                          # 303.5, 695.5
    pcmd = trapezoid(time, [(306, 380, 1, 1, 3.3)], 3.3)                              # 306.5
    gp = 9.9 - trapezoid(time, [(310, 370, 2, 2, 3.3)], 3.3)                          # 311 at 8.25 V
    out = trapezoid(time, [(312, 385, 10, 8, 9.9)], 9.9)                              # 317, 701
    kick = np.where((time > 312) & (time < 322), 10e-3, 0.0)
    return {
        "time": time * 1e-9, "v(in3)": in3, "v(ncmd)": ncmd, "v(gn)": gn, "v(pcmd)": pcmd,
        "v(gp)": gp, "v(out)": out,
        "v(vhv10)": 9.9 * flat, "v(vhv)": 6.6 * flat, "v(vdd3)": 3.3 * flat,
        "i(vhv10)": -1e-3 * flat - kick, "i(vhv)": -0.1e-3 * flat, "i(vdd3)": -0.05e-3 * flat,
    }


def test_driver_terms_of_the_10v_pulser(trapezoid, write_raw, tmp_path):
    write_raw(driver10_signals(trapezoid), "driver.raw", folder=tmp_path)
    terms = modelbench.driver_terms(str(tmp_path), modelbench.PULSERS["vhv10"])

    assert terms["ncmd_gate_ns"] == pytest.approx(1.0, abs=1e-6)
    assert terms["pcmd_gate_ns"] == pytest.approx(3.0, abs=1e-6)
    assert terms["fls_ns"] == pytest.approx(4.5, abs=1e-6)
    assert terms["pmos_gate_ns"] == pytest.approx(6.0, abs=1e-6)
    assert terms["tbbm_ns"] == pytest.approx(8.0, abs=1e-6)
    assert terms["nmos_gate_ns"] == pytest.approx(5.5, abs=1e-6)
    assert terms["vhv"] == pytest.approx(9.9)

    # 10 to 90 % in 8 and 6.4 ns
    assert terms["pmos_ohm"] == pytest.approx(model.on_resistance(8.0, 15.0, 80.0), rel=1e-4)
    assert terms["nmos_ohm"] == pytest.approx(model.on_resistance(6.4, 15.0, 80.0), rel=1e-4)

    # 9.9 mW, 0.66 mW and 0.165 mW, and 0.99 nJ beyond the 15 pF and 80 kOhm load over 384 ns
    assert terms["static_mw"] == pytest.approx(10.725, rel=1e-6)
    load_nj = 15e-3 * 9.9 ** 2 + 9.9 ** 2 / 80e3 * 384
    assert terms["switching_nj"] == pytest.approx(0.99 - load_nj, abs=1e-3)


def test_the_6v6_levels_do_not_fit_the_10v_driver(trapezoid, write_raw, tmp_path):
    write_raw(driver10_signals(trapezoid), "driver.raw", folder=tmp_path)
    with pytest.raises(modelbench.BenchError, match="fls: no falling crossing of gp"):
        modelbench.driver_terms(str(tmp_path), modelbench.PULSERS["vhv"])


def test_pcmd_slew_at_the_threshold(write_raw, tmp_path):
    # pcmd rises at 2 V/ns from 150 ns, gp falls from VHV10 to VHV from 152 ns
    time = np.arange(0, 200.001, 0.01)
    flat = np.ones(len(time))
    pcmd = np.clip((time - 150) * 2, 0, 3.3)
    gp = 9.9 - np.clip(time - 152, 0, 3.3)
    write_raw({"time": time * 1e-9, "v(pcmd)": pcmd, "v(gp)": gp, "v(vhv)": 6.6 * flat,
               "v(vhv10)": 9.9 * flat}, "fls_slew.raw", folder=tmp_path)
    slew = modelbench.pcmd_slew(str(tmp_path), 1.54, modelbench.PULSERS["vhv10"])
    assert slew == pytest.approx(2.0, rel=1e-6)


def test_pcmd_slew_needs_gp_to_follow(write_raw, tmp_path):
    time = np.arange(0, 200.001, 0.01)
    flat = np.ones(len(time))
    pcmd = np.clip((time - 150) * 2, 0, 3.3)
    write_raw({"time": time * 1e-9, "v(pcmd)": pcmd, "v(gp)": 9.9 * flat, "v(vhv)": 6.6 * flat,
               "v(vhv10)": 9.9 * flat}, "fls_slew.raw", folder=tmp_path)
    with pytest.raises(modelbench.BenchError, match="fls slew: no falling crossing of gp"):
        modelbench.pcmd_slew(str(tmp_path), 1.54, modelbench.PULSERS["vhv10"])
