# ------------------------------------------------------------------------------
# test_thresholds.py : threshold search against a sub-ADC of known thresholds
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = (-312.5, -187.5, -62.5, 62.5, 187.5, 312.5)
COMMON_MODES = ("cm570", "cm600", "cm630")


def search(tmp_path, offsets_mv=(0,) * 6, cmslopes=(0,) * 6, swapped=(), dead=(), dead_above=None, stub=None):
    stub = stub or ROOT / "tests/cases/ideal_subadc.spice"
    dead_above = dead_above or {}
    deck = (ROOT / "benches/thresholds.sp").read_text()
    include = ".include ../cells/subadc.spice"
    assert include in deck
    params = [
        f".param offset{k}={offsets_mv[k] / 1000:.6f} cmslope{k}={cmslopes[k]} swap{k}={int(k in swapped)}"
        f" dead{k}={int(k in dead)} deadabove{k}={dead_above.get(k, 10)}"
        for k in range(6)
    ]
    title, body = deck.split("\n", 1)
    text = "\n".join([title, ".param vdd=1.2", ".temp 27", *params, body.replace(include, f".include {stub}")])
    (tmp_path / "thresholds.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "thresholds.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


def test_ideal_thresholds_are_found_at_every_common_mode(tmp_path):
    figures = search(tmp_path)
    for k, ideal in enumerate(IDEAL):
        for cm in COMMON_MODES:
            assert figures[f"threshold{k}_{cm}_mv"] == pytest.approx(ideal, abs=0.5)
    assert figures["threshold_error_mv"] < 0.5
    assert figures["threshold_cm_shift_mv"] < 0.5
    assert figures["widened_searches"] == 0
    assert figures["invalid_decisions"] == 0


def test_offsets_and_worst_comparator_in_both_orders(tmp_path):
    first = search(tmp_path, offsets_mv=(0, -12, 0, 7, 0, 0))
    assert first["threshold1_cm600_mv"] == pytest.approx(-199.5, abs=0.5)
    assert first["threshold3_cm600_mv"] == pytest.approx(69.5, abs=0.5)
    assert first["threshold_error_mv"] == pytest.approx(12, abs=0.5)
    second = search(tmp_path, offsets_mv=(0, -7, 0, 12, 0, 0))
    assert second["threshold_error_mv"] == pytest.approx(12, abs=0.5)


def test_worst_common_mode_in_both_orders(tmp_path):
    # 4 mV of offset and 0.1 V/V of slope: 1, 4 and 7 mV at 0.57, 0.60 and 0.63 V
    rising = search(tmp_path, offsets_mv=(0, 0, 0, 4, 0, 0), cmslopes=(0, 0, 0, 0.1, 0, 0))
    assert rising["threshold3_cm570_mv"] == pytest.approx(63.5, abs=0.5)
    assert rising["threshold3_cm630_mv"] == pytest.approx(69.5, abs=0.5)
    assert rising["threshold_error_cm570_mv"] == pytest.approx(1, abs=0.5)
    assert rising["threshold_error_cm630_mv"] == pytest.approx(7, abs=0.5)
    assert rising["threshold_error_mv"] == pytest.approx(7, abs=0.5)
    assert rising["threshold_cm_shift_mv"] == pytest.approx(6, abs=0.5)
    falling = search(tmp_path, offsets_mv=(0, 0, 0, 4, 0, 0), cmslopes=(0, 0, 0, -0.1, 0, 0))
    assert falling["threshold_error_cm570_mv"] == pytest.approx(7, abs=0.5)
    assert falling["threshold_error_cm630_mv"] == pytest.approx(1, abs=0.5)
    assert falling["threshold_error_mv"] == pytest.approx(7, abs=0.5)
    assert falling["widened_searches"] == 0


def test_shift_beyond_the_window_is_searched_in_full(tmp_path):
    # 0.8 V/V moves comparator 0 by 24 mV at either end, outside the 5 mV window
    figures = search(tmp_path, cmslopes=(0.8, 0, 0, 0, 0, 0))
    assert figures["threshold0_cm570_mv"] == pytest.approx(-336.5, abs=0.5)
    assert figures["threshold0_cm630_mv"] == pytest.approx(-288.5, abs=0.5)
    assert figures["widened_searches"] == 2
    assert figures["threshold_cm_shift_mv"] == pytest.approx(48, abs=0.5)
    assert figures["threshold_error_mv"] == pytest.approx(24, abs=0.5)


def test_swapped_outputs_fail_the_row(tmp_path):
    figures = search(tmp_path, swapped=(2,))
    assert figures["threshold_error_mv"] > 60


def test_dead_comparator_is_invalid(tmp_path):
    figures = search(tmp_path, dead=(4,))
    assert figures["invalid_decisions"] > 0
    assert figures["threshold_error_mv"] >= 1000


def test_comparator_dead_at_high_common_mode_only_is_invalid(tmp_path):
    figures = search(tmp_path, dead_above={1: 0.615})
    assert figures["threshold1_cm600_mv"] == pytest.approx(-187.5, abs=0.5)
    assert figures["invalid_decisions"] > 0
    assert figures["threshold_error_mv"] >= 1000


def test_missing_subadc_gives_no_figure(tmp_path):
    figures = search(tmp_path, stub=tmp_path / "absent.spice")
    assert "threshold_error_mv" not in figures


def test_garbled_subadc_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt subadc vdd vss inp inn\nR1 vdd\n.ends subadc\n")
    figures = search(tmp_path, stub=garbled)
    assert "threshold_error_mv" not in figures
