# ------------------------------------------------------------------------------
# test_bench_times.py : bench wall times from run folders
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench_times  # noqa: E402


def run_folder(root, bench, run, start, stop):
    folder = root / "spec" / bench / run
    (folder / "deep").mkdir(parents=True)
    first, last = folder / "run.sp", folder / "deep" / "out.dat"
    first.write_text("deck")
    last.write_text("data")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_span_and_sums(tmp_path):
    run_folder(tmp_path, "loop", "tt", 1000.0, 1090.0)
    run_folder(tmp_path, "loop", "ff_hot", 2000.0, 2030.0)
    run_folder(tmp_path, "residue", "tt", 500.0, 1700.0)
    found = bench_times.bench_times(tmp_path)
    assert sorted(found["loop"]) == pytest.approx([30.0, 90.0])
    assert found["residue"] == pytest.approx([1200.0])
    text = bench_times.table([tmp_path])
    assert "| loop | 2 | 2.0 | 1.5 |" in text
    assert "| residue | 1 | 20.0 | 20.0 |" in text


def test_longest_in_either_order(tmp_path):
    run_folder(tmp_path, "stage", "a", 0.0, 600.0)
    run_folder(tmp_path, "stage", "b", 0.0, 60.0)
    assert "| stage | 2 | 11.0 | 10.0 |" in bench_times.table([tmp_path])


def test_missing_or_empty_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "loop" / "tt" / "run.sp").write_text("deck")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
