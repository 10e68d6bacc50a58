#!/usr/bin/env python3
"""Synthesise lakhv_ctrl to sky130_fd_sc_hd as kit-cell SPICE, and as a twin whose gates run in Icarus."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "lakhv_ctrl"

# SPICE port order of the subcircuit, each as (SPICE name, RTL port, bit)
PORTS = [
    ("CLK", "clk", 0), ("RSTN", "rstn", 0), ("CMP", "cmp", 0),
    ("LEVEL0", "level_pin", 0), ("LEVEL1", "level_pin", 1), ("LEVEL2", "level_pin", 2),
    ("LEVEL3", "level_pin", 3),
    ("TRIM0", "trim", 0), ("TRIM1", "trim", 1), ("TRIM2", "trim", 2),
    ("TRIM3", "trim", 3), ("TRIM4", "trim", 4),
    ("CAL", "cal", 0), ("RST", "rst", 0), ("PEN", "pen", 0), ("READY", "ready", 0),
    ("SEL0", "level", 0), ("SEL1", "level", 1), ("SEL2", "level", 2), ("SEL3", "level", 3),
    ("DIS", "dis", 0),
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

# Co-simulation of the same gates in Icarus through d_cosim. Every output of the controller
# is the Q of one of these flops, whose output stage has exactly the devices of inv_1, so
# the co-simulated outputs leave through a kit inv_1 and keep the drive and the edges.
COSIM_MODULE = "lakhv_ctrl_cosim"
OUTPUT_FLOPS = {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfrtn_1"}
OUTPUT_STAGE = "sky130_fd_sc_hd__inv_1"
# Liberty gives dfrtp_1 0.28 to 0.35 ns from clock to Q into 0.5 to 25 fF at typical
INPUT_DELAY = "50p"
GATE_DELAY = "300p"
BRIDGE_EDGE = "100p"


class NetlistError(Exception):
    pass


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = library / "spice" / "sky130_fd_sc_hd.spice"
    verilog = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    for path in (liberty, spice, *verilog):
        if not path.is_file():
            raise NetlistError(f"missing kit file {path}")
    return liberty, spice, verilog


def yosys_script(source, liberty, json_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK",
        "setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK_N",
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


def resolve(design, cell_pins, top=TOP, ports=PORTS):
    """Ports and cells of the synthesised module, every cell's pins in the kit's SPICE order."""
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
    port_list = []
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
        direction = rtl_ports[rtl_name].get("direction")
        if direction == "input":
            inputs.add(bit)
        port_list.append((spice_name, direction))

    def net(bit):
        return names.get(bit, f"n{bit}")

    # Cells
    placed = []
    drivers = {}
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
        pins = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                pins.append((pin, SUPPLY_PINS[pin], "supply"))
                continue
            if pin not in connections:
                if directions.get(pin) == "output":
                    pins.append((pin, None, "output"))
                    continue
                raise NetlistError(f"{cell_name}: input {pin} of {kind} unconnected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"{cell_name}: pin {pin} has {len(bits)} bits")
            bit = net_bit(bits[0], f"{cell_name}.{pin}")
            direction = directions.get(pin)
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {net(bit)} has two drivers")
                drivers[bit] = kind
            pins.append((pin, net(bit), direction))
            pins_on[bit] = pins_on.get(bit, 0) + 1
        placed.append((count, kind, pins))

    undriven = [name for bit, name in names.items() if bit not in inputs and bit not in drivers]
    if undriven:
        raise NetlistError(f"outputs not driven by a cell: {undriven}")

    return {
        "top": top,
        "ports": port_list,
        "cells": placed,
        "drivers": {net(bit): kind for bit, kind in drivers.items()},
        "loads": [(net(bit), pins_on[bit]) for bit in sorted(pins_on)],
    }


def write_netlist(design, cell_pins, include, top=TOP, ports=PORTS):
    gates = resolve(design, cell_pins, top, ports)
    lines = []
    for count, kind, pins in gates["cells"]:
        nodes = [node if node else f"nc{count}_{pin}" for pin, node, _ in pins]
        lines.append(f"X{count} {' '.join(nodes)} {kind}")
    loads = [f"Cw_{node} {node} VGND {wire_load_ff(pins):g}f" for node, pins in gates["loads"]]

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


def write_cosim_netlist(design, cell_pins, include, vvp, pin_caps, top=TOP, ports=PORTS):
    """The same subcircuit with its gates co-simulated in Icarus, for the corner runs."""
    gates = resolve(design, cell_pins, top, ports)
    port_names = {spice_name for spice_name, _, _ in ports}
    loads = [f"Cw_{node} {node} VGND {wire_load_ff(pins):g}f"
             for node, pins in gates["loads"] if node in port_names]

    header = " ".join([spice_name for spice_name, _, _ in ports] + SUPPLIES)
    return "\n".join([
        f"* {top}, synthesised to sky130_fd_sc_hd, its gates co-simulated in Icarus",
        f".include {include}",
        "",
        f".subckt {top} {header}",
        *cosim_lines(gates, cell_pins, vvp, pin_caps),
        "",
        "* Estimated wire loads of the ports, as in the transistor netlist",
        *loads,
        f".ends {top}",
        "",
    ])


def cosim_lines(gates, cell_pins, vvp, pin_caps):
    """Body of the co-simulated subcircuit: bridges, d_cosim, output stages and pin loads."""
    # ngspice lowercases the strings of a .model line, so a path with a capital letter in it
    # names a file that does not exist, and Icarus then loads no ports
    if str(vvp) != str(vvp).lower():
        raise NetlistError(f"d_cosim's file {vvp} has capitals, which ngspice lowercases")
    inputs = [name for name, direction in gates["ports"] if direction == "input"]
    outputs = [name for name, direction in gates["ports"] if direction != "input"]
    for name in outputs:
        if gates["drivers"].get(name) not in OUTPUT_FLOPS:
            raise NetlistError(f"output {name} is driven by {gates['drivers'].get(name)}, "
                               f"not by a flop whose output stage is {OUTPUT_STAGE}")
    if OUTPUT_STAGE not in cell_pins:
        raise NetlistError(f"{OUTPUT_STAGE} is not in the kit's SPICE")

    # gate capacitance that the transistor cells put on each port
    load = {name: 0.0 for name, _ in gates["ports"]}
    for _, kind, pins in gates["cells"]:
        for pin, node, direction in pins:
            if node in load and direction == "input":
                if pin not in pin_caps.get(kind, {}):
                    raise NetlistError(f"no Liberty capacitance for {kind} pin {pin}")
                load[node] += pin_caps[kind][pin]

    digital_in = " ".join(f"{name}_d" for name in inputs)
    digital_out = " ".join(f"{name}_d" for name in outputs)
    lines = [
        "* same gates in Icarus, inputs read at half the logic supply",
        f"Ain [{' '.join(inputs)}] [{digital_in}] {COSIM_MODULE}_in",
        f"Agates [{digital_in}] [{digital_out}] {COSIM_MODULE}",
        f"Aout [{digital_out}] [{' '.join(f'{name}_b' for name in outputs)}] {COSIM_MODULE}_out",
        "",
        "* output stages of the flops",
    ]
    for name in outputs:
        nodes = []
        for pin in cell_pins[OUTPUT_STAGE]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            else:
                nodes.append(f"{name}_b" if pin == "A" else name)
        lines.append(f"Xq_{name} {' '.join(nodes)} {OUTPUT_STAGE}")
    lines += ["", "* pin loads from Liberty"]
    lines += [f"Cpin_{name} {name} VGND {load[name] * 1e3:.3g}f"
              for name, _ in gates["ports"] if load[name] > 0]
    lines += [
        "",
        f".model {COSIM_MODULE}_in adc_bridge in_low={{vddl/2}} in_high={{vddl/2}}"
        f" rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY}",
        f'.model {COSIM_MODULE} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={GATE_DELAY}',
        "* inverting, since the output stage inverts again",
        f".model {COSIM_MODULE}_out dac_bridge out_low={{vddl}} out_high=0 out_undef={{vddl/2}}"
        f" t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}",
    ]
    return lines


def write_verilog(design, cell_pins, top=TOP, ports=PORTS):
    """The same gates as a Verilog module with one input and one output vector, for d_cosim."""
    gates = resolve(design, cell_pins, top, ports)
    inputs = [name for name, direction in gates["ports"] if direction == "input"]
    outputs = [name for name, direction in gates["ports"] if direction != "input"]
    nets = sorted({node for _, _, pins in gates["cells"] for _, node, direction in pins
                   if node and direction != "supply"} - set(inputs) - set(outputs),
                  key=lambda node: (len(node), node))

    # d_cosim puts the first node of its list on the vector's top bit
    lines = [
        "`timescale 1ns / 1ps",
        "",
        f"// {top} as synthesised, for d_cosim",
        f"module {COSIM_MODULE} (",
        f"  input  wire [{len(inputs) - 1}:0] inputs,",
        f"  output wire [{len(outputs) - 1}:0] outputs",
        ");",
        "",
        f"  wire {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
    ]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    lines += [
        "",
        f"  assign {{{', '.join(inputs)}}} = inputs;",
        f"  assign outputs = {{{', '.join(outputs)}}};",
        "",
    ]
    for count, kind, pins in gates["cells"]:
        connections = ", ".join(f".{pin}({node or ''})" for pin, node, direction in pins
                                if direction != "supply")
        lines.append(f"  {kind} g{count} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def read_pin_caps(liberty_text):
    """Capacitance in pF of every input pin of every cell in a Liberty file."""
    caps = {}
    cell = pin = None
    for line in liberty_text.splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if match:
            cell, pin = match.group(1), None
            caps[cell] = {}
            continue
        match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r"\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;", line)
        if match and cell and pin:
            try:
                caps[cell][pin] = float(match.group(1))
            except ValueError:
                raise NetlistError(f"unreadable capacitance of {cell} pin {pin}") from None
            pin = None
    if not caps:
        raise NetlistError("no cell in the Liberty file")
    return caps


def compile_cosim(verilog_path, kit_verilog, vvp_path, log_path):
    # functional kit models, without unit delays: the bridges carry the timing
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", COSIM_MODULE,
               "-o", str(vvp_path), *map(str, kit_verilog), str(verilog_path)]
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise NetlistError("iverilog is not installed") from None
    if result.returncode != 0:
        raise NetlistError(f"iverilog failed (exit {result.returncode}), see {log_path}")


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
        liberty, cell_spice, kit_verilog = kit_paths()
        out = Path(args.output).resolve()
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
        cell_pins = read_cell_pins(cell_text)

        text = write_netlist(design, cell_pins, cell_spice)

        # co-simulated twin, beside the transistor netlist
        verilog_path = out.with_name(f"{COSIM_MODULE}.v")
        vvp_path = out.with_name(f"{COSIM_MODULE}.vvp")
        verilog_path.write_text(write_verilog(design, cell_pins))
        compile_cosim(verilog_path, kit_verilog, vvp_path, out.with_name(f"{COSIM_MODULE}.log"))
        # d_cosim reads the compiled gates by name from the folder that ngspice runs in,
        # where the bench copies them; a whole path would be lowercased with the rest
        cosim_text = write_cosim_netlist(design, cell_pins, cell_spice, vvp_path.name,
                                         read_pin_caps(liberty.read_text()))
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1

    out.write_text(text)
    out.with_name(f"{COSIM_MODULE}.spice").write_text(cosim_text)
    cells = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"{out}: {cells} cells, {device_count(text, cell_text)} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
