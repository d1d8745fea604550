# ------------------------------------------------------------------------------
# test_layout_netlist.py : schematic reader and size check of the layout
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import netlist  # noqa: E402

CELLS = """\
* two levels, one wire load
.subckt inner a b g vss
XM1  a   g  mid vss sg13_lv_nmos w=2u l=0.3u
XR1  mid b  vss rppd w=0.5u
+ l=6u                                  $ continued
XW1  a   vss cparasitic c=3f
.ends inner

.subckt top in out en vss
XI   in  out en vss inner
XC   out in  cap_cmim w=9.08u l=9.08u m=2
.ends top
"""

SIZES = {
    "inner": {"XM*": ("nmos", 2.0, 0.3, 1, 1), "XR1": ("rppd", 0.5, 6.0, 1, 1)},
    "top": {"XC": ("cmim", 9.08, 9.08, 2, 2)},
}


@pytest.fixture
def devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return {d.name: d for d in netlist.flatten(netlist.read([path]), "top")}


# ---------------------------------------------------------------- reader

def test_nets_map_through_the_hierarchy(devices):
    assert devices["XI.XM1"].nets == {"d": "in", "g": "en", "s": "XI.mid", "b": "vss"}
    assert devices["XI.XR1"].nets == {"a": "XI.mid", "b": "out", "body": "vss"}
    assert devices["XC"].nets == {"top": "out", "bot": "in"}


def test_continuation_and_comment_are_read(devices):
    assert devices["XI.XR1"].params == {"w": "0.5u", "l": "6u"}
    assert devices["XI.XW1"].kind == "wire"


def test_values_carry_their_prefix():
    assert netlist.value("9.08u") == pytest.approx(9.08e-6)
    assert netlist.value("3f") == pytest.approx(3e-15)
    assert netlist.value("2meg") == pytest.approx(2e6)


# ---------------------------------------------------------------- size check

def test_equal_sizes_give_no_error(devices):
    assert netlist.size_errors(devices.values(), SIZES) == []


@pytest.mark.parametrize("drawn, given", [(4.0, "2u"), (1.0, "2u")])
def test_width_differs_in_both_directions(devices, drawn, given):
    sizes = {**SIZES, "inner": {**SIZES["inner"], "XM*": ("nmos", drawn, 0.3, 1, 1)}}
    errors = netlist.size_errors(devices.values(), sizes)
    assert errors == [f"XI.XM1: w is 2.0 in the schematic, {drawn} in the layout"]


def test_multiplier_and_kind_are_checked(devices):
    sizes = {**SIZES, "top": {"XC": ("cmim", 9.08, 9.08, 1, 1)},
             "inner": {**SIZES["inner"], "XM*": ("pmos", 2.0, 0.3, 1, 1)}}
    errors = netlist.size_errors(devices.values(), sizes)
    assert "XC: m is 2 in the schematic, 1 in the layout" in errors
    assert "XI.XM1: kind is nmos in the schematic, pmos in the layout" in errors


@pytest.mark.parametrize("drawn, given", [(4, 2), (1, 2)])
def test_fingers_follow_ng_times_m(tmp_path, drawn, given):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt top a g s b\nXM1 a g s b sg13_lv_nmos w=8u l=0.3u ng={given}\n.ends top\n")
    found = netlist.flatten(netlist.read([path]), "top")
    sizes = {"top": {"XM1": ("nmos", 8.0, 0.3, 1, drawn)}}
    assert netlist.size_errors(found, sizes) == [f"XM1: fingers is {given} in the schematic, {drawn} in the layout"]
    sizes = {"top": {"XM1": ("nmos", 8.0, 0.3, 1, given)}}
    assert netlist.size_errors(found, sizes) == []


def test_device_missing_from_the_table(devices):
    sizes = {"inner": SIZES["inner"]}
    assert netlist.size_errors(devices.values(), sizes) == ["no size for XC (top XC)"]


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read([tmp_path / "absent.spice"])


@pytest.mark.parametrize("line", ["R1 a b 1k", "XQ a b c d nokit_nmos w=1u l=1u", "XM a b sg13_lv_nmos"])
def test_garbled_device_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt top a b c d\n{line}\n.ends top\n")
    with pytest.raises(ValueError):
        netlist.flatten(netlist.read([path]), "top")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        netlist.value("2.0x")


def test_unknown_top_fails(devices, tmp_path):
    path = tmp_path / "cells.spice"
    with pytest.raises(KeyError):
        netlist.flatten(netlist.read([path]), "mdac")
