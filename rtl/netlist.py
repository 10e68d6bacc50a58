#!/usr/bin/env python3
"""Synthesise lakhv_ctrl to sky130_fd_sc_hd and write it as a SPICE subcircuit of kit cells."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "lakhv_ctrl"

# SPICE port order of the subcircuit, each as (SPICE name, RTL port, bit)
PORTS = [
    ("CLK", "clk", 0), ("RSTN", "rstn", 0), ("CMP", "cmp", 0),
    ("TRIM0", "trim", 0), ("TRIM1", "trim", 1), ("TRIM2", "trim", 2),
    ("TRIM3", "trim", 3), ("TRIM4", "trim", 4),
    ("CAL", "cal", 0), ("RST", "rst", 0), ("PEN", "pen", 0), ("READY", "ready", 0),
]
SUPPLIES = ["VPWR", "VGND"]
SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

# Probe and multi-supply cells are not for plain logic
DONT_USE = ["*probe*", "*lpflow*"]
TIE_CELL = "sky130_fd_sc_hd__conb_1"

# The clock pin reaches the flops through one buffer. Straight from a source resistance,
# the flops see an edge of tens of ns and race through. The flow's CTS would mend that,
# but this netlist has no CTS.
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"


# Estimated wire load of a net, a few microns of met1 and li1 for each pin it joins.
# The kit's cell netlists carry no junction areas. Without a load on every net the flops
# missed clock edges in ngspice at ff_cold.
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


class NetlistError(Exception):
    pass


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = library / "spice" / "sky130_fd_sc_hd.spice"
    for path in (liberty, spice):
        if not path.is_file():
            raise NetlistError(f"missing kit file {path}")
    return liberty, spice


def yosys_script(source, liberty, json_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK",
        f"clkbufmap -buf {CLOCK_BUFFER} X:A",
        "opt_clean",
        "setundef -undriven -zero",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        "check -assert",
        f"write_json {json_path}",
        "",
    ])


def synthesise(source, liberty, json_path, log_path):
    json_path.parent.mkdir(parents=True, exist_ok=True)
    script_path = json_path.with_suffix(".ys")
    script_path.write_text(yosys_script(source, liberty, json_path))

    # abc hangs with TERM unset or dumb and a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    with open(log_path, "w") as log:
        result = subprocess.run(["yosys", "-s", str(script_path)], stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed (exit {result.returncode}), see {log_path}")


def read_cell_pins(spice_text):
    """Pin order of every .subckt in a cell SPICE file, continuation lines joined."""
    pins = {}
    current = None
    for line in spice_text.splitlines():
        stripped = line.strip()
        if current is not None and stripped.startswith("+"):
            pins[current].extend(stripped[1:].split())
            continue
        current = None
        tokens = stripped.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            current = tokens[1]
            pins[current] = [token for token in tokens[2:] if "=" not in token]
    if not pins:
        raise NetlistError("no .subckt found in the cell SPICE")
    return pins


def net_bit(bit, where):
    if isinstance(bit, int):
        return bit
    raise NetlistError(f"constant {bit!r} on {where}; constants need tie cells")


def pin_directions(modules, kind):
    """Directions of a cell's pins from its blackbox module, when the JSON carries it."""
    ports = modules.get(kind, {}).get("ports", {})
    return {pin: port.get("direction") for pin, port in ports.items()}


