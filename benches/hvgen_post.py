#!/usr/bin/env python3
"""Figures of the whole-generator run, from the waveforms that hvgen.sp writes."""

import os
import pathlib
import sys

import numpy as np

TARGET = 8.0
HOLD_START = 40e-6
HOLD_END = 60e-6
ACCURACY = 0.02
HOLD_ACCURACY = 0.05
PRE_RELEASE_MAX = 0.2  # the pump stayed off: VOUT held near 0 V by the discharge switch

COLUMNS = ("time", "v(vout)", "v(vddl)", "v(ready)", "v(xdut.pen)", "v(xdut.cal)",
           "v(xdut.rst)", "v(xdut.trim0)", "v(xdut.trim1)", "v(xdut.trim2)",
           "v(xdut.trim3)", "v(xdut.trim4)", "i(vvdd)", "i(vvddl)")


class WaveformError(Exception):
    pass


def read_waveforms(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = [n.lower() for n in lines[0].split()]
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        raise WaveformError(f"{path}: columns missing: {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape} values for {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def first_rise(time, signal, threshold):
    """Time of the first upward crossing of threshold, interpolated; None if there is none."""
    index = np.flatnonzero(signal >= threshold)
    if index.size == 0:
        return None
    i = index[0]
    if i == 0:
        return float(time[0])
    t0, t1 = time[i - 1], time[i]
    s0, s1 = signal[i - 1], signal[i]
    return float(t0 + (t1 - t0) * (threshold - s0) / (s1 - s0))


def average(time, signal, start, end):
    keep = (time >= start) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise WaveformError(f"no samples between {start} and {end}")
    return np.trapezoid(signal[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def figures(waves):
    time = waves["time"]
    vout = waves["v(vout)"]
    half = 0.5 * float(np.max(waves["v(vddl)"]))
    release = first_rise(time, waves["v(xdut.pen)"], half)
    if release is None:
        raise WaveformError("the pump was never released (PEN stayed low)")
    hold_start, hold_end = release + HOLD_START, release + HOLD_END
    if time[-1] < hold_end - 1e-9:
        raise WaveformError(f"the run ends at {time[-1] * 1e6:.2f} us, before the hold ends "
                            f"at {hold_end * 1e6:.2f} us")
    hold = (time >= hold_start) & (time <= hold_end)
    after = time >= release

    result = {"release_us": release * 1e6}
    result["vout_mean"] = average(time, vout, hold_start, hold_end)
    result["vout_ripple"] = float(np.max(vout[hold]) - np.min(vout[hold]))
    result["vout_peak"] = float(np.max(vout[after]))
    result["vout_pre_max"] = float(np.max(vout[~after]))
    crossing = first_rise(time[after], vout[after], 0.98 * result["vout_mean"])
    result["rise_us"] = None if crossing is None else (crossing - release) * 1e6
    # supply currents flow out of the sources' positive ends
    result["idd_ua"] = -average(time, waves["i(vvdd)"], hold_start, hold_end) * 1e6
    result["iddl_ua"] = -average(time, waves["i(vvddl)"], hold_start, hold_end) * 1e6

    index = min(np.searchsorted(time, release), time.size - 1)
    bits = [waves[f"v(xdut.trim{b})"][index] > half for b in range(5)]
    result["code"] = sum(1 << b for b, bit in enumerate(bits) if bit)
    calibrated = waves["v(xdut.cal)"][index] < half and result["code"] not in (0, 31)
    stayed_off = result["vout_pre_max"] < PRE_RELEASE_MAX
    reached = np.any(np.abs(vout[after] - TARGET) <= ACCURACY * TARGET)
    held = (np.min(vout[hold]) >= TARGET * (1 - HOLD_ACCURACY)
            and np.max(vout[hold]) <= TARGET * (1 + HOLD_ACCURACY))
    result["works"] = int(bool(stayed_off and calibrated and reached and held))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read_waveforms(folder / "hvgen.txt"))
    except WaveformError as error:
        print(f"hvgen_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
