"""Known-answer tests of the README results table."""

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "results_table.py")
HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, body, pending="fusrec:spec:recovery  the recovery bench is not built\n"):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + body)
    pending_path = tmp_path / "pending"
    pending_path.write_text(pending)
    return subprocess.run([sys.executable, SCRIPT, str(values), str(pending_path)], capture_output=True, text=True)


def row_cells(output, name):
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == name:
            return cells
    raise AssertionError(f"no row {name} in\n{output}")


@pytest.mark.parametrize("order", [(39.8, 39.2), (39.2, 39.8)])
def test_gain_worst_is_nearest_bound_in_either_order(tmp_path, order):
    body = "".join(f"gain,tt sample {index + 1},{value},dB,schematic\n" for index, value in enumerate(order))
    result = table(tmp_path, body)
    assert result.returncode == 0, result.stderr
    cells = row_cells(result.stdout, "gain")
    assert cells[2] == "39.2"
    assert cells[3] == "-" and cells[4] == "-"
    assert cells[6] == "met"


@pytest.mark.parametrize("order", [(150.0, 250.0), (250.0, 150.0)])
def test_upper_bound_miss_is_reported(tmp_path, order):
    body = "".join(f"wake,{corner},{value},uV,schematic\n" for corner, value in zip(("slow", "fast"), order))
    result = table(tmp_path, body)
    cells = row_cells(result.stdout, "wake")
    assert sorted([cells[3], cells[4]]) == ["150", "250"]
    assert cells[6] == "missed"


def test_pending_row_without_values(tmp_path):
    result = table(tmp_path, "gain,tt,39.5,dB,schematic\n")
    assert row_cells(result.stdout, "recovery")[6] == "not built, pending"


def test_row_without_values_off_the_pending_list_is_not_measured(tmp_path):
    result = table(tmp_path, "gain,tt,39.5,dB,schematic\n", pending="")
    assert row_cells(result.stdout, "recovery")[6] == "not measured"


def test_garbled_value_fails(tmp_path):
    result = table(tmp_path, "gain,tt,thirty-nine,dB,schematic\n")
    assert result.returncode != 0


def test_empty_file_fails(tmp_path):
    assert table(tmp_path, "").returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.csv")], capture_output=True, text=True)
    assert result.returncode != 0
