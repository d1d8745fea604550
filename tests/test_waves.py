# ------------------------------------------------------------------------------
# test_waves.py : thinning, phases and records of the waves bench
# ------------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import measure  # noqa: E402
import plot_datasheet  # noqa: E402
import waves  # noqa: E402

TAUS = {"fs_up": 3e-9, "fs_down": 4e-9, "d-3hi": 5e-9}
FINALS = {"fs_up": 0.5, "fs_down": -0.5, "d-3hi": 0.2}
BEFORE = 0.3           # residue outside the measured amplify phases


# ---------------------------------------------------------------- thinning

def test_thinning_known_ramp_on_an_uneven_grid():
    time = [0.0, 0.013e-9, 0.5e-9, 0.52e-9, 3e-9, 70e-9]
    ramp = [2e9 * t + 0.1 for t in time]
    points = waves.thinned(time, ramp, 0.0, 60e-9, 0.1e-9)
    assert len(points) == 601
    assert points[-1][0] == 60e-9
    for at, value in points[::50]:
        assert value == pytest.approx(2e9 * at + 0.1, abs=1e-12)
    assert points[10] == (pytest.approx(1e-9), pytest.approx(2.1))


def test_thinning_refuses_a_bad_span_or_series():
    time, values = [0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError):
        waves.thinned(time, values, 0.0, 1.05e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        waves.thinned(time, values, 0.0, 3e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        waves.thinned([0.0, 2e-9, 1e-9], values, 0.0, 1e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        waves.thinned(time, [0.0, math.nan, 2.0], 0.0, 1e-9, 0.1e-9)


# ---------------------------------------------------------------- phase

def test_unwrapped_phase_runs_past_minus_180():
    lags = list(range(0, 400, 10))
    phases = waves.unwrapped_degrees([cmath.exp(-1j * math.radians(lag)) for lag in lags])
    assert phases == pytest.approx([-lag for lag in lags], abs=1e-9)
    assert waves.unwrapped_degrees([1j, -1 + 0.01j])[1] == pytest.approx(179.43, abs=0.01)


# ---------------------------------------------------------------- step responses

def fake_runs(root):
    """Plans of the bench with an out.dat whose steps settle as first-order exponentials from zero."""
    plans = waves.step_plans(root, "* header", "mdac.spice", 2)
    for job, schedule, measured, chosen in plans:
        phases = [(schedule.cycles[index]["ph2_rise"], schedule.cycles[index]["ph2_fall"], name)
                  for index, (name, _, _) in zip(measured, chosen)]
        lines = []
        for k in range(round(schedule.stop / 0.05e-9) + 1):
            t = k * 0.05e-9
            value = BEFORE
            for rise, fall, name in phases:
                if rise <= t <= fall:
                    value = FINALS[name] * (1 - math.exp(-(t - rise) / TAUS[name]))
            lines.append(f"{t:.6e} {value:.9e}")
        job[0].mkdir(parents=True)
        (job[0] / "out.dat").write_text("\n".join(lines) + "\n")
    return plans


def test_step_responses_known_answer(tmp_path):
    found = waves.responses(fake_runs(tmp_path))
    assert list(found) == ["fs_up", "fs_down", "d-3hi"]
    for name, step in found.items():
        assert step["settling_ns"] == pytest.approx(TAUS[name] * math.log(1000) * 1e9, rel=2e-3)
        assert step["final"] == pytest.approx(FINALS[name], rel=1e-9)
        assert step["end"] == pytest.approx(149.5e-9)
        assert len(step["points"]) == 601
        assert step["points"][0] == (0.0, pytest.approx(0.0, abs=1e-12))
        at, value = step["points"][100]
        assert at == pytest.approx(10e-9)
        assert value == pytest.approx(FINALS[name] * (1 - math.exp(-10e-9 / TAUS[name])), rel=1e-3)


def test_step_responses_refuse_a_garbled_run(tmp_path):
    plans = fake_runs(tmp_path)
    folder = plans[1][0][0]
    (folder / "out.dat").write_text((folder / "out.dat").read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError):
        waves.responses(plans)
    (folder / "out.dat").unlink()
    with pytest.raises(OSError):
        waves.responses(plans)


def test_step_record_reads_back(tmp_path):
    found = waves.responses(fake_runs(tmp_path / "runs"))
    lines = waves.step_lines(found, "tt", 2, "extracted MDAC")
    assert lines[0].startswith("# residue step response from ph2 rise at tt, trim code 2, extracted MDAC")
    assert "(make waves CORNER=tt CODE=2)" in lines[0]
    assert lines[4] == "time_ns,fs_up_v,fs_down_v,d-3hi_v"
    assert lines[-1].startswith("149.50,0.5000000,-0.5000000,0.2000000")
    target = tmp_path / "step.csv"
    waves.write(target, lines)
    data = plot_datasheet.read_steps(target)
    assert data["kind"] == "extracted layout"
    for name, step in data["steps"].items():
        assert step["settling_ns"] == pytest.approx(found[name]["settling_ns"], abs=1e-3)
        assert step["final"] == pytest.approx(FINALS[name], abs=1e-7)
        assert step["time"][-1] == pytest.approx(60.0)
        assert len(step["residue"]) == 601


# ---------------------------------------------------------------- loop record

def test_loop_record_known_single_pole(tmp_path):
    """T = 100 / (1 + j f / 1 MHz): crossover at 99.995 MHz, margin 90.57 deg; A inverting."""
    freq = [10 ** (5 + k / 40) for k in range(321)]
    loop = [100 / (1 + 1j * f / 1e6) for f in freq]
    ota = [-1000 / (1 + 1j * f / 1e7) for f in freq]
    margin, crossover = measure.phase_margin(freq, loop)
    response = dict(freq=freq, loop=loop, ota=ota, margin=margin, crossover=crossover)
    lines = waves.loop_lines(response, "ss_cold", 5, "MDAC schematic")
    assert "at ss_cold, trim code 5, MDAC schematic" in lines[0]
    target = tmp_path / "loop.csv"
    waves.write(target, lines)

    data = plot_datasheet.read_loop(target)
    assert data["kind"] == "schematic"
    assert data["margin"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.05)
    assert data["crossover"] == pytest.approx(99.995e6, rel=2e-3)
    assert data["loop_db"][0] == pytest.approx(40 - 10 * math.log10(1.01), abs=1e-3)
    assert data["loop_deg"][-1] == pytest.approx(-90.0, abs=0.1)
    assert data["ota_db"][0] == pytest.approx(60.0, abs=1e-3)
    assert data["ota_deg"][0] == pytest.approx(179.43, abs=0.01)
    assert data["ota_deg"][-1] == pytest.approx(90.0, abs=0.1)


def test_write_leaves_no_partial_file(tmp_path):
    target = tmp_path / "runs" / "x.csv"
    waves.write(target, ["# a", "b"])
    assert target.read_text() == "# a\nb\n"
    assert [path.name for path in target.parent.iterdir()] == ["x.csv"]


# ---------------------------------------------------------------- netlist kind

def test_netlist_kind_from_the_label_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench waves\n* mdac, extracted by Magic\n.subckt mdac vdd vss\n")
    assert waves.netlist_kind(netlist) == "extracted MDAC"
    netlist.write_text("* The cells of bench waves\n* mdac\n* mdac.spice : extracted from nothing\n"
                       ".subckt mdac vdd vss\n")
    assert waves.netlist_kind(netlist) == "MDAC schematic"
    netlist.write_text("* The cells of bench waves\n.subckt mdac vdd vss\n")
    with pytest.raises(measure.MeasureError):
        waves.netlist_kind(netlist)
    with pytest.raises(OSError):
        waves.netlist_kind(tmp_path / "absent.spice")
