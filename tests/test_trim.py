"""Known-answer tests of the trim script."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import trim  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
REST_V = 0.585
GAIN = -97.0


def pulse_record(rising_hz, falling_hz=None, gain=GAIN, step=trim.STEP_V):
    """out at the tester's instants for a first-order high-pass, with its own corner after each edge."""
    falling_hz = falling_hz or rising_hz
    instants, rising, falling = trim.stimulus()
    at_falling = gain * step * math.exp(-2 * math.pi * rising_hz * (falling - rising))
    record = []
    for time, elec in instants:
        if time < rising:
            out = REST_V
        elif time < falling:
            out = REST_V + gain * step * math.exp(-2 * math.pi * rising_hz * (time - rising))
        else:
            out = REST_V + (at_falling - gain * step) * math.exp(-2 * math.pi * falling_hz * (time - falling))
        record.append((time, elec, out))
    return record


def test_first_order_corner():
    corner, rising, falling = trim.lower_corner(pulse_record(1.0))
    assert corner == pytest.approx(1.0, rel=2e-3)
    assert rising == pytest.approx(1.0, rel=2e-3)
    assert falling == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("corner_hz", [0.5, 2.0, 0.2, 5.0])
def test_corner_scales(corner_hz):
    assert trim.lower_corner(pulse_record(corner_hz))[0] == pytest.approx(corner_hz, rel=2e-3)


def test_edges_keep_their_own_corner():
    corner, rising, falling = trim.lower_corner(pulse_record(0.8, 1.25))
    assert (rising, falling) == (pytest.approx(0.8, rel=2e-3), pytest.approx(1.25, rel=2e-3))
    assert corner == pytest.approx(1.0, rel=2e-3)
    corner, rising, falling = trim.lower_corner(pulse_record(1.25, 0.8))
    assert (rising, falling) == (pytest.approx(1.25, rel=2e-3), pytest.approx(0.8, rel=2e-3))
    assert corner == pytest.approx(1.0, rel=2e-3)


def test_gain_sign_does_not_move_corner():
    assert trim.lower_corner(pulse_record(1.0, gain=-GAIN))[0] == pytest.approx(1.0, rel=2e-3)


def test_negative_pulse_swaps_edges():
    record = [(time, -elec, out) for time, elec, out in pulse_record(0.8, 1.25)]
    corner, rising, falling = trim.lower_corner(record)
    assert (rising, falling) == (pytest.approx(1.25, rel=2e-3), pytest.approx(0.8, rel=2e-3))
    assert corner == pytest.approx(1.0, rel=2e-3)


def test_asymptote_is_free():
    # A leftover decay with the same time constant must not move the corner
    record = [(time, elec, out + 2e-3 * math.exp(-2 * math.pi * time)) for time, elec, out in pulse_record(1.0)]
    assert trim.lower_corner(record)[0] == pytest.approx(1.0, rel=2e-3)


def test_same_direction_response_fails():
    instants, rising, falling = trim.stimulus()
    record = []
    for time, elec in instants:
        edge = falling if time > falling else rising
        record.append((time, elec, REST_V if time < rising else REST_V - 5e-3 * math.exp(-2 * math.pi * (time - edge))))
    with pytest.raises(trim.TrimError, match="same way"):
        trim.lower_corner(record)


def test_growing_response_fails():
    record = [(time, elec, REST_V + 1e-3 * math.exp(5 * time)) for time, elec, _ in pulse_record(1.0)]
    with pytest.raises(trim.TrimError):
        trim.lower_corner(record)


def test_flat_record_fails():
    record = [(time, elec, REST_V) for time, elec, _ in pulse_record(1.0)]
    with pytest.raises(trim.TrimError, match="does not change"):
        trim.lower_corner(record)


def test_one_edge_fails():
    _, _, falling = trim.stimulus()
    record = [sample for sample in pulse_record(1.0) if sample[0] < falling]
    with pytest.raises(trim.TrimError, match="rising and a falling"):
        trim.lower_corner(record)


def test_closest_code_in_log_distance():
    # 1.22 Hz is further from 1 Hz than 0.8 Hz on a linear scale, closer on a log one
    assert trim.closest_code({3: 0.8, 4: 1.22}) == 4
    assert trim.closest_code({3: 0.82, 4: 1.25}) == 3
    assert trim.closest_code({4: 1.25, 3: 0.82}) == 3
    assert trim.closest_code({4: 1.22, 3: 0.8}) == 4


