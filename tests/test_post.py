import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kistack.post import main, window_mean

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RISES = (100, 900, 1700)


def pulse_signals(trapezoid, stop_ns=2600, out_high=6.6):
    time = np.arange(0, stop_ns + 0.05, 0.1)
    trig = trapezoid(time, [(rise, 384, 1, 1, 1.2) for rise in RISES], 1.2)
    out = trapezoid(time, [(rise + 10, 376.5, 10, 20, out_high) for rise in RISES], 6.6)
    # heavy current outside the three whole periods, which the power window must leave out
    outside = (time < 90) | (time > 2510)
    flat = np.ones(len(time))
    # MN1 off at +2.8 ns and on at +392.2; MP1 on at +5.2 and off at +388.8
    gn = 3.3 - trapezoid(time, [(rise + 2, 390, 1, 1, 3.3) for rise in RISES], 3.3)
    gp = 6.6 - trapezoid(time, [(rise + 5, 383, 1, 1, 3.3) for rise in RISES], 3.3)
    return {
        "time": time * 1e-9, "v(trig)": trig, "v(out)": out, "v(xdut.trigb)": 1.2 - trig,
        "v(xdut.gn)": gn, "v(xdut.gp)": gp,
        "v(vhv)": 6.6 * flat, "v(vdd3)": 3.3 * flat, "v(vddl)": 1.2 * flat,
        "i(vhv)": -2e-3 * trig / 1.2 - 50e-3 * outside,
        "i(vdd3)": 0.2e-3 * flat, "i(vddl)": -0.1e-3 * flat,
    }


def case_folder(folder, cases, monkeypatch, deck, cells):
    """A run folder holding a case's deck as run.sp and the cells it includes."""
    shutil.copy(os.path.join(cases, deck), folder / "run.sp")
    shutil.copy(os.path.join(cases, cells), folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return str(folder)


@pytest.fixture
def run_folder(tmp_path, cases, monkeypatch):
    return case_folder(tmp_path, cases, monkeypatch, "post_pulser_run.sp", "post_pulser_cells.spice")


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def run(bench, capsys, hv=None):
    code = main([bench] + ([hv] if hv else []))
    output = capsys.readouterr()
    return code, output.out, output.err


def test_pulse_from_the_command_line(trapezoid, write_raw, run_folder):
    write_raw(pulse_signals(trapezoid), "pulse.raw", folder=run_folder)
    result = subprocess.run([sys.executable, "-m", "kistack.post", "pulse"], cwd=ROOT,
                            capture_output=True, text=True, env=os.environ, timeout=60)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "good_pulses_pct = 100"
    expected = {"swing_pct": 100, "rise_ns": 8, "fall_ns": 16, "delay_rise_ns": 14.5,
                "delay_fall_ns": 12, "width_error_ns": -2.5,
                "power_mw": 6.6 * 2 * 0.48 - 3.3 * 0.2 + 1.2 * 0.1,
                "dead_rise_ns": 2.4, "dead_fall_ns": 3.4,
                "out_dead_rise_v": 0, "out_dead_fall_v": 6.6 / 20 * 3.4,
                "hv_stress_v": 6.6, "junction_forward_v": 0, "lv_stress_v": 1.2,
                "junction_reverse_pct": 55, "mim_voltage_pct": 44}
    measured = figures(result.stdout)
    assert set(measured) == set(expected) | {"good_pulses_pct"}
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, abs=1e-3), name
    worst_lines = [line for line in lines if "worst" in line]
    assert len(worst_lines) == 5 and not any("=" in line for line in worst_lines)
    assert "xdut.xmn g-d at 120.000 ns" in worst_lines[0]
    assert "mim_voltage_pct worst: xdut.xc plus-minus at 10" in worst_lines[4]


def test_pulse_run_short_of_the_last_period(trapezoid, write_raw, run_folder, capsys):
    write_raw(pulse_signals(trapezoid, stop_ns=2450), "pulse.raw", folder=run_folder)
    code, out, err = run("pulse", capsys)

    assert code == 1
    assert "width_error_ns = -2.5" in out and "power_mw" not in out
    assert "inside the last trigger period" in err and err.count("\n") == 1


def test_pulse_without_output_edges(trapezoid, write_raw, run_folder, capsys):
    write_raw(pulse_signals(trapezoid, out_high=0), "pulse.raw", folder=run_folder)
    code, out, err = run("pulse", capsys)

    assert code == 1
    assert out == "good_pulses_pct = 0\n"
    assert "no complete edge" in err


