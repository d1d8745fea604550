# ------------------------------------------------------------------------------
# test_tracking.py : r_f per code, sweep reading and the r_f optimum
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import tracking  # noqa: E402

RF = {code: 9300.0 / (1 + 0.146 * code) for code in range(8)}


def bowl(optimum, floor=15.0, curvature=400.0):
    return {code: floor + curvature * (math.log(RF[code]) - math.log(optimum)) ** 2 for code in range(8)}


def write_sweep(path, settling, failed=()):
    lines = ["# settling against trim code, made by a test", "code,settling_ns,worst_step,status"]
    for code, value in settling.items():
        status = "failed: timestep too small" if code in failed else "ok"
        lines.append(f"{code},{'' if code in failed else f'{value:.3f}'},d-3hi,{status}")
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- optimum

def test_optimum_of_a_known_bowl():
    rf_opt, best = tracking.optimum_resistance(bowl(6300.0), RF)
    assert rf_opt == pytest.approx(6300.0, rel=1e-6)
    assert best == 3


def test_optimum_follows_the_minimum_either_way():
    low, _ = tracking.optimum_resistance(bowl(5000.0), RF)
    high, _ = tracking.optimum_resistance(bowl(8000.0), RF)
    assert low == pytest.approx(5000.0, rel=1e-6)
    assert high == pytest.approx(8000.0, rel=1e-6)


def test_optimum_at_an_end_code_is_refused():
    with pytest.raises(measure.MeasureError):
        tracking.optimum_resistance(bowl(12000.0), RF)
    with pytest.raises(measure.MeasureError):
        tracking.optimum_resistance(bowl(3000.0), RF)


def test_k_of_a_code_twice_the_optimum():
    rf_opt, _ = tracking.optimum_resistance(bowl(RF[4]), RF)
    assert RF[1] / rf_opt == pytest.approx(RF[1] / RF[4])
    assert RF[1] / rf_opt > 1.3


# ---------------------------------------------------------------- sweep file

def test_sweep_skips_failed_codes(tmp_path):
    settling = bowl(6300.0)
    path = write_sweep(tmp_path / "sweep.csv", settling, failed=(7,))
    read = tracking.read_sweep(path)
    assert 7 not in read
    assert read[3] == pytest.approx(settling[3], abs=1e-3)


def test_sweep_with_too_few_codes_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.csv", bowl(6300.0), failed=(0, 1, 2, 3, 4, 5))
    with pytest.raises(measure.MeasureError):
        tracking.read_sweep(path)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("code,settling_ns,worst_step,status\n2,fast,d-3hi,ok\n3,15,d-3hi,ok\n4,16,d-3hi,ok\n")
    with pytest.raises(measure.MeasureError):
        tracking.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tracking.read_sweep(tmp_path / "absent.csv")


# ---------------------------------------------------------------- r_f from the log

def test_resistances_from_the_log():
    log = "\n".join(f"rf{code} = {RF[code]:.6e}" for code in range(8))
    assert tracking.parse_resistances(log) == pytest.approx(RF)


def test_missing_or_negative_resistance_fails():
    lines = [f"rf{code} = {RF[code]:.6e}" for code in range(8)]
    with pytest.raises(measure.MeasureError):
        tracking.parse_resistances("\n".join(lines[:-1]))
    lines[2] = "rf2 = -4.1e+03"
    with pytest.raises(measure.MeasureError):
        tracking.parse_resistances("\n".join(lines))


def test_deck_sets_each_code_on_the_trim_pins():
    deck = tracking.resistance_deck(".param vdd=1.08\n.temp 27", "cells.spice")
    runs = deck.split("op\n")
    assert len(runs) == 9
    assert "alter vt0 dc = 1.08" in runs[5] and "alter vt1 dc = 0" in runs[5] and "alter vt2 dc = 1.08" in runs[5]
