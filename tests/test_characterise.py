import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402
import characterise as ch  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8


# SYNTHETIC WAVEFORMS

def clock(time, delay, period=1 * NS, edge=40 * PS):
    """A 50% clock whose rising 50% crossings fall at delay + n periods."""
    phase = (time - delay) % period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - period / 2 + edge / 2) / edge, 0, 1)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return VDD * (rise - fall + wrapped)


def line_table(step, first=0.3 * NS, taps=15, stop=5 * NS):
    time = np.arange(0, stop, 1 * PS)
    table = {"time": time}
    for tap in range(taps):
        table[f"t{tap}"] = clock(time, first + tap * step)
    for tap in range(9):
        table[f"xdll.tap{tap}"] = clock(time, first + tap * 1000 * PS / 8 * 1.01)
    return table


# EDGE CHAINS

def test_cell_delay_follows_each_edge_through_the_line():
    assert ch.cell_delay(line_table(123 * PS), VDD, 1 * NS) == pytest.approx(123 * PS, abs=0.2 * PS)
    # Longer than a period over the line, which a phase difference would fold.
    assert ch.cell_delay(line_table(190 * PS), VDD, 1 * NS) == pytest.approx(190 * PS, abs=0.2 * PS)


def test_master_line_is_not_folded_to_one_period():
    assert ch.master_line(line_table(100 * PS), VDD, 0.5 * NS) == pytest.approx(1010 * PS, abs=0.5 * PS)


def test_a_line_that_stops_fails():
    table = line_table(120 * PS)
    table["t7"] = np.zeros_like(table["time"])
    with pytest.raises(ch.CharacteriseError):
        ch.cell_delay(table, VDD, 1 * NS)


