#!/usr/bin/env python3
"""Lower-corner trim of the fusrec channel."""

import argparse
import csv
import math
import sys

TARGET_HZ = 1.0
CODES = range(16)
COLUMNS = ("code", "time_s", "elec_v", "out_v")

# Tester stimulus
# After each code change the tester waits SETTLE_S for vpr to settle, pulses
# elec by STEP_V for WINDOW_S, and samples out every SAMPLE_STEP_S from
# FIRST_SAMPLE_S after each edge. The pseudo-resistor conducts more as lout
# rises, so the decay after a rising edge of elec is slower than after a
# falling one. Their geometric mean cancels that to first order, and a 50 uV
# step (about 5 mV at out) leaves the rest under 1 % at 37 C.
STEP_V = 50e-6
SETTLE_S = 0.2
WINDOW_S = 0.3
FIRST_SAMPLE_S = 5e-3
SAMPLE_STEP_S = 10e-3
REST_SAMPLES = 3

# Fit limits
# Rates are searched from 0.01 Hz to 100 Hz. A decay whose rms residual
# exceeds MAX_RESIDUAL of its amplitude is not a first-order response.
LOWEST_HZ = 0.01
HIGHEST_HZ = 100.0
MAX_RESIDUAL = 0.05
GRID_POINTS = 200


class TrimError(Exception):
    pass


def stimulus():
    """Sample instants after a code change, with the elec offset at each, and the two edge instants."""
    rising = SETTLE_S
    falling = SETTLE_S + WINDOW_S
    count = int(round((WINDOW_S - FIRST_SAMPLE_S) / SAMPLE_STEP_S))
    instants = [(rising - (REST_SAMPLES - index) * SAMPLE_STEP_S, 0.0) for index in range(REST_SAMPLES)]
    instants += [(rising + FIRST_SAMPLE_S + index * SAMPLE_STEP_S, STEP_V) for index in range(count)]
    instants += [(falling + FIRST_SAMPLE_S + index * SAMPLE_STEP_S, 0.0) for index in range(count)]
    return instants, rising, falling


def tester_time_s(codes):
    """Tester time for a number of codes: settling, then a pulse of two windows, each."""
    return codes * (SETTLE_S + 2 * WINDOW_S)


def read_samples(path):
    """{code: [(time, elec, out)]} from a CSV with the columns code, time_s, elec_v and out_v."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    rows = [row for row in rows if any(field.strip() for field in row)]
    if not rows:
        raise TrimError(f"{path}: empty file")
    header = tuple(field.strip() for field in rows[0])
    if header != COLUMNS:
        raise TrimError(f"{path}: header must be {','.join(COLUMNS)}, found {','.join(header)}")
    if len(rows) == 1:
        raise TrimError(f"{path}: no samples")
    samples = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise TrimError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(row)}")
        try:
            code = int(row[0])
            time, elec, out = (float(field) for field in row[1:])
        except ValueError:
            raise TrimError(f"{path}:{number}: unparsed line {','.join(row)}") from None
        if code not in CODES:
            raise TrimError(f"{path}:{number}: code {code} is outside 0 to 15")
        if not all(math.isfinite(value) for value in (time, elec, out)):
            raise TrimError(f"{path}:{number}: value is not finite")
        found = samples.setdefault(code, [])
        if found and time <= found[-1][0]:
            raise TrimError(f"{path}:{number}: time does not increase for code {code}")
        found.append((time, elec, out))
    return samples


def write_samples(path, samples, mode="w"):
    """Write {code: [(time, elec, out)]} in the format that read_samples takes."""
    with open(path, mode, newline="") as handle:
        writer = csv.writer(handle)
        if mode == "w" or handle.tell() == 0:
            writer.writerow(COLUMNS)
        for code, rows in samples.items():
            for time, elec, out in rows:
                writer.writerow([code, f"{time:.6f}", f"{elec:.6e}", f"{out:.9f}"])


def _residual(times, values, rate):
    """Least-squares asymptote and amplitude of c + A exp(-rate t) at a fixed rate, and the residual sum."""
    basis = [math.exp(-rate * (time - times[0])) for time in times]
    count = len(times)
    sum_basis = sum(basis)
    sum_square = sum(value * value for value in basis)
    sum_values = sum(values)
    sum_product = sum(b * v for b, v in zip(basis, values))
    determinant = count * sum_square - sum_basis * sum_basis
    if determinant <= 0:
        return math.inf, 0.0, 0.0
    amplitude = (count * sum_product - sum_basis * sum_values) / determinant
    asymptote = (sum_values - amplitude * sum_basis) / count
    error = sum((v - asymptote - amplitude * b) ** 2 for b, v in zip(basis, values))
    return error, asymptote, amplitude


def fit_decay(times, values):
    """Fit c + A exp(-k (t - t0)) and return (k, c, A, rms residual).

    The asymptote is free, so what is left of the previous code's response, which
    decays with the same time constant once vpr has settled, does not move k.
    """
    if len(times) < 5:
        raise TrimError(f"a decay needs at least 5 samples, found {len(times)}")
    if max(values) == min(values):
        raise TrimError("out does not change after an edge")
    low, high = math.log(2 * math.pi * LOWEST_HZ), math.log(2 * math.pi * HIGHEST_HZ)

    # Scan a log grid, then refine around its best point
    grid = [low + (high - low) * index / (GRID_POINTS - 1) for index in range(GRID_POINTS)]
    errors = [_residual(times, values, math.exp(point))[0] for point in grid]
    best = min(range(GRID_POINTS), key=errors.__getitem__)
    if best in (0, GRID_POINTS - 1):
        raise TrimError(f"no decay between {LOWEST_HZ:g} Hz and {HIGHEST_HZ:g} Hz")
    left, right = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if _residual(times, values, math.exp(inner_left))[0] < _residual(times, values, math.exp(inner_right))[0]:
            right = inner_right
        else:
            left = inner_left
    rate = math.exp((left + right) / 2)
    error, asymptote, amplitude = _residual(times, values, rate)
    return rate, asymptote, amplitude, math.sqrt(error / len(times))


def segments(samples):
    """Split one code's samples at each change of elec into (direction, times, outs)."""
    found = []
    for (_, elec_before, _), (time, elec, out) in zip(samples, samples[1:]):
        if elec != elec_before:
            found.append((1 if elec > elec_before else -1, [], []))
        if found:
            found[-1][1].append(time)
            found[-1][2].append(out)
    return found