def test_pulse_with_a_device_node_missing(trapezoid, write_raw, run_folder, capsys):
    signals = pulse_signals(trapezoid)
    del signals["v(xdut.trigb)"]
    write_raw(signals, "pulse.raw", folder=run_folder)
    code, out, err = run("pulse", capsys)

    assert code == 1
    assert "power_mw" in out and "hv_stress_v" not in out
    assert "xdut.trigb" in err


def test_ramp(write_raw, run_folder, capsys):
    time = np.arange(0, 3000.05, 0.5)
    ramp = np.clip(time / 1000, 0, 1)
    settled = np.where(time > 2800, -0.066, 0.5)
    flat = np.ones(len(time))
    write_raw({"time": time * 1e-9, "v(trig)": 0 * flat, "v(out)": settled,
               "v(xdut.trigb)": 1.2 * ramp, "v(vhv)": 6.6 * ramp, "v(vdd3)": 3.3 * ramp,
               "v(vddl)": 1.2 * ramp}, "ramp.raw", folder=run_folder)
    code, out, err = run("ramp", capsys)

    assert code == 0, err
    measured = figures(out)
    assert measured["out_final_pct"] == pytest.approx(1.0, abs=1e-6)
    assert measured["hv_stress_v"] == pytest.approx(6.666)
    assert measured["lv_stress_v"] == pytest.approx(1.2)
    # the pmos well 6.666 V over out against 12 V, the mim at 5.4 V of 15 V
    assert measured["junction_reverse_pct"] == pytest.approx(55.55, abs=1e-6)
    assert measured["mim_voltage_pct"] == pytest.approx(36.0, abs=1e-6)
    assert "junction_reverse_pct worst: xdut.xmp b-d at" in out


def parked_signals(**currents):
    time = np.arange(0, 2000.05, 1.0)
    flat = np.ones(len(time))
    signals = {"time": time * 1e-9, "v(trig)": 0 * flat, "v(out)": 0 * flat,
               "v(xdut.trigb)": 1.2 * flat, "v(vhv)": 6.6 * flat, "v(vdd3)": 3.3 * flat,
               "v(vddl)": 1.2 * flat}
    for rail, (early, late) in currents.items():
        signals[f"i({rail})"] = np.where(time < 1000, early, late)
    return signals


def test_parked(write_raw, run_folder, capsys):
    # vdd3 sinks 2 uA, so its draw is negative
    write_raw(parked_signals(vhv=(-100e-6, -3e-6), vdd3=(-50e-6, 2e-6), vddl=(0, -1e-6)),
              "parked.raw", folder=run_folder)
    code, out, err = run("parked", capsys)

    assert code == 0, err
    measured = figures(out)
    expected = {"hv_current_ua": 3.0, "vhv_current_ua": 3.0, "vdd3_current_ua": -2.0,
                "vddl_current_ua": 1.0, "hv_stress_v": 6.6, "junction_forward_v": 0,
                "junction_reverse_pct": 55, "mim_voltage_pct": 36}
    assert set(measured) == set(expected)
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, abs=1e-6), name
    assert out.splitlines()[0].startswith("hv_current_ua = ")


def test_parked_sums_both_hv_rails(write_raw, run_folder, capsys):
    write_raw(parked_signals(vhv10=(-9e-6, -5e-6), vhv=(-100e-6, -3e-6), vdd3=(0, -40e-6)),
              "parked.raw", folder=run_folder)
    code, out, err = run("parked", capsys, hv="vhv10")

    assert code == 0, err
    measured = figures(out)
    assert measured["hv_current_ua"] == pytest.approx(8.0, abs=1e-9)
    assert measured["vhv10_current_ua"] == pytest.approx(5.0, abs=1e-9)
    assert measured["vhv_current_ua"] == pytest.approx(3.0, abs=1e-9)
    assert measured["vdd3_current_ua"] == pytest.approx(40.0, abs=1e-9)
    assert "vddl_current_ua" not in measured


def test_parked_without_its_hv_rail(write_raw, run_folder, capsys):
    write_raw(parked_signals(vhv=(-100e-6, -3e-6)), "parked.raw", folder=run_folder)
    code, out, err = run("parked", capsys, hv="vhv10")

    assert (code, out) == (1, "")
    assert "vhv10" in err


