#!/usr/bin/env python3
"""Recovery and test spikes of the model's long recording."""

import argparse
import csv
import math
import sys
from pathlib import Path

SPIKE_V = 100e-6
RESIDUAL_LIMIT_UV = 200.0
SPIKE_LIMIT_DB = 1.0


class RecordingError(Exception):
    pass


def read_log(path):
    """Rows of the testbench's log, grouped by kind and index."""
    groups = {"b": {}, "r": {}, "s": {}}
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "#":
                header = fields
                continue
            kind = fields[0]
            width = 5 if kind == "s" else 4
            if kind not in groups or len(fields) != width:
                raise RecordingError(f"{path}:{number}: unparsed line")
            try:
                index = int(fields[1])
                values = [float(field) for field in fields[2:]]
            except ValueError:
                raise RecordingError(f"{path}:{number}: unparsed line") from None
            if not all(math.isfinite(value) for value in values):
                raise RecordingError(f"{path}:{number}: value that is not finite")
            groups[kind].setdefault(index, []).append(values)
    if header is None:
        raise RecordingError(f"{path}: no header line")
    return groups


def mean(rows, column=1):
    if not rows:
        raise RecordingError("an empty window")
    return sum(row[column] for row in rows) / len(rows)


def fit_amplitude(rows, settle=100e-6):
    """Gain of out on the spike's template, from the two plateaus once the output has settled.

    Only samples whose template has held its level for settle seconds count, because the
    channel's upper corner leaves the output tens of microseconds behind each edge.
    """
    plateaus = {1: [], -1: []}
    held_since = rows[0][0] if rows else 0.0
    for index, (time, out, template) in enumerate(rows):
        if index and template != rows[index - 1][2]:
            held_since = time
        if template != 0 and time - held_since >= settle:
            plateaus[1 if template > 0 else -1].append((out, template))
    if min(len(plateau) for plateau in plateaus.values()) < 10:
        raise RecordingError("a spike window has too few settled points on a plateau")
    outs = {sign: sum(out for out, _ in plateau) / len(plateau) for sign, plateau in plateaus.items()}
    levels = {sign: sum(level for _, level in plateau) / len(plateau) for sign, plateau in plateaus.items()}
    return (outs[1] - outs[-1]) / (levels[1] - levels[-1])


def analyse(groups):
    """Gain from the reference spikes, then each stimulus's residual and spike, input-referred.

    The channel inverts, so the gain is signed and a residual keeps the sign of the input that
    would give it.
    """
    references = [fit_amplitude(rows) for index, rows in groups["s"].items() if index < 0]
    if not references:
        raise RecordingError("no reference spike before the train")
    gain = sum(references) / len(references)
    if gain == 0 or any(reference * gain <= 0 for reference in references):
        raise RecordingError("the reference spikes gave no consistent gain")
    stimuli = sorted(index for index in groups["b"] if index >= 0)
    if not stimuli:
        raise RecordingError("no stimulus in the log")
    results = []
    for index in stimuli:
        if index not in groups["r"] or index not in groups["s"]:
            raise RecordingError(f"stimulus {index} has no recovery or spike window")
        residual = (mean(groups["r"][index]) - mean(groups["b"][index])) / gain
        ratio = fit_amplitude(groups["s"][index]) / gain
        if not ratio > 0:
            raise RecordingError(f"the spike after stimulus {index} has no gain of the reference's sign")
        change = 20 * math.log10(ratio)
        results.append({"stimulus": index, "time_s": groups["b"][index][-1][0], "residual_uv": residual * 1e6,
                        "spike_uv": SPIKE_V * 10 ** (change / 20) * 1e6, "spike_change_db": change})
    return gain, results


def worst(results, key):
    """Entry with the largest magnitude of key, the earlier one on a tie."""
    return max(results, key=lambda entry: (abs(entry[key]), -entry["stimulus"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path)
    parser.add_argument("--csv", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        print(f"recording: reading {args.log}", flush=True)
        gain, results = analyse(read_log(args.log))
    except (OSError, RecordingError) as error:
        print(f"recording: {error}", file=sys.stderr)
        return 2
    with open(args.csv, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)

    residual = worst(results, "residual_uv")
    spike = worst(results, "spike_change_db")
    print(f"recording: gain from the reference spikes {gain:.2f} ({20 * math.log10(abs(gain)):.2f} dB)")
    print(f"recording: {len(results)} stimuli, every residual and spike in {args.csv}")
    for first in range(0, len(results), 100):
        block = results[first:first + 100]
        print(f"recording: stimuli {block[0]['stimulus']} to {block[-1]['stimulus']}: worst residual "
              f"{worst(block, 'residual_uv')['residual_uv']:.1f} uV, spikes "
              f"{min(entry['spike_uv'] for entry in block):.1f} uV to {max(entry['spike_uv'] for entry in block):.1f} uV")
    print(f"recording: worst residual {residual['residual_uv']:.1f} uV after stimulus {residual['stimulus']} "
          f"(limit {RESIDUAL_LIMIT_UV:g} uV)")
    print(f"recording: worst spike change {spike['spike_change_db']:.3f} dB after stimulus {spike['stimulus']} "
          f"(limit {SPIKE_LIMIT_DB:g} dB)")
    missed = abs(residual["residual_uv"]) > RESIDUAL_LIMIT_UV or abs(spike["spike_change_db"]) > SPIKE_LIMIT_DB
    print("recording: " + ("a limit is missed" if missed else "every stimulus within the limits"))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
