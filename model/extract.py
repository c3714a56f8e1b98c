#!/usr/bin/env python3
"""Parameter extraction of the fusrec real-number model."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import decks

CODES = 16
TARGET_HZ = 1.0
PR_FREQUENCY_HZ = 1.0
PR_MARGIN_V = 0.015
PR_STEP_V = 0.015
SWITCH_FORCE_A = 0.2e-6
NOISE_LOW_HZ = 100.0
NOISE_HIGH_HZ = 10e3
THOLD = 20e-6
TLIFT = 120e-6
TDISCHARGE = 230e-6
TEND = 730e-6
HOLD_OFFSETS = (-0.1, 0.1)
TWAKE = 50e-6
TRELEASE = TWAKE + 300e-6
SOURCE_V = 100e-6
STEP_RUN_NS = 2e6
STEP_RUN_S = 200.0
TONE_RUN_NS = 2000.0
TONE_RUN_S = 20e-3
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ExtractionError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def printed_values(text):
    """Values that ngspice printed as 'name = number', the last one of each name."""
    values = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, flags=re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise ExtractionError(f"unparsed value for {name}: {value!r}") from None
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise ExtractionError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ExtractionError(f"{source} printed a value that is not finite for {', '.join(bad)}")
    return [values[name] for name in names]


def read_columns(path, columns):
    """Read a data file of rows with a fixed number of numeric columns into column lists."""
    data = [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ExtractionError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ExtractionError(f"{path}:{number}: unparsed line") from None
            if not all(math.isfinite(value) for value in row):
                raise ExtractionError(f"{path}:{number}: value that is not finite")
            if data[0] and row[0] < data[0][-1]:
                raise ExtractionError(f"{path}:{number}: first column goes backwards")
            for index, value in enumerate(row):
                data[index].append(value)
    if len(data[0]) < 3:
        raise ExtractionError(f"{path}: too few rows")
    return data


def read_wrdata(path, signals):
    """Read an ngspice wrdata file of (x, value) pairs into x and one list a signal."""
    columns = read_columns(path, 2 * signals)
    return columns[0], [columns[2 * index + 1] for index in range(signals)]


def value_at(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise ExtractionError(f"{x:g} is outside the data ({xs[0]:g} to {xs[-1]:g})")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    if span == 0:
        return ys[high]
    return ys[low] + (x - xs[low]) / span * (ys[high] - ys[low])


# Block figures

def conductance(frequency, c1, inverse_imag):
    """Pseudo-resistor conductance from Im(ain / lout) at one frequency."""
    value = 2 * math.pi * frequency * c1 * inverse_imag
    if not value > 0:
        raise ExtractionError(f"feedback conductance of {value:g} S is not positive")
    return value


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise ExtractionError("a line needs two or more points")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ExtractionError("a line needs two different x values")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def linear_range(sweep, out, centre, gain, share=0.5):
    """Output levels at the ends of the input range around centre where the slope stays above share of gain."""
    if not sweep[0] < centre < sweep[-1]:
        raise ExtractionError("the transfer sweep does not cover its centre")
    slopes = [(out[index + 1] - out[index]) / (sweep[index + 1] - sweep[index]) for index in range(len(sweep) - 1)]
    start = max(index for index in range(len(slopes)) if sweep[index] <= centre)
    if slopes[start] < share * gain:
        raise ExtractionError("the output stage does not follow at its operating point")
    low = start
    while low > 0 and slopes[low - 1] >= share * gain:
        low -= 1
    high = start
    while high < len(slopes) - 1 and slopes[high + 1] >= share * gain:
        high += 1
    return out[low], out[high + 1]


def rise_slope(time, values, start, low_share=0.2, high_share=0.8):
    """Average slope of a rise after start, between two shares of its swing."""
    first = value_at(time, values, start)
    last = values[-1]
    if not last > first:
        raise ExtractionError("the step does not rise")
    low = first + low_share * (last - first)
    high = first + high_share * (last - first)
    low_time = crossing_time(time, values, low, start)
    high_time = crossing_time(time, values, high, low_time)
    if high_time <= low_time:
        raise ExtractionError("the rise has no width")
    return (high - low) / (high_time - low_time)


def crossing_time(time, values, level, start, rising=True):
    """First time after start at which the values cross level."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    raise ExtractionError(f"the waveform never crosses {level:g} after {start:g} s")


