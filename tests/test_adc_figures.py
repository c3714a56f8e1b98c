"""Known-answer tests of the ADC sampling figures."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import adc_figures  # noqa: E402
import figures  # noqa: E402

PERIOD = 1 / 30e3
PARAMS = {"adc_period": PERIOD, "adc_start": 1e-6, "adc_acquire": 2e-6, "adc_first": 0.5e-3}
STOP = 3e-3
GAIN = figures.NOMINAL_GAIN


def end_of_acquisition(index):
    return PARAMS["adc_start"] + index * PERIOD + PARAMS["adc_acquire"]


def waveforms(errors_uv=None, pedestal_v=0.0, stop=STOP):
    """Unkicked output and held sample, with a given input-referred error at chosen samples.

    The held node tracks out during each acquisition and sits at vdd/2 otherwise.
    A pedestal appears only once the switch has opened. As in ngspice, the end of
    every acquisition is a time point, and so is the instant 1 ns after it.
    """
    errors_uv = errors_uv or {}
    step = 0.25e-6
    instants = [end_of_acquisition(index) for index in range(int(stop / PERIOD) + 1)]
    points = {n * step for n in range(int(round(stop / step)) + 1)}
    points.update(t for instant in instants for t in (instant, instant + 1e-9) if t <= stop)
    time, held, unkicked = [], [], []
    for t in sorted(points):
        out = 0.6 + 4.5e-3 * math.sin(2 * math.pi * 1e3 * t)
        index = math.floor((t - PARAMS["adc_start"]) / PERIOD)
        phase = t - PARAMS["adc_start"] - index * PERIOD
        if 0 <= phase <= PARAMS["adc_acquire"] + 1e-12:
            value = out + errors_uv.get(index, 0.0) * 1e-6 * GAIN
        elif PARAMS["adc_acquire"] < phase <= PARAMS["adc_acquire"] + 1e-6:
            value = out + pedestal_v
        else:
            value = 0.9
        time.append(t)
        held.append(value)
        unkicked.append(out)
    return time, held, unkicked


def test_known_error_is_referred_to_the_input():
    errors = {index: 10.0 for index in range(100)}
    time, held, unkicked = waveforms(errors)
    result = adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP)
    assert result["worst_uv"] == pytest.approx(10.0, rel=0.01)
    assert result["worst_signed_uv"] == pytest.approx(10.0, rel=0.01)
    assert result["mean_uv"] == pytest.approx(10.0, rel=0.01)


def test_negative_error_keeps_its_sign():
    errors = {index: -10.0 for index in range(100)}
    time, held, unkicked = waveforms(errors)
    result = adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP)
    assert result["worst_uv"] == pytest.approx(10.0, rel=0.01)
    assert result["worst_signed_uv"] == pytest.approx(-10.0, rel=0.01)


@pytest.mark.parametrize("first, second", [(5.0, -12.0), (-12.0, 5.0)])
def test_worst_sample_in_either_order(first, second):
    time, held, unkicked = waveforms({30: first, 60: second})
    result = adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP)
    assert result["worst_uv"] == pytest.approx(12.0, rel=0.01)
    worst_index = 30 if abs(first) > abs(second) else 60
    assert result["worst_at_ms"] == pytest.approx(end_of_acquisition(worst_index) * 1e3, abs=1e-6)


def test_samples_before_the_first_are_not_judged():
    time, held, unkicked = waveforms({5: 500.0, 40: 3.0})
    result = adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP)
    assert result["worst_uv"] == pytest.approx(3.0, rel=0.01)
    expected = sum(1 for index in range(100) if PARAMS["adc_first"] <= end_of_acquisition(index) <= STOP)
    assert result["samples"] == expected


def test_sample_is_taken_before_the_switch_opens():
    time, held, unkicked = waveforms(pedestal_v=5e-3)
    result = adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP)
    assert result["worst_uv"] < 0.1


def test_short_waveform_fails():
    time, held, unkicked = waveforms(stop=2e-3)
    with pytest.raises(figures.FigureError):
        adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP)


def test_too_few_samples_fail():
    params = dict(PARAMS, adc_first=2.9e-3)
    time, held, unkicked = waveforms()
    with pytest.raises(figures.FigureError):
        adc_figures.sampling_figures(time, held, unkicked, params, STOP)


def test_tran_stop_is_read_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.control\nop\ntran 0.2u 3m\n.endc\n.end\n")
    assert adc_figures.tran_stop(str(deck)) == pytest.approx(3e-3)
    deck.write_text("title\n.control\nop\n.endc\n.end\n")
    with pytest.raises(figures.FigureError):
        adc_figures.tran_stop(str(deck))


def write_run(directory, rows):
    (directory / "run.sp").write_text(
        "title\n.param adc_period={1/30k} adc_start=1u adc_acquire=2u adc_first=0.5m\n"
        ".control\ntran 0.2u 3m\n.endc\n.end\n")
    (directory / "adc.txt").write_text("".join(rows))


def test_main_prints_figures(tmp_path, capsys):
    time, held, unkicked = waveforms({index: 7.0 for index in range(100)})
    write_run(tmp_path, [f"{t:.9e} {h:.9e} {t:.9e} {u:.9e}\n" for t, h, u in zip(time, held, unkicked)])
    assert adc_figures.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["worst_uv"]) == pytest.approx(7.0, rel=0.01)


def test_main_fails_on_missing_waveform(tmp_path):
    write_run(tmp_path, [])
    os.remove(tmp_path / "adc.txt")
    assert adc_figures.main(["--dir", str(tmp_path)]) == 1


def test_main_fails_on_garbled_waveform(tmp_path):
    time, held, unkicked = waveforms()
    rows = [f"{t:.9e} {h:.9e} {t:.9e} {u:.9e}\n" for t, h, u in zip(time, held, unkicked)]
    rows[500] = "1.25e-04 nan-ish 1.25e-04 0.6\n"
    write_run(tmp_path, rows)
    assert adc_figures.main(["--dir", str(tmp_path)]) == 1


def test_main_fails_on_missing_column(tmp_path):
    time, held, unkicked = waveforms()
    rows = [f"{t:.9e} {h:.9e}\n" for t, h in zip(time, held)]
    write_run(tmp_path, rows)
    assert adc_figures.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("vss_error, top_error", [(4.0, -9.0), (-9.0, 4.0)])
def test_worst_of_each_arrival_level(vss_error, top_error):
    errors = {}
    for index in range(100):
        errors[index] = {0: vss_error, 1: 1.0, 2: top_error}[index % 3]
    time, held, unkicked = waveforms(errors)
    result = adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP, arrivals=3)
    assert result["worst_uv"] == pytest.approx(9.0, rel=0.01)
    assert result["worst_from_vss_uv"] == pytest.approx(abs(vss_error), rel=0.01)
    assert result["worst_from_half_uv"] == pytest.approx(1.0, rel=0.01)
    assert result["worst_from_top_uv"] == pytest.approx(abs(top_error), rel=0.01)


def test_unknown_arrival_count_fails():
    time, held, unkicked = waveforms()
    with pytest.raises(figures.FigureError):
        adc_figures.sampling_figures(time, held, unkicked, PARAMS, STOP, arrivals=2)


def test_main_reads_the_named_bench(tmp_path, capsys):
    time, held, unkicked = waveforms({index: 6.0 * (index % 3 == 2) for index in range(100)})
    write_run(tmp_path, [f"{t:.9e} {h:.9e} {t:.9e} {u:.9e}\n" for t, h, u in zip(time, held, unkicked)])
    os.rename(tmp_path / "adc.txt", tmp_path / "adc_mux.txt")
    assert adc_figures.main(["--dir", str(tmp_path), "--bench", "adc_mux", "--arrivals", "3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["worst_from_top_uv"]) == pytest.approx(6.0, rel=0.01)
    assert float(printed["worst_from_vss_uv"]) < 0.1
    assert adc_figures.main(["--dir", str(tmp_path)]) == 1
