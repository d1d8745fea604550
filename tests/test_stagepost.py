# ------------------------------------------------------------------------------
# test_stagepost.py : known-answer tests of the whole-stage figures
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import stagepost  # noqa: E402

THRESHOLDS = (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125)


def synthetic(inputs, residue_error=0.0, residue_sign=1.0, power=lambda t: 1.2e-3,
              outcm=lambda k: 0.6, step=0.2e-9, residue_gain=1.0, sampling_cm=None):
    """Waveforms of an ideal stage: clock, ph2e, thermometer and held residue per cycle.

    Cycle k samples while the clock is high from 5 + 100 k ns, amplifies with
    ph2e high from 56.5 to 104 ns of the cycle and ph2 until 104.6 ns, decides
    at 57 ns and holds its residue from the fall of ph2e. Its input arrives
    30 ns before sampling. The output common mode is outcm(k) throughout, or
    sampling_cm(k) before ph2e rises when that is given.
    """
    vdd = 1.2
    count = len(inputs)

    def clamp(k):
        return min(max(k, 0), count - 1)

    def code(value):
        return sum(1 for threshold in THRESHOLDS if value > threshold) - 3

    rows = []
    for index in range(int((count * 100e-9 + 10e-9) / step) + 1):
        t = index * step
        local = t - 5e-9
        cycle = int(local // 100e-9) if local >= 0 else -1
        phase = local - cycle * 100e-9
        clk = vdd if cycle >= 0 and phase < 50e-9 else 0.0
        ph2e = vdd if cycle >= 0 and 51.5e-9 <= phase < 99e-9 else 0.0
        ph2 = vdd if cycle >= 0 and 51.5e-9 <= phase < 99.6e-9 else 0.0
        vin = inputs[clamp(int((t + 25e-9) // 100e-9))]
        decided = inputs[clamp(cycle if phase >= 52e-9 else cycle - 1)]
        therm = [vdd if k < code(decided) + 3 else 0.0 for k in range(6)]
        held_value = inputs[clamp(cycle if phase >= 99e-9 else cycle - 1)]
        held = residue_sign * residue_gain * (4 * held_value - code(held_value) * 0.5) + residue_error
        common = sampling_cm(cycle) if sampling_cm and phase < 51.5e-9 else outcm(cycle)
        rows.append([t, vin, held, clk, ph2e] + therm[::-1] + [power(t), vdd, common, ph2])
    return rows


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


# the last input comes twice, as the stretched cycle of the stage deck
INPUTS = [0.0, 0.0, -0.5, -0.37, -0.25, -0.11, 0.02, 0.13, 0.26, 0.41, 0.5, 0.17, 0.17]


def test_ideal_stage_reconstructs(tmp_path):
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS)))
    figures, _, records = stagepost.stage_figures(data, skip=2, expected=11)
    assert [record["code"] for record in records] == [-3, -3, -2, -1, 0, 1, 2, 3, 3, 1, 1]
    assert [record["vin"] for record in records] == pytest.approx(INPUTS[2:])
    assert figures["reconstruction_error_lsb"] < 0.01
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_residue_error_in_lsb(tmp_path):
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS, residue_error=2e-3)))
    figures, _, _ = stagepost.stage_figures(data, skip=2, expected=11)
    assert figures["reconstruction_error_lsb"] == pytest.approx(2e-3 / 4 * 1024, rel=0.01)


def test_residue_sign_swap_is_caught(tmp_path):
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS, residue_sign=-1.0)))
    figures, _, _ = stagepost.stage_figures(data, skip=2, expected=11)
    assert figures["reconstruction_error_lsb"] > 50


@pytest.mark.parametrize("gain, expected", [(0.998, 0.2), (0.996, 0.4), (1.003, 0.3)])
def test_stage_gain_error_from_scaled_residue(tmp_path, gain, expected):
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS, residue_gain=gain)))
    figures, _, _ = stagepost.stage_figures(data, skip=2, expected=11)
    assert figures["stage_gain_error_pct"] == pytest.approx(expected, rel=0.01)


def test_stage_gain_error_ignores_offset_and_catches_sign(tmp_path):
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS, residue_error=2e-3)))
    figures, _, _ = stagepost.stage_figures(data, skip=2, expected=11)
    assert figures["stage_gain_error_pct"] < 1e-3
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS, residue_sign=-1.0)))
    figures, _, _ = stagepost.stage_figures(data, skip=2, expected=11)
    assert figures["stage_gain_error_pct"] == pytest.approx(200.0, rel=1e-3)


