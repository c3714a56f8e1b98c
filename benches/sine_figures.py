#!/usr/bin/env python3
"""Distortion and mean shift of a sine through the channel."""

import argparse
import cmath
import math
import os
import sys

import figures
from figures import FigureError

HARMONICS = 10
POINTS_PER_PERIOD = 256
MIN_RAW_POINTS_PER_PERIOD = 20
MIN_GAIN = 1e-3


def read_columns(path):
    """Read a wrdata file of one or two signals, deciding the count from its first line."""
    with open(path) as data:
        for line in data:
            fields = line.split()
            if fields:
                break
        else:
            raise FigureError(f"{path}: no data")
    if len(fields) not in (2, 4):
        raise FigureError(f"{path}: expected 2 or 4 columns, found {len(fields)}")
    return figures.read_wrdata(path, len(fields) // 2)


def judged_window(time, params):
    """Start and stop of the last whole periods before the waveform ends."""
    frequency = params["fsig"]
    cycles = params["cycles"]
    if not frequency > 0:
        raise FigureError(f"fsig must be positive, not {frequency:g}")
    if cycles < 1 or cycles != int(cycles):
        raise FigureError(f"cycles must be a whole number of at least 1, not {cycles:g}")
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0]:
        raise FigureError(f"the waveform is shorter than {int(cycles)} periods")
    raw = sum(1 for t in time if start <= t <= stop)
    if raw < MIN_RAW_POINTS_PER_PERIOD * cycles:
        raise FigureError(f"only {raw} points in {int(cycles)} periods")
    return start, stop


def harmonic_amplitudes(time, values, start, frequency, cycles):
    """Mean and the amplitudes of harmonics 1 to HARMONICS over whole periods from start."""
    count = int(cycles) * POINTS_PER_PERIOD
    step = 1 / (frequency * POINTS_PER_PERIOD)
    samples = [figures.value_at(time, values, start + index * step) for index in range(count)]
    mean = sum(samples) / count
    amplitudes = []
    for harmonic in range(1, HARMONICS + 1):
        bin_index = harmonic * int(cycles)
        total = sum(sample * cmath.exp(-2j * math.pi * bin_index * index / count)
                    for index, sample in enumerate(samples))
        amplitudes.append(2 * abs(total) / count)
    return mean, amplitudes


def thd_pct(amplitudes):
    if not amplitudes[0] > 0:
        raise FigureError("the fundamental is zero")
    return 100 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


def sine_figures(time, columns, params, recording_out, recording_lout=None):
    """THD and input-referred mean shift of out, and of lout where it was written."""
    if not params["amplitude"] > 0:
        raise FigureError(f"amplitude must be positive, not {params['amplitude']:g}")
    start, _stop = judged_window(time, params)
    mean, amplitudes = harmonic_amplitudes(time, columns[0], start, params["fsig"], params["cycles"])
    gain = amplitudes[0] / params["amplitude"]
    if gain < MIN_GAIN:
        raise FigureError(f"the output carries no sine (gain {gain:.3g})")
    thd = thd_pct(amplitudes)
    shift_uv = (mean - recording_out) / gain * 1e6
    result = {
        "thd_pct": thd,
        "shift_uv": abs(shift_uv),
        "shift_signed_uv": shift_uv,
        "gain_db": 20 * math.log10(gain),
        "out_amplitude_mv": amplitudes[0] * 1e3,
    }
    if len(columns) > 1:
        if recording_lout is None:
            raise FigureError("lout was written but no recording_lout was printed")
        lout_mean, lout_amplitudes = harmonic_amplitudes(time, columns[1], start, params["fsig"],
                                                         params["cycles"])
        result["thd_lout_pct"] = thd_pct(lout_amplitudes)
        result["shift_lout_mv"] = (lout_mean - recording_lout) * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        params = figures.deck_params(os.path.join(args.dir, "run.sp"))
        log = os.path.join(args.dir, "run.log")
        recording_out = figures.recording_level_from_log(log, "recording_out")
        print(f"{args.bench}: reading {args.bench}.txt", file=sys.stderr)
        time, columns = read_columns(os.path.join(args.dir, f"{args.bench}.txt"))
        recording_lout = None
        if len(columns) > 1:
            recording_lout = figures.recording_level_from_log(log, "recording_lout")
        result = sine_figures(time, columns, params, recording_out, recording_lout)
    except (OSError, FigureError, KeyError) as error:
        print(f"sine_figures: {error}", file=sys.stderr)
        return 1
    print(f"{args.bench}: judged {int(params['cycles'])} periods at {params['fsig']:g} Hz", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
