#!/usr/bin/env python3
"""Top ten noise contributors, input-referred by the gain of the same run."""

import math
import os
import re
import sys

TOP = 10


def read_values(path):
    values = {}
    with open(path) as text:
        for line in text:
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not match:
                sys.exit(f"noise_devices: unparsed line in {path}: {line.rstrip()}")
            values[match.group(1)] = float(match.group(2))
    return values


def device_name(key):
    # onoise_total.m.xdut.xlna.xota.xsink_l.msky130_fd_pr__nfet_01v8 -> xlna.xota.xsink_l
    parts = key.split(".")[2:]
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    if parts and parts[-1].startswith("msky130_"):
        parts = parts[:-1]
    return ".".join(parts)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    gain_path = os.path.join(folder, "noise_gain.txt")
    noise_path = os.path.join(folder, "noise_devices.txt")
    for path in (gain_path, noise_path):
        if not os.path.isfile(path):
            sys.exit(f"noise_devices: missing {path}")

    # Read the gain and the integrated output noise of each device
    gain = read_values(gain_path).get("gain_vv")
    if not gain or gain <= 0:
        sys.exit("noise_devices: no gain_vv in noise_gain.txt")
    values = read_values(noise_path)
    total = values.get("onoise_total")
    if total is None:
        sys.exit("noise_devices: no onoise_total in noise_devices.txt")
    devices = {}
    for key, value in values.items():
        if key.startswith("onoise_total.m.") and key.count(".") >= 3 and key.split(".")[-1].startswith("msky130_"):
            devices[device_name(key)] = value
        elif re.fullmatch(r"onoise_total_r\w+", key) and not key.endswith(("_thermal", "_1overf")):
            devices[key[len("onoise_total_"):]] = value
    if not devices:
        sys.exit("noise_devices: no device lines in noise_devices.txt")
    print(f"noise_devices: {len(devices)} devices, gain {gain:.4g} V/V at 1 kHz")

    # Check that the devices add up to the total
    rss = math.sqrt(sum(value * value for value in devices.values()))
    print(f"devices_rss_uvrms = {1e6 * rss / gain:.6g}")
    print(f"total_uvrms = {1e6 * total / gain:.6g}")

    # Print the largest contributors in order
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:TOP]
    for rank, (name, value) in enumerate(ranked, 1):
        share = 100 * (value / total) ** 2
        print(f"rank {rank}: {name} {1e6 * value / gain:.4g} uVrms, {share:.1f}% of the power")
    for name, value in ranked:
        print(f"{name.replace('.', '_')}_uvrms = {1e6 * value / gain:.6g}")


if __name__ == "__main__":
    main()