def lower_corner(samples):
    """Lower corner in Hz of one code's pulse response, and the corner after each edge."""
    parts = segments(samples)
    by_direction = {1: [], -1: []}
    for direction, times, outs in parts:
        rate, _, amplitude, residual = fit_decay(times, outs)
        if residual > MAX_RESIDUAL * abs(amplitude):
            raise TrimError(f"the response after a {'rising' if direction > 0 else 'falling'} edge is not a "
                            f"first-order decay (rms residual {residual / abs(amplitude):.1%} of its amplitude)")
        by_direction[direction].append((rate / (2 * math.pi), amplitude))
    if not by_direction[1] or not by_direction[-1]:
        raise TrimError("the record needs a rising and a falling edge on elec")

    # Check that the two edges move out in opposite directions
    signs = {direction: {math.copysign(1, amplitude) for _, amplitude in found} for direction, found in by_direction.items()}
    if len(signs[1]) != 1 or len(signs[-1]) != 1 or signs[1] == signs[-1]:
        raise TrimError("out moves the same way after rising and falling edges of elec")

    means = {direction: math.exp(sum(math.log(corner) for corner, _ in found) / len(found))
             for direction, found in by_direction.items()}
    return math.sqrt(means[1] * means[-1]), means[1], means[-1]


def distance(corner, target=TARGET_HZ):
    return abs(math.log(corner / target))


def closest_code(corners, target=TARGET_HZ):
    """The code whose corner is closest to the target in log distance; the lower code on a tie."""
    if not corners:
        raise TrimError("no code was measured")
    return min(sorted(corners), key=lambda code: distance(corners[code], target))


def non_monotonic(corners):
    """Pairs of measured codes whose corners do not rise with the code."""
    ordered = sorted(corners)
    return [(low, high) for low, high in zip(ordered, ordered[1:]) if corners[high] <= corners[low]]


def check_bracket(corners, target=TARGET_HZ):
    """Fail unless the chosen code's neighbour on the other side of the target was measured."""
    code = closest_code(corners, target)
    neighbour = code + 1 if corners[code] < target else code - 1
    if neighbour in CODES and neighbour not in corners:
        raise TrimError(f"code {neighbour} was not measured, so code {code} ({corners[code]:.4g} Hz) "
                        f"is not shown to be the closest to {target:g} Hz")
    return code


def search(measure, target=TARGET_HZ, report=print):
    """Find the code closest to the target, measuring as few codes as a monotonic DAC allows.

    measure(code) returns that code's lower corner in Hz. The bisection relies on a
    corner that rises with the code. If the measured corners break that order,
    every code is measured and the closest is taken from all of them.
    """
    corners = {}

    def take(code):
        if code not in corners:
            corners[code] = measure(code)
        return corners[code]

    # Bisect for the lowest code at or above the target
    below, above = min(CODES) - 1, max(CODES) + 1
    while above - below > 1:
        middle = (below + above) // 2
        if take(middle) >= target:
            above = middle
        else:
            below = middle

    # Measure every code when the order is broken
    if broken := non_monotonic(corners):
        report("corner does not rise with the code at " + ", ".join(f"{low} and {high}" for low, high in broken)
               + ", so every code is measured")
        for code in CODES:
            take(code)
    return closest_code(corners, target), corners


def choose(samples, target=TARGET_HZ, report=print):
    """The corner of every code in a record, and the code closest to the target."""
    corners = {}
    for code in sorted(samples):
        corners[code], rising, falling = lower_corner(samples[code])
        report(f"code {code}: {corners[code]:.4g} Hz (after the rising edge {rising:.4g} Hz, "
               f"after the falling edge {falling:.4g} Hz)")

    # Check the order that a search relies on
    if len(corners) < len(CODES):
        report(f"{len(corners)} of {len(CODES)} codes measured, which relies on a lower corner that rises "
               "with the code (a monotonic DAC)")
    if broken := non_monotonic(corners):
        pairs = ", ".join(f"{low} and {high}" for low, high in broken)
        if len(corners) < len(CODES):
            raise TrimError(f"corner does not rise with the code at {pairs}; measure every code")
        report(f"corner does not rise with the code at {pairs}; the closest of all 16 codes is taken")
    return check_bracket(corners, target), corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the trim code from a tester record of out.")
    parser.add_argument("samples", help=f"CSV with the columns {', '.join(COLUMNS)}")
    parser.add_argument("--target", type=float, default=TARGET_HZ, help="lower corner to aim at, in Hz")
    args = parser.parse_args(argv)
    try:
        code, corners = choose(read_samples(args.samples), args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"test time: {len(corners)} codes x ({SETTLE_S:g} s settling + 2 x {WINDOW_S:g} s pulse and sampling) "
          f"= {tester_time_s(len(corners)):g} s")
    print(f"code = {code}")
    print(f"f_low_hz = {corners[code]:.6g}")
    print(f"codes_measured = {len(corners)}")
    print(f"test_time_s = {tester_time_s(len(corners)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
