#!/usr/bin/env python3
"""Figures of the transient benches, from the waveforms a deck wrote."""

import argparse
import math
import os
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPIKE_PP_V = 200e-6
SPIKE_WINDOW_S = 0.6e-3
NOMINAL_GAIN = 89.1
RECOVERY_COLUMNS = 10
DRIFT_START_S = 1e-3
DRIFT_STOP_S = 250e-3
RESIDUAL_START_S = 1e-3
RESIDUAL_SPAN_S = 2e-3
RELEASE_BEFORE_S = 2e-6
RELEASE_AFTER_S = 100e-6
ELECTRODE_BEFORE_S = 20e-6
ELECTRODE_AFTER_S = 1e-3


class FigureError(Exception):
    pass


class DeckParams(dict):
    """Parameter values by name, where one that could not be evaluated fails only when it is read."""

    def __init__(self):
        super().__init__()
        self.errors = {}

    def __getitem__(self, key):
        if key in self.errors:
            raise FigureError(self.errors[key])
        return super().__getitem__(key)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise FigureError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def deck_params(path):
    """Evaluate the .param lines of a deck, in order."""
    values = DeckParams()
    with open(path) as deck:
        for line in deck:
            if not line.lower().startswith(".param"):
                continue
            for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                key = name.lower()
                # Keep going past a function or a condition, which only the deck itself needs
                try:
                    value = evaluate(expression.strip("{}"), values)
                except FigureError as error:
                    values.pop(key, None)
                    values.errors[key] = f"parameter {key!r}: {error}"
                    continue
                values.errors.pop(key, None)
                values[key] = value
    return values


def evaluate(expression, values):
    def number(match):
        return repr(spice_number(match.group(0)))

    def name(match):
        key = match.group(0).lower()
        if key not in values:
            raise FigureError(f"unknown parameter {key!r}")
        return repr(values[key])

    text = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?[a-z]*", number,
                  expression, flags=re.I)
    text = re.sub(r"\b[a-zA-Z_]\w*\b", name, text)
    if not re.fullmatch(r"[\d.eE+\-*/() ']*", text):
        raise FigureError(f"cannot evaluate {expression!r}")
    return float(eval(text))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of (time, value) pairs into time and value lists."""
    time, values = [], [[] for _ in range(columns)]
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise FigureError(f"{path}:{number}: expected {2 * columns} columns, found {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise FigureError(f"{path}:{number}: unparsed line") from None
            if time and row[0] < time[-1]:
                raise FigureError(f"{path}:{number}: time goes backwards")
            time.append(row[0])
            for index in range(columns):
                values[index].append(row[2 * index + 1])
    if len(time) < 3:
        raise FigureError(f"{path}: too few points")
    return time, values


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise FigureError(f"{instant:g} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def spike_amplitude(time, values, start, window=SPIKE_WINDOW_S):
    """Peak-to-peak of a spike after the straight line between the window's ends is removed."""
    first = value_at(time, values, start)
    last = value_at(time, values, start + window)
    inside = [(t, v) for t, v in zip(time, values) if start <= t <= start + window]
    if len(inside) < 10:
        raise FigureError(f"too few points in the spike window at {start:g} s")
    detrended = [v - (first + (last - first) * (t - start) / window) for t, v in inside]
    return max(detrended) - min(detrended)


def channel_figures(time, out, params):
    """Recovery against the level before blank, over the window from 1.0 ms after the stimulus to the run's end."""
    before = spike_amplitude(time, out, params["tspike1"])
    after = spike_amplitude(time, out, params["tspike2"])
    if before <= 0 or after <= 0:
        raise FigureError("a test spike gave no output")
    gain = before / SPIKE_PP_V
    baseline = value_at(time, out, params["tblank"] - 1e-6)

    # Read the window with the second spike taken out
    start = params["tend"] + RESIDUAL_START_S
    if time[-1] < start + RESIDUAL_SPAN_S:
        raise FigureError(f"the run ends {time[-1]:g} s, before the residual window's end")
    residual = window_error(time, without_second_spike(time, out, params), baseline, start, time[-1])
    instant = value_at(time, out, start) - baseline
    return {
        "spike_gain_db": 20 * math.log10(gain),
        "spike_change_db": 20 * math.log10(after / before),
        "residual_uv": residual / gain * 1e6,
        "residual_at_1ms_uv": abs(instant) / gain * 1e6,
    }


