# ------------------------------------------------------------------------------
# test_residue.py : gain-error reads of the residue bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import mdacbench  # noqa: E402
import residue  # noqa: E402


def readings(gains, offset=0.0):
    """Reads of an MDAC whose residue in region D is gains[D] (4 vin - D VR) + offset."""
    found = {}
    for decision, gain in gains.items():
        for side in (-1, 1):
            vin = decision * 0.125 + side * 0.12
            held = gain * (4 * vin - decision * 0.5) + offset
            found[(decision, side)] = dict(vin=vin, decision=decision, held=held, outcm=0.6, sumcm=0.35)
    return found


def test_gain_job_forces_each_region_about_its_centre():
    _, schedule, reads = residue.gain_job(Path("unused"), "", "unused.spice", 3)
    assert sorted(reads) == [(d, s) for d in (-1, 0, 1) for s in (-1, 1)]
    for (decision, side), index in reads.items():
        cycle = schedule.cycles[index]
        assert cycle["code"] == decision
        assert 4 * cycle["vin"] - decision * mdacbench.VR == pytest.approx(side * 0.48)
    assert min(reads.values()) > len(mdacbench.warmup())


def test_gain_deck_reads_the_probes_of_both_forms():
    (_, _, text), _, _ = residue.gain_job(Path("unused"), "", "unused.spice", 3)
    assert "let held = v(xload.held)" in text
    assert "let sumcm = (v(xdut.sump)+v(xdut.sumn))/2" in text
    assert "wrdata out.dat held outcm sumcm" in text


def test_region_gain_errors_known_answer():
    errors = residue.region_gain_errors(readings({-1: 0.999, 0: 0.998, 1: 0.9995}, offset=3e-3))
    assert errors[-1] == pytest.approx(0.1, rel=1e-6)
    assert errors[0] == pytest.approx(0.2, rel=1e-6)
    assert errors[1] == pytest.approx(0.05, rel=1e-6)


def test_region_gain_errors_catch_sign():
    errors = residue.region_gain_errors(readings({0: -1.0}))
    assert errors[0] == pytest.approx(200.0)


@pytest.mark.parametrize("gains", [{-1: 0.999, 0: 0.997, 1: 0.9995}, {1: 0.9995, 0: 0.997, -1: 0.999}])
def test_worst_region_in_either_order(gains):
    errors = residue.region_gain_errors(readings(gains))
    assert measure.worst(errors.items()) == (0, pytest.approx(0.3, rel=1e-6))


def test_region_with_a_missing_or_wrong_read_fails():
    partial = readings({-1: 1.0, 0: 1.0})
    del partial[(0, 1)]
    with pytest.raises(measure.MeasureError):
        residue.region_gain_errors(partial)
    mixed = readings({0: 1.0})
    mixed[(0, 1)]["decision"] = 1
    with pytest.raises(measure.MeasureError):
        residue.region_gain_errors(mixed)
    with pytest.raises(measure.MeasureError):
        residue.region_gain_errors({})


def test_gain_readings_refuse_garbled_data(tmp_path):
    _, schedule, reads = residue.gain_job(tmp_path, "", "unused.spice", 3)
    (tmp_path / "out.dat").write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(measure.MeasureError):
        residue.gain_readings(tmp_path, schedule, reads)
    (tmp_path / "out.dat").write_text("0 0.1 0.6 0.35\n1e-9 0.1 0.6 0.35\n")
    with pytest.raises(measure.MeasureError):
        residue.gain_readings(tmp_path, schedule, reads)


def test_region_names():
    assert [residue.region_name(d) for d in (-1, 0, 1)] == ["dm1", "d0", "dp1"]


def test_gain_readings_take_each_read_at_the_end_of_its_own_amplify(tmp_path):
    _, schedule, reads = residue.gain_job(tmp_path, "", "unused.spice", 3)
    rows = []
    for step in range(int(schedule.stop / 0.25e-9)):
        t = step * 0.25e-9
        current = max(index for index, cycle in enumerate(schedule.cycles)
                      if index == 0 or cycle["ph1_rise"] <= t)
        cycle = schedule.cycles[current]
        held = current if cycle["ph2_rise"] <= t < cycle["ph2_fall"] + 0.5e-9 else -1
        rows.append(f"{t:.6e} {held} 0.6 {0.35 + 0.001 * current}\n")
    (tmp_path / "out.dat").write_text("".join(rows))
    found = residue.gain_readings(tmp_path, schedule, reads)
    for key, index in reads.items():
        assert found[key]["held"] == pytest.approx(index)
        assert found[key]["sumcm"] == pytest.approx(0.35 + 0.001 * index)
        assert found[key]["vin"] == schedule.cycles[index]["vin"]


