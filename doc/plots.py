#!/usr/bin/env python3
"""The datasheet's curves, from a sign-off run folder and the model's sweep results."""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hvgen_post  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
VALUE = re.compile(r"^(\w+) = (\S+)$")


def printed(path):
    """Every 'name = value' line of a bench's log."""
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def startup(spec, source, output):
    figure, (whole, hold) = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    for corner in ("ss_hot", "tt", "ff_cold"):
        waves = hvgen_post.read_waveforms(spec / "hvgen" / corner / "hvgen.txt")
        release = hvgen_post.release_time(waves)
        time = (waves["time"] - release) * 1e6
        whole.plot(time, waves["v(vout)"], lw=0.8, label=corner)
        window = (time >= 40) & (time <= 43)
        hold.plot(time[window], waves["v(vout)"][window], lw=0.8, label=corner)
    for axis in (whole, hold):
        axis.grid(alpha=0.3)
        axis.set_ylabel("VOUT (V)")
        axis.set_xlabel("time from release (us)")
    whole.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Start-up and hold, 40 pF and 10 uA, schematic with extracted pump ({source})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def pump_current(spec, source, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        values = printed(spec / "model" / corner / "command.log")
        points = sorted((float(name[len("start_ua_"):].replace("v", ".")), amps)
                        for name, amps in values.items() if name.startswith("start_ua_"))
        points += [(values["pump_low_v"], values["pump_low_ua"]),
                   (values["pump_high_v"], values["pump_high_ua"])]
        volts, amps = zip(*points)
        axis.plot(volts, amps, marker="o", ms=3, lw=0.8, label=corner)
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("pump current (uA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Pump current, every cycle running, extracted pump ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def offsets(spec, source, output):
    before, after = [], []
    for log in sorted((spec / "trim").glob("*_sample_*/command.log")):
        values = printed(log)
        before.append(values["trip_before_mv"])
        after.append(values["trip_after_mv"])
    if len(before) != 30 * len(CORNERS):
        raise SystemExit(f"plots.py: {len(before)} trim samples found, not {30 * len(CORNERS)}")
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    bins = [x * 0.5 for x in range(-20, 21)]
    axis.hist(before, bins=bins, alpha=0.6, label="before trim (code 16)")
    axis.hist(after, bins=bins, alpha=0.8, label="after trim")
    axis.set_xlabel("comparator trip point, INP - VREF (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title(f"Offset over 120 mismatch samples, four corners, schematic ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def levels(spec, source, output):
    """VOUT and READY over the level schedule: LEVEL 0 from release, then 15, then 10."""
    figure, (vout, ready) = plt.subplots(2, 1, figsize=(9, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [4, 1]})
    for corner in ("ss_hot", "ff_cold"):
        waves = hvgen_post.read_waveforms(spec / "levels" / corner / "levels.txt",
                                          ("time", "v(vout)", "v(ready)", "v(vddl)"))
        time = waves["time"] * 1e6
        vout.plot(time, waves["v(vout)"], lw=0.8, label=corner)
        ready.plot(time, waves["v(ready)"] / waves["v(vddl)"].max(), lw=0.8, label=corner)
    for volts in (6.0, 8.0, 9.0):
        vout.axhspan(volts * 0.98, volts * 1.02, color="0.85", zorder=0)
    vout.set_ylabel("VOUT (V)")
    ready.set_ylabel("READY")
    ready.set_xlabel("time (us)")
    for axis in (vout, ready):
        axis.grid(alpha=0.3)
    vout.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Level schedule 6.0, 9.0, 8.0 V (2% bands shaded), 40 pF and 10 uA, schematic "
                    f"with extracted pump ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def read_rows(path):
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing; run python3 model/sweeps.py")
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def sweeps(model, output):
    rows = read_rows(model / "sweeps.csv")
    figure, (by_supply, by_temp) = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for process in ("ss", "tt", "ff"):
        supply = sorted((float(r["vdd"]), float(r["mean"])) for r in rows
                        if r["process"] == process and r["sweep"] == "supply")
        temperature = sorted((float(r["temp"]), float(r["mean"])) for r in rows
                             if r["process"] == process and r["sweep"] == "temperature")
        if not supply or not temperature:
            raise SystemExit(f"plots.py: no sweep of {process} in {model / 'sweeps.csv'}")
        by_supply.plot(*zip(*supply), lw=1, label=process)
        by_temp.plot(*zip(*temperature), lw=1, label=process)
    by_supply.set_xlabel("VDD (V), 27 C")
    by_temp.set_xlabel("temperature (C), 3.3 V")
    by_supply.set_ylabel("mean VOUT over the hold (V)")
    for axis in (by_supply, by_temp):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Mean output from the model, parameter table of model/characterise.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def yield_histogram(output):
    sys.path.insert(0, str(ROOT / "model"))
    import sweeps as model_sweeps
    import regulation

    grid_of = model_sweeps.grids(regulation.read_table(model_sweeps.TABLE))
    rng = model_sweeps.np.random.default_rng(model_sweeps.SEED)
    means = model_sweeps.yield_at(grid_of["tt"].row(3.3, 27), rng)
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.hist(means, bins=40)
    axis.set_xlabel("mean VOUT over the hold (V)")
    axis.set_ylabel("samples")
    axis.set_title(f"{means.size} samples from the model at tt, 3.3 V, 27 C, seed {model_sweeps.SEED}\n"
                   "offset, ratio and noise drawn (noise an estimate from .noise); limits 7.84 to 8.16 V",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=pathlib.Path, required=True,
                        help="spec folder of a sign-off run, build/signoff/lakhv/spec")
    parser.add_argument("--model", type=pathlib.Path, default=ROOT / "build" / "model",
                        help="folder of model/sweeps.py's results")
    parser.add_argument("--source", required=True, help="the run named in each caption")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()

    startup(args.spec, args.source, args.out / "startup.png")
    pump_current(args.spec, args.source, args.out / "pump_current.png")
    offsets(args.spec, args.source, args.out / "offset.png")
    levels(args.spec, args.source, args.out / "levels.png")
    sweeps(args.model, args.out / "sweeps.png")
    yield_histogram(args.out / "yield.png")


if __name__ == "__main__":
    main()
