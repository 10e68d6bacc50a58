#!/usr/bin/env python3
"""Power-up trim search of lakhv_comp and its residual trip point, in one ngspice process."""

import os
import re
import shutil
import subprocess
import sys

import cpu_time

PERIOD = 200e-9
RAMP = 1e-6
BITS = 5
MID_CODE = 16
SETTLE_CYCLES = 32
VREF = 1.2

# input common mode: REF at LEVEL 15 for the search, then LEVEL 0 for the shift
COMMON_HIGH = 1.2
COMMON_LOW = 0.8
# REF moves through the level string's 270 kOhm onto 2 pF, so 30 cycles are 11 time constants
REF_SETTLE_CYCLES = 30

# bench timing, relative to a rising edge of CLK
CHANGE_DELAY = 2e-9
EDGE = 1e-9
READ_AHEAD = 3e-9

# Trip point search, in volts at INP - REF. Each bracket is about the spread of its trip
# point (offsets before trim of up to 8.5 mV, residuals under 1 mV, steps within 0.4 mV of
# LSB_GUESS) and doubles when it misses, so no decision is spent on a wide first bracket.
RESOLUTION = 0.02e-3
BEFORE_HALF_WIDTH = 4e-3
AFTER_HALF_WIDTH = 1.25e-3
NEIGHBOUR_HALF_WIDTH = 0.5e-3
LSB_GUESS = 1.0e-3
LIMIT = 80e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w\[\]().\-]*)\s*=\s*(" + NUMBER + r")\s*$")
FAILURE_WORDS = ("error", "timestep too small", "aborted", "singular matrix", "no convergence")


class MeasurementError(Exception):
    pass


def binary_search(decide, bits=BITS):
    """Set each bit from the MSB down, and clear it again when the comparator says above."""
    code = 0
    for bit in reversed(range(bits)):
        code |= 1 << bit
        if decide(code):
            code &= ~(1 << bit)
    return code


def trip_point(decide, center, half_width, resolution=RESOLUTION, limit=LIMIT):
    """Input at which decide() turns from 0 to 1, to within resolution.

    The bracket around center is doubled on the side that misses, up to limit.
    """
    if half_width <= 0 or resolution <= 0:
        raise MeasurementError("trip point search needs a positive width and resolution")
    low, high = center - half_width, center + half_width
    high_known = False
    while decide(low):
        if center - low >= limit:
            raise MeasurementError(f"decision still above at {low * 1e3:.3f} mV")
        high, high_known = low, True
        low = center - 2 * (center - low)
    if not high_known:
        while not decide(high):
            if high - center >= limit:
                raise MeasurementError(f"decision still below at {high * 1e3:.3f} mV")
            low = high
            high = center + 2 * (high - center)
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def worst_step(trips):
    """Largest trip-point change between neighbouring codes of a {code: trip} map."""
    codes = sorted(trips)
    steps = [abs(trips[b] - trips[a]) for a, b in zip(codes, codes[1:]) if b == a + 1]
    if not steps:
        raise MeasurementError("no two neighbouring codes were measured")
    return max(steps)


def neighbour(code, bits=BITS):
    """The next code up, whose step the search left the residual in; the top code looks down."""
    return code + 1 if code + 1 < 1 << bits else code - 1


def measure(decide_search, decide_trip):
    """The whole figure set, from a search decision and a trip decision at a given code."""
    code = binary_search(decide_search)
    trips = {code: trip_point(lambda x: decide_trip(code, x), 0.0, AFTER_HALF_WIDTH)}
    if code == MID_CODE:
        before = trips[code]
    else:
        before = trip_point(lambda x: decide_trip(MID_CODE, x), 0.0, BEFORE_HALF_WIDTH)
    other = neighbour(code)
    guess = trips[code] - LSB_GUESS * (other - code)
    trips[other] = trip_point(lambda x: decide_trip(other, x), guess, NEIGHBOUR_HALF_WIDTH)
    return {
        "offset_before_mv": abs(before) * 1e3,
        "offset_after_mv": abs(trips[code]) * 1e3,
        "trip_before_mv": before * 1e3,
        "trip_after_mv": trips[code] * 1e3,
        "code": code,
        "lsb_mv": worst_step(trips) * 1e3,
    }


