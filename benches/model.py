#!/usr/bin/env python3
"""Block benches at the corner, the cycle model, and the closed loop that it is compared with."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT / "model"))

import cpu_time  # noqa: E402
import hvgen_post  # noqa: E402
import regulation  # noqa: E402
import trim  # noqa: E402

WHOLE_GENERATOR = BENCHES / "hvgen.sp"
PUMP_DECK = BENCHES / "model_pump.sp"
DIVIDER_DECK = BENCHES / "model_divider.sp"
LOOP_DECK = BENCHES / "model_loop.sp"
DELAY_DECK = BENCHES / "comp_delay.sp"
NOISE_DECK = BENCHES / "comp_noise.sp"

LOOP_COLUMNS = ("time", "v(vout)", "v(vddl)", "v(pen)")

# the pump bench's load, and the levels that it holds the output at either side of the level.
# Above 8.0 V the upper point sits only 0.15 V over the level, because the weakest pump (ss,
# 2.7 V, -40 C) reaches about 9.18 V under 10 uA and cannot be held at 9.4 V for LEVEL 15.
PUMP_CAPACITANCE = 40e-12
PUMP_SINK = 10e-6
HELD_SPAN = 0.4
HELD_ABOVE_HIGH = 0.15
HELD_TOLERANCE = 0.1
SETTLED = 2e-3
# Above 8.0 V the pump climbs slowly near its open-loop voltage, so it gets longer to rise.
CLIMB = 34e-6
CLIMB_HIGH = 54e-6

# the divider's slow ramp around the trip at LEVEL 10, scaled with the tap
RAMP_LOW, RAMP_HIGH = 7.88, 8.12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(" + NUMBER + r")(?:\s|$)")


class BenchError(Exception):
    pass


# Decks

def compose_deck(deck_text, header, netlist, parameters=None):
    """Title, kit header and cells, the deck's body, then its parameters for this run.

    The parameters go after the body because ngspice takes the last definition of a
    .param everywhere, and the deck's own values are only defaults.
    """
    lines = deck_text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not ends:
        raise BenchError("deck has no .end line")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:ends[-1]]]
    extra = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"]
                     + body + extra + [".end", ""])


def read_values(text, names):
    """The last 'name = number' that ngspice printed for each name; a missing one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"ngspice printed no number for {', '.join(bad)}")
    return found


def check_log(text):
    for line in text.splitlines():
        if hvgen_post.FAILURES.search(line):
            raise BenchError(f"ngspice: {line.strip()}")


def ratio_trim(deck_text):
    """The static ratio trim pins rtrim0 to rtrim3 of the whole-generator deck, 0 or 1 each."""
    found = {}
    for line in deck_text.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"\b(rtrim[0-3])\s*=\s*(\S+)", line, re.IGNORECASE):
                found[name.lower()] = value
    missing = [f"rtrim{bit}" for bit in range(4) if f"rtrim{bit}" not in found]
    if missing:
        raise BenchError(f"the whole-generator deck sets no {', '.join(missing)}")
    if any(value not in ("0", "1") for value in found.values()):
        raise BenchError(f"ratio trim pins must be 0 or 1, not {found}")
    return {name: int(value) for name, value in sorted(found.items())}


