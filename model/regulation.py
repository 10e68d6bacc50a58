"""Cycle model of the regulated Lakhv output, with its parameters and its parameter table."""

import csv
import math
import pathlib
from dataclasses import dataclass

import numpy as np

PERIOD = 200e-9
LOAD_CAPACITANCE = 40e-12
LOAD_CURRENT = 10e-6
TARGET = 8.0

# VOUT = 6.0 V + 0.2 V x LEVEL. The tap is VREF (30 + LEVEL) / 45 against a fixed ratio, so
# every level's trip is the LEVEL 10 trip times (30 + LEVEL) / 40.
LEVELS = range(16)
DEFAULT_LEVEL = 10
LEVEL_BASE = 6.0
LEVEL_STEP = 0.2
TAP_OFFSET = 30

# hold window and rise, as the whole-generator bench measures them
HOLD_START = 40e-6
HOLD_END = 60e-6
RISE_FRACTION = 0.98

# the sink is constant above 1 V and falls linearly to zero below
LOAD_KNEE = 1.0

# pump current along its start-up, at these output voltages
START_VOLTS = (0.25, 1, 2, 3, 4, 5, 6, 7)


def start_column(volts):
    return "start_ua_" + f"{volts:g}".replace(".", "v")


TABLE_COLUMNS = (("process", "vdd", "temp", "voc", "rout_kohm", "pump_low_v", "trip_vout", "ratio",
                  "offset_mv", "lsb_mv", "delay_ns", "vnoise_uv")
                 + tuple(start_column(volts) for volts in START_VOLTS))


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    voc: float           # V, pump line extrapolated to zero current
    rout: float          # Ohm
    trip: float          # V at VOUT where the comparator turns, residual offset taken out
    offset: float = 0.0  # V, residual offset referred to VOUT
    delay: float = 0.0   # s, from the falling edge of CLK to a valid decision
    period: float = PERIOD
    capacitance: float = LOAD_CAPACITANCE
    load: float = LOAD_CURRENT
    start: tuple = ()    # (V, A) of the pump along its start-up, ending on the held line

    def pump_current(self, v):
        """Held line I = (Voc - V) / Rout, and below it the start-up points if there are any."""
        line = (self.voc - v) / self.rout
        if not self.start:
            return line
        volts, amps = zip(*self.start)
        return np.where(v < volts[-1], np.interp(v, volts, amps), line)

    def check(self):
        for name in ("voc", "rout", "trip", "offset", "delay", "period", "capacitance", "load"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} = {value!r} is not a number")
        if self.rout <= 0 or self.period <= 0 or self.capacitance <= 0:
            raise ModelError("rout, period and capacitance must be positive")
        if self.delay < 0 or self.load < 0:
            raise ModelError("delay and load must not be negative")
        if self.start:
            try:
                volts, amps = (np.asarray(column, dtype=float) for column in zip(*self.start))
            except (TypeError, ValueError):
                raise ModelError(f"start-up points {self.start!r} are not (V, A) pairs") from None
            if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
                raise ModelError("start-up points are not numbers")
            if np.any(np.diff(volts) <= 0) or np.any(amps <= 0):
                raise ModelError("start-up points must rise in voltage and carry current out")
        if self.voc <= self.trip:
            raise ModelError(f"the pump line ({self.voc:.3f} V open circuit) never reaches "
                             f"the trip point {self.trip:.3f} V")


# Levels

def check_level(level):
    if level not in LEVELS:
        raise ModelError(f"LEVEL {level!r} is not one of 0 to 15")
    return int(level)


def level_volts(level):
    return LEVEL_BASE + LEVEL_STEP * check_level(level)


def tap_scale(level, reference=DEFAULT_LEVEL):
    """Trip at level over trip at reference, from the string's taps."""
    return (TAP_OFFSET + check_level(level)) / (TAP_OFFSET + check_level(reference))


def scaled_trip(trip, level, reference=DEFAULT_LEVEL):
    return trip * tap_scale(level, reference)


# Parameters from block benches

def pump_line(first, second):
    """Open-circuit voltage and output resistance of I = (Voc - V) / Rout through two
    (volts, amperes) points of the held pump, in either order."""
    (v1, i1), (v2, i2) = sorted([first, second])
    values = (v1, i1, v2, i2)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise ModelError(f"held points {first}, {second} are not numbers")
    if v2 - v1 < 0.1:
        raise ModelError(f"held points {v1:.3f} V and {v2:.3f} V are too close for a slope")
    if not i1 > i2 > 0:
        raise ModelError(f"the pump current must fall with the output and stay positive: "
                         f"{i1 * 1e6:.3f} uA at {v1:.3f} V, {i2 * 1e6:.3f} uA at {v2:.3f} V")
    rout = (v2 - v1) / (i1 - i2)
    return v1 + i1 * rout, rout


