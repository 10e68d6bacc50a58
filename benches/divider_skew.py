#!/usr/bin/env python3
"""Divider ratio change when the two MIM dielectrics move apart."""

import os
import re
import subprocess
import sys
from pathlib import Path

MIM_LOWER = "sky130_fd_pr__cap_mim_m3_1"
MIM_UPPER = "sky130_fd_pr__cap_mim_m3_2"

# Each case scales the drawn area of one layer's units up and the other's down.
SKEWS = {
    "m3_2_high": {MIM_UPPER: 1.1, MIM_LOWER: 0.9},
    "m3_1_high": {MIM_UPPER: 0.9, MIM_LOWER: 1.1},
}

# the short ratio bench, with the comparator on TAP as in the design
BENCH_DECK = Path(__file__).with_name("divider_ratio.sp")
PROJECT = Path(__file__).resolve().parents[1]

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
RATIO_LINE = re.compile(r"^\s*ratio\s*=\s*(\S+)\s*$", re.MULTILINE)


class SkewError(Exception):
    pass


def parse_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SkewError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def format_number(value):
    return f"{value:.10g}"


def logical_lines(text):
    """Join SPICE continuation lines, keeping comments and blanks as they are."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] = lines[-1] + " " + stripped[1:].strip()
        else:
            lines.append(raw)
    return lines


def strip_inline_comment(line):
    return re.split(r"\s[;$]", line, maxsplit=1)[0]


def scale_mim_areas(netlist, factors):
    """Return the netlist with each MIM instance's w scaled, so that w*l scales by its factor."""
    wanted = {name.lower(): factor for name, factor in factors.items()}
    counts = {name: 0 for name in wanted}
    out = []
    for line in logical_lines(netlist):
        stripped = line.strip()
        if not stripped or stripped[0] not in "xX":
            out.append(line)
            continue
        tokens = strip_inline_comment(stripped).split()
        models = [i for i, token in enumerate(tokens) if token.lower() in wanted]
        mentioned = [name for name in wanted if name in stripped.lower()]
        if not models:
            if mentioned:
                raise SkewError(f"MIM named but not instanced: {stripped!r}")
            out.append(line)
            continue
        position = models[0]
        if position < 3:
            raise SkewError(f"MIM instance without two nodes: {stripped!r}")
        model = tokens[position].lower()
        params = {}
        for token in tokens[position + 1:]:
            if "=" not in token:
                raise SkewError(f"stray token {token!r} in {stripped!r}")
            key, _, value = token.partition("=")
            key = key.lower()
            if key in params or not value:
                raise SkewError(f"bad parameter {token!r} in {stripped!r}")
            params[key] = value
        for key in ("w", "l"):
            if key not in params:
                raise SkewError(f"MIM instance without {key}: {stripped!r}")
            parse_number(params[key])
        width = parse_number(params["w"]) * wanted[model]
        rebuilt = tokens[:position + 1]
        for token in tokens[position + 1:]:
            key = token.partition("=")[0]
            if key.lower() == "w":
                rebuilt.append(f"{key}={format_number(width)}")
            else:
                rebuilt.append(token)
        out.append(" ".join(rebuilt))
        counts[model] += 1
    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise SkewError(f"no instance of {', '.join(missing)}")
    return "\n".join(out) + "\n"


def bench_body(deck):
    """The bench deck without its title line, which the skew decks replace."""
    # ngspice sees no ROOT in its environment here, so the project's folder is written in
    lines = deck.replace("$ROOT", str(PROJECT)).splitlines()
    if len(lines) < 2 or not any(line.strip().lower() == ".end" for line in lines):
        raise SkewError("bench deck is empty or has no .end")
    return "\n".join(lines[1:]) + "\n"


def build_deck(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def read_ratio(output):
    found = RATIO_LINE.findall(output)
    if len(found) != 1:
        raise SkewError(f"expected one ratio line, found {len(found)}")
    value = parse_number(found[0])
    if not 0 < value < 1:
        raise SkewError(f"ratio out of range: {value}")
    return value


def change_pct(nominal, skewed):
    return 100.0 * (skewed / nominal - 1.0)


def worst_change(nominal, skewed):
    """Largest ratio change in percent, as a magnitude, over the skewed ratios."""
    if not skewed:
        raise SkewError("no skewed ratio")
    return max(abs(change_pct(nominal, value)) for value in skewed)


def simulate(work, name, title, header, netlist_text, body):
    netlist_path = work / f"skew_{name}.spice"
    deck_path = work / f"skew_{name}.sp"
    netlist_path.write_text(netlist_text)
    deck_path.write_text(build_deck(title, header, netlist_path, body))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work,
                            capture_output=True, text=True)
    (work / f"skew_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SkewError(f"ngspice failed on {name} (exit {result.returncode})")
    return read_ratio(result.stdout)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
        body = bench_body(BENCH_DECK.read_text())

        # ngspice reads .spiceinit from the run folder
        (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

        title = "Lakhv divider with skewed MIM dielectrics"
        nominal = simulate(work, "nominal", title, header, netlist, body)
        skewed = {}
        for name, factors in SKEWS.items():
            skewed[name] = simulate(work, name, title, header, scale_mim_areas(netlist, factors), body)
    except (KeyError, OSError, SkewError) as error:
        print(f"divider_skew: {error}", file=sys.stderr)
        return 1

    print(f"ratio_nominal = {nominal:.8g}")
    for name, value in skewed.items():
        print(f"change_{name}_pct = {change_pct(nominal, value):.6g}")
    print(f"skew_pct = {worst_change(nominal, list(skewed.values())):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