def decay_time_constant(time, values, start, upper=0.2, lower=0.02):
    """Time constant of an exponential approach to the last value, from two shares of its distance."""
    final = values[-1]
    initial = value_at(time, values, start) - final
    if initial == 0:
        raise ExtractionError("nothing decays")
    sign = 1 if initial > 0 else -1
    distance = [sign * (value - final) for value in values]
    upper_time = crossing_time(time, distance, upper * abs(initial), start, rising=False)
    lower_time = crossing_time(time, distance, lower * abs(initial), upper_time, rising=False)
    return (lower_time - upper_time) / math.log(upper / lower)


def wake_figures(time, out, level, wake, release, gain):
    """Output in power-down, its lowest level after the first rise, and the step at reset release."""
    asleep = [value for t, value in zip(time, out) if t < wake]
    if len(asleep) < 3:
        raise ExtractionError("too few points before the wake")
    waking = [(t, value) for t, value in zip(time, out) if wake <= t <= wake + 30e-6]
    if len(waking) < 3:
        raise ExtractionError("too few points after the wake")
    peak_time = max(waking, key=lambda point: point[1])[0]
    dip = min(value for t, value in zip(time, out) if peak_time <= t <= wake + 150e-6)
    after = value_at(time, out, release + 150e-6)
    return {"out_pd_v": sum(asleep) / len(asleep), "wake_dip_v": dip - level,
            "release_step_v": (after - level) / gain}


# Model response

def lockin_amplitude(time, values, frequency, start, stop):
    """Amplitude of one frequency over whole periods from start."""
    periods = math.floor((stop - start) * frequency)
    if periods < 1:
        raise ExtractionError("the window holds no whole period")
    stop = start + periods / frequency
    inside = [(t, v) for t, v in zip(time, values) if start <= t < stop]
    if len(inside) < 8 * periods:
        raise ExtractionError("too few points a period")
    mean = sum(v for _, v in inside) / len(inside)
    real = sum((v - mean) * math.cos(2 * math.pi * frequency * t) for t, v in inside)
    imag = sum((v - mean) * math.sin(2 * math.pi * frequency * t) for t, v in inside)
    return 2 * math.hypot(real, imag) / len(inside)


def step_increments(time, values, step_time):
    """Response increments from the last sample before a step on, with their times."""
    before = [index for index, t in enumerate(time) if t < step_time]
    if not before:
        raise ExtractionError("no sample before the step")
    first = before[-1]
    times = time[first + 1:]
    increments = [values[index] - values[index - 1] for index in range(first + 1, len(values))]
    if len(increments) < 10:
        raise ExtractionError("too few samples after the step")
    return times, increments


def step_gain(times, increments, step_v, frequency):
    """Frequency response from a step response, as the Fourier sum of its increments."""
    spacing = times[1] - times[0]
    if not spacing > 0 or abs(times[-1] - times[0] - spacing * (len(times) - 1)) > 1e-6 * (times[-1] - times[0]):
        raise ExtractionError("the step response is not evenly sampled")
    turn = cmath.exp(-2j * math.pi * frequency * spacing)
    phase = cmath.exp(-2j * math.pi * frequency * times[0])
    total = 0j
    for increment in increments:
        total += increment * phase
        phase *= turn
    return total / step_v


def lower_corner(time, values, step_time, step_v, reference_gain, low=0.01, high=30.0, settle_share=1e-3):
    """Lowest frequency at which a step response's gain reaches reference_gain / sqrt(2)."""
    times, increments = step_increments(time, values, step_time)
    jump = max(abs(sum(increments[:index + 1])) for index in range(min(len(increments), 50)))
    if abs(sum(increments)) > settle_share * jump:
        raise ExtractionError("the step response has not settled by the end of the run")
    level = reference_gain / math.sqrt(2)

    def gain(frequency):
        return abs(step_gain(times, increments, step_v, frequency))

    decades = math.log10(high / low)
    grid = [low * 10 ** (index / 10) for index in range(round(10 * decades) + 1)]
    previous = gain(grid[0])
    if previous >= level:
        raise ExtractionError(f"the gain is already {previous:g} at {low:g} Hz, above {level:g}")
    for below, above in zip(grid, grid[1:]):
        current = gain(above)
        if current >= level:
            for _ in range(24):
                middle = math.sqrt(below * above)
                if gain(middle) < level:
                    below = middle
                else:
                    above = middle
            return math.sqrt(below * above)
    raise ExtractionError(f"the gain never reaches {level:g} between {low:g} Hz and {high:g} Hz")


