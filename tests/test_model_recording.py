"""Known-answer tests of the model's long-run figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import recording  # noqa: E402
import model_trim  # noqa: E402
from extract import ExtractionError  # noqa: E402
from recording import RecordingError  # noqa: E402


def spike_rows(gain, start=0.2, level=0.585, lag=22e-6, spacing=1e-6):
    """A biphasic spike's template and an output that follows it a lag late, with 20 us ramps."""
    points = [(0, 0), (20e-6, 1), (250e-6, 1), (290e-6, -1), (520e-6, -1), (540e-6, 0), (600e-6, 0)]

    def shape(offset):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= offset < t1:
                return v0 + (v1 - v0) * (offset - t0) / (t1 - t0)
        return 0.0

    rows = []
    for index in range(600):
        offset = index * spacing
        rows.append([start + offset, level + gain * 100e-6 * shape(offset - lag), 100e-6 * shape(offset)])
    return rows


def log_text(gain=-97.0, residuals=(10e-6, -40e-6), spike_gains=None):
    lines = ["# trim 8 stimuli 2 period_s 1.000000e-02"]
    for reference in (-1, -2, -3):
        for time, out, template in spike_rows(gain):
            lines.append(f"s {reference} {time:.9e} {out:.12e} {template:.12e}")
    for index, residual in enumerate(residuals):
        baseline = 0.585 + 1e-3 * index
        for step in range(21):
            lines.append(f"b {index} {0.5 + index * 0.01 + step * 1e-6:.9e} {baseline:.12e}")
            lines.append(f"r {index} {0.5015 + index * 0.01 + step * 1e-6:.9e} {baseline + gain * residual:.12e}")
        for time, out, template in spike_rows((spike_gains or {}).get(index, gain), start=0.5016 + index * 0.01):
            lines.append(f"s {index} {time:.9e} {out:.12e} {template:.12e}")
    return "\n".join(lines) + "\n"


def test_plateau_gain_of_a_delayed_spike():
    assert recording.fit_amplitude(spike_rows(-97.0)) == pytest.approx(-97.0, rel=1e-3)
    assert recording.fit_amplitude(spike_rows(48.5)) == pytest.approx(48.5, rel=1e-3)


def test_plateau_gain_needs_settled_plateaus():
    with pytest.raises(RecordingError):
        recording.fit_amplitude(spike_rows(-97.0)[:200])


def test_residuals_and_spikes_known_answer(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text(log_text(spike_gains={1: -97.0 * 10 ** (-0.5 / 20)}))
    gain, results = recording.analyse(recording.read_log(path))
    assert gain == pytest.approx(-97.0, rel=1e-3)
    assert results[0]["residual_uv"] == pytest.approx(10.0, rel=1e-3)
    assert results[1]["residual_uv"] == pytest.approx(-40.0, rel=1e-3)
    assert results[0]["spike_change_db"] == pytest.approx(0.0, abs=1e-3)
    assert results[1]["spike_change_db"] == pytest.approx(-0.5, abs=1e-3)
    assert results[1]["spike_uv"] == pytest.approx(100.0 * 10 ** (-0.5 / 20), rel=1e-3)


def test_worst_picks_the_largest_magnitude_in_either_order():
    entries = [{"stimulus": 0, "residual_uv": 10.0}, {"stimulus": 1, "residual_uv": -40.0},
               {"stimulus": 2, "residual_uv": 30.0}]
    assert recording.worst(entries, "residual_uv")["stimulus"] == 1
    assert recording.worst(list(reversed(entries)), "residual_uv")["stimulus"] == 1
    tie = [{"stimulus": 0, "residual_uv": -5.0}, {"stimulus": 1, "residual_uv": 5.0}]
    assert recording.worst(tie, "residual_uv")["stimulus"] == 0
    assert recording.worst(list(reversed(tie)), "residual_uv")["stimulus"] == 0


def test_spike_of_the_wrong_sign_fails(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text(log_text(spike_gains={1: 97.0}))
    with pytest.raises(RecordingError):
        recording.analyse(recording.read_log(path))


def test_garbled_or_incomplete_log_fails(tmp_path):
    path = tmp_path / "log.txt"
    text = log_text()
    path.write_text(text.replace("b 1 ", "b 1 x ", 1))
    with pytest.raises(RecordingError):
        recording.read_log(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("r 1 ")) + "\n")
    with pytest.raises(RecordingError):
        recording.analyse(recording.read_log(path))
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("#")) + "\n")
    with pytest.raises(RecordingError):
        recording.read_log(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("s -")) + "\n")
    with pytest.raises(RecordingError):
        recording.analyse(recording.read_log(path))


def test_main_exits_one_on_a_missed_limit(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text(log_text(residuals=(10e-6, 250e-6)))
    assert recording.main([str(path), "--csv", str(tmp_path / "out.csv")]) == 1
    path.write_text(log_text())
    assert recording.main([str(path), "--csv", str(tmp_path / "out.csv")]) == 0
    assert recording.main([str(tmp_path / "none.txt"), "--csv", str(tmp_path / "out.csv")]) == 2


def test_trim_parameter_arguments():
    files = model_trim.parameter_files(["0=a.txt", "37=b.txt"])
    assert [str(path) for path in files.values()] == ["a.txt", "b.txt"]
    assert list(files) == [0.0, 37.0]
    with pytest.raises(ExtractionError):
        model_trim.parameter_files(["37"])
    with pytest.raises(ExtractionError):
        model_trim.parameter_files(["hot=a.txt"])


def test_trim_judges_both_ends():
    assert model_trim.judge(1.0, (0.5, 2.0)) == "met"
    assert model_trim.judge(0.49, (0.5, 2.0)) == "missed"
    assert model_trim.judge(2.01, (0.5, 2.0)) == "missed"
