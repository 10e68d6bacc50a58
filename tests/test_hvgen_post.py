import numpy as np
import pytest

import hvgen_post

VDDL = 1.8


def waves(code=19, pre=0.0, hold_swing=0.15, cal_low=True, stop=72e-6, peak_at=31e-6):
    time = np.arange(0.0, stop, 10e-9)
    release = 10e-6
    pen = np.where(time >= release, VDDL, 0.0)
    ramp = np.clip((time - release) / 20e-6, 0.0, 1.0) * 8.05
    vout = np.where(time < release, pre, ramp)
    settled = time >= 30e-6
    vout = np.where(settled, 8.05 + hold_swing * np.sin(2 * np.pi * time / 1e-6), vout)
    # one overshoot of 8.4 V, and a lower one of 8.3 V at the other time
    other = 45e-6 if peak_at < 40e-6 else 31e-6
    vout = np.where((time >= peak_at) & (time < peak_at + 0.2e-6), 8.4, vout)
    vout = np.where((time >= other) & (time < other + 0.2e-6), 8.3, vout)
    columns = {
        "time": time, "v(vout)": vout, "v(vddl)": np.full_like(time, VDDL),
        "v(ready)": np.where(time > 30e-6, VDDL, 0.0), "v(xdut.pen)": pen,
        "v(xdut.cal)": np.where(time >= 9.6e-6, 0.0 if cal_low else VDDL, VDDL),
        "v(xdut.rst)": np.where(time >= release, 0.0, VDDL),
    }
    for bit in range(5):
        columns[f"v(xdut.trim{bit})"] = np.full_like(time, VDDL if code >> bit & 1 else 0.0)
    return columns


def supply(stop=72e-6, spike=True):
    """Supply currents on uneven time points: a steady draw plus one narrow edge per 200 ns."""
    coarse = np.arange(0.0, stop, 5e-9)
    edges = np.arange(10.1025e-6, stop, 200e-9)
    fine = np.concatenate([edges + offset for offset in (0.0, 0.1e-9, 0.2e-9, 0.3e-9)])
    time = np.unique(np.concatenate([coarse, fine[fine < stop]]))
    vdd = np.full_like(time, -100e-6)
    vddl = np.full_like(time, -1e-6)
    if spike:
        # a 0.2 ns triangle of 4 mA: 0.4 pC every 200 ns, 2 uA on average
        phase = np.round((time - 10.1025e-6) / 0.1e-9) % 2000
        vdd = np.where((time >= 10.1e-6) & (phase == 1), -4.1e-3, vdd)
        vddl = np.where((time >= 10.1e-6) & (phase == 1), -2e-3 - 1e-6, vddl)
    return {"time": time, "v(vddl)": np.full_like(time, VDDL),
            "v(xdut.pen)": np.where(time >= 10e-6, VDDL, 0.0),
            "i(vvdd)": vdd, "i(vvddl)": vddl}


