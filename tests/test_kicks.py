import numpy as np
import pytest

from kistack.kicks import kicks
from kistack.raw import RawFileError, read_raw


def bump(time, at, height):
    return np.where(np.abs(time - at) < 0.5, height, 0.0)


def signals():
    time = np.arange(0, 100.05, 0.1)
    flat = np.ones(len(time))
    return time, {
        "time": time * 1e-9, "v(vdd3)": 3.3 * flat, "v(vhv)": 6.6 * flat,
        # 50 mV over vdd3 at 20 ns, then 80 mV at 70 ns
        "v(low_late)": 3.3 * flat + bump(time, 20, 0.05) + bump(time, 70, 0.08),
        # 80 mV below vss at 20 ns, then 50 mV at 70 ns
        "v(low_early)": bump(time, 20, -0.08) + bump(time, 70, -0.05),
        # 120 mV below vdd3 in the floating domain
        "v(float)": 6.6 * flat - (3.3 + 0.12) * bump(time, 40, 1.0),
        "v(out)": np.interp(time, [0, 50, 60, 100], [0, 0, 6.6, 6.6]),
    }


def test_worst_kick_of_each_node_in_either_order(write_raw):
    time, values = signals()
    raw = read_raw(write_raw(values))
    found = {kick.node: kick for kick in kicks(raw, ["low_late", "low_early", "float", "out"])}

    assert set(found) == {"low_late", "low_early", "float"}
    assert found["low_late"].value == pytest.approx(0.08) and found["low_late"].time == pytest.approx(69.6e-9)
    assert found["low_early"].value == pytest.approx(0.08) and found["low_early"].time == pytest.approx(19.6e-9)
    assert found["float"].domain == "floating" and found["float"].value == pytest.approx(0.12)
    assert found["low_late"].domain == "low"


def test_kicks_are_sorted_worst_first(write_raw):
    raw = read_raw(write_raw(signals()[1]))
    assert [kick.node for kick in kicks(raw, ["low_late", "float"])] == ["float", "low_late"]


def test_missing_node_fails(write_raw):
    raw = read_raw(write_raw(signals()[1]))
    with pytest.raises(RawFileError, match="absent"):
        kicks(raw, ["low_late", "absent"])
