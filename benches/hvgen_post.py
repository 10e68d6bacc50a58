#!/usr/bin/env python3
"""Whole-generator bench: runs hvgen.sp with the controller for its corner and prints the figures."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

import cpu_time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "hvgen.sp"
COSIM_CONTROLLER = ROOT / "build" / "ctrl" / "lakhv_ctrl_cosim.spice"
# the gates compiled for Icarus, which the co-simulated netlist names without a folder
COSIM_GATES = ROOT / "build" / "ctrl" / "lakhv_ctrl_cosim.vvp"

# The controller's gates run in Icarus at every corner. With the level logic its kit transistors
# cost about 45 CPU minutes at tt, which CI cannot afford, so make typ_transistors runs that
# case outside CI; --at ctrl_cosim=1 or 0 forces either at any corner.
TRANSISTOR_CORNERS = set()

TARGET = 8.0
HOLD_START = 40e-6
HOLD_END = 60e-6
ACCURACY = 0.02
HOLD_ACCURACY = 0.05
PRE_RELEASE_MAX = 0.2  # the pump stayed off: VOUT held near 0 V by the discharge switch

COLUMNS = ("time", "v(vout)", "v(vddl)", "v(ready)", "v(xdut.pen)", "v(xdut.cal)",
           "v(xdut.rst)", "v(xdut.trim0)", "v(xdut.trim1)", "v(xdut.trim2)",
           "v(xdut.trim3)", "v(xdut.trim4)")
SUPPLY_COLUMNS = ("time", "v(vddl)", "v(xdut.pen)", "i(vvdd)", "i(vvddl)")

# ngspice lines that void a run
FAILURES = re.compile(r"\berror\b|failed!|timestep too small|aborted", re.IGNORECASE)
STRESS_FIGURE = re.compile(r"^(stress_\w+) = (\S+)$")


class WaveformError(Exception):
    pass


class RunError(Exception):
    pass


# Waveforms and figures

def read_waveforms(path, columns=COLUMNS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = [n.lower() for n in lines[0].split()]
    missing = [c for c in columns if c not in names]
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
    # ngspice can step twice at one instant at a breakpoint, which adds nothing to an integral
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    return {name: data[:, names.index(name)] for name in columns}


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


def release_time(waves):
    """PEN rising through half the logic supply."""
    half = 0.5 * float(np.max(waves["v(vddl)"]))
    release = first_rise(waves["time"], waves["v(xdut.pen)"], half)
    if release is None:
        raise WaveformError("the pump was never released (PEN stayed low)")
    return release


def hold_window(time, release):
    start, end = release + HOLD_START, release + HOLD_END
    if time[-1] < end - 1e-9:
        raise WaveformError(f"the run ends at {time[-1] * 1e6:.2f} us, before the hold ends "
                            f"at {end * 1e6:.2f} us")
    return start, end


def average(time, signal, start, end):
    """Mean over [start, end] on the given points, the ends interpolated."""
    if start < time[0] or end > time[-1] or end <= start:
        raise WaveformError(f"window {start} to {end} is outside the waveform")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    s = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(end, time, signal)]))
    return float(np.trapezoid(s, t) / (end - start))


def figures(waves, release=None):
    time = waves["time"]
    vout = waves["v(vout)"]
    half = 0.5 * float(np.max(waves["v(vddl)"]))
    if release is None:
        release = release_time(waves)
    hold_start, hold_end = hold_window(time, release)
    hold = (time >= hold_start) & (time <= hold_end)
    after = time >= release

    result = {"release_us": release * 1e6}
    result["vout_mean"] = average(time, vout, hold_start, hold_end)
    result["vout_ripple"] = float(np.max(vout[hold]) - np.min(vout[hold]))
    result["vout_peak"] = float(np.max(vout[after]))
    result["vout_pre_max"] = float(np.max(vout[~after]))
    crossing = first_rise(time[after], vout[after], 0.98 * result["vout_mean"])
    result["rise_us"] = None if crossing is None else (crossing - release) * 1e6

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


def supply_figures(supply):
    """Mean supply currents over the hold, on the simulator's own time points."""
    time = supply["time"]
    release = release_time(supply)
    start, end = hold_window(time, release)
    # currents flow out of the sources' positive ends
    return release, {
        "idd_ua": -average(time, supply["i(vvdd)"], start, end) * 1e6,
        "iddl_ua": -average(time, supply["i(vvddl)"], start, end) * 1e6,
    }


