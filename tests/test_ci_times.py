import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import ci_times  # noqa: E402


def run_folder(top, relative, seconds, log="run.log"):
    folder = top / relative
    folder.mkdir(parents=True, exist_ok=True)
    first, last = folder / "run.sp", folder / log
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (1000.0, 1000.0))
    os.utime(last, (1000.0 + seconds, 1000.0 + seconds))


def test_table_sums_each_bench(tmp_path):
    run_folder(tmp_path, "woosa/spec/cal/typical_sample_1", 60)
    run_folder(tmp_path, "woosa/spec/cal/typical_sample_2", 120)
    run_folder(tmp_path, "woosa/spec/model/fast_hot_sample_1", 240, "command.log")
    run_folder(tmp_path, "woosa/faults/static_chopper/run/spec/cal_stress/typical", 30)
    run_folder(tmp_path, "woosa/faults/static_chopper", 50)
    lines = ci_times.table(tmp_path).splitlines()
    assert lines[2] == "| woosa | model | 1 | 4.0 | 240 |"
    assert lines[3] == "| woosa | cal | 2 | 3.0 | 120 |"
    assert lines[4] == "| woosa/faults/static_chopper/run | cal_stress | 1 | 0.5 | 30 |"
    assert lines[-1] == "| all | | 4 | 7.5 | |"


def test_empty_tree_fails(tmp_path):
    with pytest.raises(ValueError):
        ci_times.table(tmp_path)
    assert ci_times.main([str(tmp_path / "absent")]) == 1
