import io
import os
import re
import subprocess
import sys

import pytest

import trim
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "trim"


def comparator(offset, lsb):
    """Trip point at INP - VREF for each code: raising the code lowers it by one LSB."""
    return lambda code: offset - lsb * (code - trim.MID_CODE)


def stub_decisions(offset, lsb):
    trip = comparator(offset, lsb)
    search = lambda code: int(0.0 > trip(code))
    at_code = lambda code, x: int(x > trip(code))
    return search, at_code


def lines(name):
    return (CASES / name).read_text().splitlines()


# search

@pytest.mark.parametrize("offset, code", [(5.3e-3, 20), (-3.1e-3, 13), (0.4e-3, 16), (-0.4e-3, 15)])
def test_search_finds_the_last_code_below(offset, code):
    search, _ = stub_decisions(offset, 1.2e-3)
    assert trim.binary_search(search) == code


def test_search_saturates_at_both_ends():
    assert trim.binary_search(stub_decisions(60e-3, 1.2e-3)[0]) == 31
    assert trim.binary_search(stub_decisions(-60e-3, 1.2e-3)[0]) == 0


def test_search_applies_each_bit_once_from_the_top():
    seen = []
    trim.binary_search(lambda code: seen.append(code) or 1)
    assert seen == [16, 8, 4, 2, 1]


# trip point

@pytest.mark.parametrize("threshold", [0.37e-3, -1.93e-3, 25.2e-3, -61.0e-3])
def test_trip_point_within_resolution(threshold):
    found = trim.trip_point(lambda x: int(x > threshold), 0.0, 8e-3)
    assert abs(found - threshold) <= 0.5 * trim.RESOLUTION


def test_trip_point_out_of_reach_fails():
    with pytest.raises(trim.MeasurementError):
        trim.trip_point(lambda x: int(x > 0.2), 0.0, 8e-3)
    with pytest.raises(trim.MeasurementError):
        trim.trip_point(lambda x: 1, 0.0, 8e-3)


def test_trip_point_rejects_a_zero_bracket():
    with pytest.raises(trim.MeasurementError):
        trim.trip_point(lambda x: int(x > 0), 0.0, 0.0)


# worst step

def test_worst_step_either_order():
    assert trim.worst_step({19: 1.0e-3, 20: 0.0, 21: -1.5e-3}) == pytest.approx(1.5e-3)
    assert trim.worst_step({21: -1.0e-3, 20: 0.0, 19: 2.5e-3}) == pytest.approx(2.5e-3)


def test_worst_step_needs_neighbours():
    with pytest.raises(trim.MeasurementError):
        trim.worst_step({12: 0.0, 14: 1e-3})


def test_neighbour_of_the_top_code_looks_down():
    assert trim.neighbour(20) == 21
    assert trim.neighbour(31) == 30


# whole figure set

