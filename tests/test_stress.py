import re
import shutil
import subprocess

import pytest

import stress
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "stress"

# kit devices as resistors, so that every node voltage is set by the sources below
STUBS = """
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 1g
R2 g s 1g
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 1g
R2 g s 1g
.ends
.subckt sky130_fd_pr__nfet_05v0_nvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 1g
R2 g s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 1g
R2 g s 1g
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
R1 c0 c1 1k
.ends
.subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1
R1 c0 c1 1k
.ends
.subckt lakhv_ctrl a b c d
.ends
"""

SOURCES = """
Vin in 0 pwl(0 0 5n 1.0 10n 0.5)
Vout out 0 3.0
"""


def generate(tmp_path, blocks_text):
    blocks = tmp_path / "blocks.spice"
    blocks.write_text(blocks_text)
    include = tmp_path / "stress.inc"
    deck = (CASES / "deck.sp").read_text()
    (tmp_path / "deck.sp").write_text(deck)
    code = stress.main([str(tmp_path / "deck.sp"), "--circuits", str(blocks),
                        "--skip", "lakhv_ctrl", "--output", str(include)])
    assert code == 0
    return include


def simulate(tmp_path, include):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "run.sp"
    deck.write_text("* stress known answer\n" + STUBS + (tmp_path / "blocks.spice").read_text()
                    + SOURCES + "V1 top 0 5\nXDUT in out top 0 pair\n.tran 0.1n 10n\n.control\nrun\n.endc\n"
                    + f".include {include}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    figures = dict((m[0], float(m[1])) for m in
                   re.findall(r"^(stress_\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return figures


def test_known_answer(tmp_path):
    include = generate(tmp_path, (CASES / "blocks.spice").read_text())
    figures = simulate(tmp_path, include)
    assert figures["stress_g5_vgs"] == pytest.approx(5.0, abs=1e-3)
    assert figures["stress_g5_vgd"] == pytest.approx(3.0, abs=1e-3)
    assert figures["stress_g5_vds"] == pytest.approx(3.0, abs=1e-3)
    assert figures["stress_nvt"] == pytest.approx(5.0, abs=1e-3)
    assert figures["stress_substrate"] == pytest.approx(5.0, abs=1e-3)
    assert figures["stress_mim"] == pytest.approx(1.5, abs=1e-3)
    # no 1.8 V device in these blocks
    assert figures["stress_lv"] == 0
    # the only PMOS has its drain 2 V below its well: reverse, so the figure stays negative
    assert figures["stress_pwell_fwd"] == pytest.approx(-2.0, abs=1e-3)


def test_worst_picked_in_either_order(tmp_path):
    text = (CASES / "blocks.spice").read_text()
    lines = text.splitlines()
    n_index = next(i for i, line in enumerate(lines) if line.startswith("XN "))
    p_index = next(i for i, line in enumerate(lines) if line.startswith("XP "))
    # the nfet card has a continuation line; move the pfet card ahead of both
    swapped = lines[:n_index] + [lines[p_index]] + lines[n_index:p_index] + lines[p_index + 1:]
    assert swapped != lines
    include = generate(tmp_path, "\n".join(swapped) + "\n")
    figures = simulate(tmp_path, include)
    assert figures["stress_g5_vgs"] == pytest.approx(5.0, abs=1e-3)
    assert figures["stress_g5_vds"] == pytest.approx(3.0, abs=1e-3)


# a 1.8 V PMOS whose well follows IN (0 V, then 1.0 V, then 0.5 V) below TOP (5 V) and OUT (3 V)
FORWARD_PMOS = "XQ TOP B A A sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6"


def with_forward_pmos(first):
    lines = (CASES / "blocks.spice").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("X1 "))
    index += 0 if first else 1
    return "\n".join(lines[:index] + [FORWARD_PMOS] + lines[index:]) + "\n"


@pytest.mark.parametrize("first", [True, False])
def test_well_forward_bias_in_either_order(tmp_path, first):
    include = generate(tmp_path, with_forward_pmos(first))
    figures = simulate(tmp_path, include)
    # drain at TOP over the well at 0 V at the start; the final 4.5 V or the reverse -2 V are wrong
    assert figures["stress_pwell_fwd"] == pytest.approx(5.0, abs=1e-3)
    assert figures["stress_lv"] == pytest.approx(5.0, abs=1e-3)


def test_well_terms_are_signed_and_skip_the_body():
    terms = stress.measures([("xp", "pfet_g5v0d10v5", ["d", "g", "s", "w"]),
                             ("xq", "pfet_01v8", ["w", "g", "w", "w"]),
                             ("xn", "nfet_01v8", ["d", "g", "s", "0"])])
    wells = [e for f, e in terms if f == "stress_pwell_fwd"]
    assert wells == ["v(d)-v(w)", "v(s)-v(w)"]


def test_hierarchical_names_and_ports():
    subcircuits = stress.read_subcircuits([("blocks", (CASES / "blocks.spice").read_text())])
    cards = stress.top_instances((CASES / "deck.sp").read_text())
    devices = list(stress.flatten(cards, subcircuits, {"lakhv_ctrl"}))
    nets = {path: terminal for path, _, terminal in devices}
    assert nets["xdut.x1.xn"] == ["out", "in", "0", "0"]
    assert nets["xdut.x1.xc"] == ["out", "xdut.x1.mid"]
    assert nets["xdut.xs"] == ["top", "in", "out", "0"]


def test_undefined_subcircuit_fails(tmp_path):
    include = tmp_path / "stress.inc"
    code = stress.main([str(CASES / "deck.sp"), "--circuits", str(CASES / "blocks.spice"),
                        "--output", str(include)])
    assert code == 1
    assert not include.exists()


def test_garbled_netlist_fails(tmp_path):
    blocks = tmp_path / "blocks.spice"
    blocks.write_text(".subckt leaf A B\nXN sky130_fd_pr__nfet_g5v0d10v5\n.ends\n")
    with pytest.raises(stress.NetlistError):
        stress.read_subcircuits([("blocks", blocks.read_text())])
        list(stress.flatten(["X1 a b leaf"], stress.read_subcircuits([("b", blocks.read_text())]), set()))
    blocks.write_text(".subckt leaf A B\nXN a b c d sky130_fd_pr__nfet_g5v0d10v5\n")
    with pytest.raises(stress.NetlistError):
        stress.read_subcircuits([("blocks", blocks.read_text())])


def test_missing_file_fails(tmp_path):
    code = stress.main([str(tmp_path / "nothing.sp"), "--circuits", str(CASES / "blocks.spice"),
                        "--output", str(tmp_path / "out.inc")])
    assert code == 1


def test_wrong_device_count_fails():
    with pytest.raises(stress.NetlistError):
        stress.measures([("x1", "nfet_g5v0d10v5", ["a", "b", "c"])])
    with pytest.raises(stress.NetlistError):
        stress.measures([("x1", "nfet_20v0", ["a", "b", "c", "d"])])
    with pytest.raises(stress.NetlistError):
        stress.measures([("x1", "pfet_01v8", ["a", "b", "c"])])


def test_diode_cathode_and_poly_resistor():
    terms = stress.measures([("xd", "diode_pw2nd_05v5", ["0", "k"]),
                             ("xr", "res_high_po_1p41", ["a", "b", "0"])])
    assert terms == [("stress_substrate", "v(k)")]