def test_parked_with_a_device_node_missing(write_raw, run_folder, capsys):
    signals = parked_signals(vhv=(-100e-6, -3e-6))
    del signals["v(xdut.trigb)"]
    write_raw(signals, "parked.raw", folder=run_folder)
    code, out, err = run("parked", capsys)

    assert code == 1
    assert "hv_current_ua = 3" in out and "hv_stress_v" not in out
    assert "xdut.trigb" in err


def shortpulse_signals(trapezoid, out_end):
    time = np.arange(0, 1000.05, 0.1)
    flat = np.ones(len(time))
    # a 2 ns trigger glitch at 300 ns, and out high again from 850 ns unless out_end is 0
    trig = trapezoid(time, [(300, 2, 0.5, 0.5, 1.2)], 1.2)
    out = trapezoid(time, [(310, 8, 5, 5, 3.0), (850, 200, 10, 10, out_end)], 6.6)
    return {"time": time * 1e-9, "v(trig)": trig, "v(out)": out, "v(xdut.trigb)": 1.2 - trig,
            "v(vhv)": 6.6 * flat, "v(vdd3)": 3.3 * flat, "v(vddl)": 1.2 * flat}


def test_shortpulse(trapezoid, write_raw, run_folder, capsys):
    write_raw(shortpulse_signals(trapezoid, 0.0), "shortpulse.raw", folder=run_folder)
    code, out, err = run("shortpulse", capsys)

    assert code == 0, err
    measured = figures(out)
    assert set(measured) == {"hv_stress_v", "junction_forward_v", "junction_reverse_pct",
                             "mim_voltage_pct", "out_final_pct"}
    assert measured["out_final_pct"] == pytest.approx(0.0, abs=1e-9)
    assert measured["hv_stress_v"] == pytest.approx(6.6, abs=1e-6)
    assert measured["mim_voltage_pct"] == pytest.approx(44.0, abs=1e-6)
    assert "mim_voltage_pct worst: xdut.xc plus-minus at 300.500 ns" in out


def test_shortpulse_left_high(trapezoid, write_raw, run_folder, capsys):
    write_raw(shortpulse_signals(trapezoid, 6.6), "shortpulse.raw", folder=run_folder)
    code, out, err = run("shortpulse", capsys)

    assert code == 0, err
    assert figures(out)["out_final_pct"] == pytest.approx(100.0, abs=1e-6)


def test_shortpulse_missing_raw_file(run_folder, capsys):
    code, out, err = run("shortpulse", capsys)
    assert (code, out) == (1, "")
    assert "shortpulse.raw" in err


def test_mismatch(trapezoid, write_raw, run_folder, capsys):
    signals = pulse_signals(trapezoid, stop_ns=800)
    write_raw({name: signals[name] for name in ("time", "v(trig)", "v(out)", "v(vhv)", "v(vddl)")},
              "mismatch.raw", folder=run_folder)
    code, out, err = run("mismatch", capsys)

    assert code == 0, err
    assert figures(out) == {"delay_rise_ns": pytest.approx(14.5, abs=1e-3),
                            "delay_fall_ns": pytest.approx(12.0, abs=1e-3)}


def test_missing_raw_file(run_folder, capsys):
    code, out, err = run("parked", capsys)
    assert (code, out) == (1, "")
    assert "parked.raw" in err and err.count("\n") == 1


