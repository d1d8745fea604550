# ------------------------------------------------------------------------------
# test_cm_tail.py : tail of the residue against the servo run
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cm_tail  # noqa: E402
import measure  # noqa: E402

START = 10e-9
STOP  = 160e-9


def grid(pitch=0.1e-9):
    return [index * pitch for index in range(int(170e-9 / pitch) + 1)]


def residue(final, tail=0.0, tau=10e-9, bumps=(), pitch=0.1e-9):
    """final + tail exp(-(t - START) / tau) + Gaussian bumps (height, centre), flat before START."""
    time = grid(pitch)
    values = []
    for t in time:
        after = max(t - START, 0.0)
        value = final + tail * math.exp(-after / tau)
        value += sum(height * math.exp(-((t - centre) / 1e-9) ** 2) for height, centre in bumps)
        values.append(value)
    return time, values


# ---------------------------------------------------------------- tail

def test_known_tail_at_15_ns():
    time, product = residue(0.5, tail=0.5e-3)
    servo_time, servo = residue(0.5)
    value, at, shift = cm_tail.tail_pct(time, product, servo_time, servo, START, STOP)
    assert value == pytest.approx(0.1 * math.exp(-1.5), rel=1e-3)
    assert at == pytest.approx(15e-9)
    assert shift == pytest.approx(0.0, abs=1e-6)


def test_twice_the_tail_reads_twice():
    time, product = residue(0.5, tail=1e-3)
    _, servo = residue(0.5)
    value, _, _ = cm_tail.tail_pct(time, product, time, servo, START, STOP)
    assert value == pytest.approx(0.2 * math.exp(-1.5), rel=1e-3)


def test_negative_residue_reads_a_positive_tail():
    time, product = residue(-0.5, tail=-0.5e-3)
    _, servo = residue(-0.5)
    value, _, _ = cm_tail.tail_pct(time, product, time, servo, START, STOP)
    assert value == pytest.approx(0.1 * math.exp(-1.5), rel=1e-3)


def test_servo_on_another_grid_and_final_level():
    time, product = residue(0.5, tail=0.5e-3)
    servo_time, servo = residue(0.499, pitch=0.37e-9)
    value, _, shift = cm_tail.tail_pct(time, product, servo_time, servo, START, STOP)
    assert value == pytest.approx(0.1 * math.exp(-1.5), rel=1e-3)
    assert shift == pytest.approx(0.2, rel=1e-6)
    _, _, reverse = cm_tail.tail_pct(servo_time, servo, time, product, START, STOP)
    assert reverse < 0


def test_error_before_15_ns_is_not_read():
    time, product = residue(0.5, bumps=[(5e-3, START + 8e-9), (0.1e-3, START + 40e-9)])
    _, servo = residue(0.5)
    value, at, _ = cm_tail.tail_pct(time, product, time, servo, START, STOP)
    assert value == pytest.approx(0.02, rel=1e-3)
    assert at == pytest.approx(40e-9, abs=0.1e-9)


@pytest.mark.parametrize("heights", [(0.15e-3, 0.25e-3), (0.25e-3, 0.15e-3)])
def test_largest_difference_in_either_order(heights):
    bumps = [(heights[0], START + 20e-9), (-heights[1], START + 60e-9)]
    time, product = residue(0.5, bumps=bumps)
    _, servo = residue(0.5)
    value, at, _ = cm_tail.tail_pct(time, product, time, servo, START, STOP)
    assert value == pytest.approx(0.05, rel=1e-3)
    assert at == pytest.approx(20e-9 if heights[0] > heights[1] else 60e-9, abs=0.1e-9)


def test_bar_is_inclusive():
    assert cm_tail.verdict(0.01) == "pass"
    assert cm_tail.verdict(0.0101) == "fail"


# ---------------------------------------------------------------- bad input

def test_window_shorter_than_the_delay_fails():
    time, product = residue(0.5)
    with pytest.raises(measure.MeasureError):
        cm_tail.tail_pct(time, product, time, product, START, START + 10e-9)


def test_garbled_series_fail():
    time, product = residue(0.5)
    broken = list(product)
    broken[900] = float("nan")
    with pytest.raises(measure.MeasureError):
        cm_tail.tail_pct(time, broken, time, product, START, STOP)
    with pytest.raises(measure.MeasureError):
        cm_tail.tail_pct(time, product, time[:-5], product, START, STOP)
    with pytest.raises(measure.MeasureError):
        cm_tail.tail_pct([], [], time, product, START, STOP)


def test_window_beyond_the_run_fails():
    time, product = residue(0.5)
    with pytest.raises(measure.MeasureError):
        cm_tail.tail_pct(time, product, time, product, START, 200e-9)


def test_zero_final_fails():
    time, product = residue(0.0)
    with pytest.raises(measure.MeasureError):
        cm_tail.tail_pct(time, product, time, product, START, STOP)


# ---------------------------------------------------------------- picks and records

def test_corner_pick():
    assert cm_tail.corner_pick("tt=2,ss_cold=4,ff_hot=3", "ss_cold") == 4
    with pytest.raises(SystemExit):
        cm_tail.corner_pick("tt=2", "ff_hot")
    with pytest.raises(SystemExit):
        cm_tail.corner_pick("tt=two", "tt")
    with pytest.raises(SystemExit):
        cm_tail.corner_pick("tt=9", "tt")


def row(corner, step, tail):
    return dict(corner=corner, code=2, step=step, settling_ns="18.000", servo_settling_ns="19.000",
                tail_pct=tail, tail_at_ns="16.00", final_shift_pct="0.0010", result="pass", status="ok")


def test_merge_orders_corners_and_keeps_a_missing_corner(tmp_path):
    for corner in ("ff_hot", "tt"):
        cm_tail.write_rows(tmp_path / corner / "rows.csv", f"# {corner}, MDAC schematic", cm_tail.FIELDS,
                           [row(corner, "fs_up", "0.0050"), row(corner, "fs_down", "0.0060")])
        cm_tail.write_rows(tmp_path / corner / "outcm.csv", f"# {corner}, MDAC schematic", cm_tail.OUTCM_FIELDS,
                           [dict(corner=corner, code=2, step="fs_up", time_ns="0.0", outcm_v="0.60000")])
    rows_target, outcm_target = tmp_path / "rows.csv", tmp_path / "outcm.csv"
    rows = cm_tail.merge(rows_target, outcm_target, "make cm-tail",
                         [tmp_path / name for name in ("ff_hot", "ss_cold", "tt")])
    assert [r["corner"] for r in rows] == ["tt", "tt", "ss_cold", "ss_cold", "ff_hot", "ff_hot"]
    assert rows[2]["status"].startswith("failed")
    title = rows_target.read_text().splitlines()[0]
    assert title.startswith("# ") and "MDAC schematic" in title and "made by benches/cm_tail.py" in title
    assert outcm_target.read_text().splitlines()[0].startswith("# output common mode")


def test_merge_refuses_a_garbled_part(tmp_path):
    part = tmp_path / "tt"
    part.mkdir()
    (part / "rows.csv").write_text("# tt, MDAC schematic\ncorner,code\ntt,2\n")
    with pytest.raises(measure.MeasureError):
        cm_tail.merge(tmp_path / "rows.csv", tmp_path / "outcm.csv", "make cm-tail", [part])
