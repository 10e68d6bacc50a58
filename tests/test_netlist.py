import copy
import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ctrl_netlist", ROOT / "rtl" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

KIT_PINS = netlist.read_cell_pins((CASES / "netlist_kit.spice").read_text())


def small_design():
    return json.loads((CASES / "netlist_small.json").read_text())


def instances(text):
    """Instance nodes by cell type, in the order written."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            found.setdefault(tokens[-1], []).append(tokens[1:-1])
    return found


def test_kit_pin_order_with_continuation():
    assert KIT_PINS["sky130_fd_sc_hd__a21oi_1"] == ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert KIT_PINS["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_known_netlist():
    text = netlist.write_netlist(small_design(), KIT_PINS, "/kit/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /kit/cells.spice"
    assert ".subckt lakhv_ctrl CLK RSTN CMP LEVEL0 LEVEL1 LEVEL2 LEVEL3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL RST PEN READY SEL0 SEL1 SEL2 SEL3 DIS VPWR VGND" in lines
    assert lines[-1] == ".ends lakhv_ctrl"
    cells = instances(text)
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == [["CLK", "n14", "RSTN", "VGND", "VGND", "VPWR", "VPWR", "READY"]]
    assert cells["sky130_fd_sc_hd__inv_1"] == [["CMP", "VGND", "VGND", "VPWR", "VPWR", "n14"]]
    assert cells["sky130_fd_sc_hd__a21oi_1"] == [["CMP", "RSTN", "CLK", "VGND", "VGND", "VPWR", "VPWR", "RST"]]
    ties = cells["sky130_fd_sc_hd__conb_1"]
    assert ["VGND", "VGND", "VPWR", "VPWR", "TRIM1", "TRIM0"] in ties
    assert ["VGND", "VGND", "VPWR", "VPWR", "CAL", "PEN"] in ties
    floating = [nodes for nodes in ties if nodes[4] == "TRIM4"]
    assert len(floating) == 1 and floating[0][5].startswith("nc")


def test_real_kit_pin_order():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    text = (Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    pins = netlist.read_cell_pins(text)
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def q_stage(cell_text, output):
    """Model and width of each device with a terminal on the cell's output, in a fixed order."""
    devices = []
    for line in cell_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and output in tokens[1:5]:
            devices.append((tokens[5], next(t for t in tokens if t.startswith("w="))))
    return sorted(devices)


