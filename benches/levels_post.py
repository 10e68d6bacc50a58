#!/usr/bin/env python3
"""Level schedule bench: runs levels.sp with the controller for its corner and prints the figures."""

import pathlib
import re
import sys

import numpy as np

import cpu_time
import hvgen_post
from hvgen_post import RunError, WaveformError, average, first_rise

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "levels.sp"

COLUMNS = ("time", "v(vout)", "v(vddl)", "v(ready)", "v(xdut.pen)",
           "v(level0)", "v(level1)", "v(level2)", "v(level3)")
PINS = ("v(level0)", "v(level1)", "v(level2)", "v(level3)")

# codes in the order the deck applies them, and the name of the hold that each one starts
SCHEDULE = ((0, "6v0"), (15, "9v0"), (10, "8v0"))
FIRST_STEP = 40e-6
STEP = 60e-6
SETTLE = 40e-6
HOLD = 20e-6
# the deck places the first change from an estimate of the release, rounded to the clock
SCHEDULE_TOLERANCE = 1e-6
ACCURACY = 0.02
# pins that cross within this time of each other belong to one change of code
SKEW = 20e-9

VN5_LINE = re.compile(r"^\s*vn5_max\s*=\s*(\S+)\s*$", re.MULTILINE)


def level_volts(code):
    return 6.0 + 0.2 * code


# Schedule

def crossing(time, signal, index, threshold):
    """Time at which signal crosses threshold between samples index - 1 and index."""
    t0, t1 = time[index - 1], time[index]
    s0, s1 = signal[index - 1], signal[index]
    if s1 == s0:
        return float(t1)
    return float(t0 + (t1 - t0) * (threshold - s0) / (s1 - s0))


def code_changes(waves):
    """(time, code) of the LEVEL pins once VDDL is up: the code on the pins at that time first,
    then every change, timed at the first pin to cross half VDDL."""
    time = waves["time"]
    vddl = waves["v(vddl)"]
    half = 0.5 * float(np.max(vddl))
    up = np.flatnonzero(vddl >= 0.9 * np.max(vddl))
    if up.size == 0:
        raise WaveformError("VDDL never came up")
    bits = np.array([waves[pin] > half for pin in PINS])
    codes = (bits * (1 << np.arange(4))[:, None]).sum(axis=0)

    changes = [(float(time[up[0]]), int(codes[up[0]]))]
    for index in np.flatnonzero(np.diff(codes[up[0]:])) + up[0] + 1:
        moved = [pin for b, pin in enumerate(PINS) if bits[b, index] != bits[b, index - 1]]
        when = min(crossing(time, waves[pin], index, half) for pin in moved)
        if when - changes[-1][0] < SKEW and len(changes) > 1:
            changes[-1] = (changes[-1][0], int(codes[index]))
        else:
            changes.append((when, int(codes[index])))
    return changes


def schedule(waves, release):
    """(name, level in V, start of its step, start and end of its hold) for every hold."""
    changes = code_changes(waves)
    before = [code for when, code in changes if when <= release]
    after = [(when, code) for when, code in changes if when > release]
    expected = [code for code, _ in SCHEDULE]
    if before[-1:] != expected[:1] or [code for _, code in after] != expected[1:]:
        raise WaveformError(f"LEVEL codes {[code for _, code in changes]} with the release at "
                            f"{release * 1e6:.2f} us, not {expected[0]} at release and then "
                            f"{expected[1:]}")
    steps = [release] + [when for when, _ in after]
    if abs(steps[1] - release - FIRST_STEP) > SCHEDULE_TOLERANCE:
        raise WaveformError(f"the first change comes {(steps[1] - release) * 1e6:.2f} us after "
                            f"the release, not {FIRST_STEP * 1e6:g} us")
    if abs(steps[2] - steps[1] - STEP) > SCHEDULE_TOLERANCE:
        raise WaveformError(f"the second change comes {(steps[2] - steps[1]) * 1e6:.2f} us after "
                            f"the first, not {STEP * 1e6:g} us")
    end = steps[2] + SETTLE + HOLD
    if waves["time"][-1] < end - 1e-9:
        raise WaveformError(f"the run ends at {waves['time'][-1] * 1e6:.2f} us, before the last "
                            f"hold ends at {end * 1e6:.2f} us")

    holds = []
    for (code, name), step, following in zip(SCHEDULE, steps, steps[1:] + [end]):
        holds.append((name, level_volts(code), step, following - HOLD, following))
    return holds


