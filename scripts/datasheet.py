#!/usr/bin/env python3
"""Datasheet plots and characteristics table from a sign-off run."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
NOMINAL_GAIN = 89.1
RECOVERY_NAMES = ["out", "elec", "blank", "pd", "track", "rec", "drive", "discharge", "rst", "lout"]


class DatasheetError(Exception):
    pass


def run_folder(spec, bench, corner):
    """The nominal run of a bench at a corner, or its first mismatch sample."""
    for name in (corner, f"{corner}_temp_37", f"{corner}_sample_1"):
        folder = spec / bench / name
        if folder.is_dir():
            return folder
    raise DatasheetError(f"no run of {bench} at {corner} under {spec}")


def read_columns(path, columns):
    """Read an ngspice wrdata file into lists of x and y values."""
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    try:
        return figures.read_wrdata(path, columns)
    except figures.FigureError as error:
        raise DatasheetError(str(error)) from None


def plot_gain(spec, path):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        frequency, (gain, phase) = read_columns(run_folder(spec, "gain", corner) / "gain.txt", 2)
        gain_axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner])
    gain_axis.set_ylabel("out / elec (dB)")
    gain_axis.set_ylim(0, 45)
    gain_axis.legend()
    gain_axis.grid(True, which="both", alpha=0.3)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_noise(spec, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        frequency, (density,) = read_columns(run_folder(spec, "noise", corner) / "noise_density.txt", 1)
        axis.loglog(frequency, [value * 1e9 for value in density], color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_recovery(spec, path):
    folder = run_folder(spec, "recovery", "tt")
    time, columns = read_columns(folder / "recovery.txt", len(RECOVERY_NAMES))
    waves = dict(zip(RECOVERY_NAMES, columns))
    try:
        baseline = figures.recording_level_from_log(folder / "run.log", "recording_out")
    except (OSError, figures.FigureError) as error:
        raise DatasheetError(str(error)) from None
    milliseconds = [t * 1e3 for t in time]
    figure, (out_axis, elec_axis, control_axis) = plt.subplots(
        3, 1, figsize=(7, 6.5), sharex=True, gridspec_kw={"height_ratios": [2, 1.2, 2]})

    # Show out from the wake onwards, input-referred about its recording level
    start = next(index for index, t in enumerate(time) if t >= 0.5e-3)
    out_axis.plot(milliseconds[start:], [(v - baseline) / NOMINAL_GAIN * 1e6 for v in waves["out"][start:]])
    out_axis.set_ylabel("out, input-referred (uV)")
    out_axis.set_ylim(-250, 250)
    out_axis.grid(True, alpha=0.3)
    elec_axis.plot(milliseconds, waves["elec"], color="tab:orange")
    elec_axis.set_ylabel("elec (V)")
    elec_axis.grid(True, alpha=0.3)
    for offset, name in enumerate(["blank", "pd", "track", "rec", "drive", "discharge", "rst"]):
        top = max(waves[name]) or 1.0
        control_axis.plot(milliseconds, [offset * 1.5 + value / top for value in waves[name]])
        control_axis.text(milliseconds[-1] * 1.005, offset * 1.5 + 0.3, name, fontsize=8)
    control_axis.set_yticks([])
    control_axis.set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


NETLISTS = {"logic": "RTL in Icarus", "flow": "routed sequencer", "model.f_low_error_pct": "model against transistors",
            "model.f_low_hz": "model"}
DRAWN_LABEL = "lna extracted, rest schematic"


def plot_trim(spec, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    styles = {"0c": ":", "run": "-", "70c": "--"}
    labels = {"0c": "0 C", "run": "37 C", "70c": "70 C"}
    for corner in CORNERS:
        log = run_folder(spec, "trim_sweep", corner) / "run.log"
        if not log.is_file():
            raise DatasheetError(f"missing {log}")
        try:
            corners = figures.sweep_corners(log.read_text())
        except figures.FigureError as error:
            raise DatasheetError(f"{log}: {error}") from None
        for label in ("0c", "run", "70c"):
            axis.semilogy(range(16), [corners[(label, code)] for code in range(16)], styles[label],
                          color=COLOURS[corner], marker=".", label=f"{corner} {labels[label]}")
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("lower corner (Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def characteristics(values_path):
    """Minimum, typical and maximum of every row over its corners and samples."""
    config = tomllib.loads((ROOT / "signoff/fusrec.toml").read_text())
    rows = tomllib.loads((ROOT / "signoff/fusrec.limits.toml").read_text())["spec"] + config.get("spec", [])
    found = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{values_path}: unparsed value for {record['row']}") from None
            found.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not found:
        raise DatasheetError(f"no values in {values_path}")
    lines = ["| Row | Limit | Min | Typ | Max | Unit | Netlist | Runs |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = found.get(row["name"])
        netlist = NETLISTS.get(row["figure"], NETLISTS.get(row["figure"].split(".")[0], DRAWN_LABEL))
        if not entries:
            lines.append(f"| {row['name']} | {limit(row)} | - | - | - | {row.get('unit', '')} | {netlist} | not measured |")
            continue
        numbers = [value for _, value, _ in entries]
        typical = [value for where, value, _ in entries if where.split()[0] == "tt"]
        typical_text = f"{sorted(typical)[len(typical) // 2]:.4g}" if typical else "-"
        lines.append(f"| {row['name']} | {limit(row)} | {min(numbers):.4g} | {typical_text} | {max(numbers):.4g} | "
                     f"{row.get('unit', '')} | {netlist} | {len(entries)} |")
    return "\n".join(lines)


SUPPLY_FREQUENCIES = [("100", "100 Hz"), ("1k", "1 kHz"), ("10k", "10 kHz"), ("100k", "100 kHz")]


def supply_rejection(spec):
    """Rejection of vdd at out and referred to elec, from the psrr bench's logs at each corner."""
    found = {}
    for corner in CORNERS:
        log = run_folder(spec, "psrr", corner) / "run.log"
        if not log.is_file():
            raise DatasheetError(f"missing {log}")
        for where, frequency, value in re.findall(r"^psrr_(out|input)_db_(\w+)\s*=\s*(\S+)\s*$",
                                                   log.read_text(), flags=re.M):
            try:
                found[(corner, where, frequency)] = float(value)
            except ValueError:
                raise DatasheetError(f"{log}: unparsed rejection {value!r}") from None
    lines = ["| Ripple on vdd | At out, tt | slow | fast | Input-referred, tt | slow | fast |",
             "|---|---|---|---|---|---|---|"]
    for key, label in SUPPLY_FREQUENCIES:
        cells = []
        for where in ("out", "input"):
            for corner in CORNERS:
                if (corner, where, key) not in found:
                    raise DatasheetError(f"no psrr_{where}_db_{key} at {corner}")
                cells.append(f"{found[(corner, where, key)]:.1f} dB")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


TABLE_MARKERS = ("<!-- generated by scripts/datasheet.py -->", "<!-- end of generated table -->")
SUPPLY_MARKERS = ("<!-- supply rejection, generated by scripts/datasheet.py -->",
                  "<!-- end of supply rejection -->")


def replace_table(path, table, markers=TABLE_MARKERS):
    """Put the table between a pair of generated-table markers of the datasheet."""
    begin, end = markers
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path} needs one pair of table markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{table}\n{end}{tail}")


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    return f"<= {row['max']:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/fusrec/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    try:
        for name, plot in (("gain", plot_gain), ("noise", plot_noise), ("recovery", plot_recovery),
                           ("trim", plot_trim)):
            print(f"datasheet: drawing {name}")
            plot(spec, out / f"datasheet_{name}.png")
        print("datasheet: writing the characteristics table")
        replace_table(out / "datasheet.md", characteristics(spec / "values.csv"))
        print("datasheet: writing the supply rejection")
        replace_table(out / "datasheet.md", supply_rejection(spec), SUPPLY_MARKERS)
    except (OSError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