def latency(delay, period=PERIOD):
    """Cycles from the falling edge where the comparator decides to the cycle that its
    decision runs or skips. The decision must reach the clock driver before the next
    rising edge, half a period later, to act on the very next cycle."""
    if not math.isfinite(delay) or delay < 0:
        raise ModelError(f"decision delay {delay!r} is not a time")
    return 1 + math.floor(delay / period + 0.5)


# The cycle model

@dataclass
class Trace:
    before: np.ndarray   # VOUT at the rising edge of each cycle, before its transfer
    after: np.ndarray    # just after the transfer
    falling: np.ndarray  # at the falling edge, where the comparator decides
    running: np.ndarray  # whether the cycle ran
    period: float


def simulate(parameters, cycles, threshold=None, noise=None, initial=0.0):
    """Step the output one clock cycle at a time from the release of the pump,
    V[n] = V[n-1] + (e[n-L] I(V[n-1]) - I_load / f) / C_L, with e the comparator's decision at
    a falling edge and L the latency. I is the held line (Voc - V) / Rout near regulation and
    follows the start-up points below it.

    Cycle n starts at the rising edge n periods after release. threshold is the VOUT at
    which the comparator turns (trip plus offset unless given, one value or one a sample)
    and noise its input noise referred to VOUT, one row a cycle. Arrays come back with one
    row a cycle (row 0 is the release cycle) and one column a sample.
    """
    parameters.check()
    if cycles < 1:
        raise ModelError("the model needs at least one cycle")
    if threshold is None:
        threshold = parameters.trip + parameters.offset
    threshold = np.atleast_1d(np.asarray(threshold, dtype=float))
    samples = threshold.size
    if noise is not None:
        noise = np.asarray(noise, dtype=float)
        if noise.shape != (cycles + 1, samples):
            raise ModelError(f"noise must be {cycles + 1} x {samples}, not {noise.shape}")

    f = 1.0 / parameters.period
    lag = latency(parameters.delay, parameters.period)
    shape = (cycles + 1, samples)
    before = np.empty(shape)
    after = np.empty(shape)
    falling = np.empty(shape)
    running = np.zeros(shape, dtype=bool)
    decisions = np.ones(shape, dtype=bool)

    # release cycle: the pump is still off, and the comparator sees TAP at 0 V
    before[0] = after[0] = falling[0] = initial
    decide(falling, decisions, threshold, noise, 0)

    for n in range(1, cycles + 1):
        v = falling[n - 1]
        run = decisions[n - lag] if n - lag >= 0 else np.ones(samples, dtype=bool)
        sink = parameters.load * np.clip(v / LOAD_KNEE, 0.0, 1.0)

        # The transfer is taken as a jump at the rising edge. In the circuit it settles
        # within about 60 ns of the CLK-high half and loses a little back at the falling
        # edge, which moves the mean over a cycle by a few mV at most.
        step = np.where(run, parameters.pump_current(v) / f, 0.0)
        before[n] = v - 0.5 * sink / f / parameters.capacitance
        after[n] = before[n] + step / parameters.capacitance
        falling[n] = v + (step - sink / f) / parameters.capacitance
        running[n] = run
        decide(falling, decisions, threshold, noise, n)

    return Trace(before, after, falling, running, parameters.period)


def decide(falling, decisions, threshold, noise, n):
    seen = falling[n] if noise is None else falling[n] + noise[n]
    decisions[n] = seen < threshold


def hold_cycles(period=PERIOD):
    """First and last cycle of the hold window, which starts and ends on rising edges."""
    first, end = HOLD_START / period, HOLD_END / period
    if abs(first - round(first)) > 1e-6 or abs(end - round(end)) > 1e-6:
        raise ModelError("the hold window must start and end on a rising edge")
    return int(round(first)), int(round(end)) - 1


def cycles_needed(period=PERIOD):
    return hold_cycles(period)[1] + 1