def test_output_flops_end_in_inv_1():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    text = (Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    bodies = {}
    for block in text.split(".subckt ")[1:]:
        bodies[block.split()[0]] = block.split(".ends")[0]
    stage = q_stage(bodies[netlist.OUTPUT_STAGE], "Y")
    assert len(stage) == 2
    for flop in netlist.OUTPUT_FLOPS:
        assert q_stage(bodies[flop], "Q") == stage, flop
    pins = netlist.read_cell_pins(text)
    assert pins["sky130_fd_sc_hd__dfrtn_1"] == ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_cell_missing_from_kit_fails():
    design = small_design()
    design["modules"]["lakhv_ctrl"]["cells"]["invert"]["type"] = "nokit__inv_1"
    with pytest.raises(netlist.NetlistError, match="not in the kit"):
        netlist.write_netlist(design, KIT_PINS, "/kit/cells.spice")


def test_garbled_json_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    status = netlist.main(["--json", str(CASES / "netlist_garbled.json"), "--output", str(tmp_path / "out.spice")])
    assert status != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("damage", ["no_module", "missing_port", "undriven_output", "shared_net",
                                    "constant_pin", "unknown_pin", "open_input", "two_drivers"])
def test_bad_design_fails(damage):
    design = copy.deepcopy(small_design())
    module = design["modules"]["lakhv_ctrl"]
    cells = module["cells"]
    if damage == "no_module":
        design["modules"] = {"other": module}
    elif damage == "missing_port":
        del module["ports"]["ready"]
    elif damage == "undriven_output":
        del cells["tie_d"]
    elif damage == "shared_net":
        module["ports"]["pen"]["bits"] = [10]
    elif damage == "constant_pin":
        cells["gate"]["connections"]["B1"] = ["1"]
    elif damage == "unknown_pin":
        cells["invert"]["connections"]["B"] = [4]
    elif damage == "open_input":
        del cells["gate"]["connections"]["A2"]
    elif damage == "two_drivers":
        cells["invert"]["connections"]["Y"] = [13]
    with pytest.raises(netlist.NetlistError):
        netlist.write_netlist(design, KIT_PINS, "/kit/cells.spice")


def test_no_subckt_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell_pins("* nothing here\n")


def test_device_count():
    cells = (".subckt cell_a A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"
             ".subckt cell_b A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    text = "X1 a b VPWR VGND cell_a\nX2 b c VPWR VGND cell_a\nX3 c d VPWR VGND cell_b\n"
    assert netlist.device_count(text, cells) == 5


# Co-simulated twin

def flop_design():
    """Every output a flop fed from CMP, as the real controller's outputs are, PEN on the falling edge."""
    design = small_design()
    module = design["modules"]["lakhv_ctrl"]
    cells = {"invert": module["cells"]["invert"]}
    outputs = [5, 6, 7, 8, 9, 10, 11, 12, 13, 24, 25, 26, 27, 28]
    for bit in outputs:
        clock = "CLK_N" if bit == 12 else "CLK"
        cells[f"flop{bit:02d}"] = {
            "type": "sky130_fd_sc_hd__dfrtn_1" if bit == 12 else "sky130_fd_sc_hd__dfrtp_1",
            "port_directions": {"Q": "output", "RESET_B": "input", "D": "input", clock: "input"},
            "connections": {"Q": [bit], "RESET_B": [3], "D": [14], clock: [2]},
        }
    module["cells"] = cells
    return design


PIN_CAPS = {"sky130_fd_sc_hd__inv_1": {"A": 0.0023},
            "sky130_fd_sc_hd__dfrtp_1": {"CLK": 0.0018, "D": 0.0019, "RESET_B": 0.0035},
            "sky130_fd_sc_hd__dfrtn_1": {"CLK_N": 0.0027, "D": 0.0019, "RESET_B": 0.0035}}


def test_cosim_netlist():
    text = netlist.write_cosim_netlist(flop_design(), KIT_PINS, "/kit/cells.spice",
                                       "/build/ctrl.vvp", PIN_CAPS)
    lines = text.splitlines()
    assert ".subckt lakhv_ctrl CLK RSTN CMP LEVEL0 LEVEL1 LEVEL2 LEVEL3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL RST PEN READY SEL0 SEL1 SEL2 SEL3 DIS VPWR VGND" in lines
    inputs = "CLK RSTN CMP LEVEL0 LEVEL1 LEVEL2 LEVEL3".split()
    digital_in = " ".join(f"{name}_d" for name in inputs)
    assert f"Ain [{' '.join(inputs)}] [{digital_in}] lakhv_ctrl_cosim_in" in lines
    outputs = "TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL RST PEN READY SEL0 SEL1 SEL2 SEL3 DIS".split()
    digital = " ".join(f"{name}_d" for name in outputs)
    assert f"Agates [{digital_in}] [{digital}] lakhv_ctrl_cosim" in lines
    # every output through the flops' own output stage, in the kit's pin order
    stages = instances(text)["sky130_fd_sc_hd__inv_1"]
    assert ["TRIM0_b", "VGND", "VGND", "VPWR", "VPWR", "TRIM0"] in stages
    assert ["PEN_b", "VGND", "VGND", "VPWR", "VPWR", "PEN"] in stages
    assert ["DIS_b", "VGND", "VGND", "VPWR", "VPWR", "DIS"] in stages
    assert len(stages) == 14
    # CLK loads thirteen rising-edge clocks and one falling, CMP one inverter, RSTN fourteen
    # resets, and the unused LEVEL pins nothing
    assert "Cpin_CLK CLK VGND 26.1f" in lines
    assert "Cpin_CMP CMP VGND 2.3f" in lines
    assert "Cpin_RSTN RSTN VGND 49f" in lines
    assert not any(line.startswith("Cpin_LEVEL") for line in lines)
    assert any('sim_args=["/build/ctrl.vvp"]' in line for line in lines)
    # the bridge inverts, since the output stage inverts again
    assert any(line.startswith(".model lakhv_ctrl_cosim_out dac_bridge out_low={vddl} out_high=0")
               for line in lines)
    assert not any(line.startswith("X1 ") for line in lines)


def test_cosim_file_with_capitals_fails():
    # ngspice lowercases the .model line, so Icarus would be handed a file that is not there
    with pytest.raises(netlist.NetlistError):
        netlist.write_cosim_netlist(flop_design(), KIT_PINS, "/kit/cells.spice",
                                    "/tmp/Run/ctrl.vvp", PIN_CAPS)


def test_cosim_needs_flop_outputs():
    with pytest.raises(netlist.NetlistError, match="not by a flop"):
        netlist.write_cosim_netlist(small_design(), KIT_PINS, "/kit/cells.spice", "/v", PIN_CAPS)


def test_cosim_needs_pin_caps():
    caps = {flop: PIN_CAPS[flop] for flop in ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtn_1")}
    with pytest.raises(netlist.NetlistError, match="Liberty"):
        netlist.write_cosim_netlist(flop_design(), KIT_PINS, "/kit/cells.spice", "/v", caps)


def test_verilog_vectors_and_cells():
    text = netlist.write_verilog(flop_design(), KIT_PINS)
    lines = [line.strip() for line in text.splitlines()]
    assert lines[0] == "`timescale 1ns / 1ps"
    assert "input  wire [6:0] inputs," in lines
    assert "output wire [13:0] outputs" in lines
    # d_cosim's first node is the top bit, as in the bridges' lists
    assert "assign {CLK, RSTN, CMP, LEVEL0, LEVEL1, LEVEL2, LEVEL3} = inputs;" in lines
    assert ("assign outputs = {TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, CAL, RST, PEN, READY, "
            "SEL0, SEL1, SEL2, SEL3, DIS};") in lines
    assert "sky130_fd_sc_hd__inv_1 g15 (.A(CMP), .Y(n14));" in lines
    assert "sky130_fd_sc_hd__dfrtp_1 g1 (.CLK(CLK), .D(n14), .RESET_B(RSTN), .Q(TRIM0));" in lines
    assert "sky130_fd_sc_hd__dfrtn_1 g8 (.CLK_N(CLK), .D(n14), .RESET_B(RSTN), .Q(PEN));" in lines
    ties = netlist.write_verilog(small_design(), KIT_PINS)
    # an unused tie output is left open
    assert "sky130_fd_sc_hd__conb_1 g6 (.HI(TRIM4), .LO());" in [line.strip() for line in ties.splitlines()]


def test_liberty_pin_caps():
    text = "\n".join([
        'library ("case") {', '  cell ("sky130_fd_sc_hd__inv_1") {', '    pg_pin ("VPWR") {', "    }",
        '    pin ("A") {', "      capacitance : 0.0023020000;", "      rise_capacitance : 0.0024;",
        "    }", '    pin ("Y") {', "      timing () {", "      }", "    }", "  }",
        '  cell ("sky130_fd_sc_hd__nand2_1") {', '    pin ("B") {', "      capacitance : 0.0024;", "    }",
        '    pin ("A") {', "      capacitance : 0.0017;", "    }", "  }", "}"])
    caps = netlist.read_pin_caps(text)
    assert caps["sky130_fd_sc_hd__inv_1"] == {"A": 0.002302}
    assert caps["sky130_fd_sc_hd__nand2_1"] == {"B": 0.0024, "A": 0.0017}
    with pytest.raises(netlist.NetlistError):
        netlist.read_pin_caps("library (x) {\n}\n")
