import functools
import importlib.util
import io
import os
import re
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "run_times.py"
FINISHED = "Note: Simulation executed from .control section \n"
START = 1.8e9


@functools.cache
def load():
    spec = importlib.util.spec_from_file_location("run_times", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(*arguments, process=False):
    arguments = [str(argument) for argument in arguments]
    if process:
        command = [sys.executable, str(SCRIPT), *arguments]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        status = load().main(arguments)
    return subprocess.CompletedProcess(arguments, status, stdout.getvalue(), stderr.getvalue())


def table(*arguments, process=False):
    """Rows of the printed table, keyed by bench and corner."""
    result = run(*arguments, process=process)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    heading = [cell.strip() for cell in lines[0].strip("|").split("|")]
    assert set(lines[1].replace("|", "").split()) == {"---"}
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[(cells[0], cells[1])] = dict(zip(heading[2:], cells[2:]))
    return rows


def refused(*arguments, reason=""):
    result = run(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.fullmatch(r"run_times: error: [^\n]+\n", result.stderr), result.stderr
    assert re.search(reason, result.stderr), result.stderr


def write_run(report, bench, run, start, seconds, post_seconds=None, log=FINISHED):
    """A run folder whose logs were written seconds after their commands."""
    folder = report / "spec" / bench / run
    folder.mkdir(parents=True)
    stages = [("run.log.cmd", "run.log", seconds, log)]
    if post_seconds is not None:
        stages.append(("post.log.cmd", "post.log", post_seconds, "figure = 1\n"))
    moment = start
    for command, log_name, span, text in stages:
        (folder / command).write_text("ngspice -b run.sp\n")
        (folder / log_name).write_text(text)
        os.utime(folder / command, (moment, moment))
        os.utime(folder / log_name, (moment + span, moment + span))
        moment += span
    return folder


def small_report(report):
    write_run(report, "ota_ac", "tt", START, 10.0, post_seconds=0.25)
    write_run(report, "ota_ac", "tt_vdd_1.65", START + 20, 12.0, post_seconds=0.25)
    write_run(report, "ota_ac", "ss_hot", START, 20.5, post_seconds=0.5)
    write_run(report, "ota_offset", "tt_sample_1", START, 6.0)
    write_run(report, "ota_offset", "tt_sample_2", START + 6, 9.0)
    write_run(report, "ota_offset", "ff_hot_sample_1", START, 7.0)
    write_run(report, "integ_ac", "ss_hot_vcm_0.95", START, 3.0, post_seconds=0.125)
    return report


# sums

def test_runs_are_summed_by_bench_and_corner(tmp_path):
    rows = table(small_report(tmp_path))
    assert rows[("ota_ac", "tt")] == {"runs": "2", "core-s": "22.5"}
    assert rows[("ota_ac", "ss_hot")] == {"runs": "1", "core-s": "21.0"}
    assert rows[("ota_offset", "tt")] == {"runs": "2", "core-s": "15.0"}
    assert rows[("ota_offset", "ff_hot")] == {"runs": "1", "core-s": "7.0"}
    assert rows[("integ_ac", "ss_hot")] == {"runs": "1", "core-s": "3.1"}
    assert rows[("all", "")] == {"runs": "", "core-s": "68.6"}
    assert len(rows) == 6


@pytest.mark.parametrize("order", ["short_first", "long_first"])
def test_two_runs_of_one_corner_in_either_order(tmp_path, order):
    spans = [4.0, 11.0] if order == "short_first" else [11.0, 4.0]
    write_run(tmp_path, "ota_offset", "ss_hot_sample_1", START, spans[0])
    write_run(tmp_path, "ota_offset", "ss_hot_sample_2", START + 30, spans[1])
    assert table(tmp_path)[("ota_offset", "ss_hot")] == {"runs": "2", "core-s": "15.0"}


@pytest.mark.parametrize("order", ["before_longer", "after_longer"])
def test_two_reports_in_either_order(tmp_path, order):
    long, short = tmp_path / "long", tmp_path / "short"
    write_run(long, "ota_cmstep", "ff_hot", START, 112.0)
    write_run(long, "ota_ac", "tt", START, 10.0)
    write_run(short, "ota_cmstep", "ff_hot", START, 40.0)
    write_run(short, "ota_ac", "tt", START, 10.0)
    reports = (long, short) if order == "before_longer" else (short, long)
    rows = table(*reports)
    sign = 1 if order == "before_longer" else -1
    assert rows[("ota_cmstep", "ff_hot")]["saved core-s"] == f"{sign * 72.0:.1f}"
    assert rows[("ota_ac", "tt")]["saved core-s"] == "0.0"
    assert rows[("in both", "")]["saved core-s"] == f"{sign * 72.0:.1f}"
    assert rows[("ota_cmstep", "ff_hot")]["core-s before"] == ("112.0" if sign > 0 else "40.0")


@pytest.mark.parametrize("order", ["before_holds_more", "after_holds_more"])
def test_corner_run_by_one_report_only_is_left_out_of_the_totals(tmp_path, order):
    fuller, other = tmp_path / "fuller", tmp_path / "other"
    write_run(fuller, "ota_ac", "tt", START, 10.0)
    write_run(fuller, "integ_ac", "tt", START, 30.0)
    write_run(fuller, "integ_ac", "ss_hot", START, 40.0)
    write_run(other, "ota_ac", "tt", START, 8.0)
    write_run(other, "integ_ac", "tt", START, 12.0)
    reports = (fuller, other) if order == "before_holds_more" else (other, fuller)
    rows = table(*reports)
    only = {"runs before": "1", "runs after": "-", "core-s before": "40.0", "core-s after": "-", "saved core-s": "-"}
    if order == "after_holds_more":
        only.update({"runs before": "-", "runs after": "1", "core-s before": "-", "core-s after": "40.0"})
    assert rows[("integ_ac", "ss_hot")] == only
    sign = 1 if order == "before_holds_more" else -1
    assert rows[("integ_ac", "tt")]["saved core-s"] == f"{sign * 18.0:.1f}"
    assert rows[("in both", "")]["saved core-s"] == f"{sign * 20.0:.1f}"
    assert {rows[("in both", "")]["core-s before"], rows[("in both", "")]["core-s after"]} == {"40.0", "20.0"}


@pytest.mark.parametrize("name, corner", [
    ("tt", "tt"), ("ss_hot", "ss_hot"), ("ss_hot_vdd_1.65", "ss_hot"), ("ff_cold_vcm_0.95", "ff_cold"),
    ("ff_hot_sample_60", "ff_hot"), ("sf_vdd_1.65_vcm_1.05", "sf"), ("fs_temp_-40", "fs")])
def test_corner_of_a_run_folder(name, corner):
    assert load().corner(name) == corner


def test_log_written_as_its_command_counts_zero(tmp_path):
    write_run(tmp_path, "ota_op", "tt", START, 0.0)
    assert table(tmp_path)[("ota_op", "tt")] == {"runs": "1", "core-s": "0.0"}


# refused reports

def unfinished(folder):
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    os.utime(folder / "run.log", (START + 5, START + 5))


def garbled(folder):
    (folder / "run.log").write_bytes(b"\xff\xfe\x00 Note: Simulation exec\x00uted\n")
    os.utime(folder / "run.log", (START + 5, START + 5))


def error_after_the_end(folder):
    (folder / "run.log").write_text(FINISHED + "Error: measure vod failed!\n")
    os.utime(folder / "run.log", (START + 5, START + 5))


def empty(folder):
    (folder / "run.log").write_text("\n\n")
    os.utime(folder / "run.log", (START + 5, START + 5))


def post_without_start(folder):
    (folder / "post.log").write_text("figure = 1\n")


def post_without_log(folder):
    (folder / "post.log.cmd").write_text("python3 post.py\n")


def older_log(folder):
    os.utime(folder / "run.log", (START - 0.001, START - 0.001))


BROKEN = {
    "missing_log": (lambda folder: (folder / "run.log").unlink(), r"cannot read \S+run\.log \(No such file"),
    "missing_command": (lambda folder: (folder / "run.log.cmd").unlink(), r"cannot read \S+run\.log\.cmd"),
    "unfinished_log": (unfinished, "does not end as a finished ngspice run does"),
    "garbled_log": (garbled, "does not end as a finished ngspice run does"),
    "line_after_the_end": (error_after_the_end, "does not end as a finished ngspice run does"),
    "empty_log": (empty, "does not end as a finished ngspice run does"),
    "post_log_alone": (post_without_start, "post.log has no post.log.cmd"),
    "post_command_alone": (post_without_log, r"cannot read \S+post\.log \(No such file"),
    "log_before_command": (older_log, r"run\.log is older than \S+run\.log\.cmd"),
}


@pytest.mark.parametrize("broken", list(BROKEN))
def test_broken_run_is_refused(tmp_path, broken):
    change, reason = BROKEN[broken]
    small_report(tmp_path)
    change(write_run(tmp_path, "ota_offset", "ss_hot_sample_1", START, 5.0))
    refused(tmp_path, reason=reason)


def test_broken_run_in_the_second_report_is_refused(tmp_path):
    small_report(tmp_path / "before")
    unfinished(write_run(tmp_path / "after", "ota_ac", "tt", START, 5.0))
    refused(tmp_path / "before", tmp_path / "after", reason="does not end as a finished")


def test_folder_without_spec_is_refused(tmp_path):
    refused(tmp_path, reason="is no signoff report folder")
    refused(tmp_path / "absent", reason="is no signoff report folder")


def test_empty_spec_is_refused(tmp_path):
    (tmp_path / "spec").mkdir()
    refused(tmp_path, reason="holds no bench")


def test_bench_without_runs_is_refused(tmp_path):
    small_report(tmp_path)
    (tmp_path / "spec" / "ota_noise").mkdir()
    refused(tmp_path, reason="ota_noise holds no run")


@pytest.mark.parametrize("count", [0, 3])
def test_argument_count(tmp_path, count):
    small_report(tmp_path)
    refused(*[tmp_path] * count, reason="takes one report folder, or two")


def test_child_process_prints_the_same_table(tmp_path):
    small_report(tmp_path)
    assert table(tmp_path, process=True) == table(tmp_path)
