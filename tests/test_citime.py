import os

import pytest

from tiller import citime


def run_folder(root, bench, name, log, seconds):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(log)
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_runs_sum_each_bench_and_list_unfinished(tmp_path):
    run_folder(tmp_path, "sense", "typical", "x\nNote: Simulation executed from .control section\n", 60.5)
    run_folder(tmp_path, "sense", "fast_hot", "Error: timestep too small\n", 30)
    run_folder(tmp_path, "steer", "typical", "doAnalyses: TRAN: step 1 of 400\n", 10)
    found, unfinished = citime.runs(tmp_path)
    assert sorted(found["sense"]) == [30.0, 60.5]
    assert [folder.name for folder in unfinished] == ["typical"]
    text = citime.table(found, unfinished, user=600)
    assert "| sense | 2 | 1.5 | 1.0 |" in text
    assert "| signoff run, user time | | 10.0 | |" in text
    assert "steer/typical" in text


def test_user_time_needs_its_line(tmp_path):
    report = tmp_path / "time.txt"
    report.write_text("\tUser time (seconds): 5400.25\n\tSystem time (seconds): 3.1\n")
    assert citime.user_seconds(report) == pytest.approx(5400.25)
    report.write_text("Command terminated by signal 9\n")
    with pytest.raises(citime.TimingError):
        citime.user_seconds(report)


def test_a_linked_controller_rebuilt_later_does_not_count(tmp_path):
    run_folder(tmp_path, "steer", "typical", "Note: Simulation executed from .control section\n", 90)
    build = tmp_path / "mppt_ctrl.vvp"
    build.write_text("compiled\n")
    os.utime(build, (5000, 5000))
    (tmp_path / "spec" / "steer" / "typical" / "cosim1").symlink_to(build)
    found, _ = citime.runs(tmp_path)
    assert found["steer"] == [90.0]
