import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import model as bench  # noqa: E402  benches/model.py
import regulation  # noqa: E402
import sweeps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
F = 1 / regulation.PERIOD
C = regulation.LOAD_CAPACITANCE


def flat_pump(current, **extra):
    """A pump whose current hardly depends on the output: a huge Voc behind a huge Rout."""
    voc = 1e6
    return regulation.Parameters(voc=voc, rout=voc / current, **extra)


# charging with every cycle running

def test_charging_curve_follows_its_closed_form():
    voc, rout = 11.5, 100e3
    parameters = regulation.Parameters(voc=voc, rout=rout, trip=voc - 1e-3, load=0.0)
    trace = regulation.simulate(parameters, 120, initial=1.0)
    n = np.arange(121)
    expected = voc - (voc - 1.0) * (1 - 1 / (rout * F * C)) ** n
    assert np.all(trace.running[1:])
    assert np.allclose(trace.falling[:, 0], expected, rtol=0, atol=1e-9)


def test_rise_is_the_first_transfer_past_98_percent():
    voc, rout = 9.0, 100e3
    parameters = regulation.Parameters(voc=voc, rout=rout, trip=voc - 1e-3, load=0.0)
    trace = regulation.simulate(parameters, 400)
    n = np.arange(401)
    curve = voc - voc * (1 - 1 / (rout * F * C)) ** n
    expected = np.argmax(curve >= 0.98 * 8.0)
    assert regulation.rise_time(trace, 8.0)[0] == pytest.approx(expected * regulation.PERIOD)


def test_rise_never_reached_is_nan():
    parameters = regulation.Parameters(voc=9.0, rout=100e3, trip=8.99, load=0.0)
    trace = regulation.simulate(parameters, 20)
    assert math.isnan(regulation.rise_time(trace, 8.0)[0])


# regulation: a step of 0.15 V against a droop of 0.05 V a cycle

def regulated(trip=8.0, offset=0.0, delay=0.0, initial=7.97):
    parameters = flat_pump(30e-6, trip=trip, offset=offset, delay=delay)
    return regulation.simulate(parameters, regulation.cycles_needed(), initial=initial)


def test_step_and_droop_sizes():
    trace = regulated()
    steps = np.diff(trace.falling[:, 0])
    running = trace.running[1:, 0]
    assert np.allclose(steps[running], 0.15 - 0.05, atol=1e-5)
    assert np.allclose(steps[~running], -0.05, atol=1e-5)


def test_ripple_of_one_step_every_third_cycle():
    trace = regulated()
    assert regulation.hold_ripple(trace)[0] == pytest.approx(0.15, abs=1e-4)
    # one run and two skips: the mean sits between the trip and one droop above it
    mean = regulation.hold_mean(trace)[0]
    assert 8.0 <= mean < 8.05


def test_offset_moves_the_mean_up_by_itself():
    low = regulation.hold_mean(regulated())[0]
    high = regulation.hold_mean(regulated(offset=0.02, initial=7.99))[0]
    assert high - low == pytest.approx(0.02, abs=1e-4)


def test_late_decision_doubles_the_burst():
    on_time = regulation.hold_ripple(regulated(delay=60e-9))[0]
    late = regulation.hold_ripple(regulated(delay=140e-9))[0]
    assert on_time == pytest.approx(0.15, abs=1e-4)
    assert late > 1.5 * on_time


@pytest.mark.parametrize("delay, cycles", [(0.0, 1), (2.5e-9, 1), (99e-9, 1), (101e-9, 2),
                                           (299e-9, 2), (301e-9, 3)])
def test_latency(delay, cycles):
    assert regulation.latency(delay) == cycles


def test_latency_rejects_a_negative_delay():
    with pytest.raises(regulation.ModelError):
        regulation.latency(-1e-9)


def test_noise_enters_each_decision():
    parameters = flat_pump(30e-6, trip=8.0)
    cycles = regulation.cycles_needed()
    quiet = regulation.hold_mean(regulation.simulate(parameters, cycles, initial=7.97))[0]
    # noise of +0.3 V on every decision reads the output high, so it settles 0.3 V lower
    noise = np.full((cycles + 1, 1), 0.3)
    loud = regulation.hold_mean(regulation.simulate(parameters, cycles, noise=noise,
                                                    initial=7.67))[0]
    assert loud - quiet == pytest.approx(-0.3, abs=1e-3)
    with pytest.raises(regulation.ModelError):
        regulation.simulate(parameters, cycles, noise=np.zeros((cycles, 1)))