def test_delay_after_takes_the_next_edge_within_the_limit():
    reference = np.array([1.0, 2.0, 3.0, 4.0]) * NS
    later = reference + 520 * PS
    assert ch.delay_after(reference, later, 1 * NS) == pytest.approx(520 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.delay_after(reference, later, 0.5 * NS)


def test_divided_delay_keeps_the_edge_that_the_divider_follows():
    pad = np.arange(12) * NS
    ck1g = pad + 300 * PS
    ck250 = pad[::4] + 650 * PS
    starts, ends = ch.chain_ends(pad, [ck1g, ck250])
    assert ch.divided_delay(starts, ends) == pytest.approx(650 * PS)
    order = np.argsort(-(ends - starts))
    assert ch.divided_delay(starts[order], ends[order]) == pytest.approx(650 * PS)


def test_divided_delay_fails_on_an_undivided_clock():
    pad = np.arange(8) * NS
    starts, ends = ch.chain_ends(pad, [pad + 300 * PS])
    with pytest.raises(ch.CharacteriseError):
        ch.divided_delay(starts, ends)


def test_differential_crossing_is_the_true_clock_rising():
    time = np.arange(0, 4 * NS, 1 * PS)
    positive = clock(time, 0.4 * NS)
    negative = VDD - positive
    found = ch.differential_rising(time, positive, negative, 0, 4 * NS)
    assert found == pytest.approx(np.array([0.4, 1.4, 2.4, 3.4]) * NS, abs=0.5 * PS)
    swapped = ch.differential_rising(time, negative, positive, 0, 4 * NS)
    assert swapped == pytest.approx(np.array([0.9, 1.9, 2.9, 3.9]) * NS, abs=0.5 * PS)


# PUMP

def test_pump_unit_from_both_directions():
    codes = list(range(1, 16))
    unit, up, down = ch.pump_unit(codes, [4e-6 * code for code in codes], [-3e-6 * code for code in codes])
    assert (up, down) == pytest.approx((4e-6, 3e-6))
    assert unit == pytest.approx(3.5e-6)


def test_pump_that_runs_the_wrong_way_fails():
    codes = list(range(1, 16))
    up = [4e-6 * code for code in codes]
    down = [-3e-6 * code for code in codes]
    with pytest.raises(ch.CharacteriseError):
        ch.pump_unit(codes, down, up)


def test_slope_needs_matched_points():
    with pytest.raises(ch.CharacteriseError):
        ch.fit_slope([1, 2, 3], [1e-6, 2e-6])


# LEVELS, CAPACITANCE AND SETTLING

def test_settled_level_and_drift():
    time = np.linspace(0, 150 * NS, 1501)
    value = 0.8 + 0.1 * np.exp(-time / (10 * NS))
    level, drift = ch.settled_level(time, value, 10 * NS, 10 * NS)
    assert level == pytest.approx(0.8, abs=1e-6)
    assert drift < 1e-6
    rising = 0.8 + 1e6 * time
    level, drift = ch.settled_level(time, rising, 10 * NS, 10 * NS)
    assert drift == pytest.approx(0.01, rel=1e-3)


def test_capacitance_from_the_ac_current():
    assert ch.capacitance(-2 * math.pi * 1e6 * 7.7e-12, 1e6) == pytest.approx(7.7e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.capacitance(0.0, 1e6)


def test_time_constant_of_a_step_either_way():
    time = np.linspace(0, 150 * NS, 15001)
    step = 2 * NS
    settled = np.where(time < step, 0.0, 1 - np.exp(-(time - step) / (12 * NS)))
    assert ch.time_constant(time, 1.25 + 0.0086 * settled, step) == pytest.approx(12 * NS, rel=0.01)
    assert ch.time_constant(time, 1.25 - 0.0086 * settled, step) == pytest.approx(12 * NS, rel=0.01)


def test_time_constant_fails_before_settling():
    time = np.linspace(0, 20 * NS, 2001)
    value = 1 - np.exp(-time / (30 * NS))
    with pytest.raises(ch.CharacteriseError):
        ch.time_constant(time, value, 0.0)


# SLICER

def test_threshold_on_ramps_either_way():
    inputs = np.arange(-25, 26) * 1e-3
    decided = inputs > 3.2e-3
    assert ch.threshold(inputs, decided) == pytest.approx(3.5e-3)
    assert ch.threshold(inputs[::-1], decided[::-1]) == pytest.approx(3.5e-3)


def test_threshold_with_a_flip_the_wrong_way_fails():
    inputs = np.arange(-5, 6) * 1e-3
    with pytest.raises(ch.CharacteriseError):
        ch.threshold(inputs, inputs < 0)


def test_threshold_with_chatter_fails():
    inputs = np.arange(-5, 6) * 1e-3
    decided = inputs > 0
    decided[2] = True
    with pytest.raises(ch.CharacteriseError):
        ch.threshold(inputs, decided)


def ramp_table(offset, lag):
    """A ramp up and down at 1 mV a cycle; the slicer decides high above offset, lag mV late each way."""
    time = np.arange(0, 110 * NS, 5 * PS)
    up = np.interp(time, [0, 4 * NS, 54 * NS, 58 * NS, 108 * NS], [-25e-3, -25e-3, 25e-3, 25e-3, -25e-3])
    clk = clock(time, 0.2 * NS)
    edges = 0.2 * NS + np.arange(110) * NS
    q = np.zeros_like(time)
    for index, edge in enumerate(edges[:-1]):
        level = float(np.interp(edge, time, up))
        rising_part = edge < 56 * NS
        high = level > offset + (lag if rising_part else -lag)
        q[(time > edge + 0.2 * NS) & (time <= edges[index + 1] + 0.2 * NS)] = VDD * high
    return {"time": time, "pad": 1.26 + up, "ref": np.full_like(time, 1.26), "clk": clk, "q": q}


def test_slicer_offset_sign_and_hysteresis():
    assert ch.slicer_offset(ramp_table(4e-3, 2e-3), VDD, 56 * NS) == pytest.approx(4e-3, abs=0.6e-3)
    assert ch.slicer_offset(ramp_table(-7e-3, 0), VDD, 56 * NS) == pytest.approx(-7e-3, abs=0.6e-3)


# CENTRE TAP

def test_centre_tap():
    # 825 ps to tap 0, 125 ps steps, 520 ps of mux and 30 ps of aperture: tap 9 samples at
    # 825 + 1125 + 550 = 2500 ps, the middle of a bit.
    assert ch.centre_tap(825, 125, 520, 30) == pytest.approx(9.0)
    assert ch.centre_tap(825, 125, 520, 30 + 125) == pytest.approx(8.0)
    assert ch.centre_tap(825, 150, 520, 30) == pytest.approx(7.5)
    # A data path 125 ps longer than the RCK pair moves the centre one tap later.
    assert ch.centre_tap(825, 125, 520, 30, 125) == pytest.approx(10.0)
    with pytest.raises(ch.CharacteriseError):
        ch.centre_tap(825, 0, 520, 30)


def pulses_text(pulse):
    return "pulse_step_ps = 10\npulse_victim = " + " ".join(f"{value:g}" for value in pulse) + "\n"


def test_victim_delay_from_the_step():
    # A pulse that is a 1000 ps box delayed by 600 ps: its step is half way at 600 ps plus half the
    # 80 ps source edge, so the delay from the source's crossing is 600 ps.
    time = np.arange(0, 32000, 10.0)
    pulse = np.interp(time, [0, 600, 680, 1600, 1680], [0, 0, 1, 1, 0])
    assert ch.victim_delay(pulses_text(pulse)) == pytest.approx(600, abs=1)
    with pytest.raises(ch.CharacteriseError):
        ch.victim_delay(pulses_text(0.1 * pulse))
    with pytest.raises(ch.CharacteriseError):
        ch.victim_delay("pulse_victim = 0 1 1\n")


def test_interpolate_inside_the_table_only():
    assert ch.interpolate([0.8, 0.9, 1.8], [170, 100, 63], 0.85) == pytest.approx(135)
    with pytest.raises(ch.CharacteriseError):
        ch.interpolate([0.8, 0.9, 1.8], [170, 100, 63], 0.7)
    with pytest.raises(ch.CharacteriseError):
        ch.interpolate([0.9, 0.8, 1.8], [170, 100, 63], 0.85)


# PRINTED TABLES

def test_printed_values():
    text = "vref0 = 9.9e-01\nnoise line\ndown0 = -1.2e-03\n"
    assert ch.printed_values(text, ["vref0", "down0"], "x") == {"vref0": 0.99, "down0": -1.2e-3}


@pytest.mark.parametrize("text", ["vref0 = 1\n", "vref0 = 1\ndown0 = nan\n", "vref0 = 1\ndown0 = 1.2e-0x\n",
                                  "vref0 = 1\ndown0 = 1\ndown0 = 2\n"])
def test_printed_values_missing_or_garbled(text):
    with pytest.raises(ch.CharacteriseError):
        ch.printed_values(text, ["vref0", "down0"], "x")


def test_driver_impedance_from_currents():
    pull_down = ch.pull_down_ohms([0.0, -0.018], VDD)
    assert math.isinf(pull_down[0])
    assert pull_down[1] == pytest.approx(40.0)
    assert ch.pull_up_ohms([0.012], VDD)[0] == pytest.approx(60.0)
    assert math.isinf(ch.pull_up_ohms([-0.012], VDD)[0])


# MODEL FIGURES

MODEL_TEXT = """make: entering
train_us = 99.7
track_errors = 0
track_bits = 8000000
drv_pd_code = 34
vref_code = 33
data_tap_mean = 9.1
xtalk_eye_ratio = 0.81
dll_jitter_ps = 3.2
eye_mv = 402
dq_delay_ps = 941.2
"""


def test_model_figures():
    figures = blocks.model_figures(MODEL_TEXT, "log")
    assert figures["drv_pd_code"] == 34 and figures["track_bits"] == 8e6


@pytest.mark.parametrize("text", [MODEL_TEXT.replace("eye_mv = 402\n", ""),
                                  MODEL_TEXT.replace("= 3.2", "= fast"),
                                  MODEL_TEXT + "track_errors = 1\n"])
def test_model_figures_missing_or_garbled(text):
    with pytest.raises(blocks.BlocksError):
        blocks.model_figures(text, "log")


def test_calibrated_impedance():
    table = [math.inf] + [1360 / code for code in range(1, 64)]
    assert blocks.calibrated_impedance(table, 34.0) == pytest.approx(40.0)
    for code in (0.0, 34.5, 64.0, -1.0):
        with pytest.raises(blocks.BlocksError):
            blocks.calibrated_impedance(table, code)


# STEP RUNS OF THE LADDER

def falling_step(delay, tau=100 * PS, high=1.8, low=0.75, start=1 * NS, stop=40 * NS, step=2 * PS):
    """A pad that falls from high towards low by one pole, delay after the start of the driver's ramp."""
    time = np.arange(0.0, stop, step)
    value = high - (high - low) * (1 - np.exp(-np.clip(time - start - delay, 0, None) / tau))
    return time, value


def test_step_shares_and_pulse():
    time, value = falling_step(500 * PS)
    shares = ch.step_shares(time, value, 1 * NS, 1.8, 0.75, 10 * PS, 32 * NS)
    assert shares.size == 3201
    assert shares[0] == pytest.approx(0)
    assert shares[-1] == pytest.approx(1, abs=1e-6)
    assert shares[50 + 7] == pytest.approx(1 - math.exp(-0.7), abs=0.02)
    pulse = ch.pulse_of(shares, 100)
    # one UI later the pulse returns to zero, and its steps sum back to the step
    assert pulse[-1] == pytest.approx(0, abs=1e-6)
    assert np.allclose(pulse[:100], shares[:100])
    assert pulse.max() == pytest.approx(shares[100], abs=0.01)
    # a swapped swing or a short run fails
    with pytest.raises(ch.CharacteriseError):
        ch.step_shares(time, value, 1 * NS, 0.75, 1.8, 10 * PS, 32 * NS)
    with pytest.raises(ch.CharacteriseError):
        ch.step_shares(time, value, 1 * NS, 1.8, 0.75, 10 * PS, 50 * NS)
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_of(shares[:50], 100)


def test_step_delay_from_the_driver_crossing():
    # half swing is reached tau ln 2 after the fall starts; the driver crosses 50 % 40 ps into its ramp
    time, value = falling_step(800 * PS)
    found = ch.step_delay(time, value, 1.8, 0.75, 1 * NS)
    assert found == pytest.approx((800 + 100 * math.log(2) - 40) * PS, abs=1 * PS)
    # a step at twice the delay reads twice as late, not the same
    later = ch.step_delay(*falling_step(1600 * PS), 1.8, 0.75, 1 * NS)
    assert later - found == pytest.approx(800 * PS, abs=1 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.step_delay(time, np.full_like(value, 1.8), 1.8, 0.75, 1 * NS)


def test_pulses_from_the_step_give_the_model_the_same_delay():
    time, value = falling_step(800 * PS)
    pulse = ch.pulse_of(ch.step_shares(time, value, 1 * NS, 1.8, 0.75, 10 * PS, 32 * NS), 100)
    assert ch.victim_delay(pulses_text(pulse)) * PS == pytest.approx(ch.step_delay(time, value, 1.8, 0.75, 1 * NS),
                                                                      abs=1 * PS)


def test_line_ohms_gives_the_measured_swing():
    # 40 ohm memory driver, 2 ohm line and 60 ohm termination swing 1.8 * 60 / 102
    assert ch.line_ohms(1.8, 1.8 * 60 / 102, 60) == pytest.approx(2.0)
    assert ch.line_ohms(1.8, 1.8 * 60 / 104, 60) == pytest.approx(4.0)
    with pytest.raises(ch.CharacteriseError):
        ch.line_ohms(1.8, 0.0, 60)
    with pytest.raises(ch.CharacteriseError):
        ch.line_ohms(1.8, 1.9, 60)


# DESERIALISER FLOPS

def test_flop_setup_is_the_first_offset_near_the_settled_delay():
    offsets = [0, 30, 60, 90, 120, 150, 450]
    delays = [math.inf, 400, 260, 215, 205, 201, 200]
    assert ch.flop_setup(offsets, delays) == (90.0, 200.0)
    # twice the clock to q far from the edge moves the setup earlier, not the same
    assert ch.flop_setup(offsets, [math.inf, 400, 260, 430, 410, 401, 400])[0] == 30.0
    with pytest.raises(ch.CharacteriseError):
        ch.flop_setup(offsets, [200] * 7)
    with pytest.raises(ch.CharacteriseError):
        ch.flop_setup(offsets, delays[:-1] + [math.inf])
    with pytest.raises(ch.CharacteriseError):
        ch.flop_setup(list(reversed(offsets)), delays)


def test_deser_timing_adds_the_flops():
    flops = {"dffrq_rise_c2q_ps": 210, "dffrq_rise_setup_ps": 120, "dffrq_fall_c2q_ps": 220,
             "dffrq_fall_setup_ps": 100, "dffq_rise_c2q_ps": 190, "dffq_fall_c2q_ps": 185,
             "dffq_rise_setup_ps": 90, "dffq_fall_setup_ps": 110}
    timing = ch.deser_timing(flops)
    assert timing["take_ps"] == pytest.approx(330)
    assert timing["capture_ps"] == pytest.approx(210 + 190 + 110)
    with pytest.raises(KeyError):
        ch.deser_timing({})