def common_mode_shift(decide_low, code, trip_high):
    """Change of the trip point at a code when the common mode moves, from trip_high."""
    return trip_point(lambda x: decide_low(code, x), trip_high, AFTER_HALF_WIDTH) - trip_high


def parse_value(lines, name):
    """The number printed by ngspice as 'name = number'; anything else fails."""
    found = None
    for line in lines:
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() == name.lower():
            found = float(match.group(2))
    if found is None:
        raise MeasurementError(f"ngspice printed no value for {name}")
    return found


def check_output(lines):
    for line in lines:
        text = line.lower()
        if any(word in text for word in FAILURE_WORDS):
            raise MeasurementError(f"ngspice: {line.strip()}")


def rising_edge(cycle):
    return RAMP + cycle * PERIOD


def deck_text(header, netlist, corner):
    return f"""* Lakhv comparator trim search, {corner}
.include {header}
.include {netlist}

* With trapezoidal integration the decisions near the trip point scatter by up to 2 mV
* at ff_cold. Gear integration makes them repeatable.
.option method=gear

* supplies and reference, ramped from 0 with every node at 0 V
vvdd vdd 0 pwl 0 0 {RAMP} {{vdd}}
vvddl vddl 0 pwl 0 0 {RAMP} {{vddl}}
vvref vref_source 0 pwl 0 0 {RAMP} {VREF}
rvref vref_source vref 1k

* REF as the level string gives it at its worst tap: 270 kOhm and the 2 pF MIM filter
vlevel level_source 0 pwl 0 0 {RAMP} {COMMON_HIGH}
rlevel level_source ref 270k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* clock, first rising edge at the end of the ramp
vclk clk_source 0 pulse 0 {{vddl}} {RAMP} 1n 1n 99n {PERIOD}
rclk clk_source clk 1k

* controller outputs, reset values, moved by alter during the run
vcal cal_source 0 pwl 0 0 {RAMP} {{vddl}}
rcal cal_source cal 1k
""" + "".join(
        f"vtrim{bit} trim{bit}_source 0 pwl 0 0 1 0\nrtrim{bit} trim{bit}_source trim{bit} 1k\n"
        for bit in range(BITS)
    ) + f"""
* divider node, about 4 pF behind a resistor
vtap tap_source 0 pwl 0 0 {RAMP} {COMMON_HIGH}
rtap tap_source tap 2k
ctap tap 0 4p

xdut tap vref ref cal trim0 trim1 trim2 trim3 trim4 clk en cmp vdd vddl 0 lakhv_comp
.end
"""