class Runner:
    """Runs the decks of one corner in the bench's folder."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist

    def deck(self, name, deck, names, parameters=None, edit=None):
        text = pathlib.Path(deck).read_text()
        if edit is not None:
            text = edit(text)
        path = self.folder / f"{name}.sp"
        path.write_text(compose_deck(text, self.header, self.netlist, parameters))
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        if status != 0:
            raise BenchError(f"ngspice exited with {status} on {name}, see {log}")
        check_log(text)
        return read_values(text, names)

    def trim(self, corner, vdd, vddl):
        deck = self.folder / "model_trim.sp"
        deck.write_text(trim.deck_text(self.header, self.netlist, corner))
        with open(self.folder / "model_trim.log", "w") as log:
            spice = trim.Ngspice(str(deck), str(self.folder), log)
            try:
                bench = trim.Bench(spice, vdd, vddl)
                return trim.measure(bench.search_decision, bench.trip_decision)
            finally:
                spice.close()


# Block benches and the model's parameters

def crossings_below(volts):
    """Start-up crossings 0.5, 1.5 ... 7.5 V that the pump passes before it is first held at volts."""
    return [count for count in range(len(regulation.START_VOLTS)) if count + 0.5 < volts - HELD_TOLERANCE]


def pump_deck(text, crossings):
    """The pump deck without the crossings that a low level never reaches, since a failed
    .meas would void the run."""
    kept = {f"t{count}v5" for count in crossings}
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.meas\s+tran\s+(t\d+v5)\b", line, re.IGNORECASE)
        if match and match.group(1).lower() not in kept:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def start_up(pump, count=len(regulation.START_VOLTS)):
    """Pump current at the first count START_VOLTS from the times at which its output first
    crossed 0.5, 1.5 ... V: the charge of the load capacitor plus the sink."""
    times = [pump["t_release"]] + [pump[f"t{volts}v5"] for volts in range(count)]
    levels = [0.0] + [volts + 0.5 for volts in range(count)]
    points = []
    for volts, (t0, t1), (v0, v1) in zip(regulation.START_VOLTS, zip(times, times[1:]),
                                           zip(levels, levels[1:])):
        if t1 <= t0:
            raise BenchError(f"the pump's output crossed {v1} V before {v0} V")
        sink = PUMP_SINK * min(volts, 1.0)
        points.append((volts, PUMP_CAPACITANCE * (v1 - v0) / (t1 - t0) + sink))
    return points


def held_levels(level_v):
    """The two outputs at which the pump bench holds the pump, below and above the level."""
    above = HELD_SPAN if level_v <= regulation.TARGET else HELD_ABOVE_HIGH
    return level_v - HELD_SPAN, level_v + above


def block_parameters(runner, corner, vdd, vddl, load, trim_pins, level=regulation.DEFAULT_LEVEL):
    figures = {"level": level, "level_v": regulation.level_volts(level)}
    scale = regulation.tap_scale(level)

    figures["ratio_code"] = sum(value << int(name[-1]) for name, value in trim_pins.items())
    search = runner.trim(corner, vdd, vddl)
    code = search["code"]
    figures["code"] = code
    figures["offset_mv"] = search["trip_after_mv"]
    figures["lsb_mv"] = search["lsb_mv"]

    delay = runner.deck("model_delay", DELAY_DECK, ["delay_ns"])
    figures["delay_ns"] = delay["delay_ns"]

    divider = runner.deck("model_divider", DIVIDER_DECK, ["trip_vout", "tap_top", "vout_top"],
                          {"code": code, "level": level, "vout_low": f"{RAMP_LOW * scale:.4f}",
                           "vout_high": f"{RAMP_HIGH * scale:.4f}", **trim_pins})
    figures["trip_vout"] = divider["trip_vout"]
    figures["ratio"] = divider["tap_top"] / divider["vout_top"]

    held = held_levels(figures["level_v"])
    counts = crossings_below(held[1])
    crossings = [f"t{count}v5" for count in counts]
    halves = [f"{name}_{half}" for name in ("vlow", "vhigh") for half in ("first", "last")]
    climb = CLIMB if figures["level_v"] <= regulation.TARGET else CLIMB_HIGH
    pump = runner.deck("model_pump", PUMP_DECK,
                       ["ilow", "vlow", "ihigh", "vhigh", "t_release"] + crossings + halves,
                       {"vheld": f"{figures['level_v']:g}",
                        "held_above": f"{held[1] - figures['level_v']:g}",
                        "held_below": f"{figures['level_v'] - held[0]:g}", "tclimb": f"{climb:g}"},
                       edit=lambda text: pump_deck(text, counts))
    for volts, name in zip(held, ("vlow", "vhigh")):
        if abs(pump[name] - volts) > HELD_TOLERANCE:
            raise BenchError(f"the pump's output is {pump[name]:.4f} V, not held at {volts:g} V")
        if abs(pump[f"{name}_last"] - pump[f"{name}_first"]) > SETTLED:
            raise BenchError(f"the pump's output was still moving when held at {volts:g} V")
    voc, rout = regulation.pump_line((pump["vlow"], pump["ilow"]), (pump["vhigh"], pump["ihigh"]))
    start = regulation.start_points(start_up(pump, len(counts)), voc, rout, pump["vlow"])
    figures.update({"pump_low_v": pump["vlow"], "pump_low_ua": pump["ilow"] * 1e6,
                    "pump_high_v": pump["vhigh"], "pump_high_ua": pump["ihigh"] * 1e6,
                    "voc": voc, "rout_kohm": rout * 1e-3})
    for volts, amps in start[:-1]:
        figures[regulation.start_column(volts)] = amps * 1e6

    # trip_vout was read with the comparator at the code found, so it holds the residual
    # offset already; the model keeps the two apart so that the yield can draw the offset
    offset = figures["offset_mv"] * 1e-3 / figures["ratio"]
    parameters = regulation.Parameters(voc=voc, rout=rout, trip=figures["trip_vout"] - offset,
                                       offset=offset, delay=figures["delay_ns"] * 1e-9,
                                       load=load, start=start)
    return parameters, figures


# Closed loop of the four analog blocks

def loop_figures(path):
    waves = hvgen_post.read_waveforms(path, LOOP_COLUMNS)
    time, vout = waves["time"], waves["v(vout)"]
    release = hvgen_post.first_rise(time, waves["v(pen)"], 0.5 * float(waves["v(vddl)"].max()))
    if release is None:
        raise BenchError("the pump was never released (PEN stayed low)")
    start, end = hvgen_post.hold_window(time, release)
    hold = (time >= start) & (time <= end)
    after = time >= release
    mean = hvgen_post.average(time, vout, start, end)
    crossing = hvgen_post.first_rise(time[after], vout[after], regulation.RISE_FRACTION * mean)
    return {
        "transistor_mean": mean,
        "transistor_ripple": float(vout[hold].max() - vout[hold].min()),
        "transistor_peak": float(vout[after].max()),
        "transistor_rise_us": None if crossing is None else (crossing - release) * 1e6,
    }


def closed_loop(runner, code, load, trim_pins, level=regulation.DEFAULT_LEVEL):
    runner.deck("model_loop", LOOP_DECK, [], {"code": code, "load": load, "level": level, **trim_pins})
    return loop_figures(runner.folder / "model_loop.txt")


# The bench

def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None or value == "":
        raise BenchError(f"{name} is not set")
    return value


def number(name, default=None):
    text = environment(name, default)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text!r} is not a number")
    return value


def whole_level(value):
    if value != int(value) or int(value) not in regulation.LEVELS:
        raise BenchError(f"level {value:g} is not one of 0 to 15")
    return int(value)


def run_bench(point=False, noise=False):
    runner = Runner(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                    environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    vdd = number("SIGNOFF_VDD")
    vddl = number("SIGNOFF_VDDL")
    load = number("SIGNOFF_LOAD", str(regulation.LOAD_CURRENT))
    if load < 0:
        raise BenchError(f"load {load} A is negative")

    level = whole_level(number("SIGNOFF_LEVEL", str(regulation.DEFAULT_LEVEL)))

    trim_pins = ratio_trim(WHOLE_GENERATOR.read_text())
    parameters, result = block_parameters(runner, corner, vdd, vddl, load, trim_pins, level)
    if noise:
        result["vnoise_uv"] = runner.deck("model_noise", NOISE_DECK, ["vnoise_uv"])["vnoise_uv"]

    model = regulation.figures(parameters)
    result["latency_cycles"] = model["latency_cycles"]
    result["load_ua"] = load * 1e6
    result["model_mean"] = model["mean"]
    result["model_ripple"] = model["ripple"]
    result["model_peak"] = model["peak"]
    result["model_rise_us"] = model["rise_us"]

    if not point:
        result.update(closed_loop(runner, result["code"], load, trim_pins, level))
        result["error_pct"] = (100 * abs(result["model_mean"] - result["transistor_mean"])
                               / result["transistor_mean"])

    result["cpu_min"] = cpu_time.own_minutes()
    return result


def summary(result, corner, vdd, temp):
    rise = result["model_rise_us"]
    rise_text = "never within 2% of the mean" if rise is None else f"{rise:.2f} us"
    return (f"From the model, with its parameters from block simulations at {corner} process, "
            f"{vdd:g} V, {temp:g} C, {result['load_ua']:g} uA and LEVEL {result['level']:g} "
            f"({result['level_v']:.1f} V): mean {result['model_mean']:.4f} V, "
            f"ripple {result['model_ripple']:.4f} V peak to peak, rise {rise_text}.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--point", action="store_true",
                        help="block benches and the model only, without the closed loop")
    parser.add_argument("--noise", action="store_true",
                        help="also the comparator's input noise from .noise")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        result = run_bench(point=args.point, noise=args.noise)
        if args.point:
            text = summary(result, environment("SIGNOFF_PROCESS"), number("SIGNOFF_VDD"),
                           number("SIGNOFF_TEMP"))
            (pathlib.Path(environment("SIGNOFF_DIR")) / "summary.txt").write_text(text)
    except (BenchError, regulation.ModelError, trim.MeasurementError,
            hvgen_post.WaveformError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    missing = [name for name, value in result.items() if value is None]
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if missing:
        print(f"model.py: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
