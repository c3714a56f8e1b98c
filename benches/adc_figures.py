#!/usr/bin/env python3
"""ADC samples against the output of the same channel without the ADC's kick."""

import argparse
import os
import re
import sys

import figures
from figures import FigureError

MIN_SAMPLES = 20


def tran_stop(path):
    """Stop time of the deck's tran line."""
    with open(path) as deck:
        found = re.findall(r"^\s*tran\s+\S+\s+(\S+)", deck.read(), flags=re.M | re.I)
    if len(found) != 1:
        raise FigureError(f"{path}: expected one tran line, found {len(found)}")
    return figures.spice_number(found[0])


def sample_instants(params, stop):
    """End of every acquisition from adc_first to stop."""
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
            instants.append(instant)
        index += 1
    return instants


def sampling_figures(time, held, unkicked, params, stop, gain=figures.NOMINAL_GAIN):
    """Worst input-referred distance between each held sample and the unkicked output."""
    if time[-1] < stop * (1 - 1e-9):
        raise FigureError(f"the waveform ends at {time[-1]:g} s, before the tran stop of {stop:g} s")
    instants = sample_instants(params, stop)
    if len(instants) < MIN_SAMPLES:
        raise FigureError(f"only {len(instants)} samples to judge, at least {MIN_SAMPLES} needed")
    errors = [(figures.value_at(time, held, t) - figures.value_at(time, unkicked, t)) / gain * 1e6
              for t in instants]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {
        "samples": len(errors),
        "worst_uv": abs(errors[worst]),
        "worst_signed_uv": errors[worst],
        "worst_at_ms": instants[worst] * 1e3,
        "mean_uv": sum(errors) / len(errors),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        deck = os.path.join(args.dir, "run.sp")
        params = figures.deck_params(deck)
        stop = tran_stop(deck)
        print(f"adc: reading adc.txt to {stop:g} s", file=sys.stderr)
        time, (held, unkicked) = figures.read_wrdata(os.path.join(args.dir, "adc.txt"), 2)
        result = sampling_figures(time, held, unkicked, params, stop)
    except (OSError, FigureError, KeyError) as error:
        print(f"adc_figures: {error}", file=sys.stderr)
        return 1
    print(f"adc: judged {result['samples']} samples", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