def hold_mean(trace):
    """Mean over the hold window of the piecewise-linear output, for every sample."""
    first, last = hold_cycles(trace.period)
    if trace.before.shape[0] < last + 2:
        raise ModelError("the trace ends before the hold window")
    cycle = slice(first, last + 1)
    following = slice(first + 1, last + 2)
    high = 0.5 * (trace.after[cycle] + trace.falling[cycle])
    low = 0.5 * (trace.falling[cycle] + trace.before[following])
    return np.mean(0.5 * (high + low), axis=0)


def hold_ripple(trace):
    first, last = hold_cycles(trace.period)
    window = slice(first, last + 1)
    highest = np.maximum(trace.after[window].max(axis=0), trace.falling[window].max(axis=0))
    lowest = np.minimum(trace.before[first:last + 2].min(axis=0),
                        trace.falling[window].min(axis=0))
    return highest - lowest


def peak(trace):
    return np.maximum(trace.after.max(axis=0), trace.falling.max(axis=0))


def rise_time(trace, mean):
    """Time from release to the first rising edge whose transfer brings the output to
    RISE_FRACTION of the mean; NaN where it never does."""
    reached = trace.after >= RISE_FRACTION * np.asarray(mean)
    first = np.argmax(reached, axis=0)
    times = first * trace.period
    return np.where(reached.any(axis=0), times, np.nan)


def figures(parameters):
    """Mean, ripple, peak and rise of one run, as the whole-generator bench gives them."""
    trace = simulate(parameters, cycles_needed(parameters.period))
    mean = hold_mean(trace)[0]
    rise = rise_time(trace, mean)[0]
    return {
        "mean": float(mean),
        "ripple": float(hold_ripple(trace)[0]),
        "peak": float(peak(trace)[0]),
        "rise_us": None if math.isnan(rise) else float(rise * 1e6),
        "latency_cycles": latency(parameters.delay, parameters.period),
    }


# Parameter table

def start_points(measured, voc, rout, join):
    """Start-up points at START_VOLTS from measured (V, A) points, closed by the held
    line at its lower held voltage."""
    volts, amps = zip(*sorted(measured))
    points = [(v, float(np.interp(v, volts, amps))) for v in START_VOLTS if v < join]
    return tuple(points) + ((join, (voc - join) / rout),)


def parameters_from_row(row, load=LOAD_CURRENT, level=DEFAULT_LEVEL, line=None, trip_vout=None):
    """Model parameters from one row of the table, which holds LEVEL 10. trip_vout was read
    with the comparator at its trim code, so it holds the residual offset, which is taken back
    out of trip.

    At another level, line = (voc, rout_kohm, pump_low_v) is the pump measured around that
    level, and trip_vout the trip measured there; without it the LEVEL 10 trip is scaled by
    the taps."""
    offset = row["offset_mv"] * 1e-3 / row["ratio"]
    voc, rout_kohm, join = line if line is not None else (row["voc"], row["rout_kohm"], row["pump_low_v"])
    rout = rout_kohm * 1e3
    if trip_vout is not None:
        trip = trip_vout - offset
    else:
        trip = scaled_trip(row["trip_vout"] - offset, level)
    measured = [(v, row[start_column(v)] * 1e-6) for v in START_VOLTS]
    return Parameters(voc=voc, rout=rout, trip=trip, offset=offset,
                      delay=row["delay_ns"] * 1e-9, load=load,
                      start=start_points(measured, voc, rout, join))


def read_table(path, columns=TABLE_COLUMNS):
    """Rows of a table whose first column is the process and the others numbers;
    comment lines start with #."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter table")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise ModelError(f"{path}: no rows")
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise ModelError(f"{path}: columns missing: {', '.join(missing)}")
    rows = []
    for number, raw in enumerate(reader, start=2):
        if None in raw or any(value is None for value in raw.values()):
            raise ModelError(f"{path}: row {number} has the wrong number of fields")
        row = {"process": raw["process"].strip()}
        if row["process"] not in ("tt", "ss", "ff"):
            raise ModelError(f"{path}: row {number}: unknown process {row['process']!r}")
        for name in columns[1:]:
            try:
                row[name] = float(raw[name])
            except ValueError:
                raise ModelError(f"{path}: row {number}: {name} = {raw[name]!r}") from None
            if not math.isfinite(row[name]):
                raise ModelError(f"{path}: row {number}: {name} is not finite")
        for name in ("rout_kohm", "ratio", "lsb_mv"):
            if name in row and row[name] <= 0:
                raise ModelError(f"{path}: row {number}: {name} must be positive")
        rows.append(row)
    return rows
