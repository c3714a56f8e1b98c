"""Checks of the real-number model in Icarus: its parameter file and its response."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

PARAMS = ROOT / "model" / "params_tt.txt"


def parameters():
    values = {}
    for line in PARAMS.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for name, step_ns, mode in (("step", 2e6, 0), ("tone", 2000.0, 1)):
        binary = folder / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-Pfusrec_trim_tb.StepNs={step_ns}",
                        f"-Pfusrec_trim_tb.Mode={mode}", str(ROOT / "model" / "fusrec.sv"),
                        str(ROOT / "model" / "trim_tb.sv")], check=True)
        built[name] = binary
    return built


def run(binary, folder, params_text=None, seconds=0.01, extra=()):
    arguments = ["vvp", "-n", str(binary), f"+out={folder / 'out.txt'}", f"+seconds={seconds}", "+noise=0", *extra]
    if params_text is not None:
        path = folder / "params.txt"
        path.write_text(params_text)
        arguments.append(f"+params={path}")
    return subprocess.run(arguments, capture_output=True, text=True)


def fails_with(result, message):
    return result.returncode != 0 and message in result.stdout + result.stderr


# Parameter file

def test_missing_plusarg_stops(binaries, tmp_path):
    assert fails_with(run(binaries["tone"], tmp_path), "no parameter file")


def test_missing_file_stops(binaries, tmp_path):
    result = run(binaries["tone"], tmp_path, extra=[f"+params={tmp_path / 'none.txt'}"])
    assert fails_with(result, "cannot open parameter file")


def test_garbled_lines_stop(binaries, tmp_path):
    text = PARAMS.read_text()
    for garbled in ("c1_f 1.08e-11x", "c1_f", "c1_f 1.08e-11 1.0", "c1_f nan"):
        broken = text.replace(f"c1_f {parameters()['c1_f']:.9g}", garbled)
        assert broken != text
        assert fails_with(run(binaries["tone"], tmp_path, broken), "is garbled")


def test_missing_unknown_or_repeated_parameter_stops(binaries, tmp_path):
    text = PARAMS.read_text()
    lines = text.splitlines()
    without = "\n".join(line for line in lines if not line.startswith("loop_gain "))
    assert fails_with(run(binaries["tone"], tmp_path, without), "gives no loop_gain")
    assert fails_with(run(binaries["tone"], tmp_path, text + "loop_gains 3\n"), "does not know")
    assert fails_with(run(binaries["tone"], tmp_path, text + "c2_f 1e-13\n"), "twice")


def test_vpr_outside_the_table_stops(binaries, tmp_path):
    text = PARAMS.read_text()
    value = parameters()["vpr_code_0"]
    broken = text.replace(f"vpr_code_0 {value:.9g}", "vpr_code_0 1.5")
    assert fails_with(run(binaries["tone"], tmp_path, broken), "outside the pseudo-resistor table")


def test_comments_and_blank_lines_are_read(binaries, tmp_path):
    text = "# header\n\n" + PARAMS.read_text().replace("\nc1_f", "\n   # note\nc1_f")
    assert run(binaries["tone"], tmp_path, text).returncode == 0


# Response

def test_gain_at_1khz_follows_its_equation(binaries, tmp_path):
    result = run(binaries["tone"], tmp_path, PARAMS.read_text(), seconds=0.02)
    assert result.returncode == 0, result.stdout
    columns = extract.read_columns(tmp_path / "out.txt", 18)
    gain = extract.lockin_amplitude(columns[0], columns[2 + 8], 1e3, 0.01, 0.02) / 1e-4

    # C1/C2 |T/(1+T)|, the electrode's divider, the output stage and its pole at 1 kHz
    values = parameters()
    loop = 10 ** (values["loop_gain_1khz_db"] / 20) * complex(math.cos(math.radians(values["loop_phase_1khz_deg"])),
                                                             math.sin(math.radians(values["loop_phase_1khz_deg"])))
    expected = (values["c1_f"] / values["c2_f"] * abs(loop / (1 + loop))
                * values["electrode_cap_f"] / (values["electrode_cap_f"] + values["c1_f"])
                * values["out_gain"] / math.hypot(1, 1e3 / values["out_corner_hz"]))
    assert gain == pytest.approx(expected, rel=2e-3)


def analytic_corner(corner, values, reference_hz=20.0):
    """-3 dB point of the amplifier's high-pass behind the electrode, whose leak lifts the gain below 1 Hz."""
    leak, interface, c1 = values["electrode_leak_ohm"], values["electrode_cap_f"], values["c1_f"]

    def gain(f):
        s = 2j * math.pi * f
        electrode = (1 + s * leak * interface) / (1 + s * leak * (interface + c1))
        return abs(electrode * (f / corner * 1j) / (1 + f / corner * 1j))

    level = gain(reference_hz) / math.sqrt(2)
    low, high = corner / 10, corner * 10
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) < level else (low, middle)
    return low


def test_lower_corner_follows_the_conductance_table(binaries, tmp_path):
    result = run(binaries["step"], tmp_path, PARAMS.read_text(), seconds=20)
    assert result.returncode == 0, result.stdout
    columns = extract.read_columns(tmp_path / "out.txt", 18)
    step_time = next(t for t, value in zip(columns[0], columns[1]) if value != 0)
    values = parameters()
    points = int(values["pr_points"])
    levels = [values[f"pr_vpr_{index}"] for index in range(points)]
    siemens = [values[f"pr_siemens_{index}"] for index in range(points)]
    found = []
    for code in (0, 8, 15):
        vpr = values[f"vpr_code_{code}"]
        low = max(index for index in range(points - 1) if levels[index] <= vpr)
        share = (vpr - levels[low]) / (levels[low + 1] - levels[low])
        conductance = math.exp(math.log(siemens[low]) + share * math.log(siemens[low + 1] / siemens[low]))
        corner = conductance / (2 * math.pi * values["c2_f"] * (1 + 1 / values["loop_gain"]))
        expected = analytic_corner(corner, values)

        # take the reference from 20 Hz, where neither corner acts
        times, increments = extract.step_increments(columns[0], columns[2 + code], step_time)
        reference = abs(extract.step_gain(times, increments, 1e-4, 20.0))
        found.append(extract.lower_corner(columns[0], columns[2 + code], step_time, 1e-4, reference))
        assert found[-1] == pytest.approx(expected, rel=3e-3)
    assert found[0] < found[1] < found[2]