# Figures

def settle_time(time, vout, start, end, target, accuracy=ACCURACY):
    """Time from start until VOUT stays within accuracy of target up to end; None if it is
    outside at end."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], vout[inside]
    if t.size < 2:
        raise WaveformError(f"no points from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    band = accuracy * target
    outside = np.abs(v - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    edge = target + band if v[last] > target else target - band
    return crossing(t, v, last + 1, edge) - start


def peak(time, vout, step, end, target, accuracy=ACCURACY):
    """Highest VOUT from its first entry into the band about target after step up to end,
    so that a fall from a higher level is not taken as an overshoot; over the whole span
    if it never enters."""
    since = (time >= step) & (time <= end)
    t, v = time[since], vout[since]
    if t.size < 2:
        raise WaveformError(f"no points from {step * 1e6:.2f} to {end * 1e6:.2f} us")
    inside = np.flatnonzero(np.abs(v - target) <= accuracy * target)
    first = inside[0] if inside.size else 0
    return float(np.max(v[first:]))


def ready_figures(time, ready, half, name, step, hold_start, hold_end, first):
    """READY high at the end of the hold, the time from the step to its last rise, and
    for a change in run whether READY was cleared before the hold."""
    result = {}
    at_end = np.interp(hold_end, time, ready)
    result[f"ready_{name}"] = int(bool(at_end > half))
    span = (time >= step) & (time <= hold_end)
    high = ready[span] > half
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if rises.size:
        result[f"ready_{name}_us"] = (crossing(time[span], ready[span], rises[-1], half) - step) * 1e6
    else:
        result[f"ready_{name}_us"] = None
    if not first:
        settling = (time >= step) & (time <= hold_start)
        result[f"ready_cleared_{name}"] = int(bool(np.any(ready[settling] < half)))
    return result


def figures(waves):
    time, vout, ready = waves["time"], waves["v(vout)"], waves["v(ready)"]
    half = 0.5 * float(np.max(waves["v(vddl)"]))
    release = hvgen_post.release_time(waves)
    holds = schedule(waves, release)

    result = {"release_us": release * 1e6}
    for index, (name, level, step, start, end) in enumerate(holds):
        hold = (time >= start) & (time <= end)
        since = (time >= step) & (time <= end)
        result[f"step_{name}_us"] = step * 1e6
        result[f"mean_{name}"] = average(time, vout, start, end)
        result[f"ripple_{name}"] = float(np.max(vout[hold]) - np.min(vout[hold]))
        result[f"peak_{name}"] = peak(time, vout, step, end, level)
        result.update(ready_figures(time, ready, half, name, step, start, end, index == 0))

    settles = {"rise_6to9_us": holds[1], "fall_9to8_us": holds[2]}
    for figure, (_, level, step, _, end) in settles.items():
        settled = settle_time(time, vout, step, end, level)
        result[figure] = None if settled is None else settled * 1e6
    return result


def folder_figures(folder):
    return figures(hvgen_post.read_waveforms(pathlib.Path(folder) / "levels.txt", COLUMNS))


def top_node(text):
    found = VN5_LINE.findall(text)
    if not found:
        raise RunError("ngspice printed no vn5_max")
    try:
        value = float(found[-1])
    except ValueError:
        raise RunError(f"ngspice: unreadable vn5_max {found[-1]!r}") from None
    if not np.isfinite(value):
        raise RunError(f"ngspice: vn5_max = {found[-1]}")
    return value


# The run

def run_bench():
    folder, result, cosim = hvgen_post.simulate(DECK)
    result["vn5_max"] = top_node((folder / "run.log").read_text(errors="replace"))
    result.update(folder_figures(folder))
    result["ctrl_cosim"] = int(cosim)
    result["cpu_min"] = cpu_time.own_minutes()
    return result


def main(argv=None):
    return hvgen_post.command_line(argv, folder_figures, run_bench, "levels_post.py")


if __name__ == "__main__":
    sys.exit(main())
