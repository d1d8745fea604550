# ------------------------------------------------------------------------------
# test_thresholds.py : the threshold search against a sub-ADC of known thresholds
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = (-312.5, -187.5, -62.5, 62.5, 187.5, 312.5)


def search(tmp_path, offsets_mv=(0,) * 6, swapped=(), dead=(), stub=None):
    stub = stub or ROOT / "tests/cases/ideal_subadc.spice"
    deck = (ROOT / "benches/thresholds.sp").read_text()
    include = ".include ../cells/subadc.spice"
    assert include in deck
    params = [f".param offset{k}={offsets_mv[k] / 1000:.6f} swap{k}={int(k in swapped)} dead{k}={int(k in dead)}"
              for k in range(6)]
    title, body = deck.split("\n", 1)
    text = "\n".join([title, ".param vdd=1.2", ".temp 27", *params, body.replace(include, f".include {stub}")])
    (tmp_path / "thresholds.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "thresholds.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


def test_ideal_thresholds_are_found(tmp_path):
    figures = search(tmp_path)
    for k, ideal in enumerate(IDEAL):
        assert figures[f"threshold{k}_mv"] == pytest.approx(ideal, abs=0.5)
    assert figures["threshold_error_mv"] < 0.5


def test_offsets_and_worst_in_both_orders(tmp_path):
    first = search(tmp_path, offsets_mv=(0, -12, 0, 7, 0, 0))
    assert first["threshold1_mv"] == pytest.approx(-199.5, abs=0.5)
    assert first["threshold3_mv"] == pytest.approx(69.5, abs=0.5)
    assert first["threshold_error_mv"] == pytest.approx(12, abs=0.5)
    second = search(tmp_path, offsets_mv=(0, -7, 0, 12, 0, 0))
    assert second["threshold_error_mv"] == pytest.approx(12, abs=0.5)


def test_swapped_outputs_fail_the_row(tmp_path):
    figures = search(tmp_path, swapped=(2,))
    assert figures["threshold_error_mv"] > 60


def test_dead_comparator_is_invalid(tmp_path):
    figures = search(tmp_path, dead=(4,))
    assert figures["invalid_decisions"] > 0
    assert figures["threshold_error_mv"] >= 1000


def test_missing_subadc_gives_no_figure(tmp_path):
    figures = search(tmp_path, stub=tmp_path / "absent.spice")
    assert "threshold_error_mv" not in figures