def folder_figures(folder):
    folder = pathlib.Path(folder)
    release, currents = supply_figures(read_waveforms(folder / "hvgen_supply.txt", SUPPLY_COLUMNS))
    result = figures(read_waveforms(folder / "hvgen.txt"), release)
    result.update(currents)
    return result


# The run

def use_cosim(corner, forced):
    if forced is None or forced == "":
        return corner not in TRANSISTOR_CORNERS
    try:
        return float(forced) != 0
    except ValueError:
        raise RunError(f"ctrl_cosim = {forced!r} is not a number") from None


def compose_deck(deck_text, root, header, netlist, controller=None, name=DECK.name):
    """The run's deck: kit header, the co-simulated controller if any, the cells, then the
    bench's own deck."""
    lines = deck_text.splitlines()
    if not lines or not any(line.strip().lower() == ".end" for line in lines):
        raise RunError(f"{name} has no .end line")
    end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")

    # included files are read now, as signoff copies a deck's files when the run starts
    body = []
    for line in lines[1:end]:
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include" and tokens[1].startswith("$ROOT/"):
            path = pathlib.Path(root) / tokens[1][len("$ROOT/"):]
            if not path.is_file():
                raise RunError(f"{name} includes {path}, which is missing")
            body.extend(path.read_text().splitlines())
        else:
            body.append(line.replace("$ROOT", str(root)))

    # the first definition of a subcircuit wins in ngspice, so the co-simulated one goes ahead
    head = [lines[0], f".include {header}"]
    if controller is not None:
        head.append(f".include {controller}")
    head.append(f".include {netlist}")

    # the corner's and --at parameters again after the deck's own, as in a deck bench
    params = [line for line in pathlib.Path(header).read_text().splitlines()
              if line.lower().startswith(".param")]
    return "\n".join(head + body + params + [".end", ""])


def check_log(text, cosim):
    for line in text.splitlines():
        if FAILURES.search(line):
            raise RunError(f"ngspice: {line.strip()}")
    if "mismatched xspice/co-simulator" in text.lower():
        raise RunError("Icarus loaded a controller whose ports do not match the netlist's")
    redefined = "redefinition of .subckt lakhv_ctrl" in text.lower()
    if cosim and not redefined:
        raise RunError("the co-simulated controller did not replace the transistor one")
    if not cosim and redefined:
        raise RunError("lakhv_ctrl was defined twice in a transistor run")
    stress = {}
    for line in text.splitlines():
        match = STRESS_FIGURE.match(line.strip())
        if match:
            try:
                stress[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"ngspice: unreadable figure in {line.strip()!r}") from None
    if not stress:
        raise RunError("ngspice printed no stress figures")
    return stress


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def simulate(source):
    """Run a whole-generator deck in signoff's run folder with the controller for the corner.
    Returns the folder, the stress figures from the log and whether the controller was
    co-simulated."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    cosim = use_cosim(environment("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_CTRL_COSIM"))
    if cosim:
        for path in (COSIM_CONTROLLER, COSIM_GATES):
            if not path.is_file():
                raise RunError(f"{path} is missing; run make build")
        # ngspice lowercases d_cosim's file name, so it is read from the run folder by name
        shutil.copyfile(COSIM_GATES, folder / COSIM_GATES.name)

    deck = folder / "run.sp"
    deck.write_text(compose_deck(pathlib.Path(source).read_text(), ROOT, header, netlist,
                                 COSIM_CONTROLLER if cosim else None, pathlib.Path(source).name))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise RunError(f"ngspice exited with {status}, see {folder / 'run.log'}")
    return folder, check_log(text, cosim), cosim


def run_bench():
    folder, result, cosim = simulate(DECK)
    result.update(folder_figures(folder))
    result["ctrl_cosim"] = int(cosim)
    result["cpu_min"] = cpu_time.own_minutes()
    return result


def command_line(argv, folder_figures, run_bench, program):
    """--figures FOLDER reads a finished run, else the bench runs; prints "name = value"."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", metavar="FOLDER",
                        help="print the figures of a finished run's waveforms, without simulating")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        result = folder_figures(args.figures) if args.figures else run_bench()
    except (WaveformError, RunError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    # a figure that has no value is left out, so that its own row fails as missing
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return command_line(argv, folder_figures, run_bench, "hvgen_post.py")


if __name__ == "__main__":
    sys.exit(main())