class Ngspice:
    """ngspice in pipe mode, one command at a time."""

    MARK = "@@lakhv_ready"

    def __init__(self, deck, workdir, log):
        command = ["ngspice", "-p", deck]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        self.log = log
        self.process = subprocess.Popen(
            command, cwd=workdir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        check_output(self.run("set num_threads=1"))

    def run(self, command):
        try:
            self.process.stdin.write(f"{command}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasurementError("ngspice exited")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                return lines
            lines.append(line)
        raise MeasurementError("ngspice exited")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()


class Bench:
    """The controller's view of the comparator, one clock cycle at a time."""

    def __init__(self, spice, vdd, vddl):
        self.spice = spice
        self.vdd = vdd
        self.vddl = vddl
        self.cycle = SETTLE_CYCLES
        self.common = COMMON_HIGH
        self.levels = {"cal": vddl, "tap": COMMON_HIGH, "level": COMMON_HIGH}
        self.levels.update({f"trim{bit}": 0.0 for bit in range(BITS)})
        self.code = 0
        self.cal = 1
        self.decisions = 0
        self.disagreements = 0
        self.spice_run("save v(cmp) v(en)")
        self.spice_run(f"stop when time = {rising_edge(self.cycle) - READ_AHEAD:.6e}")
        self.spice_run("tran 10n 1m 0 10n uic")
        self.check_time()

    def spice_run(self, command):
        lines = self.spice.run(command)
        check_output(lines)
        return lines

    def check_time(self):
        target = rising_edge(self.cycle) - READ_AHEAD
        now = parse_value(self.spice_run("print time[length(time)-1]"), "time[length(time)-1]")
        if abs(now - target) > 0.5e-9:
            raise MeasurementError(f"simulation stopped at {now:.4e} s, not {target:.4e} s")

    def set_level(self, source, level, when):
        if abs(self.levels[source] - level) < 1e-12:
            return
        old = self.levels[source]
        self.spice_run(f"alter @v{source}[pwl] = [ 0 {old:.9g} {when:.9e} {old:.9g} "
                       f"{when + EDGE:.9e} {level:.9g} ]")
        self.levels[source] = level

    def move_common(self, level):
        """Move REF and TAP to a new common mode and wait for REF to settle."""
        when = rising_edge(self.cycle) + CHANGE_DELAY
        self.set_level("level", level, when)
        self.set_level("tap", level, when)
        self.common = level
        self.cycle += REF_SETTLE_CYCLES
        self.spice_run("delete all")
        self.spice_run(f"stop when time = {rising_edge(self.cycle) - READ_AHEAD:.6e}")
        self.spice_run("resume")
        self.check_time()

    def decide(self, code, cal, offset=0.0, cycles=2):
        """Apply code, CAL and TAP = REF + offset at a rising edge, and read CMP
        just before the rising edge that follows the given number of falling edges."""
        when = rising_edge(self.cycle) + CHANGE_DELAY
        if code != self.code or cal != self.cal:
            cycles = max(cycles, 2)
        for bit in range(BITS):
            self.set_level(f"trim{bit}", self.vddl if code >> bit & 1 else 0.0, when)
        self.set_level("cal", self.vddl if cal else 0.0, when)
        self.set_level("tap", self.common + offset, when)
        self.code, self.cal = code, cal
        self.cycle += cycles
        self.spice_run("delete all")
        self.spice_run(f"stop when time = {rising_edge(self.cycle) - READ_AHEAD:.6e}")
        self.spice_run("resume")
        self.check_time()
        lines = self.spice_run("print v(cmp)[length(time)-1] v(en)[length(time)-1]")
        above = parse_value(lines, "v(cmp)[length(time)-1]") > 0.5 * self.vddl
        run = parse_value(lines, "v(en)[length(time)-1]") > 0.5 * self.vdd
        self.decisions += 1
        if above == run:
            self.disagreements += 1
        return int(above)

    def search_decision(self, code):
        return self.decide(code, cal=1, cycles=2)

    def trip_decision(self, code, offset):
        return self.decide(code, cal=0, offset=offset, cycles=1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def main():
    try:
        workdir = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        vddl = float(environment("SIGNOFF_VDDL"))
        deck = os.path.join(workdir, "trim.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(header, netlist, corner))
        with open(os.path.join(workdir, "trim.log"), "w") as log:
            spice = Ngspice(deck, workdir, log)
            try:
                bench = Bench(spice, vdd, vddl)
                figures = measure(bench.search_decision, bench.trip_decision)
                bench.move_common(COMMON_LOW)
                shift = common_mode_shift(bench.trip_decision, figures["code"],
                                          figures["trip_after_mv"] * 1e-3)
                figures["offset_cm_shift_mv"] = shift * 1e3
                figures["disagreements"] = bench.disagreements
                figures["decisions"] = bench.decisions
            finally:
                spice.close()
        figures["cpu_min"] = cpu_time.own_minutes()
    except (MeasurementError, OSError, ValueError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