def test_samples_run_side_by_side():
    parameters = flat_pump(30e-6, trip=8.0)
    trace = regulation.simulate(parameters, regulation.cycles_needed(),
                                threshold=np.array([7.9, 8.1]), initial=7.97)
    means = regulation.hold_mean(trace)
    assert means[1] - means[0] == pytest.approx(0.2, abs=0.02)


def test_hold_mean_is_the_window_only():
    trace = regulated()
    mean = regulation.hold_mean(trace)[0]
    first, last = regulation.hold_cycles()
    for values in (trace.after, trace.falling):
        values[:first] = 100.0
        values[last + 1:] = 100.0
    trace.before[:first + 1] = 100.0
    trace.before[last + 2:] = 100.0
    assert regulation.hold_mean(trace)[0] == pytest.approx(mean, abs=1e-12)


def test_start_up_points_below_the_held_line():
    parameters = regulation.Parameters(voc=11.0, rout=100e3, trip=8.0,
                                       start=((1.0, 10e-6), (7.0, 40e-6)))
    assert parameters.pump_current(0.5) == pytest.approx(10e-6)
    assert parameters.pump_current(4.0) == pytest.approx(25e-6)
    assert parameters.pump_current(8.0) == pytest.approx(30e-6)


def test_start_up_points_must_rise():
    parameters = regulation.Parameters(voc=11.0, rout=100e3, trip=8.0,
                                       start=((7.0, 40e-6), (1.0, 10e-6)))
    with pytest.raises(regulation.ModelError):
        parameters.check()


def test_start_points_close_on_the_held_line():
    points = regulation.start_points([(2.02, 20e-6), (0.98, 10e-6)], 12.0, 100e3, 2.5)
    assert points[1] == (1, pytest.approx(10e-6 + 0.02 / 1.04 * 10e-6))
    assert points[0] == (0.25, pytest.approx(10e-6))
    assert points[-1] == (2.5, pytest.approx(95e-6))
    assert [v for v, _ in points] == [0.25, 1, 2, 2.5]


@pytest.mark.parametrize("change", [{"rout": -1.0}, {"voc": 7.0}, {"delay": float("nan")},
                                    {"trip": None}])
def test_parameters_that_cannot_work_fail(change):
    values = dict(voc=11.0, rout=100e3, trip=8.0)
    values.update(change)
    with pytest.raises(regulation.ModelError):
        regulation.figures(regulation.Parameters(**values))


# the pump line through two held points

@pytest.mark.parametrize("order", [1, -1])
def test_pump_line_either_order(order):
    points = [(7.6, 44e-6), (8.4, 36e-6)][::order]
    voc, rout = regulation.pump_line(*points)
    assert voc == pytest.approx(12.0)
    assert rout == pytest.approx(100e3)


@pytest.mark.parametrize("points", [
    ((7.6, 36e-6), (8.4, 44e-6)),       # current rising with the output
    ((7.6, 44e-6), (8.4, -1e-6)),       # current flowing back
    ((8.0, 44e-6), (8.0, 36e-6)),       # one voltage twice
    ((7.6, float("nan")), (8.4, 36e-6)),
])
def test_pump_line_rejects(points):
    with pytest.raises(regulation.ModelError):
        regulation.pump_line(*points)


# parameter table

def test_table_reads_and_gives_parameters():
    rows = regulation.read_table(CASES / "parameters_ok.csv")
    assert [row["process"] for row in rows] == ["tt", "ss"]
    parameters = regulation.parameters_from_row(rows[1])
    assert parameters.rout == pytest.approx(120.5e3)
    # trip_vout holds the offset, which the model keeps apart
    assert parameters.trip + parameters.offset == pytest.approx(7.9702)
    assert parameters.offset == pytest.approx(0.61e-3 / 0.15031)
    assert parameters.start[-1][0] == pytest.approx(7.62)
    assert parameters.start[-1][1] == pytest.approx((10.9 - 7.62) / 120.5e3)


