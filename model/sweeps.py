#!/usr/bin/env python3
"""Supply and temperature sweeps, yield of output accuracy and longest hold, from the parameter table."""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np
from scipy.interpolate import RegularGridInterpolator

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import regulation  # noqa: E402

TABLE = ROOT / "model" / "parameters.csv"
DRIFT_TABLE = ROOT / "model" / "drift.csv"
OUT = ROOT / "build" / "model"
DRIFT_COLUMNS = ("process", "vdd", "temp", "drift_mv_per_ms")

ACCURACY = 0.02
TYPICAL_VDD = 3.3
TYPICAL_TEMP = 27
SWEEP_VDD = np.round(np.arange(2.7, 3.6001, 0.05), 3)
SWEEP_TEMP = np.arange(-40.0, 125.001, 5.0)

# Mismatch spreads for the yield. The residual offset after the search lies between 0 and
# one trim step: offset_after_mv of the trim bench over 30 samples a corner spans 0 to 0.95 mV.
# The divider ratio over 30 samples of divider_ratio at tt has a sigma of 2.29e-5 on 0.15062.
SAMPLES = 1000
SEED = 20261223
OFFSET_SPAN_MV = 0.95
RATIO_SIGMA = 2.29e-5 / 0.15062


class Grid:
    """Parameters of one process, linear between the points of the table."""

    NAMES = regulation.TABLE_COLUMNS[3:]

    def __init__(self, rows):
        self.vdds = sorted({row["vdd"] for row in rows})
        self.temps = sorted({row["temp"] for row in rows})
        lookup = {(row["vdd"], row["temp"]): row for row in rows}
        if len(lookup) != len(rows) or len(lookup) != len(self.vdds) * len(self.temps):
            raise regulation.ModelError("the table is not a full grid of supply and temperature")
        if len(self.vdds) < 2 or len(self.temps) < 2:
            raise regulation.ModelError("the table needs two supplies and two temperatures")
        self.interpolators = {}
        for name in self.NAMES:
            values = np.array([[lookup[(v, t)][name] for t in self.temps] for v in self.vdds])
            self.interpolators[name] = RegularGridInterpolator((self.vdds, self.temps), values)

    def row(self, vdd, temp):
        return {name: float(f([vdd, temp])[0]) for name, f in self.interpolators.items()}


def grids(rows):
    by_process = {}
    for row in rows:
        by_process.setdefault(row["process"], []).append(row)
    return {process: Grid(group) for process, group in by_process.items()}


def sweeps(grid_of):
    result = []
    for process, grid in grid_of.items():
        for vdd in SWEEP_VDD:
            result.append(("supply", process, vdd, TYPICAL_TEMP, grid.row(vdd, TYPICAL_TEMP)))
        for temp in SWEEP_TEMP:
            result.append(("temperature", process, TYPICAL_VDD, temp, grid.row(TYPICAL_VDD, temp)))
    rows = []
    for sweep, process, vdd, temp, row in result:
        figures = regulation.figures(regulation.parameters_from_row(row))
        rows.append({"sweep": sweep, "process": process, "vdd": vdd, "temp": temp,
                     "mean": figures["mean"], "ripple": figures["ripple"],
                     "peak": figures["peak"], "rise_us": figures["rise_us"]})
    return rows


def yield_at(row, rng, samples=SAMPLES):
    """Means of the hold over drawn offsets, ratios and comparator noise at one point."""
    parameters = regulation.parameters_from_row(row)
    ratio = row["ratio"] * (1 + RATIO_SIGMA * rng.standard_normal(samples))
    offset = rng.uniform(0.0, OFFSET_SPAN_MV * 1e-3, samples)
    # The divider's own trip scales with 1 / ratio; the offset is referred to VOUT through it.
    threshold = parameters.trip * row["ratio"] / ratio + offset / ratio
    cycles = regulation.cycles_needed()
    # The noise is an estimate from .noise, one independent draw a decision.
    noise = rng.standard_normal((cycles + 1, samples)) * row["vnoise_uv"] * 1e-6 / ratio
    trace = regulation.simulate(parameters, cycles, threshold=threshold, noise=noise)
    return regulation.hold_mean(trace)


