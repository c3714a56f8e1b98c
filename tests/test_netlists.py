"""Rules every hand-written block netlist keeps."""

import pathlib
import re

import pytest

CIRCUITS = pathlib.Path(__file__).resolve().parent.parent / "circuits"
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1",
    "sky130_fd_pr__res_high_po_0p69",
}
PORTS = {
    "ota": "inp inn out vbp vbpc vbn vbnc pd_b vdd vss",
    "lna": "ain ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd vss",
    "trim_dac": "ref vpr lout vpl iref trim0 trim1 trim2 trim3 pd vdd vss",
    "sample_hold": "elec ain ref track rec drive discharge pd vbn vdd vss",
    "output_stage": "lout out vbp pd vdd vss",
    "bias": "ibias pd vbp vbpc vbn vbnc iref vdd vss",
    "fusrec": "elec ref out ibias trim0 trim1 trim2 trim3 pd track rec drive discharge rst vdd vss",
}


def logical_lines(path):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[;$]", raw)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    return lines


def subcircuits():
    found = {}
    for path in sorted(CIRCUITS.glob("*.spice")):
        for line in logical_lines(path):
            if line.lower().startswith(".subckt"):
                fields = line.split()
                found[fields[1]] = (path.name, " ".join(f for f in fields[2:] if "=" not in f))
    return found


def instances():
    for path in sorted(CIRCUITS.glob("*.spice")):
        for line in logical_lines(path):
            if line[0].lower() == "x":
                yield path.name, line


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_block_ports(cell):
    found = subcircuits()
    assert cell in found, f"no subcircuit {cell}"
    assert found[cell][1] == PORTS[cell]


def test_only_kit_devices_and_own_cells():
    own = set(subcircuits())
    for name, line in instances():
        fields = [f for f in line.split() if "=" not in f]
        model = fields[-1]
        assert model in KIT_DEVICES or model in own, f"{name}: {line}"


def test_mos_have_junction_geometry():
    for name, line in instances():
        if re.search(r"\b(nfet|pfet)_01v8\b", line):
            keys = {key.lower() for key in re.findall(r"(\w+)\s*=", line)}
            missing = {"w", "l", "ad", "as", "pd", "ps"} - keys
            assert not missing, f"{name}: {line} lacks {sorted(missing)}"


def test_no_multiplier_on_own_cells():
    own = set(subcircuits())
    for name, line in instances():
        fields = line.split()
        model = [f for f in fields if "=" not in f][-1]
        if model in own:
            assert not re.search(r"\bm\s*=", line, flags=re.I), f"{name}: {line}"


def test_no_ideal_elements_in_blocks():
    for path in sorted(CIRCUITS.glob("*.spice")):
        for line in logical_lines(path):
            first = line[0].lower()
            assert first in "xc.", f"{path.name}: {line}"
            if first == "c":
                assert re.search(r"wire|load", line.split()[0], flags=re.I), \
                    f"{path.name}: a capacitor that is not the kit's must be a named wire load: {line}"


def test_trim_dac_matches_its_generator(tmp_path):
    import shutil
    import subprocess
    import sys

    root = CIRCUITS.parent
    (tmp_path / "scripts").mkdir()
    (tmp_path / "circuits").mkdir()
    shutil.copy(root / "scripts" / "trim_dac_netlist.py", tmp_path / "scripts")
    subprocess.run([sys.executable, str(tmp_path / "scripts" / "trim_dac_netlist.py"), "280", "58", "18"],
                   check=True, capture_output=True)
    assert (tmp_path / "circuits" / "trim_dac.spice").read_text() == (CIRCUITS / "trim_dac.spice").read_text()
