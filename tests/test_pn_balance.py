# ------------------------------------------------------------------------------
# test_pn_balance.py : P/N twin balance of the extracted wiring
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import pn_balance  # noqa: E402
import wiring  # noqa: E402

EXTRACTED = """\
* mdac, extracted by Magic
.subckt mdac outp outn vss
Cw0 outp vss 10f
Cw1 outn vss 9f
Cw2 outp xota_tail 2f
Cw3 outn xota_tail 1.5f
Cw4 outp outn 1f
Cw5 xota_d1p xota_s1p 3f
Cw6 xota_d1n xota_s1n 2f
Cw7 xota_d1p vss 1f
Cw8 xota_d1n vss 2f
Cw9 refp vss 5f
Cw10 refn vss 1f
.ends
"""


def write(tmp_path, text, name="mdac.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows(tmp_path, text=EXTRACTED, required=("outp",)):
    return {r[0]: r for r in pn_balance.balance(wiring.read(write(tmp_path, text)), required)}


# ---------------------------------------------------------------- known answers

def test_totals_and_mismatch(tmp_path):
    p, n, total_p, total_n, mismatch, couplings = rows(tmp_path)["outp"]
    assert (p, n) == ("outp", "outn")
    assert (total_p, total_n) == (pytest.approx(13.0), pytest.approx(11.5))
    assert mismatch == pytest.approx(100 * 1.5 / 12.25)


def test_couplings_against_the_twin_neighbour(tmp_path):
    found = rows(tmp_path)
    assert found["outp"][5] == [("xota_tail", pytest.approx(2.0), "xota_tail", pytest.approx(1.5)),
                                ("outn", pytest.approx(1.0), "outp", pytest.approx(1.0))]
    assert found["xota_d1p"][5] == [("xota_s1p", pytest.approx(3.0), "xota_s1n", pytest.approx(2.0))]


@pytest.mark.parametrize("first, second, sign", [("10f", "9f", 1), ("9f", "10f", -1)])
def test_mismatch_sign_in_both_orders(tmp_path, first, second, sign):
    text = f".subckt t\nC1 sump vss {first}\nC2 sumn vss {second}\n.ends\n"
    (_, _, _, _, mismatch, _), = pn_balance.balance(wiring.read(write(tmp_path, text)), ["sump"])
    assert mismatch == pytest.approx(sign * 100 * 1.0 / 9.5)


@pytest.mark.parametrize("net, mate", [
    ("selp0", "seln0"), ("selpb1", "selnb1"), ("rp2p", "rn2n"), ("rn0p", "rp0n"),
    ("xtrp_g2b", "xtrn_g2b"), ("xota_o1p", "xota_o1n"), ("bot0p", "bot0n"), ("refp", None),
    ("vdd", None),
])
def test_twin_names(net, mate):
    assert pn_balance.twin(net) == mate


def test_reference_rails_are_not_twins(tmp_path):
    assert "refp" not in rows(tmp_path)


# ---------------------------------------------------------------- pass and fail

def test_main_fails_over_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(pn_balance, "REQUIRED", [])
    out = tmp_path / "pn.csv"
    assert pn_balance.main([str(write(tmp_path, EXTRACTED)), str(out)]) == 1
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# ") and "pn_balance.py" in lines[0]
    assert any(line.startswith("outp,outn,13.00,11.50,+12.24,fail") for line in lines)


def test_main_passes_within_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(pn_balance, "REQUIRED", [])
    text = ".subckt t\nC1 sump vss 10f\nC2 sumn vss 10.15f\n.ends\n"
    out = tmp_path / "pn.csv"
    assert pn_balance.main([str(write(tmp_path, text)), str(out)]) == 0
    assert "sump,sumn,10.00,10.15,-1.49,pass" in out.read_text()


# ---------------------------------------------------------------- bad input

def test_missing_twin_fails(tmp_path):
    with pytest.raises(KeyError):
        rows(tmp_path, required=("outp", "bot0p"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pn_balance.main([str(tmp_path / "absent.spice"), str(tmp_path / "pn.csv")])


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        pn_balance.main([str(write(tmp_path, ".subckt t\nC1 outp vss 2x\n.ends\n")), str(tmp_path / "pn.csv")])
