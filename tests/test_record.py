# ------------------------------------------------------------------------------
# test_record.py : figures of run folders into one CSV
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import record  # noqa: E402


def run_folder(root, bench, where, text, name="command.log"):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def test_figures_of_every_run(tmp_path):
    run_folder(tmp_path, "loop", "ff_wcs", "code0: 61.2 deg\nphase_margin_deg = 61.20\ndc_gain_db = 79.1\n")
    run_folder(tmp_path, "stage", "ss_bcs", "reconstruction_error_lsb = 0.21\n", name="run.log")
    rows = record.collect([tmp_path])
    assert ("loop", "ff_wcs", "phase_margin_deg", 61.2) in rows
    assert ("loop", "ff_wcs", "dc_gain_db", 79.1) in rows
    assert ("stage", "ss_bcs", "reconstruction_error_lsb", 0.21) in rows
    assert len(rows) == 3


def test_garbled_figure_fails(tmp_path):
    run_folder(tmp_path, "loop", "tt", "phase_margin_deg = sixty\n")
    with pytest.raises(ValueError):
        record.collect([tmp_path])


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        record.collect([tmp_path])
    result = subprocess.run([sys.executable, str(ROOT / "benches/record.py"), str(tmp_path / "out.csv"), "t",
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.csv").exists()


def test_csv_names_its_generator(tmp_path):
    run_folder(tmp_path, "tracking", "ss_hot", "k_frozen = 1.08\n")
    target = tmp_path / "k.csv"
    subprocess.run([sys.executable, str(ROOT / "benches/record.py"), str(target), "k tracking", str(tmp_path)],
                   check=True, capture_output=True)
    lines = target.read_text().splitlines()
    assert lines[0] == "# k tracking, made by benches/record.py"
    assert lines[2] == "tracking,ss_hot,k_frozen,1.08"


def test_a_run_without_figures_is_recorded_as_failed(tmp_path):
    run_folder(tmp_path, "loop", "tt", "phase_margin_deg = 66.1\n")
    run_folder(tmp_path, "stage", "ss_bcs", "doAnalyses: TRAN:  Timestep too small\n", name="run.log")
    rows = record.collect([tmp_path])
    assert ("stage", "ss_bcs", "failed", "doAnalyses: TRAN:  Timestep too small") in rows
    assert ("loop", "tt", "phase_margin_deg", 66.1) in rows
    target = tmp_path / "out.csv"
    subprocess.run([sys.executable, str(ROOT / "benches/record.py"), str(target), "t", str(tmp_path)],
                   check=True, capture_output=True)
    assert "stage,ss_bcs,failed,doAnalyses: TRAN:  Timestep too small" in target.read_text()


def test_a_failed_run_gives_its_error_line(tmp_path):
    folder = run_folder(tmp_path, "startup", "tt", "measure.MeasureError: startup: the last cycle is still wrong\n",
                        name="post.log")
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    rows = record.collect([tmp_path])
    assert rows == [("startup", "tt", "failed", "measure.MeasureError: startup: the last cycle is still wrong")]