def train_figures(time, out, params):
    """Each stimulus's worst distance from the level before its own blank, from 1.0 ms after it to the next blank."""
    gain = spike_amplitude(time, out, params["tspike1"]) / SPIKE_PP_V
    if gain <= 0:
        raise FigureError("the test spike gave no output")
    period = params["period"]
    if period <= 0:
        raise FigureError("the train has no period")
    delay = params["tend"] - params["tblank"] + RESIDUAL_START_S

    # Step the stimuli whose window starts before the run ends
    residuals = []
    blank = params["tblank"]
    while blank + delay < time[-1]:
        baseline = value_at(time, out, blank - 1e-6)
        stop = min(blank + period - 1e-6, time[-1])
        residuals.append(window_error(time, out, baseline, blank + delay, stop) / gain * 1e6)
        blank += period
    if len(residuals) < 2:
        raise FigureError(f"the run ends {time[-1]:g} s, before a second stimulus's window")

    figures = {"spike_gain_db": 20 * math.log10(gain)}
    for number, residual in enumerate(residuals, 1):
        figures[f"residual_stimulus{number}_uv"] = residual
    figures["residual_last_uv"] = residuals[-1]
    figures["residual_worst_uv"] = max(residuals)
    return figures


def window_error(time, values, reference, start, stop):
    """Worst distance of a waveform from a reference level from start to stop."""
    error = [abs(v - reference) for t, v in zip(time, values) if start <= t <= stop]
    if len(error) < 10:
        raise FigureError(f"too few points from {start:g} s to {stop:g} s")
    return max(error)


def without_second_spike(time, out, params):
    """out with the second test spike taken out by the first one's response, which runs until blank."""
    span = params["tblank"] - params["tspike1"]
    offsets, change = spike_response(time, out, params["tspike1"], span)
    cleaned = []
    for t, v in zip(time, out):
        offset = t - params["tspike2"]
        if 0 <= offset <= span:
            v -= value_at(offsets, change, offset)
        cleaned.append(v)
    return cleaned


def spike_response(time, out, start, span):
    """A test spike's response as (offsets, change), less the straight line between the span's ends."""
    first = value_at(time, out, start)
    last = value_at(time, out, start + span)
    # Pin both ends, where the detrended response is zero, because neither
    # need fall on a time point
    offsets, change = [0.0], [0.0]
    for t, v in zip(time, out):
        if start < t < start + span:
            offsets.append(t - start)
            change.append(v - (first + (last - first) * (t - start) / span))
    offsets.append(span)
    change.append(0.0)
    if len(offsets) < 12:
        raise FigureError(f"too few points in the spike response at {start:g} s")
    return offsets, change


def release_instant(time, rst, after):
    """The first fall of rst through half its swing after a given instant."""
    threshold = 0.5 * max(rst)
    if threshold <= 0:
        raise FigureError("rst never rises")
    for index in range(1, len(time)):
        if time[index] > after and rst[index - 1] >= threshold > rst[index]:
            share = (rst[index - 1] - threshold) / (rst[index - 1] - rst[index])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise FigureError(f"rst is not released after {after:g} s")


def recovery_figures(time, out, lout, rst, params, recording_level):
    """Recovery against the recording level, with the second test spike taken out by the first one's response."""
    before = spike_amplitude(time, out, params["tspike1"])
    after = spike_amplitude(time, out, params["tspike2"])
    lna_gain = spike_amplitude(time, lout, params["tspike1"]) / SPIKE_PP_V
    if before <= 0 or after <= 0 or lna_gain <= 0:
        raise FigureError("a test spike gave no output")
    gain = before / SPIKE_PP_V

    # Take the second spike out of the window with the first one's response
    start = params["tend"] + RESIDUAL_START_S
    if time[-1] < start + RESIDUAL_SPAN_S:
        raise FigureError(f"the run ends {time[-1]:g} s, before the residual window's end")
    residual = window_error(time, without_second_spike(time, out, params), recording_level, start, time[-1])

    # Measure the reset release of the restore
    release = release_instant(time, rst, params["tfall"])
    step = value_at(time, lout, release + RELEASE_AFTER_S) - value_at(time, lout, release - RELEASE_BEFORE_S)
    return {
        "spike_gain_db": 20 * math.log10(gain),
        "spike_change_db": 20 * math.log10(after / before),
        "residual_uv": residual / gain * 1e6,
        "release_step_mv": step * 1e3,
        "release_step_uv": step / lna_gain * 1e6,
    }


