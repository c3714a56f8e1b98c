#!/usr/bin/env python3
"""Lower corner of the model at every code and temperature."""

import argparse
import csv
import sys
from pathlib import Path

import extract
from extract import ExtractionError

TRIMMED_RANGE_HZ = (0.5, 2.0)
STRETCH_RANGE_HZ = (0.3, 3.0)


def parameter_files(entries):
    """Temperature and file of each TEMP=FILE argument, in the order given."""
    files = {}
    for entry in entries:
        temperature, separator, path = entry.partition("=")
        if not separator or not path:
            raise ExtractionError(f"expected TEMP=FILE, found {entry!r}")
        try:
            files[float(temperature)] = Path(path)
        except ValueError:
            raise ExtractionError(f"not a temperature: {temperature!r}") from None
    return files


def judge(value, limits):
    return "met" if limits[0] <= value <= limits[1] else "missed"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", required=True, metavar="TEMP=FILE")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--trim-at", type=float, default=37.0)
    parser.add_argument("--code-file", type=Path)
    args = parser.parse_args(argv)
    try:
        files = parameter_files(args.params)
        if args.trim_at not in files:
            raise ExtractionError(f"no parameter file at {args.trim_at:g} C, where the code is chosen")
        args.dir.mkdir(parents=True, exist_ok=True)
        runner = extract.Runner(Path.cwd(), args.dir.resolve(), "", "")
        corners = {}
        for temperature, path in files.items():
            print(f"trim: model at {temperature:g} C from {path}", flush=True)
            corners[temperature], _ = extract.model_corners(runner, path.resolve())
        code = extract.pick_code(corners[args.trim_at])
    except (OSError, ExtractionError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    temperatures = list(files)
    with open(args.dir / "corners.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"f_low_{temperature:g}c_hz" for temperature in temperatures])
        for index in range(extract.CODES):
            writer.writerow([index] + [f"{corners[temperature][index]:.6g}" for temperature in temperatures])
    print("trim: code " + "".join(f"{temperature:>10g} C" for temperature in temperatures))
    for index in range(extract.CODES):
        mark = "  <- chosen" if index == code else ""
        print(f"trim: {index:4d} " + "".join(f"{corners[t][index]:10.4f} Hz" for t in temperatures) + mark)
    print(f"trim: code {code} chosen at {args.trim_at:g} C, closest to {extract.TARGET_HZ:g} Hz in log distance")
    missed = False
    for temperature in temperatures:
        limits = TRIMMED_RANGE_HZ if temperature == args.trim_at else STRETCH_RANGE_HZ
        verdict = judge(corners[temperature][code], limits)
        missed |= verdict == "missed"
        print(f"trim: at {temperature:g} C the code gives {corners[temperature][code]:.4f} Hz "
              f"({limits[0]:g} Hz to {limits[1]:g} Hz, {verdict})")
    if args.code_file:
        args.code_file.write_text(f"{code}\n")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
