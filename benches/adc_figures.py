#!/usr/bin/env python3
"""ADC samples against the output of the same channel without the ADC's kick."""

import argparse
import os
import re
import sys

import figures
from figures import FigureError

MIN_SAMPLES = 20

# Levels at which the multiplexed ADC returns its capacitor, in the order of benches/adc.spice
ARRIVALS = ("vss", "half", "top")


def tran_stop(path):
    """Stop time of the deck's tran line."""
    with open(path) as deck:
        found = re.findall(r"^\s*tran\s+\S+\s+(\S+)", deck.read(), flags=re.M | re.I)
    if len(found) != 1:
        raise FigureError(f"{path}: expected one tran line, found {len(found)}")
    return figures.spice_number(found[0])


def sample_instants(params, stop, with_index=False):
    """End of every acquisition from adc_first to stop, with its acquisition's index if asked."""
    period = params["adc_period"]
    start = params["adc_start"]
    acquire = params["adc_acquire"]
    first = params["adc_first"]
    if not 0 < acquire < period:
        raise FigureError(f"acquisition of {acquire:g} s does not fit a {period:g} s period")
    instants = []
    index = 0
    while True:
        instant = start + index * period + acquire
        if instant > stop:
            break
        if instant >= first:
            instants.append((index, instant) if with_index else instant)
        index += 1
    return instants


def sampling_figures(time, held, unkicked, params, stop, gain=figures.NOMINAL_GAIN, arrivals=1):
    """Worst input-referred distance between each held sample and the unkicked output.

    With arrivals of 3, acquisition k takes the capacitor from ARRIVALS[k % 3], and
    the worst of each level is given as well.
    """
    if time[-1] < stop * (1 - 1e-9):
        raise FigureError(f"the waveform ends at {time[-1]:g} s, before the tran stop of {stop:g} s")
    if arrivals not in (1, len(ARRIVALS)):
        raise FigureError(f"arrivals must be 1 or {len(ARRIVALS)}, not {arrivals}")
    indexed = sample_instants(params, stop, with_index=True)
    instants = [instant for _index, instant in indexed]
    if len(instants) < MIN_SAMPLES:
        raise FigureError(f"only {len(instants)} samples to judge, at least {MIN_SAMPLES} needed")
    errors = [(figures.value_at(time, held, t) - figures.value_at(time, unkicked, t)) / gain * 1e6
              for t in instants]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    result = {
        "samples": len(errors),
        "worst_uv": abs(errors[worst]),
        "worst_signed_uv": errors[worst],
        "worst_at_ms": instants[worst] * 1e3,
        "mean_uv": sum(errors) / len(errors),
    }
    if arrivals > 1:
        for level, name in enumerate(ARRIVALS):
            chosen = [error for (index, _instant), error in zip(indexed, errors) if index % arrivals == level]
            if not chosen:
                raise FigureError(f"no sample takes the capacitor from {name}")
            result[f"worst_from_{name}_uv"] = max(abs(error) for error in chosen)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--bench", default="adc", help="name of the bench and of its wrdata file")
    parser.add_argument("--arrivals", type=int, default=1, help="levels the capacitor arrives from in turn")
    args = parser.parse_args(argv)
    try:
        deck = os.path.join(args.dir, "run.sp")
        params = figures.deck_params(deck)
        stop = tran_stop(deck)
        print(f"{args.bench}: reading {args.bench}.txt to {stop:g} s", file=sys.stderr)
        time, (held, unkicked) = figures.read_wrdata(os.path.join(args.dir, f"{args.bench}.txt"), 2)
        result = sampling_figures(time, held, unkicked, params, stop, arrivals=args.arrivals)
    except (OSError, FigureError, KeyError) as error:
        print(f"adc_figures: {error}", file=sys.stderr)
        return 1
    print(f"{args.bench}: judged {result['samples']} samples", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