def pick_code(corners, target=TARGET_HZ):
    """Code whose corner is closest to the target in log distance, the lower code on a tie."""
    if len(corners) != CODES:
        raise ExtractionError(f"expected {CODES} corners, found {len(corners)}")
    for code, value in enumerate(corners):
        if not value > 0:
            raise ExtractionError(f"corner of code {code} is not positive")
    return min(range(CODES), key=lambda code: (abs(math.log(corners[code] / target)), code))


def error_pct(model, transistors):
    if not transistors > 0:
        raise ExtractionError("the transistors' corner is not positive")
    return 100 * abs(model - transistors) / transistors


# Netlist figures

def subcircuit_lines(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, lines = False, []
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
            continue
        if inside and fields[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise ExtractionError(f"the netlist has no subcircuit {name}")


def lna_capacitors(text):
    """MIM units and wire capacitance of C1 (inn to ain) and C2 (inn to lout) in the lna netlist."""
    pairs = {"c1": {"inn", "ain"}, "c2": {"inn", "lout"}}
    units = {"c1": 0, "c2": 0}
    wire = {"c1": 0.0, "c2": 0.0}
    sizes = set()
    for line in subcircuit_lines(text, "lna"):
        fields = line.split()
        device = fields[0].lower()
        if device.startswith("x") and any(field.lower() == "sky130_fd_pr__cap_mim_m3_1" for field in fields):
            nodes = {fields[1].lower(), fields[2].lower()}
            for key, pair in pairs.items():
                if nodes == pair:
                    units[key] += 1
                    size = dict(field.lower().split("=", 1) for field in fields[3:] if "=" in field)
                    sizes.add((spice_number(size["w"]), spice_number(size["l"])))
        elif device.startswith("c") and len(fields) >= 4:
            nodes = {fields[1].lower(), fields[2].lower()}
            for key, pair in pairs.items():
                if nodes == pair:
                    wire[key] += spice_number(fields[3])
    if units["c1"] == 0 or units["c2"] == 0:
        raise ExtractionError("the lna netlist has no MIM units for C1 or C2")
    if len(sizes) != 1:
        raise ExtractionError(f"C1 and C2 units differ in size: {sorted(sizes)}")
    return units, wire, sizes.pop()


def electrode_values(text):
    """Series resistance, interface capacitance and leakage of the bench's electrode model."""
    found = {}
    for line in subcircuit_lines(text, "electrode"):
        fields = line.split()
        found[fields[0].lower()] = spice_number(fields[3])
    try:
        return found["rspread"], found["cinterface"], found["rleak"]
    except KeyError as missing:
        raise ExtractionError(f"the electrode model has no {missing}") from None


# Runs

class Runner:
    def __init__(self, root, directory, header, netlist):
        self.root = root
        self.directory = directory
        self.fields = {"HEADER": header, "NETLIST": netlist, "ROOT": root, "DIR": directory}

    def ngspice(self, name, deck, fields=None):
        """Run one deck and return what it printed."""
        text = decks.fill(deck, {**self.fields, **(fields or {})})
        path = self.directory / f"{name}.sp"
        path.write_text(text)
        log = self.directory / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.directory, stdout=handle,
                                    stderr=subprocess.STDOUT)
        output = log.read_text()
        failures = [line for line in output.splitlines()
                    if line.strip().lower().startswith("error") or "aborted" in line or "too small" in line]
        if result.returncode != 0 or failures:
            raise ExtractionError(f"{name}: ngspice failed ({log}): {failures[:3] or result.returncode}")
        return printed_values(output)

    def command(self, name, arguments):
        log = self.directory / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(arguments, cwd=self.root, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise ExtractionError(f"{name}: {arguments[0]} failed ({log})")
        return log.read_text()


def progress(text):
    print(f"extract: {text}", flush=True)


def trim_lines(code):
    return decks.TRIM.replace("trim_code=7", f"trim_code={code}")


def extract_capacitors(runner, netlist_text):
    progress("C1 and C2 from the lna netlist and one MIM unit")
    units, wire, (width, length) = lna_capacitors(netlist_text)
    (unit_f,) = require(runner.ngspice("mim_unit", decks.MIM_UNIT, {"WIDTH": width, "LENGTH": length}),
                        ["unit_f"], "mim_unit")
    return {"c1_f": units["c1"] * unit_f + wire["c1"], "c2_f": units["c2"] * unit_f + wire["c2"]}


def extract_dac(runner):
    progress("trim dac, vpr and current at each code")
    runner.ngspice("dac", decks.DAC)
    codes, (vpr, current, *bits) = read_wrdata(runner.directory / "dac.txt", 6)
    if [round(code) for code in codes] != list(range(CODES)):
        raise ExtractionError("the dac sweep did not step the 16 codes")
    for code in range(CODES):
        levels = [bit[code] > bits[0][CODES - 1] / 2 for bit in bits]
        if sum(high << index for index, high in enumerate(levels)) != code:
            raise ExtractionError(f"the dac sweep set the wrong bits at code {code}")
    return vpr, current


def extract_pseudo_resistor(runner, vpr_codes, c1):
    low = min(vpr_codes) - PR_MARGIN_V
    high = max(vpr_codes) + PR_MARGIN_V
    points = math.ceil((high - low) / PR_STEP_V) + 1
    levels = [low + index * (high - low) / (points - 1) for index in range(points)]
    progress(f"pseudo-resistor conductance at {points} gate levels from {low:.3f} V to {high:.3f} V")
    steps = []
    for index, level in enumerate(levels):
        steps += [f"alter vvpr dc = {level:.6f}", "op", f"ac lin 1 {PR_FREQUENCY_HZ} {PR_FREQUENCY_HZ}",
                  "let inverse = v(ain)/v(lout)", f"let inverse_imag_{index} = imag(inverse)",
                  f"print inverse_imag_{index}", "destroy all"]
    printed = runner.ngspice("pseudo_resistor", decks.PSEUDO_RESISTOR, {"STEPS": "\n".join(steps)})
    inverse = require(printed, [f"inverse_imag_{index}" for index in range(points)], "pseudo_resistor")
    return levels, [conductance(PR_FREQUENCY_HZ, c1, value) for value in inverse]


def extract_loop(runner):
    progress("lna loop gain")
    printed = runner.ngspice("loop", decks.LOOP)
    names = ["loop_gain", "loop_gain_1khz_db", "loop_phase_1khz_deg"]
    return dict(zip(names, require(printed, names, "loop")))


def extract_output_stage(runner, vdd):
    progress("output stage gain, corner, range and slew")
    middle = vdd / 2
    printed = runner.ngspice("output_stage", decks.OUTPUT_STAGE,
                             {"SWEEP_LOW": f"{middle - 0.6:.4f}", "SWEEP_HIGH": f"{middle + 0.6:.4f}"})
    level, gain, corner = require(printed, ["out_level_v", "out_gain", "out_corner_hz"], "output_stage")
    sweep, (out,) = read_wrdata(runner.directory / "output_transfer.txt", 1)
    low, high = linear_range(sweep, out, middle, gain)
    time, (step,) = read_wrdata(runner.directory / "output_step.txt", 1)
    slew = rise_slope(time, step, 10e-6)
    return {"out_gain": gain, "out_corner_hz": corner, "out_level_v": level, "out_slew_v_per_s": slew,
            "out_low_v": low, "out_high_v": high}


def extract_switches(runner):
    progress("switch on resistances")
    setups = {
        "rec_on_ohm": ("high_rec=1 high_drive=0 high_discharge=0 elec_ohm=1", "iforce_ain", "v(ain)-v(elec)"),
        "drive_on_ohm": ("high_rec=0 high_drive=1 high_discharge=0 elec_ohm=1", "iforce_ain",
                         "v(ain)-v(xsh.buf)"),
        "discharge_on_ohm": ("high_rec=0 high_drive=0 high_discharge=1 elec_ohm=1meg", "iforce_elec",
                             "(v(elec)-v(xsh.buf))/(1 - (v(elec)-v(ref))/(1e6*force_now))"),
    }
    steps = []
    for name, (params, source, drop) in setups.items():
        steps += [f"alterparam {assignment}" for assignment in params.split()] + ["reset"]
        for sign, label in ((1, "plus"), (-1, "minus")):
            force = sign * SWITCH_FORCE_A
            steps += [f"alter {source} dc = {force:g}", "op", f"let force_now = {force:g}",
                      f"let {name}_{label} = ({drop})", f"print {name}_{label}", "destroy all"]
    printed = runner.ngspice("switches", decks.SWITCHES, {"STEPS": "\n".join(steps)})
    values = {}
    for name in setups:
        plus, minus = require(printed, [f"{name}_plus", f"{name}_minus"], "switches")
        values[name] = (plus - minus) / (2 * SWITCH_FORCE_A)
        if not values[name] > 0:
            raise ExtractionError(f"{name} is not positive")
    return values


def extract_hold(runner, vdd, series_ohm, interface_f, discharge_ohm):
    progress("hold level, droop and restore through the buffer")
    steps = []
    for index, offset in enumerate(HOLD_OFFSETS):
        stop = TEND if index == len(HOLD_OFFSETS) - 1 else TLIFT
        steps += [f"alterparam elec_offset={offset}", "reset", f"tran 0.5u {stop:g}",
                  f"wrdata {runner.directory}/hold_{index}.txt v(elec) v(xdut.xsh.buf) v(xelec.interface)",
                  "destroy all"]
    runner.ngspice("hold", decks.HOLD, {"STEPS": "\n".join(steps), "TRIM": trim_lines(7),
                                         "THOLD": f"{THOLD:g}", "TLIFT": f"{TLIFT:g}",
                                         "TDISCHARGE": f"{TDISCHARGE:g}"})
    middle = vdd / 2
    samples, levels, droops = [], [], []
    for index in range(len(HOLD_OFFSETS)):
        time, (elec, buf, interface) = read_wrdata(runner.directory / f"hold_{index}.txt", 3)
        samples.append(value_at(time, elec, THOLD) - middle)
        early = value_at(time, buf, THOLD + 30e-6)
        late = value_at(time, buf, TLIFT - 1e-6)
        levels.append(early - middle)
        droops.append((late - early) / (TLIFT - 1e-6 - THOLD - 30e-6))
    gain, offset = line_fit(samples, levels)

    # Take the buffer's limit and output resistance from the restore, once C1's charge has shared
    inside = [index for index, t in enumerate(time) if TDISCHARGE + 5e-6 <= t <= TEND]
    limit = max(abs(elec[index] - interface[index]) / series_ohm for index in inside)
    tail_time = [time[index] for index in inside]
    tail = [interface[index] for index in inside]
    tau = decay_time_constant(tail_time, tail, tail_time[0])
    buffer_ohm = tau / interface_f - series_ohm - discharge_ohm
    if not buffer_ohm > 0:
        raise ExtractionError(f"the buffer's output resistance of {buffer_ohm:g} Ohm is not positive")
    return {"hold_gain": gain, "hold_offset_v": offset, "hold_droop_v_per_s": sum(droops) / len(droops),
            "buffer_out_ohm": buffer_ohm, "buffer_max_a": limit}


def extract_wake(runner, gain):
    progress("wake from power-down")
    printed = runner.ngspice("wake", decks.WAKE, {"TRIM": trim_lines(7)})
    (level,) = require(printed, ["recording_out"], "wake")
    time, (out,) = read_wrdata(runner.directory / "wake.txt", 1)
    return wake_figures(time, out, level, TWAKE, TRELEASE, gain)


def extract_noise(runner):
    progress("input-referred noise")
    printed = runner.ngspice("noise", decks.NOISE, {"NOISE_LOW": f"{NOISE_LOW_HZ:g}",
                                                     "NOISE_HIGH": f"{NOISE_HIGH_HZ:g}"})
    (noise,) = require(printed, ["noise_vrms"], "noise")
    return {"noise_vrms": noise, "noise_low_hz": NOISE_LOW_HZ, "noise_high_hz": NOISE_HIGH_HZ}


def write_parameters(path, title, values):
    lines = [f"# {title}"]
    for name, value in values.items():
        if not math.isfinite(value):
            raise ExtractionError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def extract(runner, vdd):
    """Run the block benches and return the parameters and the dac currents."""
    root = runner.root
    netlist_text = Path(runner.fields["NETLIST"]).read_text()
    series_ohm, interface_f, leak_ohm = electrode_values((root / "benches" / "electrode.spice").read_text())

    values = {"electrode_series_ohm": series_ohm, "electrode_cap_f": interface_f, "electrode_leak_ohm": leak_ohm}
    values |= extract_switches(runner)
    capacitors = extract_capacitors(runner, netlist_text)
    vpr_codes, dac_current = extract_dac(runner)
    levels, siemens = extract_pseudo_resistor(runner, vpr_codes, capacitors["c1_f"])
    output = extract_output_stage(runner, vdd)
    values |= extract_hold(runner, vdd, series_ohm, interface_f, values["discharge_on_ohm"])
    values |= capacitors
    values |= extract_loop(runner)
    values |= extract_wake(runner, output["out_gain"])
    values["pr_points"] = len(levels)
    for index, (level, value) in enumerate(zip(levels, siemens)):
        values[f"pr_vpr_{index}"] = level
        values[f"pr_siemens_{index}"] = value
    for code, level in enumerate(vpr_codes):
        values[f"vpr_code_{code}"] = level
    values |= output
    values |= extract_noise(runner)
    return values, dac_current


# Model runs

def run_model(runner, parameters, mode, step_ns, seconds, name):
    """Run the 16-code testbench in Icarus and return time, source and each code's output."""
    root = runner.root
    binary = runner.directory / f"{name}.vvp"
    data = runner.directory / f"{name}.txt"
    runner.command(f"{name}_compile", ["iverilog", "-g2012", "-o", str(binary),
                                       f"-Pfusrec_trim_tb.StepNs={step_ns}", f"-Pfusrec_trim_tb.Mode={mode}",
                                       str(root / "model" / "fusrec.sv"), str(root / "model" / "trim_tb.sv")])
    runner.command(name, ["vvp", "-n", str(binary), f"+params={parameters}", "+noise=0", f"+out={data}",
                          f"+seconds={seconds}"])
    columns = read_columns(data, 2 + CODES)
    return columns[0], columns[1], columns[2:]


def model_corners(runner, parameters):
    """Each code's lower corner, from a step response against the gain of a 1 kHz tone."""
    progress("model at 16 codes, 1 kHz tone")
    time, _, outs = run_model(runner, parameters, 1, TONE_RUN_NS, TONE_RUN_S, "model_tone")
    references = [lockin_amplitude(time, out, 1e3, TONE_RUN_S / 2, TONE_RUN_S) / SOURCE_V for out in outs]
    progress("model at 16 codes, step response")
    time, source, outs = run_model(runner, parameters, 0, STEP_RUN_NS, STEP_RUN_S, "model_step")
    step_time = next(t for t, value in zip(time, source) if value != 0)
    corners = [lower_corner(time, out, step_time, SOURCE_V, reference) for out, reference in zip(outs, references)]
    return corners, references


def main():
    try:
        environment = os.environ
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise ExtractionError(f"not run by signoff: {', '.join(missing)} unset")
        root = Path.cwd()
        directory = Path(environment["SIGNOFF_DIR"])
        corner = environment["SIGNOFF_CORNER"]
        temperature = float(environment["SIGNOFF_TEMP"])
        vdd = float(environment["SIGNOFF_VDD"])

        runner = Runner(root, directory, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        values, dac_current = extract(runner, vdd)
        title = (f"written by model/extract.py under signoff sim signoff/fusrec.toml model --corner {corner} "
                 f"--samples 0 (corner {corner}, {vdd:g} V, {temperature:g} C)")
        parameters = directory / "params.txt"
        write_parameters(parameters, title, values)
        progress(f"parameters in {parameters}")
        for code, current in enumerate(dac_current):
            print(f"dac_code{code}_pa = {current * 1e12:.6g}")

        corners, references = model_corners(runner, parameters)
        code = pick_code(corners)
        for index, value in enumerate(corners):
            print(f"f_low_code{index}_hz = {value:.6g}")
        progress(f"transistor channel at code {code}")
        printed = runner.ngspice("channel", decks.CHANNEL, {"CODE": code})
        (transistors,) = require(printed, ["transistor_f_low_hz"], "channel")
        print(f"gain_db = {20 * math.log10(references[code]):.6g}")
        print(f"code = {code}")
        print(f"f_low_hz = {corners[code]:.6g}")
        print(f"transistor_f_low_hz = {transistors:.6g}")
        print(f"f_low_error_pct = {error_pct(corners[code], transistors):.6g}")
    except (OSError, ExtractionError, ValueError, KeyError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