# ---------------------------------------------------------------- trim sweep

def test_sweep_codes_parse_and_refuse():
    assert residue.sweep_codes("3") == [3]
    assert residue.sweep_codes("0,1,2,3,4,5,6,7") == list(range(8))
    for text in ("", "8", "1,1", "one", "2;3"):
        with pytest.raises(SystemExit):
            residue.sweep_codes(text)


def test_sweep_records_every_code_and_its_failure(tmp_path, monkeypatch):
    names = [name for name, _, _ in residue.settling_steps()]

    def settling(folder, header, netlist, code, **options):
        if code == 5:
            raise residue.ngspice.SimulationError("timestep too small")
        return {name: 10.0 + code + (5.0 if name == "d+1hi" else 0.0) for name in names}

    monkeypatch.setattr(residue, "corner_settling", settling)
    target = tmp_path / "runs" / "trim_sweep_ss_hot.csv"
    residue.sweep(tmp_path, "", "unused.spice", target, [3, 5], "ss_hot")
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# settling against trim code at ss_hot, made by benches/residue.py")
    assert lines[1].startswith("code,settling_ns,worst_step,fs_up_ns")
    assert lines[2].startswith("3,18.000,d+1hi,13.000") and lines[2].endswith(",ok")
    assert lines[3].startswith("5,,,") and "failed: timestep too small" in lines[3]


# ---------------------------------------------------------------- start of amplify

def write_settling_run(folder, schedule, level_at_rise):
    """out.dat of a run whose residue ramps to level_at_rise[step] at each ph2 rise and holds."""
    rows, time = [], 0.0
    cycles = schedule.cycles
    while time <= schedule.stop:
        value = 0.0
        for index, level in level_at_rise.items():
            rise = cycles[index]["ph1_fall"]
            if rise <= time <= cycles[index]["ph2_fall"]:
                value = level * min(1.0, (time - rise) / (cycles[index]["ph2_rise"] - rise))
        rows.append(f"{time:.15e} {value:.15e}")
        time += 0.1e-9
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "out.dat").write_text("\n".join(rows) + "\n")


def test_start_levels_read_each_step_at_its_ph2_rise(tmp_path):
    steps = [step for step in residue.settling_steps() if step[0] in ("fs_up", "d-3hi")]
    _, schedule, measured = residue.settling_job(tmp_path, "", "unused.spice", 3, steps, residue.SEARCH_STRETCH)
    write_settling_run(tmp_path, schedule, {measured[0]: 0.012, measured[1]: -0.030})
    levels = residue.start_levels(tmp_path, schedule, measured, steps)
    assert levels["fs_up"] == pytest.approx(0.012, abs=2e-4)
    assert levels["d-3hi"] == pytest.approx(-0.030, abs=2e-4)


def test_start_levels_of_a_missing_run_fail(tmp_path):
    steps = residue.SEARCH_STEPS
    _, schedule, measured = residue.settling_job(tmp_path, "", "unused.spice", 3, steps, residue.SEARCH_STRETCH)
    with pytest.raises(FileNotFoundError):
        residue.start_levels(tmp_path, schedule, measured, steps)


# ---------------------------------------------------------------- trim search walk

def walk(settling):
    visited = []

    def evaluate(codes):
        visited.extend(codes)
        return {code: settling[code] for code in codes}

    found = residue.search(None, "", "unused.spice", evaluate=evaluate)
    return min(found, key=found.get), visited


@pytest.mark.parametrize("best", range(8))
def test_search_walks_to_the_least_of_one_minimum(best):
    settling = {code: 15.0 + 2.0 * abs(code - best) for code in range(8)}
    code, visited = walk(settling)
    assert code == best
    assert len(visited) == len(set(visited))
    assert best - 1 in visited or best == 0
    assert best + 1 in visited or best == 7


def test_search_stops_once_the_least_is_bracketed():
    settling = {0: 30.0, 1: 25.0, 2: 21.0, 3: 18.0, 4: 20.0, 5: 24.0, 6: 27.0, 7: 29.0}
    code, visited = walk(settling)
    assert code == 3
    assert sorted(visited) == [2, 3, 4]