def test_garbled_raw_file(run_folder, capsys):
    with open(os.path.join(run_folder, "pulse.raw"), "w") as file:
        file.write("Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    code, out, err = run("pulse", capsys)
    assert (code, out) == (1, "")
    assert "pulse.raw" in err


def test_run_folder_and_bench_are_required(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run("parked", capsys)[0] == 1
    assert run("nokit", capsys)[0] == 2


def test_window_mean_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert window_mean(time, values, 0.5, 2.5) == pytest.approx((0.75 + 1 + 1.75) / 2)


def driver_signals(trapezoid):
    time = np.arange(0, 900.05, 0.1)
    flat = np.ones(len(time))
    in3 = trapezoid(time, [(100, 384, 1, 1, 3.3)], 3.3)
    out = trapezoid(time, [(110, 376.5, 10, 20, 6.6)], 6.6)
    # x2 sits 1.0 V above x1, and 1.5 V for 1 ns at 300 ns
    x2 = 4.0 + trapezoid(time, [(300, 1, 0.1, 0.1, 0.5)], 0.5)
    return {
        "time": time * 1e-9, "v(in3)": in3, "v(out)": out,
        "v(gn)": 3.3 - trapezoid(time, [(102, 390, 1, 1, 3.3)], 3.3),
        "v(gp)": 6.6 - trapezoid(time, [(105, 383, 1, 1, 3.3)], 3.3),
        "v(vhv)": 6.6 * flat, "v(vdd3)": 3.3 * flat,
        "v(xdut.x1)": 3.0 * flat, "v(xdut.x2)": x2, "v(xdut.g3n)": 5.5 * flat,
        "v(xdut.g3p)": 2.0 * flat, "v(xdut.y1)": 5.0 * flat, "v(xdut.y2)": 5.5 * flat,
    }


@pytest.fixture
def driver_folder(tmp_path, cases, monkeypatch):
    return case_folder(tmp_path, cases, monkeypatch, "post_driver_run.sp", "post_driver_cells.spice")


def test_driver(trapezoid, write_raw, driver_folder, capsys):
    write_raw(driver_signals(trapezoid), "driver.raw", folder=driver_folder)
    code, out, err = run("driver", capsys)

    assert code == 0, err
    measured = figures(out)
    expected = {"delay_rise_ns": 14.5, "delay_fall_ns": 12, "rise_ns": 8, "fall_ns": 16,
                "dead_rise_ns": 2.4, "dead_fall_ns": 3.4,
                "g3n_high_v": 5.5, "x2_high_v": 4.0, "g3n_min_v": 5.5, "g3p_max_v": 2.0,
                "mn1_peak_v": 3.3, "mn2_peak_v": 1.5, "mn3_peak_v": 5.5, "mp1_peak_v": 3.3,
                "mp3_peak_v": 5.5}
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, abs=1e-3), name
    assert "mn2_peak_v at: d-s 300." in out
    assert "lv_stress_v" not in measured
    # the load device outside the driver counts only in the bench-wide figure
    assert measured["hv_stress_v"] == pytest.approx(5.5, abs=1e-3)
    assert measured["all_hv_stress_v"] == pytest.approx(6.6, abs=1e-3)
    assert "all_hv_stress_v worst: xload" in out


def test_driver_with_an_inner_node_missing(trapezoid, write_raw, driver_folder, capsys):
    signals = driver_signals(trapezoid)
    del signals["v(xdut.x2)"]
    write_raw(signals, "driver.raw", folder=driver_folder)
    code, out, err = run("driver", capsys)

    assert code == 1
    assert "xdut.x2" in err


@pytest.mark.parametrize("bench", ["fls", "sls", "nchain"])
def test_block_stress_counts_the_block_alone(bench, trapezoid, write_raw, driver_folder, capsys):
    signals = driver_signals(trapezoid)
    if bench == "sls":
        # the sls bench runs to 1.6 us and draws 1 uA of bias from vdd3
        signals = {name: np.concatenate([values, np.full(7000, values[-1])]) for name, values in signals.items()}
        signals["time"] = np.arange(len(signals["time"])) * 0.1e-9
        signals["i(vdd3)"] = np.full(len(signals["time"]), -1e-6)
    write_raw(signals, f"{bench}.raw", folder=driver_folder)
    code, out, err = run(bench, capsys)

    assert code == 0, err
    measured = figures(out)
    assert {name: measured.pop(name) for name in ("hv_stress_v", "junction_forward_v")} == {
        "hv_stress_v": pytest.approx(5.5, abs=1e-3), "junction_forward_v": pytest.approx(1.1, abs=1e-3)}
    if bench == "sls":
        assert measured == {"static_uw": pytest.approx(3.3), "pulse_energy_pj": pytest.approx(0, abs=1e-6),
                            "power_uw": pytest.approx(3.3)}
    assert measured == {} or bench == "sls"
    assert "hv_stress_v worst: xdut." in out


def test_block_bench_without_its_block(trapezoid, write_raw, driver_folder, capsys):
    deck = os.path.join(driver_folder, "run.sp")
    with open(deck) as file:
        text = file.read()
    with open(deck, "w") as file:
        file.write(text.replace("xdut out", "xother out"))
    write_raw(driver_signals(trapezoid), "fls.raw", folder=driver_folder)
    code, out, err = run("fls", capsys)

    assert (code, out) == (1, "")
    assert "no device under xdut." in err
