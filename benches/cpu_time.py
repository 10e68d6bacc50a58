#!/usr/bin/env python3
"""CPU minutes of each bench and tool from the run folders that signoff leaves."""

import argparse
import ctypes
import ctypes.util
import math
import os
import pathlib
import re
import resource
import sys

# Every run that signoff starts leaves LOG.cmd and LOG. It writes LOG.cmd for a queued run
# ahead of time, so a run starts when its LOG is created.
COMMAND_SUFFIX = ".cmd"
OWN_CPU = re.compile(r"^\s*cpu_min\s*=\s*(\S+)\s*$", re.MULTILINE)

# statx(2), for a file's birth time, which os.stat does not give on Linux
AT_FDCWD = -100
STATX_BTIME = 0x800
STATX_SIZE = 256
STATX_MASK_OFFSET = 0
STATX_BTIME_OFFSET = 80


class CpuError(Exception):
    pass


def own_minutes():
    """CPU minutes of this process and its finished children, which a command bench prints."""
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    return seconds / 60


def birth_time(path):
    """Creation time of a file in seconds since the epoch."""
    libc = ctypes.CDLL(ctypes.util.find_library("c"), use_errno=True)
    if not hasattr(libc, "statx"):
        raise CpuError("the C library has no statx, so no file birth times")
    buffer = ctypes.create_string_buffer(STATX_SIZE)
    if libc.statx(AT_FDCWD, os.fsencode(path), 0, STATX_BTIME, buffer) != 0:
        raise CpuError(f"{path}: statx failed ({os.strerror(ctypes.get_errno())})")
    mask = int.from_bytes(buffer.raw[STATX_MASK_OFFSET:STATX_MASK_OFFSET + 4], "little")
    if not mask & STATX_BTIME:
        raise CpuError(f"{path}: the file system keeps no birth time")
    seconds = int.from_bytes(buffer.raw[STATX_BTIME_OFFSET:STATX_BTIME_OFFSET + 8], "little",
                             signed=True)
    nanoseconds = int.from_bytes(buffer.raw[STATX_BTIME_OFFSET + 8:STATX_BTIME_OFFSET + 12],
                                 "little")
    return seconds + nanoseconds * 1e-9


def label(folder, command):
    """Bench name for a run under spec/BENCH/RUN, else the tool's folder and log name."""
    parts = command.parent.relative_to(folder).parts
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        if index + 1 < len(parts):
            return "/".join(parts[:index] + (parts[index + 1],))
    log = command.name[:-len(COMMAND_SUFFIX)]
    return "/".join(parts + (log.split(".")[0],))


def read_run(command, started):
    """(start, end, the bench's own cpu_min or None) of the run that command started."""
    log = command.with_name(command.name[:-len(COMMAND_SUFFIX)])
    if not log.is_file():
        raise CpuError(f"{command} has no log {log.name}")
    start, end = started(log), log.stat().st_mtime
    if end < start:
        raise CpuError(f"{log} was last written before it was created")
    printed = OWN_CPU.findall(log.read_text(errors="replace"))
    if not printed:
        return start, end, None
    try:
        minutes = float(printed[-1])
    except ValueError:
        raise CpuError(f"{log}: unreadable cpu_min {printed[-1]!r}") from None
    if not math.isfinite(minutes) or minutes < 0:
        raise CpuError(f"{log}: cpu_min = {printed[-1]}")
    return start, end, minutes


def core_shares(spans, cores):
    """CPU seconds of each (start, end) span, every run on a core of its own until more run
    at once than there are cores, which then share them evenly."""
    edges = sorted({time for span in spans for time in span})
    shares = [0.0] * len(spans)
    for low, high in zip(edges, edges[1:]):
        running = [i for i, (start, end) in enumerate(spans) if start <= low and end >= high]
        for i in running:
            shares[i] += (high - low) * min(1.0, cores / len(running))
    return shares


def wrappers(runs):
    """Indices of runs that only wait for others, such as a planted fault's whole sign-off:
    another run lies in a folder below theirs and within their time."""
    found = set()
    for i, (_, folder, start, end, _) in enumerate(runs):
        for _, inner, inner_start, inner_end, _ in runs:
            if (inner != folder and folder in inner.parents
                    and start <= inner_start and inner_end <= end):
                found.add(i)
                break
    return found


def collect(folders, started=birth_time):
    """Every run under the folders that does work of its own, as
    (configuration/label, folder, start, end, own cpu_min)."""
    runs = []
    for folder in map(pathlib.Path, folders):
        if not folder.is_dir():
            raise CpuError(f"{folder}: no such folder")
        commands = sorted(folder.rglob(f"*{COMMAND_SUFFIX}"))
        if not commands:
            raise CpuError(f"{folder}: no runs")
        for command in commands:
            runs.append((f"{folder.name}/{label(folder, command)}", command.parent,
                         *read_run(command, started)))
    skipped = wrappers(runs)
    return [run for i, run in enumerate(runs) if i not in skipped]


def bench_minutes(runs, cores):
    """{label: (minutes, runs, runs with their own cpu_min)}; a run without its own cpu_min
    counts its share of the cores while it ran."""
    shares = core_shares([(start, end) for _, _, start, end, _ in runs], cores)
    totals = {}
    for (name, _, _, _, own), share in zip(runs, shares):
        minutes = share / 60 if own is None else own
        total, count, owned = totals.get(name, (0.0, 0, 0))
        totals[name] = (total + minutes, count + 1, owned + int(own is not None))
    return totals


def report(totals):
    lines = []
    for name, (minutes, runs, owned) in sorted(totals.items(), key=lambda item: -item[1][0]):
        if owned == runs:
            source = "cpu_min"
        elif owned == 0:
            source = "wall time"
        else:
            source = f"cpu_min of {owned}, wall time of {runs - owned}"
        lines.append(f"{name} = {minutes:.2f} min ({runs} runs, {source})")
    lines.append(f"benches_total = {sum(minutes for minutes, _, _ in totals.values()):.2f} min")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="a configuration's run folder, such as build/signoff/lakhv")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)),
                        help="cores that the runs shared (default: those this process may use)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if args.cores < 1:
            raise CpuError(f"{args.cores} cores")
        lines = report(bench_minutes(collect(args.folders), args.cores))
    except (CpuError, OSError) as error:
        print(f"cpu_time.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