def test_stage_gain_error_pools_regions_in_any_order():
    records = [dict(vin=-0.5, code=-3, residue=-0.499), dict(vin=-0.37, code=-3, residue=0.0198),
               dict(vin=0.41, code=3, residue=0.1397), dict(vin=0.5, code=3, residue=0.499),
               dict(vin=0.02, code=0, residue=0.2)]
    forward = stagepost.gain_error_pct(records)
    assert stagepost.gain_error_pct(records[::-1]) == pytest.approx(forward)
    assert forward == pytest.approx(abs((0.5188 * 0.13 + 0.3593 * 0.09) / (0.13 ** 2 + 0.09 ** 2) / 4 - 1) * 100,
                                    rel=1e-6)


def test_stage_gain_error_needs_a_region_read_twice():
    records = [dict(vin=v, code=code, residue=0.1) for v, code in ((-0.5, -3), (0.02, 0), (0.5, 3))]
    with pytest.raises(measure.MeasureError):
        stagepost.gain_error_pct(records)
    records = [dict(vin=-0.5, code=-3, residue=float("nan")), dict(vin=-0.37, code=-3, residue=0.02)]
    with pytest.raises(measure.MeasureError):
        stagepost.gain_error_pct(records)


def test_power_is_mean_over_whole_cycles(tmp_path):
    square = lambda t: 2e-3 if ((t - 5e-9) % 100e-9) < 50e-9 else 1e-3  # noqa: E731
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS, power=square)))
    figures, _, _ = stagepost.stage_figures(data, skip=2, expected=11)
    assert figures["power_mw"] == pytest.approx(1.5, rel=0.01)


def test_stretch_difference_known_answer():
    normal = dict(vin=0.17, code=1, residue=0.1798)
    stretched = dict(vin=0.17, code=1, residue=0.18)
    assert stagepost.stretch_difference_pct(normal, stretched) == pytest.approx(0.1111, rel=1e-3)
    assert stagepost.stretch_difference_pct(dict(normal, residue=0.1796), stretched) == pytest.approx(0.2222, rel=1e-3)
    assert stagepost.stretch_difference_pct(dict(normal, residue=-0.18), stretched) == pytest.approx(200.0)


def test_stretch_difference_from_the_stage_run(tmp_path):
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS)))
    figures, _, _ = stagepost.stage_figures(data, skip=2, expected=11)
    assert figures["stretch_difference_pct"] < 1e-6


def test_stretch_difference_needs_the_same_input():
    stretched = dict(vin=0.17, code=1, residue=0.18)
    with pytest.raises(measure.MeasureError):
        stagepost.stretch_difference_pct(dict(vin=0.13, code=1, residue=0.02), stretched)
    with pytest.raises(measure.MeasureError):
        stagepost.stretch_difference_pct(dict(vin=0.17, code=2, residue=0.18), stretched)
    with pytest.raises(measure.MeasureError):
        stagepost.stretch_difference_pct(dict(vin=0.125, code=1, residue=0.0), dict(vin=0.125, code=1, residue=0.0))


def test_too_few_cycles_fail(tmp_path):
    data = stagepost.load(write(tmp_path / "stage.dat", synthetic(INPUTS[:6])))
    with pytest.raises(measure.MeasureError):
        stagepost.stage_figures(data, skip=2, expected=11)


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        stagepost.load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n")
    with pytest.raises(measure.MeasureError):
        stagepost.load(garbled)


def test_startup_counts_cycles_until_right(tmp_path):
    inputs = [0.41, -0.26] * 5
    wrong_until = lambda k: 0.3 if k < 3 else 0.6  # noqa: E731
    data = stagepost.load(write(tmp_path / "startup.dat", synthetic(inputs, outcm=wrong_until)))
    count, _ = stagepost.startup_cycles(data, ramp_end=0.0, expected=8)
    assert count == 4


def test_startup_that_never_settles_counts_past_the_run(tmp_path):
    inputs = [0.41, -0.26] * 5
    data = stagepost.load(write(tmp_path / "startup.dat", synthetic(inputs, outcm=lambda k: 0.3)))
    count, records = stagepost.startup_cycles(data, ramp_end=0.0, expected=8)
    assert count == len(records) + 1 and count > 5
    wrong_last = lambda k: 0.6 if k < 9 else 0.3  # noqa: E731
    data = stagepost.load(write(tmp_path / "startup.dat", synthetic(inputs, outcm=wrong_last)))
    count, records = stagepost.startup_cycles(data, ramp_end=0.0, expected=8)
    assert count == len(records) + 1


def test_common_mode_read_in_each_phase(tmp_path):
    rows = synthetic(INPUTS, outcm=lambda k: 0.62 + 0.001 * k, sampling_cm=lambda k: 0.55 + 0.001 * k)
    records = stagepost.cycles(stagepost.load(write(tmp_path / "stage.dat", rows)))
    assert len(records) == len(INPUTS)
    for index, record in enumerate(records):
        assert record["sampling_cm"] == pytest.approx(0.55 + 0.001 * index, abs=1e-6)
        assert record["outcm"] == pytest.approx(0.62 + 0.001 * index, abs=1e-6)
