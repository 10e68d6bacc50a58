#!/usr/bin/env python3
"""Write the device-stress measures of a bench as an ngspice include."""

import argparse
import pathlib
import re
import sys

KIT_PREFIX = "sky130_fd_pr__"

# rating classes of the voltage plan
G5_DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
NATIVE_DEVICES = ("nfet_05v0_nvt",)
MIM_DEVICES = ("cap_mim_m3_1", "cap_mim_m3_2")
LOW_VOLTAGE_DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt")
# cathode in n+ diffusion or n-well over the substrate
DIODE_DEVICES = ("diode_pw2nd_05v5", "diode_pd2nw_05v5")
# poly over field oxide has no rating in the voltage plan
UNRATED_PREFIXES = ("res_high_po", "res_xhigh_po", "res_generic_po")

FIGURES = (
    ("stress_g5_vgs", "largest |Vgs| of a g5v0d10v5 device"),
    ("stress_g5_vgd", "largest |Vgd| of a g5v0d10v5 device"),
    ("stress_g5_vds", "largest |Vds| of a g5v0d10v5 device"),
    ("stress_nvt", "largest voltage between two of gate, drain and source of a native"),
    ("stress_substrate", "largest n+ diffusion or n-well voltage above the substrate"),
    ("stress_mim", "largest voltage across a MIM capacitor"),
    ("stress_lv", "largest terminal-pair voltage of a 1.8 V device"),
    ("stress_pwell_fwd", "largest forward bias of a PMOS p+ diffusion over its own n-well"),
)

# The analog blocks may hold no 1.8 V device at all (the controller's cells are left out and
# rated by their library). Its figure is then 0 V rather than missing, so a row can hold it.
ZERO_WHEN_ABSENT = ("stress_lv",)

GROUND_NETS = {"0", "gnd", "vss!"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the line number of each card."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
            continue
        cards.append((number, stripped))
    return cards


def split_instance(card):
    """Return (name, nodes, model) of an X card, model being the last token before the parameters."""
    tokens = card.split()
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"instance without nodes and model: {card}")
    return tokens[0], positional[:-1], positional[-1]