@pytest.mark.parametrize("name", ["parameters_garbled.csv", "parameters_short_row.csv",
                                  "parameters_missing_column.csv", "parameters_no_rows.csv",
                                  "no_such_table.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(regulation.ModelError):
        regulation.read_table(CASES / name)


# the bench's reading of ngspice

PUMP_NAMES = ["ilow", "vlow", "ihigh", "vhigh", "t7v5"]


def test_values_from_a_pump_log():
    values = bench.read_values((CASES / "pump_ok.log").read_text(), PUMP_NAMES)
    assert values["ilow"] == pytest.approx(4.016691e-05)
    assert values["vhigh"] == pytest.approx(8.404844)
    assert values["t7v5"] == pytest.approx(1.84613e-05)


def test_garbled_value_fails():
    with pytest.raises(bench.BenchError):
        bench.read_values((CASES / "pump_garbled.log").read_text(), PUMP_NAMES)


def test_failed_measure_fails():
    text = (CASES / "divider_failed.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.check_log(text)
    with pytest.raises(bench.BenchError):
        bench.read_values(text, ["trip_vout", "tap_top"])


def test_compose_puts_parameters_after_the_body():
    deck = "title line\nR1 a 0 1k\n.param code=16\n.end\n"
    text = bench.compose_deck(deck, "/h.spice", "/n.spice", {"code": 21})
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert lines.index(".param code=21") > lines.index(".param code=16")
    assert lines[-1] == ".end"
    with pytest.raises(bench.BenchError):
        bench.compose_deck("title\nR1 a 0 1k\n", "/h", "/n")


def loop_file(path, mean=8.02, release=5e-6, pen=True):
    time = np.arange(0.0, release + 61e-6, 5e-9)
    rise = np.clip((time - release) / 10e-6, 0.0, 1.0) * mean
    vout = np.where(time < release, 0.0, rise)
    hold = time >= release + 30e-6
    vout = np.where(hold, mean + 0.1 * np.sin(2 * np.pi * time / 1e-6), vout)
    penv = np.where((time >= release) & pen, 1.8, 0.0)
    rows = np.column_stack([time, vout, np.full_like(time, 1.8), penv])
    header = " time            v(VOUT)         v(VDDL)         v(PEN)"
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def test_loop_figures_of_a_known_waveform(tmp_path):
    loop_file(tmp_path / "loop.txt")
    figures = bench.loop_figures(tmp_path / "loop.txt")
    assert figures["transistor_mean"] == pytest.approx(8.02, abs=1e-3)
    assert figures["transistor_ripple"] == pytest.approx(0.2, abs=2e-3)
    assert figures["transistor_rise_us"] == pytest.approx(9.8, abs=0.02)


def test_loop_without_release_fails(tmp_path):
    loop_file(tmp_path / "loop.txt", pen=False)
    with pytest.raises(bench.BenchError):
        bench.loop_figures(tmp_path / "loop.txt")


def test_loop_file_missing_fails(tmp_path):
    with pytest.raises(bench.hvgen_post.WaveformError):
        bench.loop_figures(tmp_path / "none.txt")


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["--point"]) == 1


@pytest.mark.parametrize("level, low, high", [(0, 5.6, 6.4), (10, 7.6, 8.4), (11, 7.8, 8.35),
                                              (15, 8.6, 9.15)])
def test_held_levels_narrow_above_8v(level, low, high):
    assert bench.held_levels(regulation.level_volts(level)) == pytest.approx((low, high))


def test_start_up_currents_from_crossing_times():
    pump = {"t_release": 1e-6, "t0v5": 2e-6, "t1v5": 4e-6}
    pump.update({f"t{k}v5": 4e-6 + (k - 1) * 1e-6 for k in range(2, 8)})
    points = dict(bench.start_up(pump))
    # 40 pF charged by 0.5 V in 1 us, plus the sink at 0.25 V
    assert points[0.25] == pytest.approx(20e-6 + 2.5e-6)
    # 1 V in 2 us, plus the whole sink
    assert points[1] == pytest.approx(20e-6 + 10e-6)
    assert points[7] == pytest.approx(40e-6 + 10e-6)


def test_start_up_out_of_order_fails():
    pump = {"t_release": 1e-6, "t0v5": 3e-6, "t1v5": 2e-6}
    pump.update({f"t{k}v5": 4e-6 + k * 1e-6 for k in range(2, 8)})
    with pytest.raises(bench.BenchError):
        bench.start_up(pump)


def test_ratio_trim_of_the_whole_generator():
    deck = "title\n.param tramp=1u\n.param rtrim0=1 rtrim1=0 rtrim2=0 rtrim3=1\n.end\n"
    assert bench.ratio_trim(deck) == {"rtrim0": 1, "rtrim1": 0, "rtrim2": 0, "rtrim3": 1}
    with pytest.raises(bench.BenchError):
        bench.ratio_trim("title\n.param rtrim0=1 rtrim1=0 rtrim2=0\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.ratio_trim("title\n.param rtrim0=1 rtrim1=0 rtrim2=2 rtrim3=1\n.end\n")


# sweeps and the table's generator


@pytest.mark.parametrize("mean, drift, hold", [(8.05, -100.0, 1.1), (8.05, 100.0, 2.1),
                                               (7.95, -100.0, 2.1), (7.95, 100.0, 1.1)])
def test_longest_hold_follows_the_sign_of_the_drift(mean, drift, hold):
    # TAP falling at 100 mV/ms referred to VOUT raises the output by as much
    assert sweeps.longest_hold(mean, drift) == pytest.approx(hold)


def test_longest_hold_outside_the_band_is_zero():
    assert sweeps.longest_hold(8.2, -10.0) == 0.0
    assert sweeps.longest_hold(8.0, 0.0) == math.inf


def test_grid_interpolates_and_needs_every_point():
    rows = regulation.read_table(CASES / "parameters_ok.csv")
    corners = []
    for vdd, temp, voc in [(2.7, -40, 10.0), (2.7, 125, 11.0), (3.6, -40, 12.0), (3.6, 125, 13.0)]:
        corners.append(dict(rows[0], vdd=vdd, temp=temp, voc=voc))
    grid = sweeps.Grid(corners)
    assert grid.row(3.15, 42.5)["voc"] == pytest.approx(11.5)
    with pytest.raises(regulation.ModelError):
        sweeps.Grid(corners[:3])


def test_yield_draws_are_repeatable():
    row = regulation.read_table(CASES / "parameters_ok.csv")[0]
    first = sweeps.yield_at(row, np.random.default_rng(sweeps.SEED), samples=20)
    second = sweeps.yield_at(row, np.random.default_rng(sweeps.SEED), samples=20)
    assert np.array_equal(first, second)
    assert np.all(np.abs(first - 8.0) < 0.16)


def test_characterise_reads_the_last_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("voc = 11.0\nvoc = 11.5\nrout_kohm = 95\n")
    assert characterise.values(log, ["voc", "rout_kohm"]) == {"voc": 11.5, "rout_kohm": 95.0}
    with pytest.raises(characterise.CharacteriseError):
        characterise.values(log, ["voc", "trip_vout"])


def test_level_run_keeps_going_and_writes_nothing_on_a_failure(tmp_path, monkeypatch):
    table = tmp_path / "levels.csv"
    monkeypatch.setattr(characterise, "LEVEL_TABLE", table)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    tried = []

    def point(process, vdd, temp, level):
        tried.append((process, vdd, temp, level))
        if (process, vdd, temp, level) == ("tt", 2.7, -40, 0):
            raise characterise.CharacteriseError("pump not held")
        return {"process": process, "vdd": vdd, "temp": temp, "level": level, "voc": 11.0,
                "rout_kohm": 100.0, "pump_low_v": 7.6, "trip_vout": 8.0}

    monkeypatch.setattr(characterise, "level_point", point)
    assert characterise.characterise_levels(1) == 1
    assert len(tried) == 36
    assert not table.exists()

    monkeypatch.setattr(characterise, "level_point", lambda *p: point("ff", *p[1:]))
    assert characterise.characterise_levels(2) == 0
    assert len(characterise.regulation.read_table(table, characterise.LEVEL_COLUMNS)) == 36
