#!/usr/bin/env python3
"""Plot VOUT of a whole-generator run (hvgen.txt written by benches/hvgen.sp)."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import hvgen_post  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of an hvgen run")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    parser.add_argument("--source", required=True, help="run named in the plot's caption")
    args = parser.parse_args()

    figure, (whole, hold) = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    for run in args.runs:
        corner, folder = run.split("=", 1)
        waves = hvgen_post.read_waveforms(pathlib.Path(folder) / "hvgen.txt")
        result = hvgen_post.figures(waves)
        time = waves["time"] * 1e6
        release = result["release_us"]
        whole.plot(time, waves["v(vout)"], lw=0.8, label=corner)
        window = (time >= release + 40) & (time <= release + 43)
        hold.plot(time[window] - release, waves["v(vout)"][window], lw=0.8, label=corner)
    for axis in (whole, hold):
        axis.grid(alpha=0.3)
        axis.set_ylabel("VOUT (V)")
    whole.set_xlabel("time from the start of the supply ramp (us)")
    hold.set_xlabel("time from release (us)")
    whole.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Whole generator, 40 pF and 10 uA, schematic ({args.source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()
