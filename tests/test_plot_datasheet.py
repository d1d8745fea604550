# ------------------------------------------------------------------------------
# test_plot_datasheet.py : readers of the datasheet plots
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plot_datasheet  # noqa: E402

SWEEP = ROOT / "tests" / "cases" / "sweep_made_up.csv"
PICKS = ROOT / "tests" / "cases" / "picks_made_up.csv"
STEP = """# residue step response at tt, trim code 2, extracted MDAC, made by make waves
# fs_up: final 0.5000000 V, settling to 0.1% in 17.900 ns
# d-3hi: final 0.2000000 V, settling to 0.1% in 18.400 ns
time_ns,fs_up_v,d-3hi_v
0.00,0.1000000,-0.1000000
0.10,0.2000000,0.0500000
149.50,0.5000000,0.2000000
"""
LOOP = """# differential loop gain at tt, trim code 2, extracted MDAC, made by make waves
# phase margin 67.80 deg at a crossover of 180.00 MHz
freq_hz,loop_db,loop_deg,ota_db,ota_deg
100000,60.000,-0.50,80.000,179.00
1e+06,40.000,-5.00,70.000,170.00
"""


def edited(tmp_path, source, old, new, name="case.csv"):
    text = source.read_text() if isinstance(source, Path) else source
    assert old in text
    target = tmp_path / name
    target.write_text(text.replace(old, new, 1))
    return target


# ---------------------------------------------------------------- sweeps

def test_sweep_case_reads_with_gaps_at_the_failed_codes():
    data = plot_datasheet.read_sweep(SWEEP)
    assert data["kind"] == "extracted layout"
    codes = data["codes"]
    assert sorted(codes) == list(range(8))
    assert codes[2]["model_settling_ns"] == 20.0 and codes[2]["transistor_settling_ns"] == 21.0
    assert codes[0]["transistor_settling_ns"] == 26.0 and codes[0]["model_settling_ns"] == 24.0
    assert codes[4]["status"].startswith("failed")
    assert codes[4]["transistor_settling_ns"] is None and codes[4]["model_settling_ns"] == 23.0
    assert codes[7]["transistor_settling_ns"] is None and codes[7]["model_settling_ns"] is None
    assert codes[7]["r_f_kohm"] == 4.58


def test_sweep_missing_column_fails(tmp_path):
    header = "model_fs_ns,transistor_fs_ns,status"
    target = edited(tmp_path, SWEEP, header, "model_fs_ns,status")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_sweep(target)


@pytest.mark.parametrize("old, new", [
    ("2,7.60,20.0", "2,7.60,2O.0"),              # letter O for a zero
    ("2,7.60,20.0", "2,7.60,nan"),
    ("3,6.90,21.0,d-3hi,22.5,d-3hi,18.5,19.5,ok", "3,6.90,21.0,d-3hi,22.5,d-3hi,18.5,ok"),
    ("1,8.40,22.0,d+3lo,23.5", "1,8.40,,d+3lo,23.5"),  # ok without a model figure
    (",ok\n4,", ",done\n4,"),                    # neither ok nor failed
    ("6,5.10", "5,5.10"),                        # code 5 twice, code 6 missing
    ("\n7,4.58", "\n9,4.58"),
])
def test_sweep_garbled_row_fails(tmp_path, old, new):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_sweep(edited(tmp_path, SWEEP, old, new))


def test_sweep_must_say_what_ran(tmp_path):
    target = edited(tmp_path, SWEEP, "laid out as a sweep of the extracted layout", "of the transistors")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_sweep(target)
    target = edited(tmp_path, SWEEP, "# made-up", "made-up")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_sweep(target)


# ---------------------------------------------------------------- picks

def test_picks_case_reads():
    picks = plot_datasheet.read_picks(PICKS)["picks"]
    assert picks["tt"] == dict(model_code=2, search_code=3)
    assert picks["ss_hot"] == dict(model_code=1, search_code=2)
    assert picks["ff_hot"] == dict(model_code=None, search_code=6)


@pytest.mark.parametrize("old, new", [
    ("search_code,", "search,"),
    ("tt,2,3", "tt,2,8"),
    ("tt,2,3", "tt,2.5,3"),
    ("ss_cold,5,5", "tt,5,5"),
])
def test_picks_garbled_fail(tmp_path, old, new):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_picks(edited(tmp_path, PICKS, old, new))


# ---------------------------------------------------------------- waveforms

def test_step_and_loop_read(tmp_path):
    steps = plot_datasheet.read_steps(edited(tmp_path, STEP, "", "", "step.csv"))
    assert list(steps["steps"]) == ["fs_up", "d-3hi"]
    assert steps["steps"]["d-3hi"]["residue"] == [-0.1, 0.05]
    assert steps["steps"]["fs_up"]["time"] == [0.0, 0.1]
    assert steps["steps"]["d-3hi"]["settling_ns"] == 18.4
    assert steps["band_pct"] == 0.1
    loop = plot_datasheet.read_loop(edited(tmp_path, LOOP, "", "", "loop.csv"))
    assert loop["margin"] == 67.8 and loop["crossover"] == 180e6
    assert loop["loop_deg"] == [-0.5, -5.0] and loop["ota_db"] == [80.0, 70.0]


@pytest.mark.parametrize("old, new", [
    ("0.10,0.2000000,0.0500000", "0.10,0.2000000"),
    ("0.10,0.2000000", "0.10,0.2OOOOOO"),
    ("# d-3hi: final 0.2000000 V, settling to 0.1% in 18.400 ns\n", ""),
    ("149.50,0.5000000", "149.50,0.4000000"),    # last row is not the final value
    ("0.10,", "0.00,"),
    ("at tt, trim code 2", "at tt"),
    ("settling to 0.1% in 18.400", "settling to 0.2% in 18.400"),
])
def test_step_garbled_fails(tmp_path, old, new):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_steps(edited(tmp_path, STEP, old, new))


@pytest.mark.parametrize("old, new", [
    ("1e+06,40.000,-5.00,70.000,170.00", "1e+06,40.000,-5.00,70.000"),
    ("1e+06,40.000", "1e+06,4O.000"),
    ("# phase margin 67.80 deg at a crossover of 180.00 MHz\n", ""),
    ("ota_deg", "ota_phase"),
    ("extracted MDAC", "MDAC"),
])
def test_loop_garbled_fails(tmp_path, old, new):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_loop(edited(tmp_path, LOOP, old, new))


@pytest.mark.parametrize("reader", [plot_datasheet.read_steps, plot_datasheet.read_loop,
                                    plot_datasheet.read_sweep, plot_datasheet.read_picks])
def test_missing_or_empty_file_fails(tmp_path, reader):
    with pytest.raises(plot_datasheet.DataError):
        reader(tmp_path / "absent.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(plot_datasheet.DataError):
        reader(tmp_path / "empty.csv")


def test_limits_come_from_the_locked_rows():
    assert plot_datasheet.limit("settling", "max") == 40
    assert plot_datasheet.limit("phase_margin", "min") == 60
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.limit("settling", "min")
