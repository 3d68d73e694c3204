import os
import time
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cpu_minutes  # noqa: E402


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_runs_sum_by_bench(tmp_path, monkeypatch):
    now = time.time()
    touch(tmp_path / "spec" / "vco" / "tt" / "deck.sp", now - 300)
    touch(tmp_path / "spec" / "vco" / "tt" / "command.log", now)
    touch(tmp_path / "spec" / "pump" / "ss" / "a.sp", now - 60)
    touch(tmp_path / "spec" / "pump" / "ss" / "sub" / "b.log", now)
    touch(tmp_path / "spec" / "pump" / "ff" / "a.sp", now - 120)
    touch(tmp_path / "spec" / "pump" / "ff" / "b.log", now)
    # every ctime is about now, so the earlier mtimes set the start
    totals = cpu_minutes.bench_seconds(tmp_path)
    assert totals["vco"][0] == 1 and totals["vco"][1] == pytest.approx(300, abs=1)
    assert totals["pump"][0] == 2 and totals["pump"][1] == pytest.approx(180, abs=1)


def test_missing_or_empty_fails(tmp_path):
    with pytest.raises(cpu_minutes.TimeError):
        cpu_minutes.bench_seconds(tmp_path)
    (tmp_path / "spec" / "vco" / "tt").mkdir(parents=True)
    with pytest.raises(cpu_minutes.TimeError):
        cpu_minutes.bench_seconds(tmp_path)


def test_fault_reruns_count_apart(tmp_path):
    now = time.time()
    touch(tmp_path / "spec" / "logic" / "tt" / "a.log", now - 30)
    touch(tmp_path / "spec" / "logic" / "tt" / "b.log", now)
    touch(tmp_path / "faults" / "two_count" / "spec" / "logic" / "tt" / "a.log", now - 40)
    touch(tmp_path / "faults" / "two_count" / "spec" / "logic" / "tt" / "b.log", now)
    totals = cpu_minutes.bench_seconds(tmp_path)
    assert totals["logic"][1] == pytest.approx(30, abs=1)
    assert totals["logic (faults/two_count)"][1] == pytest.approx(40, abs=1)
