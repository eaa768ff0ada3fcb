"""Tests of the sign-off run's CPU sum"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import cpu_sum  # noqa: E402


def make_run(folder, bench, corner, command, log, name="run.log"):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / f"{name}.cmd").write_text(command)
    if log is not None:
        (path / name).write_text(log)


def test_sum_by_bench(tmp_path):
    print("two macro runs of 100 s and 50 s and one snm run of 2.5 s")
    make_run(tmp_path, "macro", "tt", "ngspice -b run.sp", "lines\ncpu_s = 100.0\n")
    make_run(tmp_path, "macro", "ss", "ngspice -b run.sp", "cpu_s = 50\n")
    make_run(tmp_path, "snm", "tt_s1", "ngspice -b run.sp", "cpu_s = 2.5\n")
    seconds, unread, counted = cpu_sum.tally([str(tmp_path)])
    assert seconds == {"macro": 150.0, "snm": 2.5}
    assert unread == [] and counted == 3


def test_last_figure_counts(tmp_path):
    print("a log that prints cpu_s twice counts its last figure")
    make_run(tmp_path, "model", "tt", "python3 -m measure.model", "cpu_s = 10\ncpu_s = 30\n", "command.log")
    seconds, _, _ = cpu_sum.tally([str(tmp_path)])
    assert seconds == {"model": 30.0}


def test_ngspice_run_without_figure_fails(tmp_path, capsys):
    print("an ngspice run with no cpu_s leaves the sum incomplete")
    make_run(tmp_path, "leak", "tt", "ngspice -b run.sp", "array_ua = 0.1\n")
    make_run(tmp_path, "macro", "tt", "ngspice -b run.sp", "cpu_s = 100\n")
    assert cpu_sum.main([str(tmp_path)]) == 1
    assert "incomplete" in capsys.readouterr().out


def test_garbled_figure_is_not_read(tmp_path):
    print("a garbled cpu_s line is no figure")
    make_run(tmp_path, "leak", "tt", "ngspice -b run.sp", "cpu_s = twelve\n")
    assert cpu_sum.main([str(tmp_path)]) == 1


def test_command_without_ngspice_is_not_counted(tmp_path):
    print("a logic bench runs no ngspice and needs no figure")
    make_run(tmp_path, "cal_tb", "tt", "python3 benches/cal_tb.py", "failures = 0\n")
    make_run(tmp_path, "macro", "tt", "ngspice -b run.sp", "cpu_s = 100\n")
    assert cpu_sum.main([str(tmp_path)]) == 0


def test_missing_folder_fails(tmp_path):
    print("a folder that is missing fails")
    assert cpu_sum.main([str(tmp_path / "nothing")]) == 1


def test_over_budget_fails_unless_listed(tmp_path, monkeypatch):
    print("400 CPU-minutes fail unless signoff/pending lists ci_cpu")
    make_run(tmp_path / "run", "macro", "tt", "ngspice -b run.sp", f"cpu_s = {400 * 60}\n")
    monkeypatch.chdir(tmp_path)
    assert cpu_sum.main([str(tmp_path / "run")]) == 1
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("ci_cpu    the reason\n")
    assert cpu_sum.main([str(tmp_path / "run")]) == 0