@pytest.mark.parametrize("offset, code, residual", [(5.3e-3, 20, 0.5e-3), (-3.1e-3, 13, 0.5e-3)])
def test_measure_known_answer(offset, code, residual):
    figures = trim.measure(*stub_decisions(offset, 1.2e-3))
    assert figures["code"] == code
    assert figures["offset_before_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.1)
    assert figures["trip_before_mv"] == pytest.approx(offset * 1e3, abs=0.1)
    assert figures["offset_after_mv"] == pytest.approx(residual * 1e3, abs=0.1)
    assert figures["lsb_mv"] == pytest.approx(1.2, abs=0.1)


@pytest.mark.parametrize("offset, lsb, decisions", [(1.07e-3, 0.8e-3, 33), (-8.4e-3, 1.3e-3, 34),
                                                    (0.3e-3, 0.8e-3, 22)])
def test_measure_decision_count(offset, lsb, decisions):
    # 40 decisions each with brackets of 16, 8 and 2 mV
    count = []
    search, at_code = stub_decisions(offset, lsb)
    trim.measure(lambda code: count.append(code) or search(code),
                 lambda code, x: count.append(code) or at_code(code, x))
    assert len(count) == decisions


def test_measure_reports_the_larger_step_of_an_uneven_dac():
    # the step from 20 to 21 is 2.0 mV, every other one 1.2 mV
    def trip(code):
        return 5.3e-3 - 1.2e-3 * (code - 16) - (0.8e-3 if code >= 21 else 0.0)
    figures = trim.measure(lambda code: int(0.0 > trip(code)), lambda code, x: int(x > trip(code)))
    assert figures["code"] == 20
    assert figures["lsb_mv"] == pytest.approx(2.0, abs=0.1)


# ngspice output

def test_parse_value():
    assert trim.parse_value(lines("print_ok.txt"), "v(cmp)[length(time)-1]") == pytest.approx(1.79997932)
    assert trim.parse_value(lines("print_ok.txt"), "v(en)[length(time)-1]") == pytest.approx(-4.542634e-5)


@pytest.mark.parametrize("name", ["v(cmp)[length(time)-1]", "v(en)[length(time)-1]", "v(tap)"])
def test_parse_value_garbled_or_missing(name):
    with pytest.raises(trim.MeasurementError):
        trim.parse_value(lines("print_garbled.txt"), name)


def test_failed_resume_is_caught():
    with pytest.raises(trim.MeasurementError):
        trim.check_output(lines("resume_failed.txt"))
    trim.check_output(lines("print_ok.txt"))


class FakeSpice:
    """Answers the bench's commands like ngspice would, for a comparator with a known offset."""

    def __init__(self, offset, lsb, vdd=3.3, vddl=1.8, garble=None, lag=0.0, shift_per_volt=0.0):
        self.trip = comparator(offset, lsb)
        self.shift_per_volt = shift_per_volt
        self.vdd, self.vddl = vdd, vddl
        self.levels = {"cal": vddl, "tap": trim.COMMON_HIGH, "level": trim.COMMON_HIGH}
        self.levels.update({f"trim{bit}": 0.0 for bit in range(trim.BITS)})
        self.stop = None
        self.now = 0.0
        self.garble = garble
        self.lag = lag

    def run(self, command):
        alter = re.match(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", command)
        if alter:
            self.levels[alter.group(1)] = float(alter.group(2).split()[-1])
            return []
        stop = re.match(r"stop when time = (\S+)", command)
        if stop:
            self.stop = float(stop.group(1))
            return []
        if command.startswith(("tran", "resume")):
            self.now = self.stop + self.lag
            return ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        if command.startswith("print time"):
            return [f"time[length(time)-1] = {self.now:.10e}"]
        if command.startswith("print v(cmp)"):
            if self.garble:
                return [self.garble]
            code = sum(1 << bit for bit in range(trim.BITS) if self.levels[f"trim{bit}"] > 0.5 * self.vddl)
            offset = 0.0 if self.levels["cal"] > 0.5 * self.vddl else self.levels["tap"] - self.levels["level"]
            shift = self.shift_per_volt * (self.levels["level"] - trim.COMMON_HIGH)
            above = offset > self.trip(code) + shift
            return [f"v(cmp)[length(time)-1] = {self.vddl if above else 0.0:.10e}",
                    f"v(en)[length(time)-1] = {0.0 if above else self.vdd:.10e}"]
        return []


@pytest.mark.parametrize("offset, code", [(5.3e-3, 20), (-3.1e-3, 13)])
def test_bench_drives_the_pins_the_controller_does(offset, code):
    bench = trim.Bench(FakeSpice(offset, 1.2e-3), 3.3, 1.8)
    figures = trim.measure(bench.search_decision, bench.trip_decision)
    assert figures["code"] == code
    assert figures["offset_before_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.1)
    assert figures["offset_after_mv"] == pytest.approx(0.5, abs=0.1)
    assert bench.disagreements == 0


def test_bench_waits_two_falling_edges_in_the_search():
    bench = trim.Bench(FakeSpice(0.0, 1.2e-3), 3.3, 1.8)
    assert bench.cycle == trim.SETTLE_CYCLES
    bench.search_decision(16)
    assert bench.cycle == trim.SETTLE_CYCLES + 2


def test_bench_waits_an_extra_cycle_after_a_code_change():
    bench = trim.Bench(FakeSpice(0.0, 1.2e-3), 3.3, 1.8)
    bench.trip_decision(20, 0.0)
    assert bench.cycle == trim.SETTLE_CYCLES + 2
    bench.trip_decision(20, 1e-3)
    assert bench.cycle == trim.SETTLE_CYCLES + 3


def test_bench_fails_on_garbled_decision():
    bench = trim.Bench(FakeSpice(0.0, 1.2e-3, garble="v(cmp)[length(time)-1] = x"), 3.3, 1.8)
    with pytest.raises(trim.MeasurementError):
        bench.search_decision(16)


def test_bench_fails_when_the_run_stops_elsewhere():
    with pytest.raises(trim.MeasurementError):
        trim.Bench(FakeSpice(0.0, 1.2e-3, lag=5e-9), 3.3, 1.8)


# ngspice itself, on a plain RC with no kit

def test_pipe_runs_and_resumes(tmp_path):
    with open(tmp_path / "pipe.log", "w") as log:
        spice = trim.Ngspice(str(CASES / "rc.sp"), str(tmp_path), log)
        try:
            check = lambda command: trim.check_output(spice.run(command)) or None
            check("stop when time = 100n")
            check("tran 1n 1u 0 1n uic")
            check("alter @vtap[pwl] = [ 0 0 100n 0 101n 0.5 ]")
            check("delete all")
            check("stop when time = 200n")
            check("resume")
            value = trim.parse_value(spice.run("print v(tap)[length(time)-1]"), "v(tap)[length(time)-1]")
        finally:
            spice.close()
    assert value == pytest.approx(0.5, abs=1e-3)


def test_pipe_reports_a_dead_ngspice(tmp_path):
    with open(tmp_path / "pipe.log", "w") as log:
        spice = trim.Ngspice(str(CASES / "rc.sp"), str(tmp_path), log)
        with pytest.raises(trim.MeasurementError):
            spice.run("quit")
        with pytest.raises(trim.MeasurementError):
            spice.run("print v(tap)")
        spice.close()


def test_main_without_environment_fails_and_prints_nothing(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


# common-mode shift

@pytest.mark.parametrize("shift", [0.6e-3, -0.9e-3, 2.4e-3])
def test_common_mode_shift_known_answer(shift):
    trip_high = 0.35e-3
    found = trim.common_mode_shift(lambda code, x: int(x > trip_high + shift), 20, trip_high)
    assert found == pytest.approx(shift, abs=trim.RESOLUTION)


def test_common_mode_shift_uses_the_code_given():
    seen = []
    trim.common_mode_shift(lambda code, x: seen.append(code) or int(x > 0.0), 13, 0.0)
    assert set(seen) == {13}


def test_common_mode_shift_out_of_reach_fails():
    with pytest.raises(trim.MeasurementError):
        trim.common_mode_shift(lambda code, x: 1, 20, 0.0)


@pytest.mark.parametrize("shift_per_volt", [5e-3, -2.5e-3])
def test_bench_moves_ref_and_tap_together(shift_per_volt):
    spice = FakeSpice(5.3e-3, 1.2e-3, shift_per_volt=shift_per_volt)
    bench = trim.Bench(spice, 3.3, 1.8)
    figures = trim.measure(bench.search_decision, bench.trip_decision)
    cycle = bench.cycle
    bench.move_common(trim.COMMON_LOW)
    assert bench.cycle == cycle + trim.REF_SETTLE_CYCLES
    assert spice.levels["level"] == pytest.approx(trim.COMMON_LOW)
    assert spice.levels["tap"] == pytest.approx(trim.COMMON_LOW)
    found = trim.common_mode_shift(bench.trip_decision, figures["code"], figures["trip_after_mv"] * 1e-3)
    expected = shift_per_volt * (trim.COMMON_LOW - trim.COMMON_HIGH)
    assert found == pytest.approx(expected, abs=2 * trim.RESOLUTION)
