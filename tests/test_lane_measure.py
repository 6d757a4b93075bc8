import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import lanemeas as lm  # noqa: E402


# PRBS

def test_prbs7_period_and_weight():
    bits = lm.prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[:k] != bits[k:k + 127] for k in range(1, 127) if k + 127 <= 254)


def test_prbs_orders_differ():
    assert lm.prbs(9, 127) != lm.prbs(7, 127)
    assert sum(lm.prbs(9, 511)) == 256


def test_prbs_zero_seed_raises():
    with pytest.raises(lm.MeasureError):
        lm.prbs(7, 10, seed=0)


# WRDATA

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_wrdata_reads_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 -6\n")
    waves = lm.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"][2] == -6
    assert lm.column(waves, "V(A)")[1] == 3


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9 2\n 2e-9\n",
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 3\n",
    " time v(a)\n 0 1\n 1e-9 2x\n 2e-9 3\n",
    " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n",
])
def test_wrdata_garbled_raises(tmp_path, text):
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(write(tmp_path, text))


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(tmp_path / "absent.txt")


def test_missing_column_raises():
    with pytest.raises(lm.MeasureError):
        lm.column({"time": np.zeros(3)}, "v(x)")


# TIMING

def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert lm.crossings(time, value, 1.0, +1) == pytest.approx([0.5])
    assert lm.crossings(time, value, 1.0, -1) == pytest.approx([2.5])
    assert lm.crossings(time, value, 1.0) == pytest.approx([0.5, 2.5])
    assert lm.crossings(time, value, 0.5, +1) == pytest.approx([0.25])


