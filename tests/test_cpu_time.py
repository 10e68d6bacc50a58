import os
import pathlib
import shutil
import time

import pytest

import cpu_time

CASES = pathlib.Path(__file__).parent / "cases" / "cpu_time"
START = 1_700_000_000.0

# birth times can't be set, so the tests give each log's start themselves
STARTS = {}


def started(log):
    return STARTS[log]


def place(folder, path, log_case, seconds, start=START):
    """A run as signoff leaves it, LOG.cmd and LOG, with the run's start kept in STARTS."""
    run = folder / path
    run.parent.mkdir(parents=True, exist_ok=True)
    run.with_name(run.name + ".cmd").write_text("cd somewhere && run it\n")
    shutil.copy(CASES / log_case, run)
    os.utime(run, (start + seconds, start + seconds))
    STARTS[run] = start


def project(tmp_path):
    """Runs one after another: hvgen, two corners of comp_delay, an extraction."""
    folder = tmp_path / "lakhv"
    place(folder, "spec/hvgen/ff_cold/command.log", "hvgen_command.log", 30.0)
    place(folder, "spec/comp_delay/tt/run.log", "deck_run.log", 90.0, START + 100)
    place(folder, "spec/comp_delay/ss_hot/run.log", "deck_run.log", 30.0, START + 200)
    place(folder, "cells/lakhv_pump/extract.log", "deck_run.log", 6.0, START + 300)
    return folder


def minutes(folders, cores=2):
    return cpu_time.bench_minutes(cpu_time.collect(folders, started), cores)


def test_known_minutes(tmp_path):
    totals = minutes([project(tmp_path)])
    assert totals["lakhv/hvgen"] == pytest.approx((8.37761, 1, 1))
    assert totals["lakhv/comp_delay"] == pytest.approx((2.0, 2, 0))
    assert totals["lakhv/cells/lakhv_pump/extract"] == pytest.approx((0.1, 1, 0))
    assert len(totals) == 3


def test_report_largest_first(tmp_path):
    lines = cpu_time.report(minutes([project(tmp_path)]))
    assert lines[0] == "lakhv/hvgen = 8.38 min (1 runs, cpu_min)"
    assert lines[1] == "lakhv/comp_delay = 2.00 min (2 runs, wall time)"
    assert lines[-1] == "benches_total = 10.48 min"


def test_runs_beyond_the_cores_share_them(tmp_path):
    folder = tmp_path / "lakhv"
    # three runs at once on two cores for 60 s, then clkdrv alone for 60 s
    place(folder, "spec/clkdrv/tt/run.log", "deck_run.log", 120.0)
    place(folder, "spec/divider/tt/run.log", "deck_run.log", 60.0)
    place(folder, "spec/divider/ss_hot/run.log", "deck_run.log", 60.0)
    totals = minutes([folder], cores=2)
    assert totals["lakhv/clkdrv"] == pytest.approx((1 / 60 * (40 + 60), 1, 0))
    assert totals["lakhv/divider"] == pytest.approx((1 / 60 * 80, 2, 0))
    assert minutes([folder], cores=3)["lakhv/divider"] == pytest.approx((2.0, 2, 0))


def test_own_cpu_wins_over_the_span(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/hvgen/tt/command.log", "hvgen_command.log", 3000.0)
    assert minutes([folder], cores=1)["lakhv/hvgen"] == pytest.approx((8.37761, 1, 1))


def test_fault_runs_keep_their_prefix(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "faults/missing_unit/spec/divider/tt/run.log", "deck_run.log", 12.0)
    assert minutes([folder]) == {"lakhv/faults/missing_unit/divider": pytest.approx((0.2, 1, 0))}


def test_a_fault_run_that_waits_for_its_benches_is_left_out(tmp_path):
    folder = tmp_path / "lakhv_pump"
    place(folder, "faults/normal_vt/build.log", "deck_run.log", 6.0)
    place(folder, "faults/normal_vt/run.log", "deck_run.log", 100.0, START + 10)
    place(folder, "faults/normal_vt/run/cells/lakhv_pump/extract.log", "deck_run.log", 4.0,
          START + 12)
    place(folder, "faults/normal_vt/run/spec/pump_open/ss_hot/run.log", "deck_run.log", 90.0,
          START + 18)
    # drc runs side by side with pump_open, in sibling folders, and stays in
    place(folder, "drc/main.log", "deck_run.log", 60.0, START + 20)
    place(folder, "drc/magic_drc.log", "deck_run.log", 30.0, START + 30)
    totals = minutes([folder], cores=4)
    assert "lakhv_pump/faults/normal_vt/run" not in totals
    assert totals["lakhv_pump/faults/normal_vt/run/pump_open"] == pytest.approx((1.5, 1, 0))
    assert totals["lakhv_pump/faults/normal_vt/build"] == pytest.approx((0.1, 1, 0))
    assert totals["lakhv_pump/drc/main"] == pytest.approx((1.0, 1, 0))
    assert totals["lakhv_pump/drc/magic_drc"] == pytest.approx((0.5, 1, 0))


def test_garbled_cpu_fails(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/hvgen/tt/command.log", "garbled_command.log", 30.0)
    with pytest.raises(cpu_time.CpuError, match="unreadable cpu_min"):
        minutes([folder])


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/clkdrv/tt/run.log", "deck_run.log", 30.0)
    (folder / "spec/clkdrv/tt/run.log").unlink()
    with pytest.raises(cpu_time.CpuError, match="has no log"):
        minutes([folder])


def test_log_older_than_start_fails(tmp_path):
    folder = tmp_path / "lakhv"
    place(folder, "spec/clkdrv/tt/run.log", "deck_run.log", -3.0)
    with pytest.raises(cpu_time.CpuError, match="before it was created"):
        minutes([folder])


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert cpu_time.main([str(tmp_path / "empty")]) == 1
    assert cpu_time.main([str(tmp_path / "absent")]) == 1
    assert cpu_time.main([str(project(tmp_path)), "--cores", "0"]) == 1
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


def test_start_is_the_log_birth_not_the_queued_command(tmp_path, capsys):
    folder = tmp_path / "lakhv"
    log = folder / "spec/clkdrv/tt/run.log"
    log.parent.mkdir(parents=True)
    log.with_name("run.log.cmd").write_text("queued\n")
    os.utime(log.with_name("run.log.cmd"), (START, START))
    log.write_text("Circuit: * clkdrv\n")
    born = cpu_time.birth_time(log)
    os.utime(log, (born + 42.0, born + 42.0))
    assert cpu_time.main([str(folder), "--cores", "1"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "lakhv/clkdrv = 0.70 min (1 runs, wall time)"
