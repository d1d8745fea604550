# ------------------------------------------------------------------------------
# test_modelbench.py : model bench readers, half circuit and agreement
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import modelblocks  # noqa: E402


# ---------------------------------------------------------------- agreement

def test_agreement_is_the_worst_code_in_either_order():
    transistors = {0: {"fs_up": 10.0, "fs_down": 12.0}, 1: {"fs_up": 20.0, "fs_down": 20.0}}
    predicted = {0: {"fs_up": 13.2, "fs_down": 13.2}, 1: {"fs_up": 21.0, "fs_down": 21.0}}
    assert model.agreement(predicted, transistors) == (0, pytest.approx(10.0))
    swapped = {1: transistors[1], 0: transistors[0]}
    assert model.agreement(predicted, swapped) == (0, pytest.approx(10.0))


def test_agreement_takes_the_worse_direction_of_the_transistors():
    transistors = {0: {"fs_up": 10.0, "fs_down": 20.0}}
    assert model.agreement({0: {"fs_up": 10.0, "fs_down": 10.0}}, transistors)[1] == pytest.approx(50.0)


def test_agreement_refuses_a_missing_code():
    with pytest.raises(measure.MeasureError):
        model.agreement({0: {"fs_up": 1.0}}, {1: {"fs_up": 1.0}})
    with pytest.raises(measure.MeasureError):
        model.agreement({}, {})


# ---------------------------------------------------------------- recorded sweeps

SWEEP_TITLE = "# settling against trim code at tt, made by benches/residue.py --sweep (make trim-sweep), amplify phase 150 ns"
SWEEP_HEADER = "code,settling_ns,worst_step,fs_up_ns,fs_down_ns,status"


def sweep_file(tmp_path, rows):
    path = tmp_path / "trim_sweep_tt.csv"
    path.write_text("\n".join([SWEEP_TITLE, SWEEP_HEADER] + rows) + "\n")
    return path


def full_sweep(tmp_path, failed=None):
    rows = []
    for code in range(8):
        if code == failed:
            rows.append(f"{code},,,,,failed: timestep too small")
        else:
            rows.append(f"{code},{20 + code}.0,d-3hi,{15 + code}.0,{16 + code}.0,ok")
    return sweep_file(tmp_path, rows)


def test_sweep_reader_and_rows(tmp_path):
    recorded = model.transistor_sweep(full_sweep(tmp_path, failed=5))
    predicted = {code: {"fs_up": 10.0 + code, "fs_down": 11.0 + code, "d-3hi": 30.0 - 2 * code} for code in range(8)}
    rows = model.sweep_rows(predicted, {code: 9e3 - 500 * code for code in range(8)}, recorded)
    assert rows[0]["model_worst_step"] == "d-3hi" and rows[0]["model_settling_ns"] == "30.000"
    assert rows[7]["model_worst_step"] == "fs_down" and rows[7]["model_fs_ns"] == "18.000"
    assert rows[2]["transistor_fs_ns"] == "18.000" and rows[2]["status"] == "ok"
    assert rows[5]["status"].startswith("failed") and "transistor_settling_ns" not in rows[5]


def test_sweep_reader_refuses_missing_short_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.transistor_sweep(tmp_path / "absent.csv")
    with pytest.raises(measure.MeasureError):
        model.transistor_sweep(sweep_file(tmp_path, ["0,20.0,d-3hi,15.0,16.0,ok"]))
    rows = [f"{code},{20 + code}.0,d-3hi,15.0,16.0,ok" for code in range(7)] + ["7,x,d-3hi,15.0,16.0,ok"]
    with pytest.raises(measure.MeasureError):
        model.transistor_sweep(sweep_file(tmp_path, rows))


def test_pick_row_compares_both_picks_at_the_corner(tmp_path):
    recorded = model.transistor_sweep(full_sweep(tmp_path))
    row = model.pick_row("tt", 4, 2, recorded)
    assert row["model_pick_settling_ns"] == "24.000" and row["search_pick_settling_ns"] == "22.000"
    assert float(row["difference_pct"]) == pytest.approx(100 * 2 / 22, abs=0.01)
    assert float(model.pick_row("tt", 2, 4, recorded)["difference_pct"]) < 0


def test_pick_row_with_a_failed_code(tmp_path):
    recorded = model.transistor_sweep(full_sweep(tmp_path, failed=3))
    assert model.pick_row("tt", 3, 2, recorded)["status"].startswith("failed")


def test_merge_picks_orders_corners_and_refuses_garbage(tmp_path):
    parts = []
    for corner in ("ff_hot", "tt"):
        part = tmp_path / f"{corner}.csv"
        model.write_csv(part, "# part", model.PICK_FIELDS,
                        [dict(corner=corner, model_code=1, search_code=2, status="ok")])
        parts.append(part)
    target = tmp_path / "picks.csv"
    model.merge_picks(target, parts)
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# trim code picked") and lines[2].startswith("tt,") and lines[3].startswith("ff_hot,")
    bad = tmp_path / "bad.csv"
    bad.write_text("# part\ncorner,model_code\ntt,1\n")
    with pytest.raises(measure.MeasureError):
        model.merge_picks(target, [bad])