def drift_figures(time, out, params, recording_level, start=DRIFT_START_S, stop=DRIFT_STOP_S):
    """Worst distance of out from its recording level over a long window after release, input-referred."""
    release = params["twake"]
    if time[-1] < release + stop:
        raise FigureError(f"the run ends {time[-1]:g} s, before {stop:g} s after release")
    error = [abs(v - recording_level) for t, v in zip(time, out) if release + start <= t <= release + stop]
    if len(error) < 10:
        raise FigureError("too few points in the drift window")
    return {"drift_uv": max(error) / NOMINAL_GAIN * 1e6}


def quiet_copy_figures(time, out, quiet, params):
    """Worst distance of the stimulated channel from its unstimulated copy, from 1.0 ms after the stimulus to the run's end."""
    start = params["tend"] + RESIDUAL_START_S
    if time[-1] < start + RESIDUAL_SPAN_S:
        raise FigureError(f"the run ends {time[-1]:g} s, before the residual window's end")
    difference = [v - q for v, q in zip(out, quiet)]
    return {"residual_uv": window_error(time, difference, 0.0, start, time[-1]) / NOMINAL_GAIN * 1e6}


def wake_figures(time, out, params, recording_level):
    release = params["twake"]
    settle = [abs(v - recording_level) for t, v in zip(time, out) if release + 500e-6 <= t <= release + 1e-3]
    if len(settle) < 10:
        raise FigureError("too few points from 500 us to 1 ms after release")
    return {"settle_uv": max(settle) / NOMINAL_GAIN * 1e6}


def vpr_figures(time, vpr, params, recording_vpr):
    """Worst distance of the pseudo-resistor gate from its recording level, 500 us to 1 ms after release."""
    release = params["twake"]
    error = [abs(v - recording_vpr) for t, v in zip(time, vpr) if release + 500e-6 <= t <= release + 1e-3]
    if len(error) < 10:
        raise FigureError("too few vpr points from 500 us to 1 ms after release")
    return {"vpr_error_mv": max(error) * 1e3}


def electrode_figures(time, interface, params, before=ELECTRODE_BEFORE_S, after=ELECTRODE_AFTER_S):
    """Largest excursion of the electrode's interface from its level before the wake's first edge, up to 1 ms after release."""
    release = params["twake"]
    if time[-1] < release + after:
        raise FigureError(f"the run ends {time[-1]:g} s, before {after:g} s after release")
    level = value_at(time, interface, release - before)
    excursion = [abs(v - level) for t, v in zip(time, interface) if release - before <= t <= release + after]
    if len(excursion) < 10:
        raise FigureError("too few interface points in the first millisecond after release")
    return {"electrode_uv": max(excursion) * 1e6}


def vpl_figures(time, vpl_lout, params, recording_vpl_lout):
    """Worst distance of vpl - lout from its recording level, 500 us to 1 ms after release."""
    release = params["twake"]
    return {"vpl_error_mv": window_error(time, vpl_lout, recording_vpl_lout, release + 500e-6, release + 1e-3) * 1e3}


def powerup_figures(time, out, params, recording_level, span=2.0):
    """Worst distance of out from its recording level from 500 us after a release soon after power-up, input-referred."""
    release = params["twake"]
    if time[-1] < release + span:
        raise FigureError(f"the run ends {time[-1]:g} s, before {span:g} s after release")
    error = window_error(time, out, recording_level, release + 500e-6, time[-1])
    late = [t for t, v in zip(time, out) if t >= release + 500e-6 and abs(v - recording_level) > 200e-6 * NOMINAL_GAIN]
    return {"settle_uv": error / NOMINAL_GAIN * 1e6,
            "outside_until_ms": ((late[-1] - release) * 1e3) if late else 0.0}


def release_errors(time, vpr, vpl_lout, params, recording_vpr, recording_vpl_lout):
    """Distance of vpr and of vpl - lout from their recording levels at power-down release."""
    release = params["twake"]
    return {"vpr_release_mv": abs(value_at(time, vpr, release) - recording_vpr) * 1e3,
            "vpl_release_mv": abs(value_at(time, vpl_lout, release) - recording_vpl_lout) * 1e3}


def startup_figures(time, iref, params, steady_level, band=1e-3, wait=10e-3):
    """Distance of the dac reference from its steady level after the supply ramp, and its settling time."""
    ramp_end = params["trise"]
    error = abs(value_at(time, iref, ramp_end + wait) - steady_level)
    outside = [t for t, v in zip(time, iref) if t >= ramp_end and abs(v - steady_level) > band]
    if len([t for t in time if t >= ramp_end]) < 10:
        raise FigureError("too few points after the supply ramp")
    settle = (outside[-1] - ramp_end) if outside else 0.0
    return {"iref_error_mv": error * 1e3, "settle_ms": settle * 1e3}


