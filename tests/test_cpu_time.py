import os
import pathlib
import shutil
import time

import pytest

import cpu_time

CASES = pathlib.Path(__file__).parent / "cases" / "cpu_time"
START = 1_800_000_000.0


def place(folder, path, log_case, seconds, start=START):
    """A run folder as signoff leaves it, LOG.cmd and LOG, with the run's start kept beside it."""
    run = folder / path
    run.parent.mkdir(parents=True, exist_ok=True)
    command = run.with_name(run.name + ".cmd")
    command.write_text("cd somewhere && run it\n")
    shutil.copy(CASES / log_case, run)
    os.utime(run, (start + seconds, start + seconds))
    STARTS[run] = start


# birth times can't be set, so the tests give each log's start themselves
STARTS = {}


def started(log):
    return STARTS[log]


def project(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/hvgen/ff_cold/command.log", "hvgen_command.log", 30.0)
    place(folder, "spec/comp_delay/tt/run.log", "deck_run.log", 90.0)
    place(folder, "spec/comp_delay/ss_hot/run.log", "deck_run.log", 30.0, START + 5)
    place(folder, "cells/lakhv_pump/extract.log", "deck_run.log", 6.0)
    return folder


def test_known_minutes(tmp_path):
    totals = cpu_time.bench_minutes(project(tmp_path), started)
    assert totals["hvgen"] == pytest.approx((8.37761, 1, 1))
    assert totals["comp_delay"] == pytest.approx((2.0, 2, 0))
    assert totals["cells/lakhv_pump/extract"] == pytest.approx((0.1, 1, 0))
    assert set(totals) == {"hvgen", "comp_delay", "cells/lakhv_pump/extract"}


def test_report_largest_first(tmp_path):
    lines = cpu_time.report([project(tmp_path)], started)
    assert lines[0] == "lakhv/hvgen = 8.38 min (1 runs, cpu_min)"
    assert lines[1] == "lakhv/comp_delay = 2.00 min (2 runs, wall)"
    assert lines[-1] == "benches_total = 10.48 min"


def test_fault_runs_keep_their_prefix(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "faults/missing_unit/spec/divider/tt/run.log", "deck_run.log", 12.0)
    assert cpu_time.bench_minutes(folder, started) == {"faults/missing_unit/divider": pytest.approx((0.2, 1, 0))}


def test_garbled_cpu_fails(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/hvgen/tt/command.log", "garbled_command.log", 30.0)
    with pytest.raises(cpu_time.CpuError, match="unreadable cpu_min"):
        cpu_time.bench_minutes(folder, started)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/clkdrv/tt/run.log", "deck_run.log", 30.0)
    (folder / "spec/clkdrv/tt/run.log").unlink()
    with pytest.raises(cpu_time.CpuError, match="has no log"):
        cpu_time.bench_minutes(folder, started)


def test_log_older_than_start_fails(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/clkdrv/tt/run.log", "deck_run.log", -3.0)
    with pytest.raises(cpu_time.CpuError, match="before it was created"):
        cpu_time.bench_minutes(folder, started)


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert cpu_time.main([str(tmp_path / "empty")]) == 1
    assert cpu_time.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_birth_time_of_a_new_file(tmp_path):
    before = time.time()
    path = tmp_path / "run.log"
    path.write_text("x\n")
    after = time.time()
    # file times come from the kernel's coarse clock, a few ms behind time.time()
    born = cpu_time.birth_time(path)
    assert before - 0.05 <= born <= after + 0.05
    os.utime(path, (START, START))
    assert cpu_time.birth_time(path) == born


def test_birth_time_of_a_missing_file_fails(tmp_path):
    with pytest.raises(cpu_time.CpuError, match="statx failed"):
        cpu_time.birth_time(tmp_path / "absent.log")


def test_real_start_is_the_log_birth(tmp_path):
    folder = tmp_path / "lakhv"
    log = folder / "spec/clkdrv/tt/run.log"
    log.parent.mkdir(parents=True)
    log.with_name("run.log.cmd").write_text("queued\n")
    os.utime(log.with_name("run.log.cmd"), (START, START))
    log.write_text("Circuit: * clkdrv\n")
    born = cpu_time.birth_time(log)
    os.utime(log, (born + 42.0, born + 42.0))
    assert cpu_time.bench_minutes(folder)["clkdrv"] == pytest.approx((0.7, 1, 0), abs=1e-3)
