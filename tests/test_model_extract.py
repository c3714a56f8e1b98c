"""Known-answer tests of the model's parameter extraction."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import decks  # noqa: E402
import extract  # noqa: E402
from extract import ExtractionError  # noqa: E402


def exponential(tau, start=0.0, level=1.0, final=0.0, spacing=1e-6, length=None):
    length = length or 12 * tau
    time = [index * spacing for index in range(int(length / spacing) + 1)]
    values = [final + (level - final) * math.exp(-max(0.0, t - start) / tau) for t in time]
    return time, values


def high_pass_step(corner_hz, gain=100.0, spacing=2e-3, seconds=20.0, start=0.02, step_v=1e-4):
    """Samples of a first-order high-pass's output when its source ramps by step_v over one sample."""
    tau = 1 / (2 * math.pi * corner_hz)
    scale = gain * step_v * tau / spacing
    peak = scale * (1 - math.exp(-spacing / tau))
    time = [index * spacing for index in range(int(seconds / spacing) + 1)]
    values = []
    for t in time:
        if t <= start + 1e-12:
            values.append(0.6)
        elif t <= start + spacing + 1e-12:
            values.append(0.6 + scale * (1 - math.exp(-(t - start) / tau)))
        else:
            values.append(0.6 + peak * math.exp(-(t - start - spacing) / tau))
    return time, values


# Numbers and printed values

def test_spice_number_suffixes():
    assert extract.spice_number("10k") == pytest.approx(1e4)
    assert extract.spice_number("200meg") == pytest.approx(2e8)
    assert extract.spice_number("1n") == pytest.approx(1e-9)
    assert extract.spice_number("5.88023e-15") == pytest.approx(5.88023e-15)
    with pytest.raises(ExtractionError):
        extract.spice_number("ten")


def test_printed_values_take_the_last_of_each_name():
    text = "vpr_code_0 = 6.5e-01\nnoise\nvpr_code_0 =  6.6e-01\nunit_f = 1.02e-13\n"
    values = extract.printed_values(text)
    assert values == {"vpr_code_0": pytest.approx(0.66), "unit_f": pytest.approx(1.02e-13)}


def test_garbled_printed_value_fails():
    with pytest.raises(ExtractionError):
        extract.printed_values("unit_f = 1.0e-1x3\n")