def test_sweep_resume_keeps_good_rows_and_reruns_the_rest(tmp_path, monkeypatch):
    names = [name for name, _, _ in residue.settling_steps()]
    ran = []

    def settling(folder, header, netlist, code, **options):
        ran.append(code)
        if code == 5 and len(ran) == 1:
            raise residue.ngspice.SimulationError("timestep too small")
        return {name: 10.0 + code for name in names}

    monkeypatch.setattr(residue, "corner_settling", settling)
    target = tmp_path / "trim_sweep_tt.csv"
    residue.sweep(tmp_path, "", "unused.spice", target, [5, 3], "tt")
    assert ran == [5, 3]
    residue.sweep(tmp_path, "", "unused.spice", target, [3, 4, 5], "tt", resume=True)
    assert ran == [5, 3, 4, 5]
    rows = target.read_text().splitlines()[2:]
    assert [row.split(",")[0] for row in rows] == ["3", "4", "5"]
    assert rows[0].startswith("3,13.000,") and rows[2].startswith("5,15.000,")


def test_sweep_resume_refuses_another_corner_or_a_garbled_file(tmp_path, monkeypatch):
    names = [name for name, _, _ in residue.settling_steps()]
    monkeypatch.setattr(residue, "corner_settling",
                        lambda folder, header, netlist, code, **options: {name: 12.0 for name in names})
    target = tmp_path / "trim_sweep_tt.csv"
    residue.sweep(tmp_path, "", "unused.spice", target, [2], "tt")
    with pytest.raises(SystemExit):
        residue.sweep(tmp_path, "", "unused.spice", target, [2], "ss_hot", resume=True)
    with pytest.raises(SystemExit):
        residue.sweep(tmp_path, "", "unused.spice", target, [2], "tt", stretch=150e-9, resume=True)
    lines = target.read_text().splitlines()
    target.write_text("\n".join(lines[:2] + ["2,12.000,fs_up"]) + "\n")
    with pytest.raises(SystemExit):
        residue.sweep(tmp_path, "", "unused.spice", target, [2], "tt", resume=True)


def test_gain_reads_follow_the_steps_in_one_run():
    steps = residue.settling_steps()[:3]
    (_, _, text), schedule, measured, reads = residue.settling_job(Path("unused"), "", "unused.spice", 3,
                                                                   steps, 80e-9, gain=True)
    assert min(reads.values()) > max(measured)
    for (decision, side), index in reads.items():
        assert schedule.cycles[index]["code"] == decision
    assert "wrdata out.dat residue held outcm sumcm" in text
    (_, _, plain), _, _ = residue.settling_job(Path("unused"), "", "unused.spice", 3, steps, 80e-9)
    assert "wrdata out.dat residue\n" in plain


def test_recorded_pick_by_process():
    text = ".param trim_tt = 2\n.param trim_ss = 5\n.param trim_ff = 3\n.param trim_code = {x}\n"
    assert residue.recorded_pick("tt", text) == 2
    assert residue.recorded_pick("ss", text) == 5
    assert residue.recorded_pick("ff", text) == 3
    assert residue.recorded_pick("sf", text) == 2
    assert 0 <= residue.recorded_pick("tt") <= 7


def test_recorded_pick_refuses_a_missing_or_garbled_table():
    with pytest.raises(measure.MeasureError):
        residue.recorded_pick("tt", ".param trim_tt = 2\n.param trim_ss = 5\n")
    with pytest.raises(measure.MeasureError):
        residue.recorded_pick("tt", ".param trim_tt = 9\n.param trim_ss = 5\n.param trim_ff = 3\n")


def test_search_start_stays_in_range():
    assert residue.search_start(3) == (2, 3, 4)
    assert residue.search_start(0) == (0, 1)
    assert residue.search_start(7) == (6, 7)


def test_outcm_error_over_both_phases():
    found = readings({0: 1.0})
    for reading in found.values():
        reading["sampling_outcm"] = 0.6
    found[(0, 1)]["outcm"] = 0.588
    assert residue.outcm_error_mv(found) == pytest.approx(12.0)
    found[(0, -1)]["sampling_outcm"] = 0.621
    assert residue.outcm_error_mv(found) == pytest.approx(21.0)
    with pytest.raises(measure.MeasureError):
        residue.outcm_error_mv({})
