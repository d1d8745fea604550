# ------------------------------------------------------------------------------
# test_layout_wiring.py : per-net totals of the extracted wiring
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import wiring  # noqa: E402

EXTRACTED = """\
* mdac, extracted by Magic
.subckt mdac outp outn vss
X0 outp outn cap_cmim l=9.08u w=9.08u
Cw0 outp vss 2e-14
Cw1 outp outn 4f
Cw2 outn vss 0.01p
Cw3 outp xota_zp 3e-15
Cw4 outp vss 1e-14
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "mdac.spice"
    path.write_text(text)
    return path


@pytest.fixture
def pairs(tmp_path):
    return wiring.read(write(tmp_path, EXTRACTED))


# ---------------------------------------------------------------- known answers

def test_totals_add_ground_and_coupling(pairs):
    (net, total, ground, name, top), = wiring.totals(pairs, ["outp"])
    assert (net, name) == ("outp", "outn")
    assert total == pytest.approx(37.0)
    assert ground == pytest.approx(30.0)
    assert top == pytest.approx(4.0)


def test_coupling_counts_on_both_nets(pairs):
    (_, total, ground, name, top), = wiring.totals(pairs, ["outn"])
    assert total == pytest.approx(14.0)
    assert ground == pytest.approx(10.0)
    assert (name, top) == ("outp", pytest.approx(4.0))


def test_device_capacitors_are_not_wiring(pairs):
    assert "cap_cmim" not in pairs["outp"]
    assert sum(pairs["outn"].values()) == pytest.approx(14e-15)


@pytest.mark.parametrize("first, second", [("4f", "3e-15"), ("3e-15", "4f")])
def test_largest_neighbour_in_either_order(tmp_path, first, second):
    text = f".subckt t\nC1 a b {first}\nC2 a c {second}\n.ends\n"
    (_, total, _, name, top), = wiring.totals(wiring.read(write(tmp_path, text)), ["a"])
    expected = "b" if first == "4f" else "c"
    assert (name, top, total) == (expected, pytest.approx(4.0), pytest.approx(7.0))


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["Cw0 outp vss 2x", "Cw0 outp vss", "Cw0 outp vss -1f"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(ValueError):
        wiring.read(write(tmp_path, f".subckt t\n{line}\n.ends\n"))


def test_netlist_without_wiring_fails(tmp_path):
    with pytest.raises(ValueError):
        wiring.read(write(tmp_path, ".subckt t a b\nX0 a b cap_cmim l=2u w=2u\n.ends\n"))


def test_absent_net_fails(pairs):
    with pytest.raises(KeyError):
        wiring.totals(pairs, ["sump"])