def read_subcircuits(texts):
    """Map subcircuit name to (ports, body cards) over all texts."""
    subcircuits = {}
    for source, text in texts:
        current = None
        for number, card in logical_lines(text):
            word = card.split()[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise NetlistError(f"{source}:{number}: nested .subckt")
                tokens = card.split()
                if len(tokens) < 2:
                    raise NetlistError(f"{source}:{number}: .subckt without a name")
                ports = [t for t in tokens[2:] if "=" not in t]
                current = (tokens[1].lower(), ports, [])
            elif word == ".ends":
                if current is None:
                    raise NetlistError(f"{source}:{number}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(card)
        if current is not None:
            raise NetlistError(f"{source}: .subckt {current[0]} has no .ends")
    return subcircuits


def top_instances(text):
    """X cards outside any subcircuit of a deck."""
    cards = []
    depth = 0
    in_control = False
    for _, card in logical_lines(text):
        word = card.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            cards.append(card)
    return cards


def flatten(cards, subcircuits, skip, prefix="", netmap=None):
    """Yield (path, kit device, {terminal: ngspice net}) for every kit device below the cards."""
    netmap = netmap or {}

    def resolve(net):
        net = net.lower()
        if net in netmap:
            return netmap[net]
        if net in GROUND_NETS:
            return "0"
        return prefix + net

    for card in cards:
        if not card.lower().startswith("x"):
            continue
        name, nodes, model = split_instance(card)
        model = model.lower()
        path = prefix + name.lower()
        if model.startswith(KIT_PREFIX):
            yield path, model[len(KIT_PREFIX):], [resolve(n) for n in nodes]
        elif model in skip:
            continue
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{path}: {len(nodes)} nodes for {model} with {len(ports)} ports")
            inner = {p.lower(): resolve(n) for p, n in zip(ports, nodes)}
            yield from flatten(body, subcircuits, skip, path + ".", inner)
        else:
            raise NetlistError(f"{path}: subcircuit {model} is not defined")


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def difference(a, b):
    if a == b:
        return None
    if b == "0":
        return voltage(a)
    if a == "0":
        return voltage(b)
    return f"{voltage(a)}-{voltage(b)}"


def measures(devices):
    """Terms (figure, expression) whose largest magnitude over the run is each figure."""
    terms = []
    for path, device, nets in devices:
        if device in G5_DEVICES or device in NATIVE_DEVICES or device in LOW_VOLTAGE_DEVICES:
            if len(nets) != 4:
                raise NetlistError(f"{path}: {device} needs d g s b, has {len(nets)} nodes")
            drain, gate, source, body = nets
            if device in G5_DEVICES:
                pairs = [("stress_g5_vgs", gate, source), ("stress_g5_vgd", gate, drain),
                         ("stress_g5_vds", drain, source)]
            elif device in NATIVE_DEVICES:
                pairs = [("stress_nvt", gate, source), ("stress_nvt", gate, drain),
                         ("stress_nvt", drain, source)]
            else:
                pairs = [("stress_lv", gate, source), ("stress_lv", gate, drain),
                         ("stress_lv", drain, source)]
            for figure, a, b in pairs:
                expression = difference(a, b)
                if expression:
                    terms.append((figure, f"abs({expression})"))
            # signed: positive is a forward-biased junction, the emitter of a vertical PNP
            if device.startswith("pfet"):
                for net in (drain, source):
                    expression = difference(net, body)
                    if expression:
                        terms.append(("stress_pwell_fwd", expression))
            # n-type diffusion sits in the substrate; a PMOS's n-well is its body
            wells = [body] if device.startswith("pfet") else [drain, source]
            for net in wells:
                if net != "0":
                    terms.append(("stress_substrate", voltage(net)))
        elif device in MIM_DEVICES:
            if len(nets) != 2:
                raise NetlistError(f"{path}: {device} needs two plates, has {len(nets)} nodes")
            expression = difference(nets[0], nets[1])
            if expression:
                terms.append(("stress_mim", f"abs({expression})"))
        elif device in DIODE_DEVICES:
            if len(nets) != 2:
                raise NetlistError(f"{path}: {device} needs anode and cathode, has {len(nets)} nodes")
            if nets[1] != "0":
                terms.append(("stress_substrate", voltage(nets[1])))
        elif device.startswith(UNRATED_PREFIXES):
            continue
        else:
            raise NetlistError(f"{path}: no rating class for {device}")
    return terms


def include_text(deck_name, terms):
    nets = sorted({m for _, e in terms for m in re.findall(r"v\(([^)]+)\)", e)})
    lines = [f"* Device-stress measures of {deck_name}, written by benches/stress.py; do not edit.",
             "* Each figure is the largest value over the whole run."]
    for start in range(0, len(nets), 8):
        lines.append(".save " + " ".join(f"v({n})" for n in nets[start:start + 8]))
    lines.append(".control")
    figures_used = []
    for figure, _ in FIGURES:
        figure_terms = [e for f, e in terms if f == figure]
        if not figure_terms:
            if figure in ZERO_WHEN_ABSENT:
                figures_used.append(figure)
                lines.append(f"let {figure} = 0")
            continue
        figures_used.append(figure)
        # start from the first term, since a signed figure may stay below zero
        lines.append(f"let {figure} = vecmax({figure_terms[0]})")
        for expression in figure_terms[1:]:
            lines.append(f"let stress_term = vecmax({expression})")
            lines.append(f"if stress_term > {figure}")
            lines.append(f"  let {figure} = stress_term")
            lines.append("end")
    for figure in figures_used:
        lines.append(f"print {figure}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--circuits", type=pathlib.Path, nargs="+", required=True)
    parser.add_argument("--skip", nargs="*", default=[],
                        help="subcircuits left out, such as the 1.8 V controller")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        texts = [(str(p), p.read_text()) for p in args.circuits]
        deck_text = args.deck.read_text()
        texts.append((str(args.deck), deck_text))
        subcircuits = read_subcircuits(texts)
        cards = top_instances(deck_text)
        devices = list(flatten(cards, subcircuits, {s.lower() for s in args.skip}))
        if not devices:
            raise NetlistError(f"{args.deck}: no kit device found")
        terms = measures(devices)
    except (OSError, NetlistError) as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(include_text(args.deck.name, terms))
    return 0


if __name__ == "__main__":
    sys.exit(main())
