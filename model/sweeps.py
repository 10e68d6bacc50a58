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
LEVEL_TABLE = ROOT / "model" / "levels.csv"
OUT = ROOT / "build" / "model"
COMMAND = "python3 model/sweeps.py"
DRIFT_COLUMNS = ("process", "vdd", "temp", "drift_mv_per_ms")
LEVEL_COLUMNS = ("process", "vdd", "temp", "level", "voc", "rout_kohm", "pump_low_v", "trip_vout")

# the yield and the hold at 6.0, 8.0 and 9.0 V
YIELD_LEVELS = (0, 10, 15)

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

    def __init__(self, rows, names=None):
        if names is not None:
            self.NAMES = names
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


class Levels:
    """Pump line and trip of each process against level, linear between the measured levels:
    LEVEL 10 from the main table and the others from the level table, at one supply and
    temperature. Without a level table every level takes the LEVEL 10 line and the trip
    scaled by the taps."""

    def __init__(self, grid, level_rows=()):
        self.grid = grid
        self.level_rows = [row for row in level_rows]

    def at(self, vdd, temp, level, load=regulation.LOAD_CURRENT):
        row = self.grid.row(vdd, temp)
        points = {regulation.DEFAULT_LEVEL: (row["voc"], row["rout_kohm"], row["pump_low_v"],
                                             row["trip_vout"])}
        measured = {}
        for level_row in self.level_rows:
            measured.setdefault(int(level_row["level"]), []).append(level_row)
        for measured_level, rows in measured.items():
            points[measured_level] = tuple(Grid(rows, LEVEL_COLUMNS[4:]).row(vdd, temp)[name]
                                           for name in LEVEL_COLUMNS[4:])
        if len(points) == 1:
            return regulation.parameters_from_row(row, load, level)
        levels = sorted(points)
        line = tuple(float(np.interp(level, levels, [points[k][i] for k in levels])) for i in range(4))
        trip = line[3] if level in points else None
        if trip is None:
            # between measured trips, scale the nearest one below by the taps
            below = max([k for k in levels if k <= level] or [levels[0]])
            trip_at = points[below][3]
            offset = row["offset_mv"] * 1e-3 / row["ratio"]
            trip = regulation.scaled_trip(trip_at - offset, level, below) + offset
        return regulation.parameters_from_row(row, load, level, line[:3], trip)


def level_sweep(levels_of):
    """Mean and ripple at every level for each process, at 3.3 V and 27 C."""
    rows = []
    for process, levels in levels_of.items():
        for level in regulation.LEVELS:
            figures = regulation.figures(levels.at(TYPICAL_VDD, TYPICAL_TEMP, level))
            rows.append({"process": process, "vdd": TYPICAL_VDD, "temp": TYPICAL_TEMP,
                         "level": level, "level_v": regulation.level_volts(level),
                         "mean": figures["mean"], "ripple": figures["ripple"],
                         "peak": figures["peak"], "rise_us": figures["rise_us"]})
    return rows


def level_points(rows, levels_of):
    """Mean, ripple and rise at 6.0, 8.0 and 9.0 V at every point of the table."""
    result = []
    for row in rows:
        for level in YIELD_LEVELS:
            figures = regulation.figures(levels_of[row["process"]].at(row["vdd"], row["temp"], level))
            result.append({"process": row["process"], "vdd": row["vdd"], "temp": row["temp"],
                           "level": level, "level_v": regulation.level_volts(level),
                           "mean": figures["mean"], "ripple": figures["ripple"],
                           "rise_us": figures["rise_us"]})
    return result


def yield_at(row, rng, samples=SAMPLES, parameters=None):
    """Means of the hold over drawn offsets, ratios and comparator noise at one point."""
    if parameters is None:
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


def yields(rows, levels_of):
    result = []
    for row in rows:
        for level in YIELD_LEVELS:
            rng = np.random.default_rng(SEED)
            parameters = levels_of[row["process"]].at(row["vdd"], row["temp"], level)
            means = yield_at(row, rng, parameters=parameters)
            target = regulation.level_volts(level)
            inside = np.abs(means - target) <= ACCURACY * target
            result.append({"process": row["process"], "vdd": row["vdd"], "temp": row["temp"],
                           "level": level, "samples": means.size, "yield_pct": 100 * inside.mean(),
                           "mean_min": means.min(), "mean_max": means.max(),
                           "mean_sigma_mv": 1e3 * means.std(ddof=1)})
    return result


def longest_hold(mean, drift_mv_per_ms, target=regulation.TARGET):
    """ms until the mean leaves target +-2%, if TAP keeps drifting at the divider bench's rate.

    The drift at VOUT is the TAP leak over C_top at every level, so a level takes the same
    rate in a narrower band. A rising TAP reads the output high, so the output moves against
    the drift."""
    rate = -drift_mv_per_ms * 1e-3  # V/ms at VOUT
    low, high = target * (1 - ACCURACY), target * (1 + ACCURACY)
    if not low <= mean <= high:
        return 0.0
    if rate == 0:
        return math.inf
    return (high - mean) / rate if rate > 0 else (mean - low) / -rate