def test_missing_or_nan_value_fails():
    with pytest.raises(ExtractionError):
        extract.require({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(ExtractionError):
        extract.require({"a": float("nan")}, ["a"], "deck")


def test_read_columns_refuses_bad_rows(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1\n1 2\n2 3\n")
    assert extract.read_columns(path, 2) == [[0, 1, 2], [1, 2, 3]]
    path.write_text("0 1\n1 2 5\n2 3\n")
    with pytest.raises(ExtractionError):
        extract.read_columns(path, 2)
    path.write_text("0 1\n1 x\n2 3\n")
    with pytest.raises(ExtractionError):
        extract.read_columns(path, 2)
    path.write_text("0 1\n2 2\n1 3\n")
    with pytest.raises(ExtractionError):
        extract.read_columns(path, 2)
    with pytest.raises(OSError):
        extract.read_columns(tmp_path / "missing.txt", 2)


def test_deck_fields_must_all_be_filled():
    assert decks.fill("a @X@ b", {"X": 3}) == "a 3 b"
    with pytest.raises(ValueError):
        decks.fill("a @X@ @Y@", {"X": 3})


# Block figures

def test_conductance_from_the_inverse_gain():
    # 1/H = jG/(wC1) - C2/C1, so Im(ain/lout) = 0.01 at 1 Hz with C1 = 10 pF is 0.628 pS
    assert extract.conductance(1.0, 10e-12, 0.01) == pytest.approx(2 * math.pi * 1e-13)
    assert extract.conductance(2.0, 10e-12, 0.01) == pytest.approx(4 * math.pi * 1e-13)
    with pytest.raises(ExtractionError):
        extract.conductance(1.0, 10e-12, -0.01)


def test_line_fit_known_answer():
    slope, intercept = extract.line_fit([-0.1, 0.1], [-0.0998, 0.1])
    assert slope == pytest.approx(0.999)
    assert intercept == pytest.approx(1e-4)
    with pytest.raises(ExtractionError):
        extract.line_fit([0.1, 0.1], [0.0, 1.0])


def test_linear_range_finds_both_ends():
    sweep = [0.3 + index * 0.01 for index in range(121)]
    out = [min(1.15, max(0.04, 0.6 + 0.99 * (x - 0.9))) for x in sweep]
    low, high = extract.linear_range(sweep, out, 0.9, 0.99)
    assert low == pytest.approx(0.04, abs=0.01)
    assert high == pytest.approx(1.15, abs=0.01)


def test_linear_range_fails_when_the_stage_does_not_follow():
    sweep = [0.3 + index * 0.01 for index in range(121)]
    with pytest.raises(ExtractionError):
        extract.linear_range(sweep, [0.6] * len(sweep), 0.9, 0.99)


def test_rise_slope_of_a_slewing_step():
    time = [index * 0.5e-6 for index in range(601)]
    out = [0.5 + min(0.2, max(0.0, 1440.0 * (t - 10e-6))) for t in time]
    assert extract.rise_slope(time, out, 10e-6) == pytest.approx(1440.0, rel=0.01)
    falling = [1.0 - value for value in out]
    with pytest.raises(ExtractionError):
        extract.rise_slope(time, falling, 10e-6)


def test_decay_time_constant_from_either_side():
    time, values = exponential(56e-6, level=1.2, final=1.0)
    assert extract.decay_time_constant(time, values, 0.0) == pytest.approx(56e-6, rel=0.01)
    time, values = exponential(28e-6, level=0.8, final=1.0)
    assert extract.decay_time_constant(time, values, 0.0) == pytest.approx(28e-6, rel=0.01)


def test_wake_figures_known_answer():
    time = [index * 0.5e-6 for index in range(1401)]
    out = []
    for t in time:
        if t < 50e-6:
            out.append(0.0)
        elif t < 55e-6:
            out.append(0.9)
        elif t < 350e-6:
            out.append(min(0.6, 0.33 + 1440.0 * (t - 55e-6)))
        else:
            out.append(0.6 - 2.5e-3)
    figures = extract.wake_figures(time, out, 0.6, 50e-6, 350e-6, 0.99)
    assert figures["out_pd_v"] == pytest.approx(0.0)
    assert figures["wake_dip_v"] == pytest.approx(-0.27, abs=1e-3)
    assert figures["release_step_v"] == pytest.approx(-2.5e-3 / 0.99)


# Model response

def test_lockin_amplitude_known_answer():
    time = [index * 2e-6 for index in range(10001)]
    for amplitude in (3.0, 1.5):
        values = [0.6 + amplitude * math.sin(2 * math.pi * 1e3 * t + 0.3) for t in time]
        assert extract.lockin_amplitude(time, values, 1e3, 10e-3, 20e-3) == pytest.approx(amplitude, rel=1e-3)


def test_lower_corner_of_a_first_order_high_pass():
    for corner in (1.0, 0.5, 0.22):
        time, values = high_pass_step(corner)
        found = extract.lower_corner(time, values, 0.021, 1e-4, 100.0)
        assert found == pytest.approx(corner, rel=1e-3)


def test_lower_corner_against_a_lower_reference_moves_down():
    time, values = high_pass_step(1.0)
    # a reference gain 3 dB lower puts the crossing where the high-pass alone is 3 dB down from it
    found = extract.lower_corner(time, values, 0.021, 1e-4, 100.0 / math.sqrt(2))
    assert found == pytest.approx(1.0 / math.sqrt(3), rel=1e-3)


def test_lower_corner_fails_on_an_unsettled_run():
    time, values = high_pass_step(0.02, seconds=20.0)
    with pytest.raises(ExtractionError):
        extract.lower_corner(time, values, 0.021, 1e-4, 100.0)


def test_lower_corner_fails_on_uneven_samples():
    time, values = high_pass_step(1.0)
    time[500] += 1e-4
    time = time[:1000] + [t + 1e-3 for t in time[1000:]]
    with pytest.raises(ExtractionError):
        extract.lower_corner(time, values, 0.021, 1e-4, 100.0)


def test_pick_code_closest_in_log_distance():
    corners = [0.25 + 0.1 * code for code in range(16)]
    # 0.95 Hz and 1.05 Hz are equally far from 1 Hz, but 1.05 Hz is closer in log distance
    assert extract.pick_code(corners) == 8
    assert extract.pick_code(list(reversed(corners))) == 7
    tie = [0.1] * 16
    tie[3], tie[12] = 0.8, 1.25
    assert extract.pick_code(tie) == 3
    with pytest.raises(ExtractionError):
        extract.pick_code(corners[:15])
    with pytest.raises(ExtractionError):
        extract.pick_code([0.0] + corners[1:])


def test_error_pct_in_both_directions():
    assert extract.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert extract.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert extract.error_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(ExtractionError):
        extract.error_pct(1.0, 0.0)


# Netlist figures

NETLIST = """\
* cells
.subckt lna ain ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd vss
X1 inn ain sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X2 ain inn sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X3 inn ain sky130_fd_pr__cap_mim_m3_1
+ l=7 w=7
X4 inn lout sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 ain inn 6e-13
Cw1 inn lout 5.9f
Cw2 inn vss 2.6e-14
.ends
.subckt other inn ain
C1 inn ain 1p
.ends
"""


def test_lna_capacitors_count_units_and_wires():
    units, wire, size = extract.lna_capacitors(NETLIST)
    assert units == {"c1": 3, "c2": 1}
    assert wire["c1"] == pytest.approx(6e-13)
    assert wire["c2"] == pytest.approx(5.9e-15)
    assert size == (7.0, 7.0)


def test_lna_capacitors_refuse_mixed_units_and_a_missing_lna():
    with pytest.raises(ExtractionError):
        extract.lna_capacitors(NETLIST.replace("X4 inn lout sky130_fd_pr__cap_mim_m3_1 l=7 w=7",
                                               "X4 inn lout sky130_fd_pr__cap_mim_m3_1 l=8 w=8"))
    with pytest.raises(ExtractionError):
        extract.lna_capacitors(NETLIST.replace(".subckt lna", ".subckt lnb"))
    with pytest.raises(ExtractionError):
        extract.lna_capacitors(NETLIST.replace("X4 inn lout", "X4 inn vss"))


def test_electrode_values_from_the_bench_model():
    text = ".subckt electrode elec tissue\nrspread elec interface 10k noisy=0\n" \
           "cinterface interface tissue 1n\nrleak interface tissue 200meg noisy=0\n.ends electrode\n"
    assert extract.electrode_values(text) == (pytest.approx(1e4), pytest.approx(1e-9), pytest.approx(2e8))
    with pytest.raises(ExtractionError):
        extract.electrode_values(text.replace("rleak", "rother"))
