import os

import numpy as np
import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")


def raw_text(signals, binary=True):
    names = list(signals)
    data = np.column_stack([np.asarray(signals[name]) for name in names])
    is_complex = np.iscomplexobj(data)

    lines = [
        "Title: * kistack test",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data)}",
        "Variables:",
    ]
    for number, name in enumerate(names):
        kind = "time" if number == 0 else "current" if name.lower().startswith("i(") else "voltage"
        lines.append(f"\t{number}\t{name}\t{kind}")

    if binary:
        lines.append("Binary:")
        numbers = np.stack([data.real, data.imag], axis=-1) if is_complex else data.real
        return ("\n".join(lines) + "\n").encode() + numbers.astype("<f8").tobytes()

    lines.append("Values:")
    for point, row in enumerate(data):
        text = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                for value in row]
        lines.append(f" {point}\t{text[0]}")
        lines.extend(f"\t{value}" for value in text[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def pulse_train(time, pulses, full_swing):
    """Pulses of (start, width, rise, fall, high) on a zero baseline, times in ns.

    rise and fall are the times a full_swing edge would take, so an edge of
    lower height keeps the same slope and the same threshold timing near zero.
    """
    corners = [(time[0], 0.0)]
    for start, width, rise, fall, high in pulses:
        corners += [(start, 0.0), (start + rise * high / full_swing, high),
                    (start + width, high), (start + width + fall * high / full_swing, 0.0)]
    corners.append((time[-1], 0.0))
    return np.interp(time, *zip(*corners))


@pytest.fixture
def write_raw(tmp_path):
    def write(signals, name="test.raw", binary=True, folder=None):
        path = os.path.join(folder or tmp_path, name)
        with open(path, "wb") as file:
            file.write(raw_text(signals, binary))
        return path
    return write


@pytest.fixture
def trapezoid():
    return pulse_train


@pytest.fixture
def cases():
    return CASES
