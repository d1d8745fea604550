# ------------------------------------------------------------------------------
# test_stimulus.py : decisions, selects and settling steps of the MDAC benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mdacbench  # noqa: E402
import residue  # noqa: E402


def test_decision_regions():
    assert [mdacbench.decision(v) for v in (-0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5)] == [-3, -2, -1, 0, 1, 2, 3]
    assert mdacbench.decision(0.0626) == 1
    assert mdacbench.decision(0.0624) == 0


def test_selects_follow_the_thermometer_map():
    assert mdacbench.selects(2) == ([True, True, False], [False, False, False], [False, False, True])
    assert mdacbench.selects(-1) == ([False, False, False], [False, False, True], [True, True, False])
    assert mdacbench.selects(0) == ([False] * 3, [False] * 3, [True] * 3)
    for code in range(-3, 4):
        selp, seln, selz = mdacbench.selects(code)
        assert sum(selp) - sum(seln) == code
        assert all(p + n + z == 1 for p, n, z in zip(selp, seln, selz))


def test_settling_steps_cover_every_region_with_a_nonzero_residue():
    steps = residue.settling_steps()
    codes = {mdacbench.decision(target) for _, _, target in steps}
    assert codes == set(range(-3, 4))
    for name, previous, target in steps:
        final = 4 * target - mdacbench.decision(target) * 0.5
        assert abs(final) == pytest.approx(0.2, abs=0.01) or abs(final) == pytest.approx(0.5)
        assert previous == -target / abs(target) * 0.5


def test_schedule_keeps_phases_apart():
    schedule = mdacbench.Schedule(mdacbench.warmup() + [(0.3, mdacbench.AMPLIFY, None)])
    for cycle in schedule.cycles:
        assert cycle["ph1_rise"] < cycle["ph1_fall"] < cycle["ph2_rise"] < cycle["ph2_fall"]
    for before, after in zip(schedule.cycles, schedule.cycles[1:]):
        assert after["ph1_rise"] > before["ph2_fall"]
    assert schedule.cycles[-1]["code"] == 2


def test_fixture_carries_the_load_with_its_probe_and_the_code():
    text = mdacbench.fixture(3)
    assert ".subckt next_stage" in text and "Bheld held" in text
    assert "Vtrim0 trim0 0 {vdd}" in text and "Vtrim1 trim1 0 {vdd}" in text
    assert "Vtrim2 trim2 0 0" in text
    assert mdacbench.fixture(4, "* held load\n").startswith("* held load")


def test_search_steps_are_settling_steps_with_the_full_scale_step():
    names = [name for name, _, _ in residue.settling_steps()]
    assert [name for name, _, _ in residue.SEARCH_STEPS] == [name for name in names if name in residue.SEARCH_NAMES]
    assert len(residue.SEARCH_STEPS) == len(residue.SEARCH_NAMES)
    assert "fs_up" in residue.SEARCH_NAMES


def test_input_never_moves_inside_an_amplify_phase():
    steps = residue.settling_steps()[:4]
    _, schedule, _ = residue.settling_job(Path("unused"), "", "unused.spice", 3, steps, residue.SEARCH_STRETCH)
    points = schedule.input_points()
    moves = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    assert moves
    for cycle in schedule.cycles:
        assert not any(cycle["ph2_rise"] <= t < cycle["ph2_fall"] for t in moves)
    for cycle in schedule.cycles[1:]:
        level = [v for t, v in points if t <= cycle["ph1_rise"]][-1]
        assert level == cycle["vin"]


def test_next_stage_plates_follow_the_previous_residue():
    # residues +0.5 (D = +3 at 0.5), -0.24 (D = +1 at 0.065), +0.24 (D = 0 at 0.06)
    schedule = mdacbench.Schedule([(0.5, 48e-9, None), (0.065, 48e-9, None), (0.06, 48e-9, None)])
    assert [cycle["residue"] for cycle in schedule.cycles] == pytest.approx([0.5, -0.24, 0.24])
    ph1 = [(cycle["ph1_rise"], cycle["ph1_fall"]) for cycle in schedule.cycles]
    assert schedule.next_stage(1) == [ph1[0], ph1[1]]
    assert schedule.next_stage(-1) == [ph1[2]]
    sources = schedule.sources()
    assert "Vnxpos nxpos_s 0 pwl(" in sources and "Vnxnegb nxnegb_s 0 pwl(" in sources


def test_next_stage_after_a_negative_full_scale():
    schedule = mdacbench.Schedule([(-0.5, 48e-9, None), (0.5, 48e-9, None)])
    assert schedule.next_stage(1) == [(schedule.cycles[0]["ph1_rise"], schedule.cycles[0]["ph1_fall"])]
    assert schedule.next_stage(-1) == [(schedule.cycles[1]["ph1_rise"], schedule.cycles[1]["ph1_fall"])]