def line_taps(cell_delay, count=9, period=1e-9, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    taps = [np.where(((time - tap * cell_delay) % period) < period / 2, 1.0, 0.0) for tap in range(count)]
    for tap in taps:
        tap[time < 1e-9] = 0.0
    return time, taps


def test_chained_delay_one_period():
    time, taps = line_taps(125e-12)
    assert lm.chained_delay(time, taps, 0.5, 5e-9, 15e-9) == pytest.approx(1000e-12, abs=2e-12)


def test_chained_delay_sees_two_periods():
    time, taps = line_taps(250e-12)
    assert lm.chained_delay(time, taps, 0.5, 5e-9, 15e-9) == pytest.approx(2000e-12, abs=2e-12)


def test_chained_delay_short_line():
    time, taps = line_taps(60e-12)
    assert lm.chained_delay(time, taps, 0.5, 5e-9, 15e-9) == pytest.approx(480e-12, abs=2e-12)


def test_chained_delay_stopped_line_raises():
    time, taps = line_taps(125e-12)
    taps[5][:] = 0.0
    with pytest.raises(lm.MeasureError):
        lm.chained_delay(time, taps, 0.5, 5e-9, 15e-9)


def test_sample_outside_raises():
    time = np.array([0.0, 1.0])
    assert lm.sample(time, np.array([0.0, 4.0]), [0.25]) == pytest.approx([1.0])
    with pytest.raises(lm.MeasureError):
        lm.sample(time, np.array([0.0, 4.0]), [1.5])


def test_phase_wraps_around_the_period():
    times = np.array([0.95e-9, 2.05e-9, 3.0e-9 - 0.01e-9, 4.03e-9])
    value = lm.phase(times)
    assert min(value, 1e-9 - value) < 0.03e-9
    assert lm.phase([0.3e-9, 1.3e-9]) == pytest.approx(0.3e-9)
    with pytest.raises(lm.MeasureError):
        lm.phase([])


# BITS

def test_bits_from_words_keeps_q0_first():
    assert lm.bits_from_words([(1, 0, 0, 0), (0, 0, 1, 1)]) == [1, 0, 0, 0, 0, 0, 1, 1]


def test_compare_finds_offset_and_counts_errors():
    sent = lm.prbs(7, 200)
    received = sent[5:5 + 127]
    assert lm.compare(received, sent, range(0, 20), 127) == (0, 5)
    received[10] ^= 1
    received[60] ^= 1
    assert lm.compare(received, sent, range(0, 20), 127) == (2, 5)
    inverted = [1 - bit for bit in sent[5:5 + 127]]
    errors, _ = lm.compare(inverted, sent, range(0, 20), 127)
    assert errors > 40


def test_compare_runs_past_raises():
    with pytest.raises(lm.MeasureError):
        lm.compare([0] * 10, [0] * 12, range(0, 5), 10)
    with pytest.raises(lm.MeasureError):
        lm.compare([0] * 10, [0] * 12, [], 5)


def words_of(bits, bases, latency):
    return [[bits[base - latency + slot] for slot in range(4)] for base in bases]


def test_word_errors_known_latency():
    bits = lm.prbs(7, 127)
    bases = [20 + 4 * word for word in range(20)]
    words = words_of(bits, bases, 7)
    assert lm.word_errors(words, bases, bits, 7) == 0
    assert lm.word_errors(words, bases, bits, 6) > 20
    assert lm.word_errors(words, bases, bits, 8) > 20


def test_word_errors_counts_each_flipped_bit():
    bits = lm.prbs(7, 127)
    bases = [20 + 4 * word for word in range(10)]
    words = words_of(bits, bases, 3)
    words[2][1] ^= 1
    words[7][3] ^= 1
    assert lm.word_errors(words, bases, bits, 3) == 2


def test_word_errors_past_the_end_raises():
    bits = lm.prbs(7, 40)
    with pytest.raises(lm.MeasureError):
        lm.word_errors([[0, 0, 0, 0]], [38], bits, 0)


def test_word_errors_unequal_lengths_raise():
    bits = lm.prbs(7, 127)
    with pytest.raises(ValueError):
        lm.word_errors([[0, 0, 0, 0]], [20, 24], bits, 0)


def test_edge_errors_only_where_the_data_holds():
    bits = [0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1]
    bases = [4, 8]
    # boundary ahead of bit n: at a hold it equals the bit, at a change either value may come
    words = [[bits[4 + slot] if bits[3 + slot] == bits[4 + slot] else 1 - bits[4 + slot] for slot in range(4)]
             for base in bases[:1]]
    words.append([bits[8 + slot] if bits[7 + slot] == bits[8 + slot] else 1 - bits[8 + slot] for slot in range(4)])
    holds = sum(int(bits[n - 1] == bits[n]) for n in range(4, 12))
    assert lm.edge_errors(words, bases, bits, 0, 0) == (0, holds)


def test_edge_errors_one_slot_off_is_caught():
    # a sampler on the boundary ahead of bit n: the bit where the data holds, a one at every crossing
    bits = lm.prbs(7, 127)
    bases = [20 + 4 * word for word in range(20)]
    words = [[bits[n] if bits[n - 1] == bits[n] else 1 for n in (base + slot for slot in range(4))]
             for base in bases]
    assert lm.edge_errors(words, bases, bits, 0, 0)[0] == 0
    assert lm.edge_errors(words, bases, bits, 0, 1)[0] > 5
    assert lm.edge_errors(words, bases, bits, 0, -1)[0] > 5


def test_edge_errors_past_the_start_raises():
    bits = lm.prbs(7, 40)
    with pytest.raises(lm.MeasureError):
        lm.edge_errors([[0, 0, 0, 0]], [0], bits, 0, 0)


def test_transitions():
    assert lm.transitions([0, 1, 1, 0, 1]) == 3
    assert lm.transitions(lm.prbs(7, 128)) == 64


# EYE

def test_inner_eye_known_answer_and_sign():
    values = [1.0, 0.9, 0.2, 0.35, 1.2]
    bits = [1, 1, 0, 0, 1]
    assert lm.inner_eye(values, bits) == pytest.approx(0.55)
    assert lm.inner_eye(values, [0, 0, 1, 1, 0]) == pytest.approx(0.2 - 1.2)


def test_inner_eye_picks_worst_in_either_order():
    a = lm.inner_eye([0.8, 0.9, 0.1, 0.2], [1, 1, 0, 0])
    b = lm.inner_eye([0.9, 0.8, 0.2, 0.1], [1, 1, 0, 0])
    assert a == pytest.approx(0.6) and b == pytest.approx(0.6)


@pytest.mark.parametrize("values,bits", [
    ([1.0, 0.0], [1, 1]),
    ([1.0, math.nan], [1, 0]),
    ([1.0, 0.0, 1.0], [1, 0]),
])
def test_inner_eye_bad_input_raises(values, bits):
    with pytest.raises(lm.MeasureError):
        lm.inner_eye(values, bits)


def test_mid_level():
    assert lm.mid_level([1.0, 1.2, 0.2, 0.4, 1.1]) == pytest.approx(0.7)
    with pytest.raises(lm.MeasureError):
        lm.mid_level([0.5, 0.5])


def test_edge_tap_sides():
    assert lm.edge_tap(9) == 5
    assert lm.edge_tap(4) == 0
    assert lm.edge_tap(3) == 7


# ENERGY

def test_mean_level_of_a_square_wave():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time % 1e-9) < 0.25e-9, 1.0, 0.0)
    assert lm.mean_level(time, value, 2e-9, 6e-9) == pytest.approx(0.25, abs=2e-3)