def write(path, columns, names):
    rows = np.column_stack([columns[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def write_run(folder, columns=None, currents=None):
    write(folder / "hvgen.txt", columns or waves(), hvgen_post.COLUMNS)
    write(folder / "hvgen_supply.txt", currents or supply(), hvgen_post.SUPPLY_COLUMNS)


def test_known_answer(tmp_path):
    write_run(tmp_path)
    result = hvgen_post.folder_figures(tmp_path)
    assert result["release_us"] == pytest.approx(10.0, abs=0.02)
    assert result["vout_mean"] == pytest.approx(8.05, abs=2e-3)
    assert result["vout_ripple"] == pytest.approx(0.30, abs=2e-3)
    assert result["vout_peak"] == pytest.approx(8.4, abs=1e-6)
    assert result["rise_us"] == pytest.approx(20.0 * 0.98, abs=0.02)
    assert result["code"] == 19
    assert result["works"] == 1


def test_supply_current_keeps_the_edges(tmp_path):
    write_run(tmp_path)
    result = hvgen_post.folder_figures(tmp_path)
    assert result["idd_ua"] == pytest.approx(102.0, abs=0.05)
    assert result["iddl_ua"] == pytest.approx(2.0, abs=0.02)


def test_supply_current_without_edges(tmp_path):
    write_run(tmp_path, currents=supply(spike=False))
    result = hvgen_post.folder_figures(tmp_path)
    assert result["idd_ua"] == pytest.approx(100.0, rel=1e-6)
    assert result["iddl_ua"] == pytest.approx(1.0, rel=1e-6)


def test_average_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    ramp = 2.0 * time
    assert hvgen_post.average(time, ramp, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(hvgen_post.WaveformError):
        hvgen_post.average(time, ramp, 0.5, 4.5)


@pytest.mark.parametrize("peak_at", [31e-6, 45e-6])
def test_peak_in_either_order(tmp_path, peak_at):
    write_run(tmp_path, waves(peak_at=peak_at))
    assert hvgen_post.folder_figures(tmp_path)["vout_peak"] == pytest.approx(8.4, abs=1e-6)


@pytest.mark.parametrize("change", [
    {"pre": 0.5}, {"code": 31}, {"code": 0}, {"cal_low": False}, {"hold_swing": 0.5},
])
def test_each_condition_of_works(tmp_path, change):
    write_run(tmp_path, waves(**change))
    assert hvgen_post.folder_figures(tmp_path)["works"] == 0


def test_code_bit_order(tmp_path):
    for code in (1, 16, 6):
        write_run(tmp_path, waves(code=code))
        assert hvgen_post.folder_figures(tmp_path)["code"] == code


@pytest.mark.parametrize("short", ["waves", "supply"])
def test_short_run_fails(tmp_path, short):
    write_run(tmp_path, waves(stop=60e-6) if short == "waves" else None,
              supply(stop=60e-6) if short == "supply" else None)
    with pytest.raises(hvgen_post.WaveformError):
        hvgen_post.folder_figures(tmp_path)


def test_never_released_fails(tmp_path):
    currents = supply()
    currents["v(xdut.pen)"] = np.zeros_like(currents["time"])
    write_run(tmp_path, currents=currents)
    with pytest.raises(hvgen_post.WaveformError):
        hvgen_post.folder_figures(tmp_path)


def test_missing_and_garbled_input_fail(tmp_path, capsys):
    assert hvgen_post.main(["--figures", str(tmp_path)]) == 1
    write_run(tmp_path)
    text = (tmp_path / "hvgen_supply.txt").read_text().replace("i(vvdd)", "i(vx)", 1)
    (tmp_path / "hvgen_supply.txt").write_text(text)
    assert hvgen_post.main(["--figures", str(tmp_path)]) == 1
    write_run(tmp_path)
    lines = (tmp_path / "hvgen.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "hvgen.txt").write_text("\n".join(lines))
    assert hvgen_post.main(["--figures", str(tmp_path)]) == 1
    assert "hvgen_post.py" in capsys.readouterr().err


# The run's deck and log

def test_controller_by_corner():
    assert hvgen_post.use_cosim("tt", None)
    assert not hvgen_post.use_cosim("tt", "0")
    assert hvgen_post.use_cosim("ss_hot", None)
    assert hvgen_post.use_cosim("ff_cold", "")
    assert hvgen_post.use_cosim("tt", "1.0")
    assert not hvgen_post.use_cosim("ss_cold", "0")
    with pytest.raises(hvgen_post.RunError):
        hvgen_post.use_cosim("tt", "yes")


def test_deck_order(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a\n.ends top\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /kit/models.spice\n.param vdd=3.3\n.param tstop=1u\n")
    deck = "* title\n.param tstop=72u\n.include $ROOT/top.spice\nR1 a 0 $ROOT\n.end\n"
    text = hvgen_post.compose_deck(deck, tmp_path, header, "/run/cells.spice", "/b/cosim.spice")
    lines = text.splitlines()
    assert lines[:4] == ["* title", f".include {header}", ".include /b/cosim.spice",
                         ".include /run/cells.spice"]
    assert ".subckt top a" in lines and f"R1 a 0 {tmp_path}" in lines
    # the corner's parameters come again after the deck's own
    assert lines.index(".param tstop=1u") > lines.index(".param tstop=72u")
    assert lines[-1] == ".end"
    plain = hvgen_post.compose_deck(deck, tmp_path, header, "/run/cells.spice")
    assert ".include /b/cosim.spice" not in plain
    with pytest.raises(hvgen_post.RunError):
        hvgen_post.compose_deck(deck.replace(".end", ""), tmp_path, header, "/c")
    with pytest.raises(hvgen_post.RunError):
        hvgen_post.compose_deck(deck.replace("top.spice", "none.spice"), tmp_path, header, "/c")


def test_log_checks():
    good = "No. of Data Rows : 10\nstress_mim = 3.6e+00\nstress_lv = 1.8e+00\n"
    cosim = "Warning: redefinition of .subckt lakhv_ctrl, ignored\n" + good
    assert hvgen_post.check_log(good, False) == {"stress_mim": 3.6, "stress_lv": 1.8}
    assert hvgen_post.check_log(cosim, True)["stress_mim"] == 3.6
    for text, flag in [(good, True), (cosim, False), ("No. of Data Rows : 10\n", False),
                       (good + "Error: no such vector\n", False),
                       (good + " meas tran x when v(a)=1 failed!\n", False),
                       (good + "stress_lv = 1.8x\n", False),
                       (cosim + "Instance: a.xdut.xctrl.agates   Message: Warning: mismatched "
                                "XSPICE/co-simulator input counts: 3/0.\n", True)]:
        with pytest.raises(hvgen_post.RunError):
            hvgen_post.check_log(text, flag)


def test_repeated_instant_is_accepted(tmp_path):
    currents = supply(spike=False)
    index = 5000
    for name in currents:
        currents[name] = np.insert(currents[name], index, currents[name][index])
    write_run(tmp_path, currents=currents)
    result = hvgen_post.folder_figures(tmp_path)
    assert abs(result["idd_ua"] - 100.0) < 0.01


def test_time_going_backwards_fails(tmp_path):
    currents = supply(spike=False)
    currents["time"] = currents["time"].copy()
    currents["time"][5000], currents["time"][5001] = currents["time"][5001], currents["time"][5000]
    write_run(tmp_path, currents=currents)
    with pytest.raises(hvgen_post.WaveformError):
        hvgen_post.folder_figures(tmp_path)
