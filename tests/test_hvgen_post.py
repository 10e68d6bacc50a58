import numpy as np
import pytest

import hvgen_post

VDDL = 1.8


def waves(code=19, pre=0.0, hold_swing=0.15, cal_low=True, stop=72e-6):
    time = np.arange(0.0, stop, 10e-9)
    release = 10e-6
    pen = np.where(time >= release, VDDL, 0.0)
    ramp = np.clip((time - release) / 20e-6, 0.0, 1.0) * 8.05
    vout = np.where(time < release, pre, ramp)
    settled = time >= 30e-6
    vout = np.where(settled, 8.05 + hold_swing * np.sin(2 * np.pi * time / 1e-6), vout)
    # first overshoot, just after the rise
    vout = np.where((time >= 31e-6) & (time < 31.2e-6), 8.4, vout)
    columns = {
        "time": time, "v(vout)": vout, "v(vddl)": np.full_like(time, VDDL),
        "v(ready)": np.where(time > 30e-6, VDDL, 0.0), "v(xdut.pen)": pen,
        "v(xdut.cal)": np.where(time >= 9.6e-6, 0.0 if cal_low else VDDL, VDDL),
        "v(xdut.rst)": np.where(time >= release, 0.0, VDDL),
        "i(vvdd)": np.full_like(time, -150e-6), "i(vvddl)": np.full_like(time, -20e-6),
    }
    for bit in range(5):
        columns[f"v(xdut.trim{bit})"] = np.full_like(time, VDDL if code >> bit & 1 else 0.0)
    return columns


def write(tmp_path, columns, names=None):
    names = names or hvgen_post.COLUMNS
    rows = np.column_stack([columns[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (tmp_path / "hvgen.txt").write_text(text + "\n")


def test_known_answer(tmp_path):
    write(tmp_path, waves())
    result = hvgen_post.figures(hvgen_post.read_waveforms(tmp_path / "hvgen.txt"))
    assert result["release_us"] == pytest.approx(10.0, abs=0.02)
    assert result["vout_mean"] == pytest.approx(8.05, abs=2e-3)
    assert result["vout_ripple"] == pytest.approx(0.30, abs=2e-3)
    assert result["vout_peak"] == pytest.approx(8.4, abs=1e-6)
    assert result["rise_us"] == pytest.approx(20.0 * 0.98, abs=0.02)
    assert result["idd_ua"] == pytest.approx(150.0, rel=1e-6)
    assert result["iddl_ua"] == pytest.approx(20.0, rel=1e-6)
    assert result["code"] == 19
    assert result["works"] == 1


@pytest.mark.parametrize("change", [
    {"pre": 0.5}, {"code": 31}, {"code": 0}, {"cal_low": False}, {"hold_swing": 0.5},
])
def test_each_condition_of_works(tmp_path, change):
    write(tmp_path, waves(**change))
    assert hvgen_post.figures(hvgen_post.read_waveforms(tmp_path / "hvgen.txt"))["works"] == 0


def test_code_bit_order(tmp_path):
    for code in (1, 16, 6):
        write(tmp_path, waves(code=code))
        assert hvgen_post.figures(hvgen_post.read_waveforms(tmp_path / "hvgen.txt"))["code"] == code


def test_short_run_fails(tmp_path):
    write(tmp_path, waves(stop=60e-6))
    with pytest.raises(hvgen_post.WaveformError):
        hvgen_post.figures(hvgen_post.read_waveforms(tmp_path / "hvgen.txt"))


def test_never_released_fails(tmp_path):
    columns = waves()
    columns["v(xdut.pen)"] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    with pytest.raises(hvgen_post.WaveformError):
        hvgen_post.figures(hvgen_post.read_waveforms(tmp_path / "hvgen.txt"))


def test_missing_and_garbled_input_fail(tmp_path, capsys):
    assert hvgen_post.main([str(tmp_path)]) == 1
    write(tmp_path, waves())
    text = (tmp_path / "hvgen.txt").read_text().replace("i(vvdd)", "i(vx)", 1)
    (tmp_path / "hvgen.txt").write_text(text)
    assert hvgen_post.main([str(tmp_path)]) == 1
    write(tmp_path, waves())
    lines = (tmp_path / "hvgen.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "hvgen.txt").write_text("\n".join(lines))
    assert hvgen_post.main([str(tmp_path)]) == 1
    assert "hvgen_post.py" in capsys.readouterr().err