def write_netlist(design, cell_pins, include, top=TOP, ports=PORTS):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not in the JSON")
    module = modules[top]

    # Ports
    rtl_ports = module.get("ports", {})
    wanted = {name for _, name, _ in ports}
    extra = set(rtl_ports) - wanted
    if extra:
        raise NetlistError(f"unexpected ports {sorted(extra)}")
    names = {}
    inputs = set()
    for spice_name, rtl_name, index in ports:
        if rtl_name not in rtl_ports:
            raise NetlistError(f"port {rtl_name} missing")
        bits = rtl_ports[rtl_name].get("bits", [])
        if index >= len(bits):
            raise NetlistError(f"port {rtl_name} has no bit {index}")
        bit = net_bit(bits[index], f"port {rtl_name}[{index}]")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {spice_name} share one net")
        names[bit] = spice_name
        if rtl_ports[rtl_name].get("direction") == "input":
            inputs.add(bit)

    def net(bit):
        return names.get(bit, f"n{bit}")

    # Cells, pins in the kit's own order
    lines = []
    driven = set()
    pins_on = {}
    cells = module.get("cells", {})
    for count, cell_name in enumerate(sorted(cells), start=1):
        cell = cells[cell_name]
        kind = cell.get("type")
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} of {cell_name} is not in the kit's SPICE")
        connections = cell.get("connections", {})
        directions = dict(pin_directions(modules, kind))
        directions.update(cell.get("port_directions", {}))
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"{cell_name}: pins {sorted(unknown)} not on {kind}")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                if directions.get(pin) == "output":
                    nodes.append(f"nc{count}_{pin}")
                    continue
                raise NetlistError(f"{cell_name}: input {pin} of {kind} unconnected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"{cell_name}: pin {pin} has {len(bits)} bits")
            bit = net_bit(bits[0], f"{cell_name}.{pin}")
            if directions.get(pin) == "output":
                if bit in driven:
                    raise NetlistError(f"net {net(bit)} has two drivers")
                driven.add(bit)
            nodes.append(net(bit))
            pins_on[bit] = pins_on.get(bit, 0) + 1
        lines.append(f"X{count} {' '.join(nodes)} {kind}")

    undriven = [name for bit, name in names.items() if bit not in inputs and bit not in driven]
    if undriven:
        raise NetlistError(f"outputs not driven by a cell: {undriven}")

    loads = [f"Cw_{net(bit)} {net(bit)} VGND {wire_load_ff(pins_on[bit]):g}f"
             for bit in sorted(pins_on)]

    header = " ".join([spice_name for spice_name, _, _ in ports] + SUPPLIES)
    return "\n".join([
        f"* {top}, synthesised to sky130_fd_sc_hd",
        f".include {include}",
        "",
        f".subckt {top} {header}",
        *lines,
        "",
        "* Estimated wire loads, to be replaced by the routed block's extraction",
        *loads,
        f".ends {top}",
        "",
    ])


def wire_load_ff(pins):
    """Estimated routing capacitance of a net joining this many cell pins."""
    return WIRE_BASE_FF + WIRE_PER_PIN_FF * pins


def device_count(netlist_text, cell_spice_text):
    """Transistors in the netlist, counted through the kit cells it instances."""
    per_cell = {}
    current = None
    for line in cell_spice_text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            current = tokens[1]
            per_cell[current] = 0
        elif tokens[0].lower() == ".ends":
            current = None
        elif current and tokens[0][0] in "xXmM" and "fet" in line:
            per_cell[current] += 1
    total = 0
    for line in netlist_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            total += per_cell.get(tokens[-1], 0)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default=str(ROOT / "rtl" / "lakhv_ctrl.sv"))
    parser.add_argument("--output", default=str(ROOT / "build" / "ctrl" / "lakhv_ctrl.spice"))
    parser.add_argument("--json", help="write from this Yosys JSON, without synthesis")
    args = parser.parse_args(argv)

    try:
        liberty, cell_spice = kit_paths()
        out = Path(args.output)
        out.parent.mkdir(parents=True, exist_ok=True)
        if args.json:
            json_path = Path(args.json)
        else:
            json_path = out.with_suffix(".json")
            synthesise(Path(args.source), liberty, json_path, out.with_suffix(".yosys.log"))
        try:
            design = json.loads(json_path.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"garbled JSON {json_path}: {error}") from error
        cell_text = cell_spice.read_text()
        text = write_netlist(design, read_cell_pins(cell_text), cell_spice)
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1

    out.write_text(text)
    cells = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"{out}: {cells} cells, {device_count(text, cell_text)} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
