#!/usr/bin/env python3
"""Run rule capm.10 of the kit's full KLayout deck on a GDS; exit 1 on a marker, 2 if it cannot run."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

RULE = "capm.10"
DECK = "libs.tech/klayout/drc/sky130A.lydrc"

# The deck checks straddling of these layers, and we need at least the four of the rule.
REQUIRED_LAYERS = ("nwell", "diff", "tap", "poly")


class CheckError(Exception):
    pass


def deck_text(path):
    """The DRC script held in the macro file of the kit."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the deck {path}: {error}")
    text = root.findtext("text")
    if not text:
        raise CheckError(f"the deck {path} holds no script")
    return text


def rule_script(text):
    """The deck's own set-up and layer definitions, then only its capm.10 lines, on one thread."""
    lines = text.splitlines()
    try:
        end = next(i for i, line in enumerate(lines) if line.strip() == "if FEOL")
    except StopIteration:
        raise CheckError("the deck has no FEOL section")
    prologue = [re.sub(r"^threads\(\d+\)", "threads(1)", line) for line in lines[:end]]
    rules = [line for line in lines[end:] if f'"{RULE}"' in line and ".output(" in line]
    found = {layer for layer in REQUIRED_LAYERS for line in rules if f"capm.and({layer})" in line}
    missing = sorted(set(REQUIRED_LAYERS) - found)
    if missing:
        raise CheckError(f"the deck's {RULE} lines do not cover {', '.join(missing)}")
    return "\n".join(prologue + rules) + "\n", len(rules)


def count_markers(report):
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the report {report}: {error}")
    if root.tag != "report-database":
        raise CheckError(f"{report} is no KLayout report")
    items = root.find("items")
    if items is None:
        raise CheckError(f"{report} has no item list")
    return len(items.findall("item"))


def check(gds, deck, klayout="klayout", timeout=600):
    if not pathlib.Path(gds).is_file():
        raise CheckError(f"no layout at {gds}")
    script, count = rule_script(deck_text(deck))
    with tempfile.TemporaryDirectory(prefix="capm10_") as folder:
        script_path = os.path.join(folder, "capm10.drc")
        report = os.path.join(folder, "capm10.lyrdb")
        with open(script_path, "w") as handle:
            handle.write(script)
        command = [klayout, "-b", "-r", script_path, "-rd", f"input={os.path.abspath(gds)}",
                   "-rd", f"report={report}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CheckError(f"KLayout did not run: {error}")
        if result.returncode != 0:
            raise CheckError(f"KLayout failed ({result.returncode}): {result.stderr.strip()[-500:]}")
        return count_markers(report), count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/lakhv_pump.gds")
    parser.add_argument("--deck", default=os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", DECK))
    parser.add_argument("--klayout", default="klayout")
    args = parser.parse_args()
    try:
        markers, rules = check(args.gds, args.deck, args.klayout)
    except CheckError as error:
        print(f"{RULE}: cannot check: {error}", file=sys.stderr)
        return 2
    print(f"{RULE}: {markers} markers from {rules} rules of the kit's deck on {args.gds}")
    return 1 if markers else 0


if __name__ == "__main__":
    sys.exit(main())
