import numpy as np
import pytest

import hvgen_post
import levels_post

VDDL = 1.8
RELEASE = 10e-6
CHANGE_15 = 50e-6
CHANGE_10 = 110e-6


def ripple(time, mean):
    return mean + 0.1 * np.sin(2 * np.pi * time / 1e-6)


def waves(order=(15, 10), change_15=CHANGE_15, cleared=True, bumps=((22e-6, 6.3), (24e-6, 6.2))):
    """Release at 10 us, LEVEL 15 at 50 us and LEVEL 10 at 110 us. The holds have means of
    6.03, 9.03 and 8.03 V and 0.2 V of ripple; 6.0 to 9.0 V rises linearly in 6 us, so it is
    within 2% after 5.58 us, and 9.0 to 8.0 V falls in 10 us, within 2% after 8.7 us."""
    time = np.arange(0.0, 171e-6, 10e-9)
    vout = np.zeros_like(time)
    rising = (time >= RELEASE) & (time < 20e-6)
    vout[rising] = 6.03 * (time[rising] - RELEASE) / 10e-6
    first = (time >= 20e-6) & (time < change_15)
    vout[first] = ripple(time[first], 6.03)
    for when, volts in bumps:
        vout[(time >= when) & (time < when + 0.1e-6)] = volts
    up = (time >= change_15) & (time < change_15 + 6e-6)
    vout[up] = 6.03 + 3.0 * (time[up] - change_15) / 6e-6
    second = (time >= change_15 + 6e-6) & (time < CHANGE_10)
    vout[second] = ripple(time[second], 9.03)
    down = (time >= CHANGE_10) & (time < CHANGE_10 + 10e-6)
    vout[down] = 9.03 - 1.0 * (time[down] - CHANGE_10) / 10e-6
    third = time >= CHANGE_10 + 10e-6
    vout[third] = ripple(time[third], 8.03)

    code = np.where(time < change_15, 0, np.where(time < CHANGE_10, order[0], order[1]))
    ready = np.zeros_like(time)
    ready[(time >= 25e-6) & (time < change_15 + 0.5e-6)] = VDDL
    ready[(time >= 60e-6) & (time < CHANGE_10 + 0.5e-6)] = VDDL
    ready[time >= (CHANGE_10 + 0.5e-6 if not cleared else 125e-6)] = VDDL
    columns = {"time": time, "v(vout)": vout, "v(vddl)": np.full_like(time, VDDL),
               "v(ready)": ready, "v(xdut.pen)": np.where(time >= RELEASE, VDDL, 0.0)}
    for bit in range(4):
        columns[f"v(level{bit})"] = np.where(code >> bit & 1, VDDL, 0.0)
    return columns


