import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "channel"))

import check  # noqa: E402
import ladder  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PULSE = (1.0, 100e-12, 80e-12, 920e-12)
FREQ = np.arange(1, 2001) * 10e6


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# NGSPICE FILES

def test_columns_read(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-12 3 -4.5e-1\n")
    data = measure.read_columns(path, 3)
    assert data.shape == (3, 2)
    assert data[2, 1] == pytest.approx(-0.45)


def test_complex_columns(tmp_path):
    path = write(tmp_path, " frequency v(a) v(a)\n 1e7 0.5 -0.25\n 2e7 0.25 0.5\n")
    freq, (wave,) = measure.read_complex(path, 1)
    assert freq.tolist() == [1e7, 2e7]
    assert wave[0] == pytest.approx(0.5 - 0.25j)
    assert wave[1] == pytest.approx(0.25 + 0.5j)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-12\n",
    " time v(a)\n 0 1\n 1e-12 2.5e-\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
])
def test_empty_cut_or_garbled_file_raises(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_columns(write(tmp_path, text), 2)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "none.txt", 2)


def test_falling_frequencies_raise(tmp_path):
    path = write(tmp_path, " frequency v(a) v(a)\n 2e7 1 0\n 1e7 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_complex(path, 1)


def test_ngspice_error_raises(tmp_path):
    deck = "broken\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nwrdata out.txt v(nowhere)\nquit\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        check.run_ngspice(tmp_path, "broken", deck)


# MAGNITUDE COMPARISON

def test_factor_of_two_is_six_db():
    freq = np.array([1e8, 1e9])
    assert measure.largest_db_difference(freq, np.ones(2), 0.5 * np.ones(2), 3e9) == \
        pytest.approx(6.0206, abs=1e-4)


def test_worst_difference_either_order():
    freq = np.array([1e8, 1e9, 2e9])
    first = np.array([1.0, 1.0, 1.0])
    second = np.array([1.0, 10 ** (-0.5 / 20), 10 ** (0.2 / 20)])
    assert measure.largest_db_difference(freq, first, second, 3e9) == pytest.approx(0.5)
    assert measure.largest_db_difference(freq, second, first, 3e9) == pytest.approx(0.5)
    assert measure.largest_db_difference(freq, first, second[::-1], 3e9) == pytest.approx(0.5)


def test_difference_above_top_is_ignored():
    freq = np.array([1e9, 3e9, 4e9])
    first = np.ones(3)
    second = np.array([1.0, 10 ** (0.1 / 20), 0.1])
    assert measure.largest_db_difference(freq, first, second, 3e9) == pytest.approx(0.1)


def test_zero_magnitude_raises():
    with pytest.raises(MeasureError):
        measure.largest_db_difference(np.array([1e9]), np.zeros(1), np.ones(1), 3e9)


def test_no_point_below_top_raises():
    with pytest.raises(MeasureError):
        measure.largest_db_difference(np.array([4e9]), np.ones(1), np.ones(1), 3e9)


def test_value_at_needs_the_exact_point():
    values = np.arange(FREQ.size)
    assert measure.value_at(FREQ, values, 500e6) == 49
    with pytest.raises(MeasureError):
        measure.value_at(FREQ, values, 505e6)


def test_phase_delay_sign_and_size():
    delay = 730e-12
    late = np.exp(-2j * math.pi * FREQ * delay)
    assert measure.phase_delay(FREQ, late, 500e6) == pytest.approx(delay)
    assert measure.phase_delay(FREQ, np.conj(late), 500e6) == pytest.approx(-delay)


# PULSE FROM THE SPECTRUM

def test_flat_transfer_returns_the_trapezoid():
    amplitude, delay, edge, flat = PULSE
    time, wave = measure.pulse_from_transfer(FREQ, np.ones(FREQ.size), 1.0, PULSE)
    assert np.interp(delay + edge + flat / 2, time, wave) == pytest.approx(amplitude, abs=0.01)
    assert np.interp(delay + edge / 2, time, wave) == pytest.approx(amplitude / 2, abs=0.01)
    assert np.interp(delay + 1.5 * edge + flat, time, wave) == pytest.approx(amplitude / 2, abs=0.01)
    assert np.interp(delay + 2.5 * edge + flat, time, wave) == pytest.approx(0, abs=0.01)
    assert np.interp(delay - 0.5 * edge, time, wave) == pytest.approx(0, abs=0.01)


def test_half_gain_and_delay_move_the_pulse():
    amplitude, delay, edge, flat = PULSE
    shift = 600e-12
    transfer = 0.5 * np.exp(-2j * math.pi * FREQ * shift)
    time, wave = measure.pulse_from_transfer(FREQ, transfer, 0.5, PULSE)
    rising = delay + shift + edge / 2
    assert np.interp(rising, time, wave) == pytest.approx(amplitude / 4, abs=0.01)
    assert np.interp(rising + edge / 2 + flat / 2, time, wave) == pytest.approx(amplitude / 2, abs=0.01)
    assert np.interp(delay + edge / 2, time, wave) == pytest.approx(0, abs=0.01)


def test_uneven_sweep_raises():
    with pytest.raises(MeasureError):
        measure.pulse_from_transfer(FREQ[1:], np.ones(FREQ.size - 1), 1.0, PULSE)
    uneven = FREQ.copy()
    uneven[5] += 1e6
    with pytest.raises(MeasureError):
        measure.pulse_from_transfer(uneven, np.ones(FREQ.size), 1.0, PULSE)


def test_pulse_error_share_of_peak():
    reference_time = np.linspace(0, 10e-9, 1001)
    reference = 0.5 * np.exp(-((reference_time - 2e-9) / 0.5e-9) ** 2)
    assert measure.pulse_error_pct(reference_time, reference, reference_time, reference, 10e-9) == \
        pytest.approx(0, abs=1e-9)
    simulated = reference.copy()
    simulated[300] += 0.015
    simulated[500] -= 0.01
    assert measure.pulse_error_pct(reference_time, simulated, reference_time, reference, 10e-9) == \
        pytest.approx(3.0)
    simulated = reference.copy()
    simulated[300] -= 0.01
    simulated[500] -= 0.015
    assert measure.pulse_error_pct(reference_time, simulated, reference_time, reference, 10e-9) == \
        pytest.approx(3.0)
    assert measure.pulse_error_pct(reference_time, 2 * reference, reference_time, reference, 10e-9) == \
        pytest.approx(100.0)


def test_pulse_error_outside_window_is_ignored():
    reference_time = np.linspace(0, 10e-9, 1001)
    reference = np.exp(-((reference_time - 2e-9) / 0.5e-9) ** 2)
    simulated = reference.copy()
    simulated[800] += 0.5
    assert measure.pulse_error_pct(reference_time, simulated, reference_time, reference, 6e-9) == \
        pytest.approx(0, abs=1e-9)


def test_short_simulation_raises():
    reference_time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.pulse_error_pct(reference_time[:50], np.ones(50), reference_time, np.ones(101), 10e-9)
    with pytest.raises(MeasureError):
        measure.pulse_error_pct(reference_time, np.ones(101), reference_time, np.zeros(101), 10e-9)


# CROSSTALK

def crosstalk_wave(dip, bump):
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.74 + np.zeros_like(time)
    wave += dip * np.exp(-((time - 1.7e-9) / 0.1e-9) ** 2)
    wave += bump * np.exp(-((time - 2.5e-9) / 0.1e-9) ** 2)
    return time, wave


def test_peak_either_polarity_either_order():
    assert measure.peak_deviation(*crosstalk_wave(-0.116, 0.05), 1e-9) == pytest.approx(0.116, rel=1e-3)
    assert measure.peak_deviation(*crosstalk_wave(-0.05, 0.116), 1e-9) == pytest.approx(0.116, rel=1e-3)
    assert measure.peak_deviation(*crosstalk_wave(0.116, -0.05), 1e-9) == pytest.approx(0.116, rel=1e-3)


def test_peak_before_edge_is_ignored():
    time, wave = crosstalk_wave(-0.1, 0.0)
    wave[200:300] += 0.4
    assert measure.peak_deviation(time, wave, 1e-9) == pytest.approx(0.1, rel=1e-3)


def test_peak_outside_wave_raises():
    time, wave = crosstalk_wave(-0.1, 0.0)
    with pytest.raises(MeasureError):
        measure.peak_deviation(time, wave, 5e-9)


def test_slope_of_ramps():
    time = np.linspace(0, 2e-9, 2001)
    rising = np.clip((time - 1e-9) / 100e-12, 0, 1) * 1.06
    assert measure.largest_slope(time, rising, 0.5e-9) == pytest.approx(1.06e10, rel=0.02)
    assert measure.largest_slope(time, 2 - 2 * rising, 0.5e-9) == pytest.approx(2.12e10, rel=0.02)


def test_finite_rejects_nan():
    assert measure.finite(1.5, "x") == 1.5
    with pytest.raises(MeasureError):
        measure.finite(float("nan"), "x")
    with pytest.raises(MeasureError):
        measure.finite(float("inf"), "x")


# MODEL

def test_coupled_lines_without_coupling_match_scikit_rf_media():
    channel = ladder.Channel(inductive_coupling=0.0)
    freq = np.array([1e7, 5e8, 3e9])
    coupled = ladder.coupled_network(channel, freq).s
    single = ladder.single_network(channel, freq).s
    assert np.allclose(coupled[:, 4, 1], single[:, 1, 0], rtol=1e-6)
    assert np.allclose(coupled[:, 1, 1], single[:, 0, 0], atol=1e-9)
    assert np.abs(coupled[:, 4, 0]).max() < 1e-12


def test_coupled_network_is_reciprocal_and_mirrored():
    s = ladder.coupled_network(ladder.Channel(), [5e8, 2e9]).s
    assert np.allclose(s, np.transpose(s, (0, 2, 1)), atol=1e-9)
    assert np.allclose(s[:, 4, 0], s[:, 4, 2], atol=1e-9)


def test_written_ladder_ports_and_segments():
    channel = ladder.Channel(segments=4)
    text = ladder.spice_text(channel, "test")
    lines = text.splitlines()
    assert lines[0].startswith("* generated by test")
    assert ".subckt chan3 an vn bn af vf bf ref" in lines
    assert ".subckt chanck tn cn tf cf ref" in lines
    assert sum(1 for line in lines if line.startswith("Ct") and line.split()[0].endswith("g")) == 4
    assert sum(1 for line in lines if line.startswith("K")) == 2 * 5
