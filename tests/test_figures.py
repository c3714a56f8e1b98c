"""Known-answer tests of the transient bench figures."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

PARAMS = {"tspike1": 0.5e-3, "tblank": 2.5e-3, "tend": 2.955e-3, "tspike2": 3.955e-3, "twake": 50e-6}


def spike(t, start, amplitude):
    """Biphasic test spike as the channel deck draws it, with 20 us ramps."""
    points = [(0, 0), (20e-6, 1), (250e-6, 1), (290e-6, -1), (520e-6, -1), (540e-6, 0)]
    offset = t - start
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= offset < t1:
            return amplitude * (v0 + (v1 - v0) * (offset - t0) / (t1 - t0))
    return 0.0


def channel_wave(gain, after_gain, residual_v, baseline=1.4, extra=(), end=6.0e-3):
    """out of a channel run: spikes at two gains, a residual from tend and offsets over given spans."""
    time = [index * 1e-6 for index in range(int(round(end / 1e-6)) + 1)]
    out = []
    for t in time:
        value = baseline + gain * spike(t, PARAMS["tspike1"], 100e-6)
        if t >= PARAMS["tend"]:
            value += residual_v + after_gain * spike(t, PARAMS["tspike2"], 100e-6)
        for start, stop, offset in extra:
            if start <= t < stop:
                value += offset
        out.append(value)
    return time, out


def test_channel_known_answer():
    time, out = channel_wave(gain=90.0, after_gain=90.0, residual_v=9e-3)
    result = figures.channel_figures(time, out, PARAMS)
    assert result["spike_gain_db"] == pytest.approx(20 * math.log10(90), abs=0.01)
    assert result["spike_change_db"] == pytest.approx(0.0, abs=0.01)
    assert result["residual_uv"] == pytest.approx(100.0, rel=0.01)


def test_channel_smaller_spike_after_is_negative_change():
    time, out = channel_wave(gain=90.0, after_gain=45.0, residual_v=0.0)
    assert figures.channel_figures(time, out, PARAMS)["spike_change_db"] == pytest.approx(-6.02, abs=0.02)
    time, out = channel_wave(gain=45.0, after_gain=90.0, residual_v=0.0)
    assert figures.channel_figures(time, out, PARAMS)["spike_change_db"] == pytest.approx(6.02, abs=0.02)


def test_residual_divides_by_measured_gain():
    time, out = channel_wave(gain=45.0, after_gain=45.0, residual_v=9e-3)
    assert figures.channel_figures(time, out, PARAMS)["residual_uv"] == pytest.approx(200.0, rel=0.01)


def test_residual_below_baseline_counts_the_same():
    time, out = channel_wave(gain=90.0, after_gain=90.0, residual_v=-9e-3)
    assert figures.channel_figures(time, out, PARAMS)["residual_uv"] == pytest.approx(100.0, rel=0.01)


def test_channel_takes_worst_in_window_in_both_orders():
    early = (PARAMS["tend"] + 1.5e-3, PARAMS["tend"] + 1.6e-3, 9e-3)
    late = (PARAMS["tend"] + 2.8e-3, PARAMS["tend"] + 2.9e-3, -18e-3)
    time, out = channel_wave(gain=90.0, after_gain=90.0, residual_v=0.0, extra=[early, late])
    result = figures.channel_figures(time, out, PARAMS)
    assert result["residual_uv"] == pytest.approx(200.0, rel=0.01)
    assert result["residual_at_1ms_uv"] == pytest.approx(0.0, abs=0.01)
    early = (early[0], early[1], -18e-3)
    late = (late[0], late[1], 9e-3)
    time, out = channel_wave(gain=90.0, after_gain=90.0, residual_v=0.0, extra=[early, late])
    assert figures.channel_figures(time, out, PARAMS)["residual_uv"] == pytest.approx(200.0, rel=0.01)


def test_channel_reads_nothing_before_one_millisecond():
    early = (PARAMS["tend"] + 0.2e-3, PARAMS["tend"] + 0.9e-3, 0.05)
    time, out = channel_wave(gain=90.0, after_gain=90.0, residual_v=9e-3, extra=[early])
    assert figures.channel_figures(time, out, PARAMS)["residual_uv"] == pytest.approx(100.0, rel=0.01)


def test_channel_keeps_a_residual_under_the_second_spike():
    hidden = (PARAMS["tspike2"] + 100e-6, PARAMS["tspike2"] + 150e-6, 9e-3)
    time, out = channel_wave(gain=90.0, after_gain=90.0, residual_v=9e-3, extra=[hidden])
    assert figures.channel_figures(time, out, PARAMS)["residual_uv"] == pytest.approx(200.0, rel=0.01)


def test_channel_needs_two_milliseconds_of_window():
    time, out = channel_wave(gain=90.0, after_gain=90.0, residual_v=9e-3, end=PARAMS["tend"] + 2.5e-3)
    with pytest.raises(figures.FigureError):
        figures.channel_figures(time, out, PARAMS)


def test_wake_takes_worst_deviation_in_window():
    time = [index * 1e-6 for index in range(1200)]
    level = 1.4
    out = [level + (0.05 if t < 540e-6 else 0.0) + (0.00891 if abs(t - 800e-6) < 1e-9 else 0.0) for t in time]
    assert figures.wake_figures(time, out, PARAMS, level)["settle_uv"] == pytest.approx(100.0, rel=0.01)
    out = [level - (0.00891 if abs(t - 600e-6) < 1e-9 else 0.0) for t in time]
    assert figures.wake_figures(time, out, PARAMS, level)["settle_uv"] == pytest.approx(100.0, rel=0.01)


def vpr_wave(level, offsets):
    """vpr at its level, 80 mV off until 540 us, plus single-point offsets at given instants."""
    time = [index * 1e-6 for index in range(1200)]
    vpr = []
    for t in time:
        value = level - (0.08 if t < 540e-6 else 0.0)
        for instant, offset in offsets:
            if abs(t - instant) < 1e-9:
                value += offset
        vpr.append(value)
    return time, vpr


def test_vpr_error_takes_worst_in_window():
    time, vpr = vpr_wave(0.56, [(600e-6, 2e-3), (900e-6, -5e-3)])
    assert figures.vpr_figures(time, vpr, PARAMS, 0.56)["vpr_error_mv"] == pytest.approx(5.0, rel=1e-6)
    time, vpr = vpr_wave(0.56, [(600e-6, -5e-3), (900e-6, 2e-3)])
    assert figures.vpr_figures(time, vpr, PARAMS, 0.56)["vpr_error_mv"] == pytest.approx(5.0, rel=1e-6)
    time, vpr = vpr_wave(0.56, [(600e-6, 5e-3), (900e-6, -2e-3)])
    assert figures.vpr_figures(time, vpr, PARAMS, 0.56)["vpr_error_mv"] == pytest.approx(5.0, rel=1e-6)


def test_vpr_error_of_a_steady_offset_in_millivolts():
    time = [index * 1e-6 for index in range(1200)]
    for level in (0.554, 0.566):
        vpr = [level] * len(time)
        assert figures.vpr_figures(time, vpr, PARAMS, 0.56)["vpr_error_mv"] == pytest.approx(6.0, rel=1e-6)


def test_vpr_error_needs_the_window():
    time = [index * 1e-6 for index in range(500)]
    with pytest.raises(figures.FigureError):
        figures.vpr_figures(time, [0.56] * len(time), PARAMS, 0.56)


def wake_times():
    """1 us steps to 1.2 ms and 100 us steps from there to 251 ms."""
    return [index * 1e-6 for index in range(1200)] + [1.2e-3 + index * 100e-6 for index in range(2499)]


WAKE_LOG = "recording_out = 1.2226e+00\nrecording_vpr = 5.5500e-01\nrecording_vpl_lout = -3.0000e-01\n"


def write_wake_run(folder, log, columns=2, vpl=True, bench="wake"):
    (folder / "run.sp").write_text(".param asleep=0 twake=50u tr=5n\n")
    rows = []
    for t in wake_times():
        values = [1.2225, 0.5605][:columns]
        rows.append(" ".join(f"{t:.6e} {value:.6e}" for value in values))
    (folder / f"{bench}.txt").write_text("\n".join(rows) + "\n")
    (folder / f"{bench}_electrode.txt").write_text("".join(f"{t:.6e} {-2.78e-3:.6e}\n" for t in wake_times()))
    if vpl:
        (folder / f"{bench}_vpl.txt").write_text("".join(f"{t:.6e} {-0.3025:.6e}\n" for t in wake_times()))
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("bench", ["wake", "sleep"])
def test_wake_main_prints_every_figure(tmp_path, capsys, bench):
    write_wake_run(tmp_path, WAKE_LOG, bench=bench)
    assert figures.main([bench, "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_uv"]) == pytest.approx(0.1e-3 / 89.1 * 1e6, rel=1e-3)
    assert float(printed["drift_uv"]) == pytest.approx(0.1e-3 / 89.1 * 1e6, rel=1e-3)
    assert float(printed["vpr_error_mv"]) == pytest.approx(5.5, rel=1e-3)
    assert float(printed["vpl_error_mv"]) == pytest.approx(2.5, rel=1e-3)


def test_wake_main_fails_without_the_vpl_file(tmp_path):
    write_wake_run(tmp_path, WAKE_LOG, vpl=False)
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 1


def test_wake_main_fails_without_recording_vpl(tmp_path):
    write_wake_run(tmp_path, "recording_out = 1.2226e+00\nrecording_vpr = 5.5500e-01\n")
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 1


def test_vpl_error_takes_worst_in_window_in_both_orders():
    time, vpl = vpr_wave(-0.3, [(600e-6, 2e-3), (900e-6, -5e-3)])
    assert figures.vpl_figures(time, vpl, PARAMS, -0.3)["vpl_error_mv"] == pytest.approx(5.0, rel=1e-6)
    time, vpl = vpr_wave(-0.3, [(600e-6, 5e-3), (900e-6, -2e-3)])
    assert figures.vpl_figures(time, vpl, PARAMS, -0.3)["vpl_error_mv"] == pytest.approx(5.0, rel=1e-6)


def test_vpl_error_reads_from_500_us_to_1_ms_after_release():
    time, vpl = vpr_wave(-0.3, [(1.1e-3, 0.05)])
    assert figures.vpl_figures(time, vpl, PARAMS, -0.3)["vpl_error_mv"] == pytest.approx(0.0, abs=1e-9)
    time = [index * 1e-6 for index in range(500)]
    with pytest.raises(figures.FigureError):
        figures.vpl_figures(time, [-0.3] * len(time), PARAMS, -0.3)


def drift_wave(offsets, level=0.6):
    """out at its level, plus single-point offsets at given instants after the 50 us release."""
    time = wake_times()
    out = [level] * len(time)
    for instant, offset in offsets:
        index = min(range(len(time)), key=lambda i: abs(time[i] - (PARAMS["twake"] + instant)))
        out[index] += offset
    return time, out


def test_drift_takes_worst_deviation_in_both_orders():
    time, out = drift_wave([(20e-3, 4.455e-3), (200e-3, -8.91e-3)])
    assert figures.drift_figures(time, out, PARAMS, 0.6)["drift_uv"] == pytest.approx(100.0, rel=1e-3)
    time, out = drift_wave([(20e-3, -8.91e-3), (200e-3, 4.455e-3)])
    assert figures.drift_figures(time, out, PARAMS, 0.6)["drift_uv"] == pytest.approx(100.0, rel=1e-3)


def test_drift_reads_from_one_to_250_milliseconds():
    time, out = drift_wave([(0.6e-3, 0.1), (1.1e-3, 8.91e-3), (250.6e-3, 0.1)])
    assert figures.drift_figures(time, out, PARAMS, 0.6)["drift_uv"] == pytest.approx(100.0, rel=1e-3)
    time, out = drift_wave([(249.9e-3, 17.82e-3)])
    assert figures.drift_figures(time, out, PARAMS, 0.6)["drift_uv"] == pytest.approx(200.0, rel=1e-3)


def test_drift_needs_the_whole_window():
    time, out = drift_wave([])
    short = [t for t in time if t < 200e-3]
    with pytest.raises(figures.FigureError):
        figures.drift_figures(short, out[:len(short)], PARAMS, 0.6)


def test_wake_main_fails_without_recording_vpr(tmp_path):
    write_wake_run(tmp_path, "recording_out = 1.2226e+00\nrecording_vpl_lout = -3.0000e-01\n")
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 1


def test_wake_main_fails_on_garbled_recording_vpr(tmp_path):
    write_wake_run(tmp_path, "recording_out = 1.2226e+00\nrecording_vpr = nan?\nrecording_vpl_lout = -3.0000e-01\n")
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 1


def test_wake_main_fails_without_the_vpr_column(tmp_path):
    write_wake_run(tmp_path, WAKE_LOG, columns=1)
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 1


def interface_wave(pulses, level=-2.78e-3):
    """The interface at its level, plus a triangle of given peak and width starting at given instants after release."""
    time = wake_times()
    interface = []
    for t in time:
        value = level
        for start, peak, width in pulses:
            offset = t - PARAMS["twake"] - start
            if 0 <= offset <= width:
                value += peak * (1 - abs(2 * offset / width - 1))
        interface.append(value)
    return time, interface


def test_electrode_known_answer():
    time, interface = interface_wave([(10e-6, 2e-3, 20e-6)])
    assert figures.electrode_figures(time, interface, PARAMS)["electrode_uv"] == pytest.approx(2000.0, rel=0.01)


def test_electrode_takes_worst_excursion_in_both_orders():
    time, interface = interface_wave([(10e-6, 40e-6, 20e-6), (300e-6, -100e-6, 20e-6)])
    assert figures.electrode_figures(time, interface, PARAMS)["electrode_uv"] == pytest.approx(100.0, rel=0.01)
    time, interface = interface_wave([(10e-6, -100e-6, 20e-6), (300e-6, 40e-6, 20e-6)])
    assert figures.electrode_figures(time, interface, PARAMS)["electrode_uv"] == pytest.approx(100.0, rel=0.01)


def test_electrode_reads_the_first_millisecond_against_the_level_before_release():
    time, interface = interface_wave([(-40e-6, 1e-3, 20e-6), (1.1e-3, 1e-3, 20e-6), (100e-6, 50e-6, 20e-6)])
    assert figures.electrode_figures(time, interface, PARAMS)["electrode_uv"] == pytest.approx(50.0, rel=0.01)
    time, interface = interface_wave([])
    assert figures.electrode_figures(time, interface, PARAMS)["electrode_uv"] == pytest.approx(0.0, abs=1e-6)


def test_electrode_counts_the_edge_before_release():
    time, interface = interface_wave([(-10e-6, 60e-6, 8e-6)])
    assert figures.electrode_figures(time, interface, PARAMS)["electrode_uv"] == pytest.approx(60.0, rel=0.01)


def test_electrode_needs_the_whole_millisecond():
    time, interface = interface_wave([])
    short = [t for t in time if t < 0.9e-3]
    with pytest.raises(figures.FigureError):
        figures.electrode_figures(short, interface[:len(short)], PARAMS)


def test_wake_main_prints_the_electrode_figure(tmp_path, capsys):
    write_wake_run(tmp_path, WAKE_LOG)
    time, interface = interface_wave([(20e-6, -30e-6, 40e-6)])
    rows = "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, interface))
    (tmp_path / "wake_electrode.txt").write_text(rows)
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["electrode_uv"]) == pytest.approx(30.0, rel=0.01)


def test_wake_main_fails_without_the_electrode_file(tmp_path):
    write_wake_run(tmp_path, "recording_out = 1.2226e+00\nrecording_vpr = 5.5500e-01\n")
    (tmp_path / "wake_electrode.txt").unlink()
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 1


def test_wake_main_fails_on_a_garbled_electrode_file(tmp_path):
    write_wake_run(tmp_path, "recording_out = 1.2226e+00\nrecording_vpr = 5.5500e-01\n")
    (tmp_path / "wake_electrode.txt").write_text("0 -2.78e-3\n1e-6 garbled\n")
    assert figures.main(["wake", "--dir", str(tmp_path)]) == 1


def startup_wave(steady, start_offset, tau, end=20e-3, step=10e-6):
    params = {"trise": 100e-6}
    time = [index * step for index in range(int(end / step) + 1)]
    iref = []
    for t in time:
        if t < params["trise"]:
            iref.append(steady + start_offset * 2)
        else:
            iref.append(steady + start_offset * math.exp(-(t - params["trise"]) / tau))
    return time, iref, params


def test_startup_known_answer():
    # 50 mV decaying with 1 ms is inside 1 mV after ln(50) ms, and 0.0023 mV off after 10 ms
    for offset in (0.05, -0.05):
        time, iref, params = startup_wave(0.35, offset, 1e-3)
        result = figures.startup_figures(time, iref, params, 0.35)
        assert result["settle_ms"] == pytest.approx(math.log(50), abs=0.02)
        assert result["iref_error_mv"] == pytest.approx(50 * math.exp(-10), rel=0.01)


def test_startup_that_never_settles_runs_to_the_end():
    time, iref, params = startup_wave(0.35, 0.036, 1.0)
    result = figures.startup_figures(time, iref, params, 0.35)
    assert result["settle_ms"] == pytest.approx(19.9, abs=0.02)
    assert result["iref_error_mv"] > 30


def test_startup_needs_points_after_the_ramp():
    time, iref, params = startup_wave(0.35, 0.05, 1e-3, end=150e-6)
    with pytest.raises(figures.FigureError):
        figures.startup_figures(time, iref, params, 0.35)


def test_deck_params_evaluate_in_order(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param tblank=2.5m tr=5n\n.param tstim={tblank+50u} tend={tstim+405u}\n")
    values = figures.deck_params(deck)
    assert values["tstim"] == pytest.approx(2.55e-3)
    assert values["tend"] == pytest.approx(2.955e-3)


def test_deck_params_fail_only_where_a_parameter_is_read(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.8\n.param trim_code={vdd < 1.71 ? 10 : 7}\n.param ratio={exp(-1)}\n"
                    ".param half={ratio/2} tend=2.955m\n")
    values = figures.deck_params(deck)
    assert values["tend"] == pytest.approx(2.955e-3)
    for name in ("trim_code", "ratio", "half"):
        with pytest.raises(figures.FigureError):
            values[name]


def test_deck_params_take_the_last_definition(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param code={vdd < 1.71 ? 10 : 7}\n.param code=5\n.param late={exp(1)}\n.param late=2\n")
    values = figures.deck_params(deck)
    assert values["code"] == 5
    assert values["late"] == 2


def test_garbled_waveform_fails(tmp_path):
    data = tmp_path / "channel.txt"
    data.write_text("0 1.0\n1e-6 1.0\n2e-6 not-a-number\n")
    with pytest.raises(figures.FigureError):
        figures.read_wrdata(data, 1)


def test_missing_files_fail(tmp_path):
    assert figures.main(["channel", "--dir", str(tmp_path)]) == 1


def test_unknown_parameter_fails():
    with pytest.raises(figures.FigureError):
        figures.evaluate("tmissing+1u", {})


def test_flat_output_fails():
    time = [index * 1e-6 for index in range(4700)]
    with pytest.raises(figures.FigureError):
        figures.channel_figures(time, [1.0] * len(time), PARAMS)



def quiet_wave(offsets, end=6.0e-3):
    """out and its quiet copy at 0.6 V, with offsets on out over given spans."""
    time = [index * 1e-6 for index in range(int(round(end / 1e-6)) + 1)]
    out = [0.6 + sum(offset for start, stop, offset in offsets if start <= t < stop) for t in time]
    return time, out, [0.6] * len(time)


def test_quiet_copy_known_answer_in_both_orders():
    time, out, quiet = quiet_wave([(PARAMS["tend"], 1.0, 1e-3)])
    above = figures.quiet_copy_figures(time, out, quiet, PARAMS)["residual_uv"]
    below = figures.quiet_copy_figures(time, quiet, out, PARAMS)["residual_uv"]
    assert above == pytest.approx(1e-3 / 89.1 * 1e6, rel=1e-3)
    assert below == pytest.approx(above)


def test_quiet_copy_takes_worst_in_window_in_both_orders():
    early = (PARAMS["tend"] + 1.2e-3, PARAMS["tend"] + 1.3e-3, 0.5e-3)
    late = (PARAMS["tend"] + 2.9e-3, PARAMS["tend"] + 3.0e-3, -1e-3)
    time, out, quiet = quiet_wave([early, late])
    assert figures.quiet_copy_figures(time, out, quiet, PARAMS)["residual_uv"] == pytest.approx(1e-3 / 89.1 * 1e6, rel=1e-3)
    early, late = (early[0], early[1], -1e-3), (late[0], late[1], 0.5e-3)
    time, out, quiet = quiet_wave([early, late])
    assert figures.quiet_copy_figures(time, out, quiet, PARAMS)["residual_uv"] == pytest.approx(1e-3 / 89.1 * 1e6, rel=1e-3)


def test_quiet_copy_reads_nothing_before_one_millisecond():
    time, out, quiet = quiet_wave([(PARAMS["tend"], PARAMS["tend"] + 0.95e-3, 0.1)])
    assert figures.quiet_copy_figures(time, out, quiet, PARAMS)["residual_uv"] == 0


def test_quiet_copy_needs_two_milliseconds_of_window():
    time, out, quiet = quiet_wave([], end=PARAMS["tend"] + 2.5e-3)
    with pytest.raises(figures.FigureError):
        figures.quiet_copy_figures(time, out, quiet, PARAMS)


TRAIN_PARAMS = {"tspike1": 0.5e-3, "tblank": 2.5e-3, "tend": 2.955e-3, "period": 10e-3}


def train_wave(levels, extra=(), end=25.5e-3, gain=90.0):
    """out of a train run: a test spike, and a level that steps to levels[k] during each stimulus k."""
    time = [index * 2e-6 for index in range(int(round(end / 2e-6)) + 1)]
    out = []
    for t in time:
        value = 0.6 + gain * spike(t, TRAIN_PARAMS["tspike1"], 100e-6)
        for index, level in enumerate(levels):
            if t >= TRAIN_PARAMS["tblank"] + 0.1e-3 + index * TRAIN_PARAMS["period"]:
                value = 0.6 + level
        for start, stop, offset in extra:
            if start <= t < stop:
                value += offset
        out.append(value)
    return time, out


def test_train_known_answer_against_each_own_level():
    # A stimulus that leaves 9 mV sets the next one's level, which is not an error of the next
    time, out = train_wave([9e-3, 9e-3, 13.5e-3])
    result = figures.train_figures(time, out, TRAIN_PARAMS)
    assert result["spike_gain_db"] == pytest.approx(20 * math.log10(90), abs=0.01)
    assert result["residual_stimulus1_uv"] == pytest.approx(100.0, rel=0.01)
    assert result["residual_stimulus2_uv"] == pytest.approx(0.0, abs=0.01)
    assert result["residual_stimulus3_uv"] == pytest.approx(50.0, rel=0.01)
    assert result["residual_last_uv"] == pytest.approx(50.0, rel=0.01)
    assert result["residual_worst_uv"] == pytest.approx(100.0, rel=0.01)


def test_train_takes_worst_in_each_window_in_both_orders():
    early = (13.955e-3 + 0.1e-3, 13.955e-3 + 0.2e-3, 9e-3)
    late = (22.0e-3, 22.1e-3, -18e-3)
    time, out = train_wave([0, 0, 0], extra=[early, late])
    result = figures.train_figures(time, out, TRAIN_PARAMS)
    assert result["residual_stimulus2_uv"] == pytest.approx(200.0, rel=0.01)
    assert result["residual_worst_uv"] == pytest.approx(200.0, rel=0.01)
    early, late = (early[0], early[1], -18e-3), (late[0], late[1], 9e-3)
    time, out = train_wave([0, 0, 0], extra=[early, late])
    assert figures.train_figures(time, out, TRAIN_PARAMS)["residual_worst_uv"] == pytest.approx(200.0, rel=0.01)


def test_train_window_runs_from_one_millisecond_to_the_next_blank():
    blank_kick = (12.5e-3, 13.0e-3, 0.1)
    recovering = (3.0e-3, 3.9e-3, 0.1)
    time, out = train_wave([0, 0, 0], extra=[blank_kick, recovering])
    assert figures.train_figures(time, out, TRAIN_PARAMS)["residual_stimulus1_uv"] == pytest.approx(0.0, abs=0.01)
    time, out = train_wave([0, 0, 0], extra=[(12.3e-3, 12.4e-3, 9e-3)])
    assert figures.train_figures(time, out, TRAIN_PARAMS)["residual_stimulus1_uv"] == pytest.approx(100.0, rel=0.01)


def test_train_divides_by_the_spike_gain():
    time, out = train_wave([9e-3, 9e-3, 9e-3], gain=45.0)
    assert figures.train_figures(time, out, TRAIN_PARAMS)["residual_stimulus1_uv"] == pytest.approx(200.0, rel=0.01)


def test_train_needs_two_windows():
    time, out = train_wave([0], end=13.0e-3)
    with pytest.raises(figures.FigureError):
        figures.train_figures(time, out, TRAIN_PARAMS)


def test_train_main_reads_the_waveform(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(".param tspike1=0.5m tblank=2.5m period=10m\n"
                                     ".param tstim={tblank+50u} tend={tstim+405u}\n"
                                     ".param ratio={exp(-(period-220u)/200m)}\n")
    time, out = train_wave([9e-3, 9e-3, 9e-3])
    (tmp_path / "train.txt").write_text("".join(f"{t:.7e} {v:.9e}\n" for t, v in zip(time, out)))
    assert figures.main(["train", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_worst_uv"]) == pytest.approx(100.0, rel=0.01)


def test_train_main_fails_without_the_waveform(tmp_path):
    (tmp_path / "run.sp").write_text(".param tspike1=0.5m tblank=2.5m period=10m tend=2.955m\n")
    assert figures.main(["train", "--dir", str(tmp_path)]) == 1


RECOVERY_PARAMS = PARAMS | {"tfall": 2.96e-3}
RELEASE = 3.2e-3


def recovery_wave(residual_v=9e-3, jump_v=3e-3, extra=(), end=6.0e-3, level=0.6):
    """out, lout and rst of a recovery run: spikes at gains 90 and 100, a residual and a release jump after tend."""
    time = [index * 1e-6 for index in range(int(round(end / 1e-6)) + 1)]
    out, lout, rst = [], [], []
    for t in time:
        value = level + 90.0 * spike(t, PARAMS["tspike1"], 100e-6)
        if t >= PARAMS["tend"]:
            value += residual_v + 90.0 * spike(t, PARAMS["tspike2"], 100e-6)
        for start, stop, offset in extra:
            if start <= t < stop:
                value += offset
        out.append(value)
        lout.append(0.9 + 100.0 * spike(t, PARAMS["tspike1"], 100e-6) + (jump_v if t >= RELEASE else 0.0))
        rst.append(1.8 if t < 0.3e-3 or PARAMS["tblank"] <= t < RELEASE else 0.0)
    return time, out, lout, rst


def recovery_result(level=0.6, **wave):
    time, out, lout, rst = recovery_wave(**wave)
    return figures.recovery_figures(time, out, lout, rst, RECOVERY_PARAMS, level)


def test_recovery_known_answer_against_the_recording_level():
    result = recovery_result()
    assert result["residual_uv"] == pytest.approx(100.0, rel=0.01)
    assert result["spike_gain_db"] == pytest.approx(20 * math.log10(90), abs=0.01)
    assert result["spike_change_db"] == pytest.approx(0.0, abs=0.01)
    assert recovery_result(level=0.6 + 9e-3)["residual_uv"] == pytest.approx(0.0, abs=0.01)
    assert recovery_result(level=0.6 + 18e-3)["residual_uv"] == pytest.approx(100.0, rel=0.01)


def test_recovery_takes_worst_distance_in_both_orders():
    early = (PARAMS["tend"] + 1.5e-3, PARAMS["tend"] + 1.6e-3, -18e-3)
    late = (PARAMS["tend"] + 2.8e-3, PARAMS["tend"] + 2.9e-3, -27e-3)
    assert recovery_result(extra=[early, late])["residual_uv"] == pytest.approx(200.0, rel=0.01)
    early = (early[0], early[1], -27e-3)
    late = (late[0], late[1], -18e-3)
    assert recovery_result(extra=[early, late])["residual_uv"] == pytest.approx(200.0, rel=0.01)


def test_recovery_keeps_a_residual_under_the_second_spike():
    hidden = (PARAMS["tspike2"] + 100e-6, PARAMS["tspike2"] + 150e-6, 18e-3 - 9e-3)
    assert recovery_result(extra=[hidden])["residual_uv"] == pytest.approx(200.0, rel=0.01)


def test_recovery_takes_no_drift_under_the_first_spike_for_its_response():
    span = PARAMS["tblank"] - PARAMS["tspike1"]
    time, out, lout, rst = recovery_wave(residual_v=0.0)
    for index, t in enumerate(time):
        if PARAMS["tspike1"] <= t < PARAMS["tblank"]:
            out[index] += 9e-3 * (t - PARAMS["tspike1"]) / span
        elif PARAMS["tblank"] <= t < PARAMS["tend"]:
            out[index] += 9e-3
        elif PARAMS["tspike2"] + 0.9e-3 <= t < PARAMS["tspike2"] + 0.95e-3:
            out[index] += 9e-3
    result = figures.recovery_figures(time, out, lout, rst, RECOVERY_PARAMS, 0.6)
    assert result["residual_uv"] == pytest.approx(100.0, rel=0.01)


def test_recovery_reads_nothing_before_one_millisecond():
    early = (PARAMS["tend"] + 0.2e-3, PARAMS["tend"] + 0.9e-3, 0.05)
    assert recovery_result(extra=[early])["residual_uv"] == pytest.approx(100.0, rel=0.01)


def test_recovery_needs_two_milliseconds_of_window():
    with pytest.raises(figures.FigureError):
        recovery_result(end=PARAMS["tend"] + 2.5e-3)


def test_release_step_in_both_signs():
    for jump in (3e-3, -3e-3):
        result = recovery_result(jump_v=jump)
        assert result["release_step_mv"] == pytest.approx(jump * 1e3, rel=1e-3)
        assert result["release_step_uv"] == pytest.approx(jump / 100.0 * 1e6, rel=0.01)


def test_release_needs_a_fall_of_rst():
    time, out, lout, rst = recovery_wave()
    held = [1.8 if t >= 0.3e-3 else 0.0 for t in time]
    with pytest.raises(figures.FigureError):
        figures.recovery_figures(time, out, lout, held, RECOVERY_PARAMS, 0.6)


def write_recovery_run(folder, columns, log="recording_out = 6.0e-01\n"):
    (folder / "run.sp").write_text(".param tspike1=0.5m tblank=2.5m tend=2.955m tfall={tend+5u} tspike2=3.955m\n")
    time, out, lout, rst = recovery_wave()
    rows = []
    for t, level, amplifier, reset in zip(time, out, lout, rst):
        values = ([level] + [0.9] * 7 + [reset, amplifier])[:columns]
        rows.append(" ".join(f"{t:.6e} {v:.9e}" for v in values))
    (folder / "recovery.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


def test_recovery_main_reads_out_rst_and_lout(tmp_path, capsys):
    write_recovery_run(tmp_path, figures.RECOVERY_COLUMNS)
    assert figures.main(["recovery", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_uv"]) == pytest.approx(100.0, rel=0.01)
    assert float(printed["release_step_mv"]) == pytest.approx(3.0, rel=1e-3)


def test_recovery_main_fails_on_missing_control_columns(tmp_path):
    write_recovery_run(tmp_path, 1)
    assert figures.main(["recovery", "--dir", str(tmp_path)]) == 1


def test_recovery_main_fails_without_recording_out(tmp_path):
    write_recovery_run(tmp_path, figures.RECOVERY_COLUMNS, log="")
    assert figures.main(["recovery", "--dir", str(tmp_path)]) == 1


def sweep_log(run, cold=None, hot=None):
    lines = []
    for label, values in (("run", run), ("0c", cold or run), ("70c", hot or run)):
        lines += [f"f_low_{label}_code{code} = {value:g}" for code, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_sweep_of_rising_corners_has_no_reversal():
    run = [0.2 + 0.1 * code for code in range(16)]
    result = figures.sweep_figures(figures.sweep_corners(sweep_log(run)))
    assert result["reversals"] == 0
    assert result["f_low_code0_hz"] == pytest.approx(0.2)
    assert result["f_low_code15_hz"] == pytest.approx(1.7)


def test_sweep_counts_swapped_codes_at_each_temperature():
    run = [0.2 + 0.1 * code for code in range(16)]
    swapped = list(run)
    swapped[4], swapped[8] = swapped[8], swapped[4]
    corners = figures.sweep_corners(sweep_log(run, hot=swapped))
    assert figures.sweep_figures(corners)["reversals"] == 2
    corners = figures.sweep_corners(sweep_log(swapped, cold=swapped, hot=run))
    assert figures.sweep_figures(corners)["reversals"] == 4


def test_sweep_flat_step_counts_as_a_reversal():
    run = [0.2 + 0.1 * code for code in range(16)]
    run[9] = run[8]
    assert figures.sweep_figures(figures.sweep_corners(sweep_log(run)))["reversals"] == 3


def test_sweep_missing_code_fails():
    text = sweep_log([1.0 + code for code in range(16)]).replace("f_low_70c_code9 = 10\n", "")
    with pytest.raises(figures.FigureError):
        figures.sweep_corners(text)


def test_sweep_garbled_value_fails():
    text = sweep_log([1.0 + code for code in range(16)]).replace("f_low_0c_code0 = 1\n", "f_low_0c_code0 = nan?\n")
    with pytest.raises(figures.FigureError):
        figures.sweep_corners(text)


def test_spike_response_starts_and_ends_off_the_time_grid():
    # A span whose ends fall between time points must still cover offsets 0 and span
    time = [index * 3e-6 for index in range(1000)]
    start, span = 1.0005e-3, 1.0e-3
    out = [0.5 + (2e-3 if start + 0.2e-3 <= t < start + 0.4e-3 else 0.0) for t in time]
    offsets, change = figures.spike_response(time, out, start, span)
    assert offsets[0] == 0.0 and offsets[-1] == pytest.approx(span)
    assert change[0] == 0.0 and change[-1] == 0.0
    assert figures.value_at(offsets, change, 0.3e-3) == pytest.approx(2e-3, rel=1e-9)
    assert figures.value_at(offsets, change, 0.0) == 0.0


def test_spike_response_needs_its_span():
    time = [index * 1e-4 for index in range(30)]
    with pytest.raises(figures.FigureError):
        figures.spike_response(time, [0.5] * len(time), 1e-4, 5e-4)


POWERUP_PARAMS = {"twake": 20.1e-3}


def powerup_wave(level=0.55, offsets=(), end=2.05):
    """out at its level on 1 ms steps from the release, plus offsets at given times after release."""
    release = POWERUP_PARAMS["twake"]
    time = [release - 1e-3 + index * 1e-3 for index in range(int(round((end + 1e-3) / 1e-3)) + 1)]
    out = []
    for t in time:
        value = level
        for after, offset in offsets:
            if abs(t - (release + after)) < 1e-9:
                value += offset
        out.append(value)
    return time, out


def test_powerup_known_answer():
    time, out = powerup_wave(offsets=[(1.0, 8.91e-3)])
    result = figures.powerup_figures(time, out, POWERUP_PARAMS, 0.55)
    assert result["settle_uv"] == pytest.approx(100.0, rel=1e-3)
    assert result["outside_until_ms"] == 0.0


@pytest.mark.parametrize("order", [(8.91e-3, -17.82e-3), (-17.82e-3, 8.91e-3)])
def test_powerup_takes_worst_in_both_orders(order):
    time, out = powerup_wave(offsets=[(0.3, order[0]), (1.7, order[1])])
    result = figures.powerup_figures(time, out, POWERUP_PARAMS, 0.55)
    assert result["settle_uv"] == pytest.approx(200.0, rel=1e-3)


def test_powerup_reads_from_500_us_after_release():
    time, out = powerup_wave(offsets=[(0.0, 0.05)])
    assert figures.powerup_figures(time, out, POWERUP_PARAMS, 0.55)["settle_uv"] == pytest.approx(0.0, abs=1e-9)
    time, out = powerup_wave(offsets=[(1e-3, 4.455e-3)])
    assert figures.powerup_figures(time, out, POWERUP_PARAMS, 0.55)["settle_uv"] == pytest.approx(50.0, rel=1e-3)


def test_powerup_reports_the_last_time_beyond_the_limit():
    time, out = powerup_wave(offsets=[(0.2, 30e-3), (0.8, -26.73e-3), (1.5, 8.91e-3)])
    result = figures.powerup_figures(time, out, POWERUP_PARAMS, 0.55)
    assert result["outside_until_ms"] == pytest.approx(800.0, rel=1e-6)


def test_powerup_needs_two_seconds():
    time, out = powerup_wave(end=1.5)
    with pytest.raises(figures.FigureError):
        figures.powerup_figures(time, out, POWERUP_PARAMS, 0.55)


def test_release_errors_read_at_the_release_in_millivolts():
    time = [index * 1e-3 for index in range(40)]
    vpr = [0.555 if t < 20.1e-3 else 0.56 for t in time]
    vpl = [-0.297 for _ in time]
    # The release falls a tenth of the way from 20 ms to 21 ms
    result = figures.release_errors(time, vpr, vpl, POWERUP_PARAMS, 0.56, -0.3)
    assert result["vpr_release_mv"] == pytest.approx(4.5, rel=1e-6)
    assert result["vpl_release_mv"] == pytest.approx(3.0, rel=1e-6)


POWERUP_LOG = "recording_out = 5.5000e-01\nrecording_vpr = 7.5500e-01\nrecording_vpl_lout = -5.0000e-02\n"


def write_powerup_run(folder, log=POWERUP_LOG, vpl=True, shift=0.0):
    (folder / "run.sp").write_text(".param ramp=0 trise=100u twait=20m tr=5n\n.param twake={trise+twait}\n")
    time, out = powerup_wave(offsets=[(0.6, 17.82e-3)])
    (folder / "powerup.txt").write_text("".join(f"{t:.9e} {v:.9e} {t:.9e} {0.745:.9e}\n" for t, v in zip(time, out)))
    if vpl:
        (folder / "powerup_vpl.txt").write_text("".join(f"{t + shift:.9e} {-0.048:.9e}\n" for t in time))
    (folder / "run.log").write_text(log)


def test_powerup_main_prints_every_figure(tmp_path, capsys):
    write_powerup_run(tmp_path)
    assert figures.main(["powerup", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_uv"]) == pytest.approx(200.0, rel=1e-3)
    assert float(printed["vpr_release_mv"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["vpl_release_mv"]) == pytest.approx(2.0, rel=1e-3)


def test_powerup_main_fails_without_the_vpl_file(tmp_path):
    write_powerup_run(tmp_path, vpl=False)
    assert figures.main(["powerup", "--dir", str(tmp_path)]) == 1


def test_powerup_main_fails_on_other_time_points(tmp_path):
    write_powerup_run(tmp_path, shift=1e-6)
    assert figures.main(["powerup", "--dir", str(tmp_path)]) == 1


def test_powerup_main_fails_without_recording_vpl(tmp_path):
    write_powerup_run(tmp_path, log="recording_out = 5.5000e-01\nrecording_vpr = 7.5500e-01\n")
    assert figures.main(["powerup", "--dir", str(tmp_path)]) == 1
