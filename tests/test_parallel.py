import pytest

from kistack.parallel import ParallelError, main, merge

NETLIST = """* extracted
.subckt cell out g x vss
X0 out g x vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u
X1 x g out vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.6u
X2 out g x vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u
X3 out x g vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u
C0 out vss 1.5f
.ends
.subckt other out g x vss
X0 out g x vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.6u
.ends"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_their_sides_kept():
    merged = merge(NETLIST.split("\n"))
    first = devices(merged)[0]
    # X1 lies the other way round, so its drain area adds to the source side
    assert first == ["X0", "out", "g", "x", "vss", "sg13_hv_nmos", "w=10u", "l=0.6u", "ng=2",
                     "ad=5p", "as=5p", "pd=14u", "ps=14u"]


def test_devices_of_another_length_gate_or_subcircuit_stay_apart():
    merged = merge(NETLIST.split("\n"))
    names = [words[0] for words in devices(merged)]
    assert names == ["X0", "X2", "X3", "X0"]
    assert "C0 out vss 1.5f" in merged
    assert devices(merged)[3][6] == "w=2u"


@pytest.mark.parametrize("line", [
    "X0 out g x vss sg13_hv_nmos ad=1p w=5q l=0.6u",
    "X0 out g x vss sg13_hv_nmos ad=1p l=0.6u",
    "X0 out g x vss sg13_hv_nmos w=5u l=0.6u extra",
])
def test_garbled_device_fails(line):
    with pytest.raises(ParallelError):
        merge([line])


def test_command_rewrites_the_file(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert main([str(path)]) == 0
    assert "5 fingers merged into 4 MOS devices" in capsys.readouterr().out
    assert main([str(tmp_path / "absent.spice")]) == 1
