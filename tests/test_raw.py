import numpy as np
import pytest

from kistack.raw import RawFileError, read_raw

TIME = np.linspace(0, 10e-9, 11)
SIGNALS = {
    "time": TIME,
    "V(OUT)": np.linspace(0, 6.6, 11),
    "v(xdut.xdrv.x1)": np.full(11, 3.3),
    "i(vhv)": np.full(11, -1e-3),
}


@pytest.mark.parametrize("binary", [True, False])
def test_reads_names_time_and_signals(write_raw, binary):
    raw = read_raw(write_raw(SIGNALS, binary=binary))

    assert raw.names == ["time", "v(out)", "v(xdut.xdrv.x1)", "i(vhv)"]
    assert np.allclose(raw.time, TIME)
    assert np.allclose(raw.signal("out"), SIGNALS["V(OUT)"])
    assert np.allclose(raw.signal("V(out)"), SIGNALS["V(OUT)"])
    assert np.allclose(raw.signal("xdut.xdrv.x1"), 3.3)
    assert np.allclose(raw.signal("i(vhv)"), -1e-3)
    assert np.all(raw.signal("0") == 0) and np.all(raw.signal("gnd") == 0)


@pytest.mark.parametrize("binary", [True, False])
def test_reads_complex_values(write_raw, binary):
    frequency = np.array([1e3, 1e4, 1e5])
    gain = np.array([1 + 2j, 0.5 - 1j, -0.25 + 0.125j])
    raw = read_raw(write_raw({"frequency": frequency + 0j, "v(out)": gain}, binary=binary))

    assert np.allclose(raw.time, frequency)
    assert np.allclose(raw.signal("out"), gain)


def test_reads_first_plot_only(write_raw, tmp_path):
    first = write_raw(SIGNALS, name="first.raw")
    second = write_raw({**SIGNALS, "V(OUT)": np.zeros(11)}, name="second.raw")
    both = tmp_path / "both.raw"
    both.write_bytes(open(first, "rb").read() + open(second, "rb").read())

    assert np.allclose(read_raw(str(both)).signal("out"), SIGNALS["V(OUT)"])


def test_missing_node_names_it(write_raw):
    raw = read_raw(write_raw(SIGNALS))
    with pytest.raises(RawFileError, match=r"xdut\.x2"):
        raw.signal("xdut.x2")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(str(tmp_path / "absent.raw"))


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_data(write_raw, tmp_path, binary):
    data = open(write_raw(SIGNALS, binary=binary), "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8] if binary else data[:-60])

    with pytest.raises(RawFileError, match="truncated"):
        read_raw(str(cut))


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"No. Points: 11", b"Points 11"),
    (b"Binary:", b"Bin:"),
    (b"\t1\tV(OUT)", b"\t7\tV(OUT)"),
])
def test_garbled_header(write_raw, tmp_path, old, new):
    data = open(write_raw(SIGNALS), "rb").read()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(old, new, 1))

    with pytest.raises(RawFileError):
        read_raw(str(garbled))


def test_garbled_ascii_value(write_raw, tmp_path):
    data = open(write_raw(SIGNALS, binary=False), "rb").read()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"6.600000000000000e+00", b"6.6OOe+00", 1))

    with pytest.raises(RawFileError, match="garbled"):
        read_raw(str(garbled))


@pytest.mark.parametrize("bad", [np.nan, 2e-9])
def test_bad_time_axis(write_raw, bad):
    time = TIME.copy()
    time[5] = bad
    with pytest.raises(RawFileError, match="time axis"):
        read_raw(write_raw({**SIGNALS, "time": time}))
