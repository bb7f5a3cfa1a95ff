import os

import pytest

from kistack.netlist import NetlistError, flatten, read_netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_two_level_hierarchy_is_flattened(in_root, cases):
    netlist = read_netlist(os.path.join(cases, "netlist_run.sp"))
    devices = {device.name: device for device in flatten(netlist)}

    assert sorted(devices) == ["xdut.xdrv.xmn3", "xdut.xdrv.xr1", "xdut.xgnd", "xdut.xmp1"]
    assert devices["xdut.xdrv.xmn3"].model == "sg13_hv_nmos"
    assert devices["xdut.xdrv.xmn3"].nodes == {"d": "out", "g": "xdut.xdrv.g", "s": "0", "b": "0"}
    assert devices["xdut.xdrv.xmn3"].parameters == {"w": "1u", "l": "0.6u", "m": "2"}
    assert devices["xdut.xdrv.xr1"].nodes == {"1": "xdut.xdrv.g", "2": "trig", "bn": "0"}
    assert devices["xdut.xmp1"].nodes == {"d": "xdut.mid", "g": "trig", "s": "vhv", "b": "vhv"}
    assert devices["xdut.xgnd"].nodes == {"d": "xdut.spare", "g": "trig", "s": "0", "b": "0"}


def test_deck_cards_are_read(in_root, cases):
    netlist = read_netlist(os.path.join(cases, "netlist_run.sp"))

    assert netlist["parameters"] == {"vhv": "6.6", "vdd": "3.3"}
    assert [instance.name for instance in netlist["instances"]] == ["xdut"]
    assert netlist["subcircuits"]["kistack_drive"].ports == ("a", "y", "m", "vhv", "vss")


def test_project_include_needs_the_project_root(tmp_path, monkeypatch, cases):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(NetlistError, match="netlist_blocks.spice not found"):
        read_netlist(os.path.join(cases, "netlist_run.sp"))


@pytest.mark.parametrize("deck, message", [
    ("netlist_unknown.sp", "nokit_nmos is neither defined nor a kit device"),
    ("netlist_ports.sp", "kistack_pair has 3 ports, 2 nodes given"),
    ("netlist_include.sp", "kistack_absent.spice not found"),
    ("netlist_absent.sp", "cannot read"),
])
def test_bad_netlists_fail(cases, deck, message):
    with pytest.raises(NetlistError, match=message):
        flatten(read_netlist(os.path.join(cases, deck)))