def yields(rows):
    result = []
    for row in rows:
        rng = np.random.default_rng(SEED)
        means = yield_at(row, rng)
        inside = np.abs(means - regulation.TARGET) <= ACCURACY * regulation.TARGET
        result.append({"process": row["process"], "vdd": row["vdd"], "temp": row["temp"],
                       "samples": means.size, "yield_pct": 100 * inside.mean(),
                       "mean_min": means.min(), "mean_max": means.max(),
                       "mean_sigma_mv": 1e3 * means.std(ddof=1)})
    return result


def longest_hold(mean, drift_mv_per_ms):
    """ms until the mean leaves 8.0 V +-2%, if TAP keeps drifting at the divider bench's rate.

    A rising TAP reads the output high, so the output moves against the drift."""
    rate = -drift_mv_per_ms * 1e-3  # V/ms at VOUT
    low, high = regulation.TARGET * (1 - ACCURACY), regulation.TARGET * (1 + ACCURACY)
    if not low <= mean <= high:
        return 0.0
    if rate == 0:
        return math.inf
    return (high - mean) / rate if rate > 0 else (mean - low) / -rate


def holds(grid_of, drift_rows):
    result = []
    for row in drift_rows:
        if row["process"] not in grid_of:
            raise regulation.ModelError(f"drift at {row['process']}, which the table lacks")
        parameters = regulation.parameters_from_row(grid_of[row["process"]].row(row["vdd"], row["temp"]))
        mean = regulation.figures(parameters)["mean"]
        result.append({"process": row["process"], "vdd": row["vdd"], "temp": row["temp"],
                       "mean": mean, "drift_mv_per_ms": row["drift_mv_per_ms"],
                       "hold_ms": longest_hold(mean, row["drift_mv_per_ms"])})
    return result


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: ("" if v is None else f"{v:.6g}" if isinstance(v, float) else v)
                             for k, v in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--drift", default=str(DRIFT_TABLE))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = regulation.read_table(args.table)
        drift_rows = regulation.read_table(args.drift, DRIFT_COLUMNS)
        grid_of = grids(rows)
        sweep_rows = sweeps(grid_of)
        yield_rows = yields(rows)
        hold_rows = holds(grid_of, drift_rows)
    except regulation.ModelError as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    write_csv(out / "sweeps.csv", sweep_rows)
    write_csv(out / "yield.csv", yield_rows)
    write_csv(out / "hold.csv", hold_rows)

    print("From the model, parameters from model/parameters.csv (block benches, schematic and extracted pump)")
    print()
    print("process  vdd   temp   mean     ripple  rise_us")
    for row in sweep_rows:
        grid_point = (row["sweep"] == "supply" and row["vdd"] in (2.7, 3.3, 3.6)) or \
                     (row["sweep"] == "temperature" and row["temp"] in (-40, 27, 125))
        if grid_point:
            rise = "-" if row["rise_us"] is None else f"{row['rise_us']:.2f}"
            print(f"{row['process']:7}  {row['vdd']:.2f}  {row['temp']:5.0f}  {row['mean']:.4f}  "
                  f"{row['ripple']:.4f}  {rise}")
    print()
    worst = min(yield_rows, key=lambda row: row["yield_pct"])
    spread = max(yield_rows, key=lambda row: row["mean_sigma_mv"])
    print(f"Yield of 8.0 V +-2% over {SAMPLES} samples (seed {SEED}), offset, ratio and noise drawn; "
          f"the noise is an estimate from .noise")
    print(f"  lowest {worst['yield_pct']:.1f}% at {worst['process']} {worst['vdd']:g} V "
          f"{worst['temp']:g} C; widest sigma of the mean {spread['mean_sigma_mv']:.1f} mV at "
          f"{spread['process']} {spread['vdd']:g} V {spread['temp']:g} C")
    shortest = min(hold_rows, key=lambda row: row["hold_ms"])
    print(f"Longest hold within 2% at {shortest['temp']:g} C: {shortest['hold_ms']:.2f} ms at worst "
          f"({shortest['process']} {shortest['vdd']:g} V, TAP drift {shortest['drift_mv_per_ms']:.1f} mV/ms "
          f"at VOUT, extrapolated from the divider bench's 57 us hold)")
    print(f"Results in {out / 'sweeps.csv'}, {out / 'yield.csv'} and {out / 'hold.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