def write(path, columns, names=levels_post.COLUMNS):
    rows = np.column_stack([columns[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def test_holds_settling_and_ready():
    result = levels_post.figures(waves())
    assert result["release_us"] == pytest.approx(10.0, abs=0.01)
    assert result["step_9v0_us"] == pytest.approx(50.0, abs=0.01)
    assert result["step_8v0_us"] == pytest.approx(110.0, abs=0.01)
    for name, mean in (("6v0", 6.03), ("9v0", 9.03), ("8v0", 8.03)):
        assert result[f"mean_{name}"] == pytest.approx(mean, abs=1e-4)
        assert result[f"ripple_{name}"] == pytest.approx(0.2, abs=1e-3)
        assert result[f"ready_{name}"] == 1
    assert result["peak_6v0"] == pytest.approx(6.3)
    assert result["peak_9v0"] == pytest.approx(9.13, abs=1e-3)
    # the fall from 9.03 V is not an overshoot: the peak counts from 8.16 V down
    assert result["peak_8v0"] == pytest.approx(8.16, abs=2e-3)
    assert result["rise_6to9_us"] == pytest.approx(5.58, abs=0.01)
    assert result["fall_9to8_us"] == pytest.approx(8.7, abs=0.01)
    assert result["ready_6v0_us"] == pytest.approx(15.0, abs=0.01)
    assert result["ready_9v0_us"] == pytest.approx(10.0, abs=0.01)
    assert result["ready_8v0_us"] == pytest.approx(15.0, abs=0.01)
    assert result["ready_cleared_9v0"] == 1
    assert result["ready_cleared_8v0"] == 1


def test_peak_is_the_highest_in_either_order():
    early = levels_post.figures(waves(bumps=((22e-6, 6.3), (24e-6, 6.2))))
    late = levels_post.figures(waves(bumps=((22e-6, 6.2), (24e-6, 6.3))))
    assert early["peak_6v0"] == pytest.approx(6.3)
    assert late["peak_6v0"] == pytest.approx(6.3)
    # a bump inside the hold is ripple as well
    held = levels_post.figures(waves(bumps=((22e-6, 6.2), (45e-6, 6.3))))
    assert held["peak_6v0"] == pytest.approx(6.3)
    assert held["ripple_6v0"] == pytest.approx(6.3 - 5.93, abs=1e-3)


def test_ready_not_cleared_is_seen():
    result = levels_post.figures(waves(cleared=False))
    assert result["ready_cleared_8v0"] == 0
    assert result["ready_8v0"] == 1


def test_codes_in_the_wrong_order_fail():
    with pytest.raises(hvgen_post.WaveformError, match="LEVEL codes"):
        levels_post.figures(waves(order=(10, 15)))


def test_a_late_first_change_fails():
    with pytest.raises(hvgen_post.WaveformError, match="first change"):
        levels_post.figures(waves(change_15=CHANGE_15 + 5e-6))


def test_skewed_pins_are_one_change():
    columns = waves()
    time = columns["time"]
    columns["v(level3)"] = np.where((time >= CHANGE_15 + 10e-9) & (time < CHANGE_10) | (time >= CHANGE_10),
                                    VDDL, 0.0)
    changes = levels_post.code_changes(columns)
    assert [code for _, code in changes] == [0, 15, 10]
    assert changes[1][0] == pytest.approx(CHANGE_15, abs=10e-9)


def test_settle_time_rising_and_falling():
    time = np.linspace(0.0, 10e-6, 1001)
    rising = np.clip(time / 5e-6, 0.0, 1.0) * 9.0
    assert levels_post.settle_time(time, rising, 0.0, 10e-6, 9.0) == pytest.approx(4.9e-6, rel=1e-3)
    # an undershoot below the band after the first entry counts until it comes back
    falling = 9.0 - np.clip(time / 2e-6, 0.0, 1.0) * 1.3
    falling = np.where(time > 4e-6, 8.0, falling)
    assert levels_post.settle_time(time, falling, 0.0, 10e-6, 8.0) == pytest.approx(4e-6, abs=2e-8)
    # outside at the end: never settled
    assert levels_post.settle_time(time, rising, 0.0, 10e-6, 10.0) is None


def test_folder_figures_from_a_file(tmp_path):
    write(tmp_path / "levels.txt", waves())
    result = levels_post.folder_figures(tmp_path)
    assert result["mean_8v0"] == pytest.approx(8.03, abs=1e-4)


def test_missing_column_fails(tmp_path):
    names = [n for n in levels_post.COLUMNS if n != "v(level2)"]
    write(tmp_path / "levels.txt", waves(), names)
    with pytest.raises(hvgen_post.WaveformError, match="v\\(level2\\)"):
        levels_post.folder_figures(tmp_path)


def test_garbled_number_fails(tmp_path):
    write(tmp_path / "levels.txt", waves())
    text = (tmp_path / "levels.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "levels.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(hvgen_post.WaveformError, match="unreadable"):
        levels_post.folder_figures(tmp_path)
    assert levels_post.main(["--figures", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert levels_post.main(["--figures", str(tmp_path)]) == 1


def test_top_node():
    assert levels_post.top_node("x\nvn5_max = 9.712\n") == pytest.approx(9.712)
    with pytest.raises(hvgen_post.RunError):
        levels_post.top_node("nothing here\n")
    with pytest.raises(hvgen_post.RunError):
        levels_post.top_node("vn5_max = nan\n")
    with pytest.raises(hvgen_post.RunError):
        levels_post.top_node("vn5_max = 9.7x\n")


def test_overshoot_after_a_fall_is_seen():
    columns = waves()
    time, vout = columns["time"], columns["v(vout)"]
    vout[(time >= 140e-6) & (time < 140.1e-6)] = 8.5
    result = levels_post.figures(columns)
    assert result["peak_8v0"] == pytest.approx(8.5)
    assert result["peak_9v0"] == pytest.approx(9.13, abs=1e-3)
