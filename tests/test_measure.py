# ------------------------------------------------------------------------------
# test_measure.py : known-answer tests of the bench measurements
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def exponential(final, tau, start=0.0, stop=400e-9, points=40001):
    t = [start + (stop - start) * k / (points - 1) for k in range(points)]
    v = [final * (1.0 - math.exp(-(x - start) / tau)) for x in t]
    return t, v


# ---------------------------------------------------------------- settling

def test_settling_of_single_pole_step():
    t, v = exponential(0.2, 2e-9)
    assert measure.settling_time(t, v, 0.0, 1e-3) == pytest.approx(2e-9 * math.log(1000), rel=0.01)


def test_settling_doubles_with_tau():
    t, v = exponential(0.2, 4e-9)
    assert measure.settling_time(t, v, 0.0, 1e-3) == pytest.approx(4e-9 * math.log(1000), rel=0.01)


def test_settling_of_falling_step():
    t, v = exponential(-0.5, 2e-9)
    assert measure.settling_time(t, v, 0.0, 1e-3) == pytest.approx(2e-9 * math.log(1000), rel=0.01)


def test_settling_counts_from_start_edge():
    t, v = exponential(0.2, 2e-9, start=50e-9, stop=450e-9)
    assert measure.settling_time(t, v, 50e-9, 1e-3) == pytest.approx(2e-9 * math.log(1000), rel=0.01)


def test_settling_sees_late_ringing():
    t, v = exponential(0.2, 2e-9)
    v = [value + (0.001 if 100e-9 <= x <= 101e-9 else 0.0) for x, value in zip(t, v)]
    assert measure.settling_time(t, v, 0.0, 1e-3) == pytest.approx(101e-9, rel=0.01)


def test_settling_refuses_zero_final():
    t, v = exponential(0.0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, 0.0, 1e-3)


def test_settling_refuses_garbled_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.settling_time([], [], 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0.0, 1.0], [0.0], 0.0, 1e-3)


# ---------------------------------------------------------------- worst

def test_worst_in_both_orders():
    assert measure.worst({"up": 12.0, "down": 30.0}) == ("down", 30.0)
    assert measure.worst({"down": 30.0, "up": 12.0}) == ("down", 30.0)
    assert measure.worst([("a", 61.0), ("b", 48.0)], key=min) == ("b", 48.0)
    assert measure.worst([("b", 48.0), ("a", 61.0)], key=min) == ("b", 48.0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst({})
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": float("nan"), "b": 1.0})


# ---------------------------------------------------------------- gain

def test_gain_error_known_slope():
    assert measure.gain_error_pct(-0.12, -0.4795, 0.12, 0.4795) == pytest.approx(0.104167, rel=1e-4)


def test_gain_error_either_order_and_sign():
    low_first = measure.gain_error_pct(-0.12, -0.48, 0.12, 0.4794)
    high_first = measure.gain_error_pct(0.12, 0.4794, -0.12, -0.48)
    assert low_first == pytest.approx(high_first)
    inverted = measure.gain_error_pct(-0.12, 0.48, 0.12, -0.48)
    assert inverted == pytest.approx(200.0)


def test_gain_error_catches_half_gain():
    assert measure.gain_error_pct(-0.12, -0.24, 0.12, 0.24) == pytest.approx(50.0)


def test_gain_error_refuses_bad_inputs():
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(0.1, 0.4, 0.1, 0.4)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(-0.1, float("inf"), 0.1, 0.4)


# ---------------------------------------------------------------- phase margin

def two_pole(a0, p1, p2, points=2001):
    freq = [10 ** (1 + 9 * k / (points - 1)) for k in range(points)]
    loop = [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freq]
    return freq, loop


def analytic_margin(a0, p1, p2):
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        magnitude = a0 / math.sqrt((1 + (mid / p1) ** 2) * (1 + (mid / p2) ** 2))
        low, high = (mid, high) if magnitude > 1 else (low, mid)
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2)), low


def test_phase_margin_two_pole():
    freq, loop = two_pole(1000.0, 1e5, 1e8)
    margin, crossing = measure.phase_margin(freq, loop)
    expected_margin, expected_crossing = analytic_margin(1000.0, 1e5, 1e8)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_phase_margin_low_margin_case():
    freq, loop = two_pole(1000.0, 1e5, 1e7)
    margin, _ = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(analytic_margin(1000.0, 1e5, 1e7)[0], abs=0.3)
    assert margin < 25


def test_phase_margin_unwraps_past_180():
    freq = [10 ** (3 + 7 * k / 3000) for k in range(3001)]
    loop = [1e4 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 3e7) ** 3) for f in freq]
    margin, _ = measure.phase_margin(freq, loop)
    assert margin < 0


def test_phase_margin_accepts_integrating_loop():
    freq = [10 ** (5 + 4 * k / 800) for k in range(801)]
    loop = [1e9 / (1j * f * (1 + 1j * f / 1e8)) for f in freq]
    margin, crossing = measure.phase_margin(freq, loop)
    assert crossing == pytest.approx(1e9 / math.sqrt(2 + 2 * math.sqrt(2)) * 1.0, rel=0.5)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossing / 1e8)), abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, [-value for value in loop])


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    freq, loop = two_pole(1000.0, 1e5, 1e8)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, [-value for value in loop])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq[:50], loop[:50])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop[:-1])


def test_middlebrook_recovers_loop_gain():
    loop = 120.0 - 35.0j
    current_ratio = 8.0e4 + 1.0e3j
    voltage_ratio = 1.0 / (1.0 / (1.0 + loop) - 1.0 / (1.0 + current_ratio)) - 1.0
    assert measure.middlebrook(voltage_ratio, current_ratio) == pytest.approx(loop, rel=1e-9)
    assert measure.middlebrook(50.0, 1e15) == pytest.approx(50.0, rel=1e-9)


# ---------------------------------------------------------------- files

def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0.0 1.0\n 1.0 2.0\n")
    assert measure.read_columns(good, 2) == [[0.0, 1.0], [1.0, 2.0]]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.0 1.0\n 1.0 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text(" 0.0 1.0\n 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(short, 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(empty, 2)
    with pytest.raises(FileNotFoundError):
        measure.read_columns(tmp_path / "missing.dat", 2)


def test_sample_interpolates_and_refuses_outside():
    assert measure.sample([0.0, 1.0, 2.0], [0.0, 10.0, 0.0], 0.5) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], 1.5)