# ---------------------------------------------------------------- half circuit

def test_capacitor_on_one_side_counts_half_to_each_model_node():
    entries = modelblocks.capacitor("sump", "0", 2e-15) + modelblocks.capacitor("sumn", "0", 2e-15)
    ground, couplings = modelblocks.half_circuit(entries)
    assert ground["x"] == pytest.approx(2e-15) and not couplings


def test_capacitor_across_the_pair_counts_twice():
    ground, couplings = modelblocks.half_circuit(modelblocks.capacitor("outp", "outn", 1e-15))
    assert ground["out"] == pytest.approx(2e-15) and not couplings


def test_same_side_and_crossed_bridges_have_opposite_signs():
    same = modelblocks.capacitor("xota_o1p", "outp", 4e-15) + modelblocks.capacitor("xota_o1n", "outn", 4e-15)
    ground, couplings = modelblocks.half_circuit(same)
    assert couplings[("o1", "out")] == pytest.approx(-4e-15) and ground["o1"] == pytest.approx(0.0)
    crossed = modelblocks.capacitor("sump", "xota_d1n", 4e-15) + modelblocks.capacitor("sumn", "xota_d1p", 4e-15)
    ground, couplings = modelblocks.half_circuit(crossed)
    assert couplings[("x", "d")] == pytest.approx(4e-15) and ground["x"] == pytest.approx(8e-15)


class FakeDevice:
    def __init__(self, model, nodes):
        self.model, self.nodes = model, nodes


def test_physical_ends_follow_the_levels_either_way_round():
    levels = {"out": 0.8, "vss": 0.0, "vdd": 1.2}
    assert modelblocks.physical_ends(FakeDevice("sg13_lv_nmos", ["out", "g", "vss"]), levels) == ("out", "vss")
    assert modelblocks.physical_ends(FakeDevice("sg13_lv_nmos", ["vss", "g", "out"]), levels) == ("out", "vss")
    assert modelblocks.physical_ends(FakeDevice("sg13_lv_pmos", ["out", "g", "vdd"]), levels) == ("out", "vdd")
    assert modelblocks.physical_ends(FakeDevice("sg13_lv_pmos", ["vdd", "g", "out"]), levels) == ("out", "vdd")
    with pytest.raises(measure.MeasureError):
        modelblocks.physical_ends(FakeDevice("sg13_lv_nmos", ["a", "g", "b"]), levels)


# ---------------------------------------------------------------- log readers

def test_branch_and_level_readers():
    assert modelblocks.read_branches("branch botfp 6440.9\nbranch load 909.9\n") == {"botfp": 6440.9, "load": 909.9}
    with pytest.raises(measure.MeasureError):
        modelblocks.read_branches("branch botfp -3\n")
    with pytest.raises(measure.MeasureError):
        modelblocks.read_branches("branch botfp nan\n")
    assert modelblocks.read_levels("level outp 0.85\n") == {"outp": 0.85}
    with pytest.raises(measure.MeasureError):
        modelblocks.read_levels("no levels here\n")


def test_capacitance_reader_divides_by_omega_and_needs_every_size():
    import math
    log = f"cap 0 {2 * math.pi * modelblocks.CAP_HZ * 125e-15}\ncap 1 {2 * math.pi * modelblocks.CAP_HZ * 250e-15}\n"
    assert modelblocks.read_caps(log, 2) == [pytest.approx(125e-15), pytest.approx(250e-15)]
    with pytest.raises(measure.MeasureError):
        modelblocks.read_caps(log, 3)


def test_operating_point_reader_needs_every_field():
    device = modelblocks.Device("x1", "sg13_lv_nmos", ["d", "g", "s", "b"], {}, [])
    text = "".join(f"op x1 {field} 1e-15\n" for field in modelblocks.OP_FIELDS)
    modelblocks.read_op(text, [device])
    assert device.op["cgs"] == 1e-15
    short = modelblocks.Device("x2", "sg13_lv_nmos", ["d", "g", "s", "b"], {}, [])
    with pytest.raises(measure.MeasureError):
        modelblocks.read_op("op x2 gm 1e-3\n", [short])
    with pytest.raises(measure.MeasureError):
        modelblocks.read_op("op x2 gm oops\n", [short])


def test_static_figures_of_a_two_stage_model():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_model import two_stage
    base = two_stage()
    figures = model.static_figures(base, {code: 9e3 - 600 * code for code in range(8)}, 105)
    assert 50 < figures["phase_margin_deg"] < 90
    assert figures["dc_gain_db"] == pytest.approx(20 * __import__("math").log10(0.5e-3 / 0.7e-6 * 4e-3 / 160e-6))
    assert figures["gain_error_pct"] > 0 and figures["ktc_uvrms"] > 100
