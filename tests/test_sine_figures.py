"""Known-answer tests of the sine distortion and shift figures."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402
import sine_figures  # noqa: E402

PARAMS = {"fsig": 40.0, "amplitude": 2.5e-3, "cycles": 5}
GAIN = 90.0
LEVEL = 0.95


def waveform(second=0.0, third=0.0, offset=0.0, stop=0.3, step=50e-6, phase=0.3):
    """Out of a channel of gain GAIN with given harmonics, irregular time steps as ngspice writes."""
    time, values = [], []
    t = 0.0
    index = 0
    while t < stop:
        angle = 2 * math.pi * PARAMS["fsig"] * t + phase
        fundamental = GAIN * PARAMS["amplitude"]
        values.append(LEVEL + offset + fundamental * (math.sin(angle) + second * math.sin(2 * angle)
                                                      + third * math.cos(3 * angle)))
        time.append(t)
        index += 1
        t += step * (0.6 if index % 3 else 1.3)
    return time, values


def test_clean_sine_has_no_distortion_and_the_right_gain():
    time, out = waveform()
    result = sine_figures.sine_figures(time, [out], PARAMS, LEVEL)
    assert result["thd_pct"] < 0.01
    assert result["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert result["shift_uv"] < 0.5


@pytest.mark.parametrize("second, third", [(0.02, 0.0), (0.0, 0.01), (0.01, 0.02)])
def test_thd_is_the_harmonics_over_the_fundamental(second, third):
    time, out = waveform(second=second, third=third)
    result = sine_figures.sine_figures(time, [out], PARAMS, LEVEL)
    assert result["thd_pct"] == pytest.approx(100 * math.hypot(second, third), rel=0.02)


@pytest.mark.parametrize("offset", [4.5e-3, -9e-3])
def test_shift_is_input_referred_and_keeps_its_sign(offset):
    time, out = waveform(offset=offset)
    result = sine_figures.sine_figures(time, [out], PARAMS, LEVEL)
    assert result["shift_signed_uv"] == pytest.approx(offset / GAIN * 1e6, rel=0.01)
    assert result["shift_uv"] == pytest.approx(abs(offset) / GAIN * 1e6, rel=0.01)


def test_only_the_last_periods_are_judged():
    time, out = waveform(stop=0.3)
    early = [v + (0.05 if t < 0.3 - 5 / PARAMS["fsig"] - 0.01 else 0.0) for t, v in zip(time, out)]
    result = sine_figures.sine_figures(time, [early], PARAMS, LEVEL)
    assert result["shift_uv"] < 0.5


def test_lout_column_gets_its_own_figures():
    time, out = waveform()
    _time, lout = waveform(second=0.03, offset=-2e-3)
    result = sine_figures.sine_figures(time, [out, lout], PARAMS, LEVEL, LEVEL)
    assert result["thd_pct"] < 0.01
    assert result["thd_lout_pct"] == pytest.approx(3.0, rel=0.02)
    assert result["shift_lout_mv"] == pytest.approx(-2.0, rel=0.01)


def test_lout_without_its_level_fails():
    time, out = waveform()
    with pytest.raises(figures.FigureError):
        sine_figures.sine_figures(time, [out, out], PARAMS, LEVEL)


def test_short_run_fails():
    time, out = waveform(stop=0.1)
    with pytest.raises(figures.FigureError):
        sine_figures.sine_figures(time, [out], PARAMS, LEVEL)


def test_coarse_run_fails():
    time, out = waveform(step=5e-3)
    with pytest.raises(figures.FigureError):
        sine_figures.sine_figures(time, [out], PARAMS, LEVEL)


def test_flat_output_fails():
    time, _out = waveform()
    with pytest.raises(figures.FigureError):
        sine_figures.sine_figures(time, [[LEVEL] * len(time)], PARAMS, LEVEL)


@pytest.mark.parametrize("key, value", [("cycles", 2.5), ("cycles", 0), ("fsig", 0), ("amplitude", -1e-3)])
def test_bad_parameters_fail(key, value):
    time, out = waveform()
    with pytest.raises(figures.FigureError):
        sine_figures.sine_figures(time, [out], PARAMS | {key: value}, LEVEL)


def write_run(directory, lines, log="recording_out = 0.95\n"):
    (directory / "run.sp").write_text("lfp\n.param fsig=40 amplitude=2.5m cycles=5\n")
    (directory / "run.log").write_text(log)
    (directory / "lfp.txt").write_text("".join(lines))


def test_main_prints_figures(tmp_path, capsys):
    time, out = waveform()
    write_run(tmp_path, [f"{t:.9e} {v:.9e}\n" for t, v in zip(time, out)])
    assert sine_figures.main(["lfp", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "thd_pct = " in printed and "shift_uv = " in printed


@pytest.mark.parametrize("lines, log", [
    ([], "recording_out = 0.95\n"),
    (["0 0.9\n", "1e-4 not-a-number\n"], "recording_out = 0.95\n"),
    (["0 0.9 1\n"], "recording_out = 0.95\n"),
    (["0 0.9\n", "1e-4 0.9\n", "2e-4 0.9\n"], "no level\n"),
])
def test_main_fails_on_missing_or_garbled_input(tmp_path, lines, log):
    write_run(tmp_path, lines, log)
    assert sine_figures.main(["lfp", "--dir", str(tmp_path)]) == 1


def test_main_fails_without_waveform(tmp_path):
    write_run(tmp_path, [])
    os.remove(tmp_path / "lfp.txt")
    assert sine_figures.main(["lfp", "--dir", str(tmp_path)]) == 1