def test_closest_code_tie_takes_lower_code():
    assert trim.closest_code({6: 2.0, 5: 0.5}) == 5


def fake_dac(corners):
    measured = []

    def measure(code):
        measured.append(code)
        return corners[code]

    return measure, measured


@pytest.mark.parametrize("best", range(16))
def test_search_finds_every_code(best):
    # Corners 8 % apart, with the best code 3 % from 1 Hz
    corners = [1.03 * 1.08 ** (code - best) for code in range(16)]
    measure, measured = fake_dac(corners)
    code, found = trim.search(measure, report=lambda line: None)
    assert code == best
    assert len(measured) <= 5
    assert len(set(measured)) == len(measured)
    assert found == {code: corners[code] for code in measured}


def test_search_at_range_ends():
    measure, _ = fake_dac([0.1 + code / 100 for code in range(16)])
    assert trim.search(measure, report=lambda line: None)[0] == 15
    measure, _ = fake_dac([3.0 + code / 10 for code in range(16)])
    assert trim.search(measure, report=lambda line: None)[0] == 0


def test_search_measures_every_code_when_order_breaks():
    # Code 11 sits below code 7, and bisection alone would end at 12
    corners = [0.52 + code / 20 for code in range(16)]
    corners[11] = 0.7
    corners[13] = 1.005
    measure, measured = fake_dac(corners)
    lines = []
    code, found = trim.search(measure, report=lines.append)
    assert code == 13
    assert sorted(measured) == list(range(16))
    assert any("does not rise" in line for line in lines)


def test_bracket_must_be_measured():
    assert trim.check_bracket({7: 0.94, 8: 1.02}) == 8
    with pytest.raises(trim.TrimError, match="code 8 was not measured"):
        trim.check_bracket({7: 0.94})
    assert trim.check_bracket({15: 0.9}) == 15


def test_choose_takes_every_code_when_order_breaks():
    corners = [0.52 + code / 20 for code in range(16)]
    corners[11], corners[13] = 0.7, 1.005
    lines = []
    code, found = trim.choose({code: pulse_record(corner) for code, corner in enumerate(corners)}, report=lines.append)
    assert code == 13
    assert found[11] == pytest.approx(0.7, rel=2e-3)
    assert any("does not rise" in line for line in lines)


def test_choose_fails_on_broken_order_in_part():
    samples = {7: pulse_record(0.94), 8: pulse_record(0.9), 9: pulse_record(1.1)}
    with pytest.raises(trim.TrimError, match="measure every code"):
        trim.choose(samples, report=lambda line: None)


def test_samples_round_trip(tmp_path):
    path = tmp_path / "samples.csv"
    records = {7: pulse_record(0.94), 8: pulse_record(1.02)}
    trim.write_samples(path, {7: records[7]})
    trim.write_samples(path, {8: records[8]}, mode="a")
    read = trim.read_samples(path)
    assert sorted(read) == [7, 8]
    assert read[8][10] == pytest.approx(records[8][10], abs=1e-9)
    assert trim.lower_corner(read[8])[0] == pytest.approx(1.02, rel=2e-3)


def test_stimulus_and_test_time():
    instants, rising, falling = trim.stimulus()
    assert falling - rising == pytest.approx(trim.WINDOW_S)
    assert [elec for time, elec in instants if time < rising] == [0.0] * trim.REST_SAMPLES
    assert all(elec == trim.STEP_V for time, elec in instants if rising < time < falling)
    assert trim.tester_time_s(4) == pytest.approx(3.2)


def test_cli_picks_code(capsys):
    assert trim.main([str(CASES / "trim_two_codes.csv")]) == 0
    printed = capsys.readouterr().out
    assert "code = 8" in printed
    assert "f_low_hz = 1.02" in printed
    assert "test_time_s = 1.6" in printed


@pytest.mark.parametrize("case, message", [
    ("trim_missing.csv", "No such file"),
    ("trim_empty.csv", "empty file"),
    ("trim_header_only.csv", "no samples"),
    ("trim_wrong_header.csv", "header must be"),
    ("trim_garbled.csv", "unparsed line"),
    ("trim_short_line.csv", "expected 4 fields"),
    ("trim_time_backwards.csv", "time does not increase"),
    ("trim_code_range.csv", "outside 0 to 15"),
    ("trim_one_code.csv", "code 8 was not measured"),
    ("trim_broken_order.csv", "does not rise"),
])
def test_cli_bad_input_fails(case, message, capsys):
    assert trim.main([str(CASES / case)]) == 1
    assert message in capsys.readouterr().err
