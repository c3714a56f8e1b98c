#!/usr/bin/env python3
"""Results table for the README."""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]


def margin(value, row):
    """Distance to the nearer bound, negative when outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f">= {row['min']:g} {unit}".strip()
    return f"<= {row['max']:g} {unit}".strip()


def main(values_path, pending_path=ROOT / "signoff/pending"):
    config = tomllib.loads((ROOT / "signoff/fusrec.toml").read_text())
    rows = tomllib.loads((ROOT / "signoff/fusrec.limits.toml").read_text())["spec"]
    rows += config.get("spec", [])

    # signoff calls a bench's netlist schematic unless every block in it is drawn
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    label = {"schematic": f"{', '.join(drawn)} extracted, rest schematic"} if drawn else {}
    # Command benches that simulate no SPICE netlist name what they ran on
    command_label = {"logic": "RTL in Icarus", "flow": "routed sequencer", "model.f_low_hz": "model",
                     "model.f_low_error_pct": "model against lna extracted, rest schematic"}
    pending = {}
    for line in pathlib.Path(pending_path).read_text().splitlines():
        if line.strip():
            key = line.split()[0]
            pending[key] = line[len(key):].strip()

    # Gather values by row and corner
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["netlist"]))
    if not values:
        sys.exit(f"no values in {values_path}")

    print("| Row | Limit | tt | slow | fast | Netlist | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        cells, netlists, worst = [], set(), None
        for corner in CORNERS:
            if corner not in found:
                cells.append("")
                continue
            value, netlist = min(found[corner], key=lambda item: margin(item[0], row))
            netlists.add(command_label.get(row["figure"], command_label.get(row["figure"].split(".")[0],
                                                                             label.get(netlist, netlist))))
            cells.append(f"{value:.4g}")
            worst = value if worst is None or margin(value, row) < margin(worst, row) else worst
        key = f"fusrec:spec:{name}"
        if worst is None:
            status = "not built, pending" if key in pending else "not measured"
        else:
            status = "met" if margin(worst, row) >= 0 else "missed"
            if row.get("stretch"):
                status += " (stretch)"
            if key in pending:
                status += ", pending"
        print(f"| {name} | {limit_text(row)} | " + " | ".join(cell or "-" for cell in cells)
              + f" | {', '.join(sorted(netlists)) or '-'} | {status} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/fusrec/spec/values.csv",
         *sys.argv[2:3])
