import os

import pytest

from measure.cputime import TimeError, bench_seconds


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_bench_seconds(tmp_path):
    spec = tmp_path / "spec"
    touch(spec / "ac" / "typical" / "run.sp", 100)
    touch(spec / "ac" / "typical" / "run.log", 130)
    touch(spec / "ac" / "fast_hot" / "run.sp", 200)
    touch(spec / "ac" / "fast_hot" / "data" / "ac.txt", 212)
    touch(spec / "trim" / "typical_sample_1" / "header.spice", 10)
    touch(spec / "trim" / "typical_sample_1" / "trim" / "final.log", 70)
    times = bench_seconds(spec)
    assert times["ac"] == (2, pytest.approx(42))
    assert times["trim"] == (1, pytest.approx(60))


def test_run_without_inputs(tmp_path):
    touch(tmp_path / "spec" / "ac" / "typical" / "run.log", 5)
    with pytest.raises(TimeError):
        bench_seconds(tmp_path / "spec")


def test_no_spec_folder(tmp_path):
    with pytest.raises(TimeError):
        bench_seconds(tmp_path / "nothing")
