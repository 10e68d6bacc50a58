import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import model as bench  # noqa: E402  benches/model.py
import regulation  # noqa: E402
import sweeps  # noqa: E402


@pytest.mark.parametrize("level, volts", [(0, 6.0), (10, 8.0), (15, 9.0), (3, 6.6)])
def test_level_volts(level, volts):
    assert regulation.level_volts(level) == pytest.approx(volts)


@pytest.mark.parametrize("level", [-1, 16, 2.5])
def test_level_out_of_range_fails(level):
    with pytest.raises(regulation.ModelError):
        regulation.level_volts(level)


def test_trip_scales_with_the_taps():
    assert regulation.scaled_trip(7.966, 0) == pytest.approx(7.966 * 30 / 40)
    assert regulation.scaled_trip(7.966, 15) == pytest.approx(7.966 * 45 / 40)
    # from another reference, and back again
    assert regulation.scaled_trip(regulation.scaled_trip(8.0, 0), 10, 0) == pytest.approx(8.0)


def row(**change):
    values = {"process": "tt", "vdd": 3.3, "temp": 27.0, "voc": 11.0, "rout_kohm": 100.0,
              "pump_low_v": 7.6, "trip_vout": 8.0, "ratio": 0.15, "offset_mv": 0.6,
              "lsb_mv": 0.9, "delay_ns": 3.0, "vnoise_uv": 150.0}
    for volts in regulation.START_VOLTS:
        values[regulation.start_column(volts)] = 30.0
    values.update(change)
    return values


def test_parameters_at_a_level():
    offset = 0.6e-3 / 0.15
    ten = regulation.parameters_from_row(row())
    assert ten.trip == pytest.approx(8.0 - offset)
    low = regulation.parameters_from_row(row(), level=0, line=(9.0, 80.0, 5.6))
    assert low.trip == pytest.approx((8.0 - offset) * 0.75)
    assert (low.voc, low.rout) == (9.0, 80e3)
    assert low.offset == pytest.approx(offset)
    assert low.start[-1] == (5.6, pytest.approx((9.0 - 5.6) / 80e3))
    measured = regulation.parameters_from_row(row(), level=0, trip_vout=6.1)
    assert measured.trip == pytest.approx(6.1 - offset)


def test_model_mean_follows_the_level():
    six = regulation.figures(regulation.parameters_from_row(row(), level=0, line=(9.5, 60.0, 5.6)))
    nine = regulation.figures(regulation.parameters_from_row(row(), level=15, line=(11.5, 110.0, 8.6)))
    assert six["mean"] == pytest.approx(6.0, abs=0.1)
    assert nine["mean"] == pytest.approx(9.0, abs=0.15)


def test_longest_hold_at_a_level():
    # 60 mV of room above 6.06 V at 12 mV/ms of falling TAP, 240 mV below at a rising one
    assert sweeps.longest_hold(6.06, -12.0, 6.0) == pytest.approx(5.0)
    assert sweeps.longest_hold(6.06, 12.0, 6.0) == pytest.approx(15.0)
    assert sweeps.longest_hold(6.2, -12.0, 6.0) == 0.0
    assert math.isinf(sweeps.longest_hold(6.0, 0.0, 6.0))


def grid_rows(voc):
    return [row(vdd=v, temp=t, voc=voc) for v in (2.7, 3.6) for t in (27.0, 125.0)]


def level_rows(level, voc, trip):
    return [{"process": "tt", "vdd": v, "temp": t, "level": float(level), "voc": voc,
             "rout_kohm": 100.0, "pump_low_v": regulation.level_volts(level) - 0.4, "trip_vout": trip}
            for v in (2.7, 3.6) for t in (27.0, 125.0)]


def test_levels_interpolate_between_measured_levels():
    grid = sweeps.Grid(grid_rows(11.0))
    levels = sweeps.Levels(grid, level_rows(0, 9.0, 6.0) + level_rows(15, 12.5, 9.0))
    offset = 0.6e-3 / 0.15
    assert levels.at(3.0, 50.0, 0).voc == pytest.approx(9.0)
    assert levels.at(3.0, 50.0, 15).voc == pytest.approx(12.5)
    assert levels.at(3.0, 50.0, 5).voc == pytest.approx(10.0)
    assert levels.at(3.0, 50.0, 0).trip == pytest.approx(6.0 - offset)
    # LEVEL 5 scales the measured LEVEL 0 trip, not the LEVEL 10 one
    assert levels.at(3.0, 50.0, 5).trip == pytest.approx((6.0 - offset) * 35 / 30)


def test_levels_without_a_table_scale_the_trip():
    levels = sweeps.Levels(sweeps.Grid(grid_rows(11.0)))
    offset = 0.6e-3 / 0.15
    at_zero = levels.at(3.3, 27.0, 0)
    assert at_zero.voc == pytest.approx(11.0)
    assert at_zero.trip == pytest.approx((8.0 - offset) * 0.75)


def test_pump_crossings_below_the_held_level():
    assert bench.crossings_below(8.4) == list(range(8))
    assert bench.crossings_below(6.4) == list(range(6))
    deck = ".meas tran t5v5 when v(vout)=5.5 rise=1\n.meas tran t6v5 when v(vout)=6.5 rise=1\n" \
           ".MEAS TRAN t7v5 when v(vout)=7.5 rise=1\n.meas tran ihigh avg i(vsense)\n"
    kept = bench.pump_deck(deck, range(6))
    assert "t5v5" in kept and "ihigh" in kept
    assert "t6v5" not in kept and "t7v5" not in kept


def test_start_up_from_fewer_crossings():
    pump = {"t_release": 0.0, "t0v5": 1e-6, "t1v5": 3e-6}
    points = bench.start_up(pump, 2)
    assert [volts for volts, _ in points] == [0.25, 1]
    # 40 pF x 0.5 V in 1 us plus a quarter of the sink, then 40 pF x 1 V in 2 us plus the sink
    assert points[0][1] == pytest.approx(20e-6 + 2.5e-6)
    assert points[1][1] == pytest.approx(20e-6 + 10e-6)


@pytest.mark.parametrize("value", [-1.0, 16.0, 2.5])
def test_bench_level_must_be_a_code(value):
    with pytest.raises(bench.BenchError):
        bench.whole_level(value)
    assert bench.whole_level(15.0) == 15


def test_level_points_at_every_table_point():
    table = grid_rows(11.0)
    table[0]["voc"] = 10.5
    levels = {"tt": sweeps.Levels(sweeps.Grid(table), level_rows(0, 9.5, 6.0) + level_rows(15, 12.5, 9.0))}
    points = sweeps.level_points(table, levels)
    assert [(p["vdd"], p["temp"], p["level"]) for p in points] == \
        [(r["vdd"], r["temp"], level) for r in table for level in (0, 10, 15)]
    for point in points:
        assert point["mean"] == pytest.approx(point["level_v"], abs=0.15)
        assert point["ripple"] > 0


def test_sweep_files_name_their_generator(tmp_path):
    sweeps.write_csv(tmp_path / "out.csv", [{"level": 0, "mean": 6.01}], "levels.csv")
    lines = (tmp_path / "out.csv").read_text().splitlines()
    assert lines[0] == "# Generated by python3 model/sweeps.py from levels.csv; do not edit."
    assert lines[1:] == ["level,mean", "0,6.01"]
