"""Known-answer tests of the review noise ranking."""

import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "review", "noise_devices.py")
PREFIX = "onoise_total.m.xdut.xlna.xota"


def rank(tmp_path, devices, gain=100.0, extra=""):
    (tmp_path / "noise_gain.txt").write_text(f"gain_vv = {gain}\n")
    total = sum(value * value for value in devices.values()) ** 0.5
    lines = [f"onoise_total = {total}"]
    lines += [f"{PREFIX}.{name}.msky130_fd_pr__nfet_01v8 = {value}" for name, value in devices.items()]
    (tmp_path / "noise_devices.txt").write_text("\n".join(lines) + "\n" + extra)
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_ranking_in_either_order(tmp_path):
    for devices in ({"xsink_l": 4e-4, "xinp": 3e-4}, {"xinp": 3e-4, "xsink_l": 4e-4}):
        result = rank(tmp_path, devices)
        assert result.returncode == 0, result.stderr
        assert "rank 1: xlna.xota.xsink_l 4 uVrms, 64.0% of the power" in result.stdout
        assert "xlna_xota_xinp_uvrms = 3" in result.stdout
        assert "total_uvrms = 5" in result.stdout


def test_gain_divides(tmp_path):
    result = rank(tmp_path, {"xinp": 3e-4}, gain=50.0)
    assert "xlna_xota_xinp_uvrms = 6" in result.stdout


def test_garbled_line_fails(tmp_path):
    assert rank(tmp_path, {"xinp": 3e-4}, extra="Noise analysis done\n").returncode != 0


def test_missing_gain_fails(tmp_path):
    rank(tmp_path, {"xinp": 3e-4})
    os.remove(tmp_path / "noise_gain.txt")
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
