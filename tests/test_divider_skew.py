import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("divider_skew", ROOT / "benches" / "divider_skew.py")
skew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew)


def instances(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            continue
        params = dict(token.lower().split("=") for token in tokens if "=" in token)
        found[tokens[0]] = (tokens[3].lower(), params)
    return found


def area(params):
    return float(params["w"]) * float(params["l"])


def test_upper_layer_high():
    text = (CASES / "divider_skew_netlist.spice").read_text()
    scaled = instances(skew.scale_mim_areas(text, skew.SKEWS["m3_2_high"]))
    assert area(scaled["XA"][1]) == pytest.approx(90.0, abs=1e-9)
    assert area(scaled["XB"][1]) == pytest.approx(11.61875, abs=1e-9)
    assert area(scaled["XC"][1]) == pytest.approx(22.0, abs=1e-9)
    assert area(scaled["XD"][1]) == pytest.approx(36.0, abs=1e-9)
    assert scaled["XB"][1]["w"] == "3.575"
    assert scaled["XB"][1]["l"] == "3.25"


def test_lower_layer_high():
    text = (CASES / "divider_skew_netlist.spice").read_text()
    scaled = instances(skew.scale_mim_areas(text, skew.SKEWS["m3_1_high"]))
    assert area(scaled["XA"][1]) == pytest.approx(110.0, abs=1e-9)
    assert area(scaled["XB"][1]) == pytest.approx(9.50625, abs=1e-9)
    assert area(scaled["XC"][1]) == pytest.approx(18.0, abs=1e-9)
    assert area(scaled["XD"][1]) == pytest.approx(44.0, abs=1e-9)


def test_other_devices_untouched():
    text = (CASES / "divider_skew_netlist.spice").read_text()
    scaled = skew.scale_mim_areas(text, skew.SKEWS["m3_2_high"])
    assert "XM BOT TOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5" in scaled
    assert "C1 TOP VSS 10f" in scaled
    assert len(re.findall(r"sky130_fd_pr__cap_mim", scaled, re.IGNORECASE)) == 4


@pytest.mark.parametrize("case", ["divider_skew_no_mim.spice", "divider_skew_one_layer.spice",
                                  "divider_skew_garbled.spice", "divider_skew_no_width.spice"])
def test_bad_netlist_fails(case):
    text = (CASES / case).read_text()
    with pytest.raises(skew.SkewError):
        skew.scale_mim_areas(text, skew.SKEWS["m3_2_high"])


def test_suffixed_width():
    text = "XA A B sky130_fd_pr__cap_mim_m3_1 w=10u l=10\nXB B C sky130_fd_pr__cap_mim_m3_2 w=2 l=2\n"
    scaled = instances(skew.scale_mim_areas(text, skew.SKEWS["m3_1_high"]))
    assert float(scaled["XA"][1]["w"]) == pytest.approx(11e-6, rel=1e-12)


def test_read_ratio():
    log = (CASES / "divider_skew_ngspice.log").read_text()
    assert skew.read_ratio(log) == pytest.approx(0.15170539396, rel=1e-12)


@pytest.mark.parametrize("log", ["", "ratio_end = 0.15\n", "ratio = abc\n",
                                 "ratio = 0.15\nratio = 0.16\n", "ratio = 1.5\n"])
def test_read_ratio_fails(log):
    with pytest.raises(skew.SkewError):
        skew.read_ratio(log)


def test_change_sign_and_scale():
    assert skew.change_pct(0.15, 0.1503) == pytest.approx(0.2, abs=1e-9)
    assert skew.change_pct(0.15, 0.1497) == pytest.approx(-0.2, abs=1e-9)


def test_worst_in_both_orders():
    nominal = 0.2
    small, large = 0.2001, 0.1998
    assert skew.worst_change(nominal, [small, large]) == pytest.approx(0.1, abs=1e-9)
    assert skew.worst_change(nominal, [large, small]) == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(skew.SkewError):
        skew.worst_change(nominal, [])


def test_bench_body_drops_title():
    body = skew.bench_body("Title line\nR1 a b 1k\n.end\n")
    assert body.splitlines() == ["R1 a b 1k", ".end"]
    with pytest.raises(skew.SkewError):
        skew.bench_body("Title only\n")


def test_main_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert skew.main() != 0
    assert "skew_pct" not in capsys.readouterr().out


def test_main_with_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew.main() != 0
    assert "skew_pct" not in capsys.readouterr().out


def test_bench_body_names_the_project():
    body = skew.bench_body("Title line\n.include $ROOT/benches/x.inc\n.end\n")
    assert "$ROOT" not in body
    assert f".include {ROOT}/benches/x.inc" in body