def sweep_corners(text, codes=16):
    """Lower corners by temperature label and code from the lines the sweep deck printed."""
    corners = {}
    for label, code, value in re.findall(r"^f_low_(run|0c|70c)_code(\d+) = (\S+)\s*$", text, flags=re.M):
        try:
            corners[(label, int(code))] = float(value)
        except ValueError:
            raise FigureError(f"unparsed corner for {label} code {code}: {value!r}") from None
    for label in ("run", "0c", "70c"):
        for code in range(codes):
            value = corners.get((label, code))
            if value is None or not value > 0:
                raise FigureError(f"no lower corner for code {code} at {label}")
    return corners


def sweep_figures(corners, codes=16):
    """Count the code steps whose corner does not rise, over the three temperatures."""
    reversals = sum(1 for label in ("run", "0c", "70c") for code in range(codes - 1)
                    if corners[(label, code + 1)] <= corners[(label, code)])
    return {"reversals": reversals, "f_low_code0_hz": corners[("run", 0)],
            "f_low_code15_hz": corners[("run", codes - 1)]}


def recording_level_from_log(path, name):
    with open(path) as log:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log.read(), flags=re.M)
    if not found:
        raise FigureError(f"{path}: no {name} printed")
    try:
        return float(found[-1])
    except ValueError:
        raise FigureError(f"{path}: unparsed {name}: {found[-1]!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["channel", "train", "recovery", "recovery_wake", "wake", "sleep", "startup",
                                          "powerup", "trim_sweep"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.bench == "trim_sweep":
            with open(os.path.join(args.dir, "run.log")) as log:
                figures = sweep_figures(sweep_corners(log.read()))
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        params = deck_params(os.path.join(args.dir, "run.sp"))
        if args.bench == "channel":
            time, (out,) = read_wrdata(os.path.join(args.dir, "channel.txt"), 1)
            figures = channel_figures(time, out, params)
        elif args.bench == "train":
            time, (out,) = read_wrdata(os.path.join(args.dir, "train.txt"), 1)
            figures = train_figures(time, out, params)
        elif args.bench == "recovery":
            time, columns = read_wrdata(os.path.join(args.dir, "recovery.txt"), RECOVERY_COLUMNS)
            out, rst, lout = columns[0], columns[8], columns[9]
            level = recording_level_from_log(os.path.join(args.dir, "run.log"), "recording_out")
            figures = recovery_figures(time, out, lout, rst, params, level)
        elif args.bench == "recovery_wake":
            time, (out, quiet) = read_wrdata(os.path.join(args.dir, "recovery_wake.txt"), 2)
            figures = quiet_copy_figures(time, out, quiet, params)
        elif args.bench == "startup":
            time, (iref,) = read_wrdata(os.path.join(args.dir, "startup.txt"), 1)
            level = recording_level_from_log(os.path.join(args.dir, "run.log"), "steady_iref")
            figures = startup_figures(time, iref, params, level)
        elif args.bench == "powerup":
            time, (out, vpr) = read_wrdata(os.path.join(args.dir, "powerup.txt"), 2)
            log = os.path.join(args.dir, "run.log")
            figures = powerup_figures(time, out, params, recording_level_from_log(log, "recording_out"))
            vpl_time, (vpl_lout,) = read_wrdata(os.path.join(args.dir, "powerup_vpl.txt"), 1)
            if vpl_time != time:
                raise FigureError("powerup_vpl.txt is not on powerup.txt's time points")
            figures |= release_errors(time, vpr, vpl_lout, params, recording_level_from_log(log, "recording_vpr"),
                                      recording_level_from_log(log, "recording_vpl_lout"))
        else:
            time, (out, vpr) = read_wrdata(os.path.join(args.dir, f"{args.bench}.txt"), 2)
            log = os.path.join(args.dir, "run.log")
            level = recording_level_from_log(log, "recording_out")
            figures = wake_figures(time, out, params, level)
            figures |= drift_figures(time, out, params, level)
            figures |= vpr_figures(time, vpr, params, recording_level_from_log(log, "recording_vpr"))
            time, (interface,) = read_wrdata(os.path.join(args.dir, f"{args.bench}_electrode.txt"), 1)
            figures |= electrode_figures(time, interface, params)
            time, (vpl_lout,) = read_wrdata(os.path.join(args.dir, f"{args.bench}_vpl.txt"), 1)
            figures |= vpl_figures(time, vpl_lout, params, recording_level_from_log(log, "recording_vpl_lout"))
    except (OSError, FigureError, KeyError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