def holds(levels_of, drift_rows, drift=None):
    """Longest hold at each drift row and level, with the row's drift or the one given."""
    result = []
    for row in drift_rows:
        if row["process"] not in levels_of:
            raise regulation.ModelError(f"drift at {row['process']}, which the table lacks")
        rate = row["drift_mv_per_ms"] if drift is None else drift
        for level in YIELD_LEVELS:
            parameters = levels_of[row["process"]].at(row["vdd"], row["temp"], level)
            mean = regulation.figures(parameters)["mean"]
            result.append({"process": row["process"], "vdd": row["vdd"], "temp": row["temp"],
                           "level": level, "mean": mean, "drift_mv_per_ms": rate,
                           "hold_ms": longest_hold(mean, rate, regulation.level_volts(level))})
    return result


def write_csv(path, rows, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND} from {source}; do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: ("" if v is None else f"{v:.6g}" if isinstance(v, float) else v)
                             for k, v in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--drift", default=str(DRIFT_TABLE))
    parser.add_argument("--levels", default=str(LEVEL_TABLE),
                        help="pump line and trip at other levels; without it they are scaled")
    parser.add_argument("--hold-drift", type=float, metavar="MV_PER_MS",
                        help="the longest hold from this drift at VOUT instead of the divider bench's")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = regulation.read_table(args.table)
        drift_rows = regulation.read_table(args.drift, DRIFT_COLUMNS)
        level_rows = []
        if pathlib.Path(args.levels).is_file():
            level_rows = regulation.read_table(args.levels, LEVEL_COLUMNS)
        grid_of = grids(rows)
        levels_of = {process: Levels(grid, [row for row in level_rows if row["process"] == process])
                     for process, grid in grid_of.items()}
        sweep_rows = sweeps(grid_of)
        level_rows_out = level_sweep(levels_of)
        point_rows = level_points(rows, levels_of)
        yield_rows = yields(rows, levels_of)
        hold_rows = holds(levels_of, drift_rows, args.hold_drift)
    except regulation.ModelError as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    source = f"{pathlib.Path(args.table).name}, {pathlib.Path(args.drift).name}" + \
        (f" and {pathlib.Path(args.levels).name}" if level_rows else "")
    if args.hold_drift is not None:
        source += f", hold at {args.hold_drift:g} mV/ms"
    write_csv(out / "sweeps.csv", sweep_rows, source)
    write_csv(out / "levels.csv", level_rows_out, source)
    write_csv(out / "level_points.csv", point_rows, source)
    write_csv(out / "yield.csv", yield_rows, source)
    write_csv(out / "hold.csv", hold_rows, source)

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
    source = "measured at LEVEL 0, 10 and 15" if level_rows else \
        "the LEVEL 10 pump line and the trip scaled by the taps (no level table)"
    print(f"Against level at 3.3 V, 27 C, from {source}")
    print("process  level  volts  mean     ripple")
    for row in level_rows_out:
        if row["level"] in YIELD_LEVELS:
            print(f"{row['process']:7}  {row['level']:5d}  {row['level_v']:.1f}    {row['mean']:.4f}  "
                  f"{row['ripple']:.4f}")
    print()
    print("At 6.0, 8.0 and 9.0 V at every point of the table")
    print("process  vdd   temp   volts  mean     ripple  rise_us")
    for row in point_rows:
        rise = "-" if row["rise_us"] is None else f"{row['rise_us']:.2f}"
        print(f"{row['process']:7}  {row['vdd']:.2f}  {row['temp']:5.0f}  {row['level_v']:.1f}    "
              f"{row['mean']:.4f}  {row['ripple']:.4f}  {rise}")
    print()
    print(f"Yield of each level +-2% over {SAMPLES} samples (seed {SEED}), offset, ratio and noise "
          f"drawn; the noise is an estimate from .noise")
    for level in YIELD_LEVELS:
        at_level = [row for row in yield_rows if row["level"] == level]
        worst = min(at_level, key=lambda row: row["yield_pct"])
        spread = max(at_level, key=lambda row: row["mean_sigma_mv"])
        print(f"  {regulation.level_volts(level):.1f} V: lowest {worst['yield_pct']:.1f}% at "
              f"{worst['process']} {worst['vdd']:g} V {worst['temp']:g} C; widest sigma of the mean "
              f"{spread['mean_sigma_mv']:.1f} mV at {spread['process']} {spread['vdd']:g} V "
              f"{spread['temp']:g} C")
    drift_text = ("TAP drift at VOUT extrapolated from the divider bench's 57 us hold"
                  if args.hold_drift is None else f"TAP drift {args.hold_drift:g} mV/ms at VOUT, given")
    for level in YIELD_LEVELS:
        shortest = min((row for row in hold_rows if row["level"] == level), key=lambda row: row["hold_ms"])
        print(f"Longest hold within 2% of {regulation.level_volts(level):.1f} V at {shortest['temp']:g} C: "
              f"{shortest['hold_ms']:.2f} ms at worst ({shortest['process']} {shortest['vdd']:g} V, "
              f"{shortest['drift_mv_per_ms']:.1f} mV/ms; {drift_text})")
    print(f"Results in {out / 'sweeps.csv'}, {out / 'levels.csv'}, {out / 'level_points.csv'}, "
          f"{out / 'yield.csv'} and {out / 'hold.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