def test_mean_level_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert lm.mean_level(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_mean_level_window_outside_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(lm.MeasureError):
        lm.mean_level(time, time, 0.5, 1.5)
    with pytest.raises(lm.MeasureError):
        lm.mean_level(time, time, 0.5, 0.5)


def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    current = -np.where(time < 5e-9, 1e-3, 3e-3)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    power = lm.mean_power(time, charge, 1.8, 2e-9, 8e-9)
    assert power == pytest.approx(1.8 * 2e-3, rel=0.02)
    assert lm.energy_per_bit_pj(power) == pytest.approx(3.6, rel=0.02)


def test_mean_power_sign_follows_ngspice_current():
    time = np.array([0.0, 1e-9])
    assert lm.mean_power(time, np.array([0.0, -1e-12]), 1.0, 0, 1e-9) == pytest.approx(1e-3)
    assert lm.mean_power(time, np.array([0.0, 1e-12]), 1.0, 0, 1e-9) == pytest.approx(-1e-3)


def test_mean_power_window_outside_raises():
    time = np.array([0.0, 1e-9])
    with pytest.raises(lm.MeasureError):
        lm.mean_power(time, np.zeros(2), 1.8, 0, 2e-9)
    with pytest.raises(lm.MeasureError):
        lm.mean_power(time, np.zeros(2), 1.8, 0.5e-9, 0.5e-9)


# DECISIONS ON ONE FOOTING

def rc_line(bits, start, delay, tau, step=2e-12):
    """Ideal NRZ launched at start + i UI, delayed and filtered by one pole: crossings after a short run
    come early, and a settled step crosses its midpoint tau ln 2 after its delayed launch."""
    time = np.arange(0.0, start + (len(bits) + 2) * lm.UI, step)
    value = np.zeros_like(time)
    level = float(bits[0])
    for k in range(1, len(time)):
        index = int(math.floor((time[k] - start - delay) / lm.UI))
        target = float(bits[min(max(index, 0), len(bits) - 1)])
        level += (target - level) * (1 - math.exp(-step / tau))
        value[k] = level
    value[0] = value[1]
    return time, value


def test_decision_instant_takes_the_aperture_and_the_settled_centre():
    bits = lm.prbs(7, 140)
    start, delay, tau = 1e-9, 300e-12, 400e-12
    time, value = rc_line(bits, start, delay, tau)
    settled = delay + tau * math.log(2)     # midpoint crossing of a settled step of one pole
    reference = np.full_like(value, 0.5)
    # clocks 140 ps ahead of each centre, decisions 40 ps after them
    clocks = start + settled + lm.UI / 2 - 140e-12 + lm.UI * np.arange(20, 120)
    result = lm.decision_eye(time, value, reference, clocks, 40e-12, bits, start, settled)
    assert result["instant"] == pytest.approx(-100e-12, abs=1e-12)
    assert result["spread"] < 1e-12
    assert list(result["index"][:3]) == [20, 21, 22]
    assert 0.3 < result["eye"] < 1.0
    without = lm.decision_eye(time, value, reference, clocks, 0.0, bits, start, settled)
    assert without["instant"] == pytest.approx(-140e-12, abs=1e-12)
    # a centre from every crossing comes early after short runs and moves the instant by over 10 ps
    every = lm.phase(lm.crossings(time, value, 0.5) - start)
    assert settled - every > 10e-12
    shifted = lm.decision_eye(time, value, reference, clocks, 40e-12, bits, start, every)
    assert abs(shifted["instant"] - result["instant"]) > 10e-12
    # the eye of one pole closes towards the start of the bit
    early = lm.decision_eye(time, value, reference, clocks - 300e-12, 40e-12, bits, start, settled)
    assert early["eye"] < result["eye"]


def test_decision_eye_outside_the_bits_raises():
    bits = lm.prbs(7, 140)
    time, value = rc_line(bits, 1e-9, 300e-12, 250e-12)
    with pytest.raises(lm.MeasureError):
        lm.decision_eye(time, value, np.full_like(value, 0.5), np.array([0.2e-9]), 40e-12, bits, 1e-9, 0.5e-9)


def test_lead_of_one_clock_over_another():
    earlier = np.arange(20) * lm.UI + 100e-12
    later = earlier + 520e-12
    assert lm.lead(later, earlier, lm.UI) == pytest.approx(520e-12)
    # swapped, the lead is the rest of the period
    assert lm.lead(earlier[1:], later, lm.UI) == pytest.approx(480e-12)
    with pytest.raises(lm.MeasureError):
        lm.lead(later[:1], earlier[5:], lm.UI)
