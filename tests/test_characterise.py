import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import blocks  # noqa: E402
import characterise as ch  # noqa: E402
from waveforms import NS, PS, VDD, clock  # noqa: E402



# SYNTHETIC WAVEFORMS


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
vref_edge_code = 32
data_tap_mean = 9.1
xtalk_eye_ratio = 0.81
dll_jitter_ps = 3.2
eye_mv = 402
dq_delay_ps = 941.2
lost_halves = 0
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


def test_driver_code_of_a_failed_training():
    failed = "drv_pd_code = 34\nCASE blocks FAIL train_us=97.7 | training did not finish\n"
    assert blocks.driver_code(failed, "log") == {"drv_pd_code": 34.0}
    assert blocks.driver_code("CASE blocks FAIL no result\n", "log") == {}
    assert blocks.driver_code("drv_pd_code = x\n", "log") == {}
    measured = {"codes": {"pd_ohm": [math.inf] + [1360 / code for code in range(1, 64)],
                          "pu_ohm": [math.inf] + [1700 / code for code in range(1, 64)]}}
    figures = blocks.driver_figures(measured, {"drv_pd_code": 17.0})
    assert figures == pytest.approx({"drv_pd_ohm": 80.0, "drv_pu_ohm": 100.0})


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


def test_flop_boundary_between_missed_and_taken():
    offsets = [0, 30, 60, 90, 120, 150, 450]
    assert ch.flop_boundary(offsets, [math.inf, math.inf, 400, 260, 215, 201, 200]) == 45.0
    assert ch.flop_boundary(offsets, [math.inf] * 4 + [215, 201, 200]) == 105.0
    for delays in ([200] * 7, [math.inf] * 7, [math.inf, 300, math.inf, 250, 210, 205, 200]):
        with pytest.raises(ch.CharacteriseError):
            ch.flop_boundary(offsets, delays)


def test_deser_timing_adds_the_flops():
    flops = {"dffrq_rise_c2q_ps": 210, "dffrq_rise_boundary_ps": 75, "dffq_rise_c2q_ps": 190,
             "dffq_fall_c2q_ps": 185, "dffq_rise_boundary_ps": 60, "dffq_fall_boundary_ps": 80}
    timing = ch.deser_timing(flops)
    assert timing["take_ps"] == pytest.approx(285)
    assert timing["capture_ps"] == pytest.approx(210 + 190 + 80)
    with pytest.raises(KeyError):
        ch.deser_timing({})


# SAMPLER OFFSETS

def offsets_table(data, edge):
    """Eight pads on one ramp, down and then up at 3 mV a cycle; each sampler decides high above its
    offset, the data samplers on edges at 0.2 ns and the edge samplers at 0.7 ns."""
    time = np.arange(0, 60 * NS, 5 * PS)
    ramp = np.interp(time, [0, 4 * NS, 30 * NS, 32 * NS, 58 * NS], [39e-3, 39e-3, -39e-3, -39e-3, 39e-3])
    table = {"time": time}
    for kind, phase, offsets in (("", 0.2 * NS, data), ("e", 0.7 * NS, edge)):
        edges = phase + np.arange(61) * NS
        for bit, offset in enumerate(offsets):
            decision = np.zeros_like(time)
            for index, edge_time in enumerate(edges[:-1]):
                high = float(np.interp(edge_time, time, ramp)) > offset
                decision[(time > edge_time + 0.2 * NS) & (time <= edges[index + 1] + 0.2 * NS)] = VDD * high
            table[f"{kind}clk{bit}"] = clock(time, phase)
            table[f"q{kind}{bit}"] = decision
    for bit in range(8):
        table[f"pad{bit}"] = 1.25 + ramp
        table[f"ref{bit}"] = np.full_like(time, 1.25)
    return table


def test_sampler_offsets_each_sampler_its_own():
    data = [-12e-3, 6e-3, 0.5e-3, -3e-3, 20e-3, -25e-3, 9e-3, 2e-3]
    edge = [4e-3, -6e-3, 13e-3, -18e-3, 1e-3, 7e-3, -9e-3, 24e-3]
    found_data, found_edge = ch.sampler_offsets(offsets_table(data, edge), VDD, 31 * NS, 4 * NS)
    assert found_data == pytest.approx(data, abs=1.6e-3)
    assert found_edge == pytest.approx(edge, abs=1.6e-3)


def test_sampler_offset_outside_the_ramp_fails():
    table = offsets_table([45e-3] + [0.0] * 7, [0.0] * 8)
    with pytest.raises(ch.CharacteriseError, match="bit 0"):
        ch.sampler_offsets(table, VDD, 31 * NS, 4 * NS)


def test_sampler_offsets_without_an_edge_sampler_fail():
    table = offsets_table([0.0] * 8, [0.0] * 8)
    del table["qe3"]
    with pytest.raises(ch.CharacteriseError, match="qe3"):
        ch.sampler_offsets(table, VDD, 31 * NS, 4 * NS)


def test_offset_ramp_turns_in_its_hold():
    wave, turn, stop = ch.offset_ramp()
    points = [float(word.rstrip("nm")) for word in wave[4:-1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == -levels[2] == ch.OFFSET_SPAN_MV
    assert times[2] * NS < turn < times[3] * NS
    assert stop > times[-1]
    assert (times[2] - times[1]) == pytest.approx(2 * ch.OFFSET_SPAN_MV / ch.OFFSET_STEP_MV)


def test_offset_figures_give_each_sampler_and_the_spread():
    figures = blocks.offset_figures({"data_mv": [1, -1] * 4, "edge_mv": [3, -3] * 4})
    assert figures["data_offset_1_mv"] == -1 and figures["edge_offset_7_mv"] == -3
    assert figures["sampler_offset_sigma_mv"] == pytest.approx(math.sqrt(80 / 15))


# SAMPLER NOISE

def integration_table(edge, ending, vtp=0.7):
    """A clock edge at edge and outputs whose common mode falls linearly from VDD at the edge, through
    VDD - vtp at ending, to VDD - 0.8 V."""
    time = np.arange(0, 2.4 * NS, 1 * PS)
    common = VDD - np.clip(vtp * (time - edge) / (ending - edge), 0, 0.8)
    clk = np.clip((time - edge) / (40 * PS) + 0.5, 0, 1) * VDD
    return {"time": time, "v(clk)": clk, "v(xfree.om)": common + 0.01, "v(xfree.op)": common - 0.01}


def test_integration_time_from_the_clock_to_the_pmos_threshold():
    assert ch.integration_time(integration_table(1.22 * NS, 1.32 * NS), VDD, 0.7) == pytest.approx(100 * PS, abs=1 * PS)
    assert ch.integration_time(integration_table(1.22 * NS, 1.42 * NS), VDD, 0.7) == pytest.approx(200 * PS, abs=1 * PS)


def test_integration_time_fails_when_the_outputs_stay_up():
    table = integration_table(1.22 * NS, 1.32 * NS)
    with pytest.raises(ch.CharacteriseError):
        ch.integration_time(table, VDD, 1.0)


def test_band_noise_of_a_white_density():
    frequency = np.logspace(6, 11, 101)
    white = np.full_like(frequency, 15e-9)
    assert ch.band_noise(frequency, white, 1e6, 5e9) == pytest.approx(15e-9 * math.sqrt(5e9 - 1e6), rel=1e-9)
    assert ch.band_noise(frequency, 2 * white, 1e6, 5e9) == pytest.approx(2 * ch.band_noise(frequency, white, 1e6, 5e9))
    assert ch.band_noise(frequency, white, 1e6, 1e10) == pytest.approx(
        math.sqrt(2) * ch.band_noise(frequency, white, 1e6, 5e9), rel=1e-3)


def test_band_noise_adds_flicker_below_the_band():
    frequency = np.logspace(6, 11, 101)
    flicker = 15e-9 * np.sqrt(1 + 1e8 / frequency)
    white = ch.band_noise(frequency, np.full_like(frequency, 15e-9), 1e6, 5e9)
    expected = math.sqrt(white ** 2 + (15e-9) ** 2 * 1e8 * math.log(5e9 / 1e6))
    assert ch.band_noise(frequency, flicker, 1e6, 5e9) == pytest.approx(expected, rel=0.002)
    pure = 15e-9 * np.sqrt(1e8 / frequency)
    assert ch.band_noise(frequency, pure, 1e6, 5e9) == pytest.approx(15e-9 * math.sqrt(1e8 * math.log(5e3)), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e5, 5e9), (1e6, 2e11), (5e9, 1e6)])
def test_band_noise_outside_the_sweep_fails(low, high):
    frequency = np.logspace(6, 11, 101)
    with pytest.raises(ch.CharacteriseError):
        ch.band_noise(frequency, np.full_like(frequency, 15e-9), low, high)


def test_band_noise_of_a_garbled_spectrum_fails():
    frequency = np.logspace(6, 11, 101)
    density = np.full_like(frequency, 15e-9)
    density[40] = -1e-9
    with pytest.raises(ch.CharacteriseError):
        ch.band_noise(frequency, density, 1e6, 5e9)
    density[40] = math.nan
    with pytest.raises(ch.CharacteriseError):
        ch.band_noise(frequency, density, 1e6, 5e9)
    with pytest.raises(ch.CharacteriseError):
        ch.band_noise(frequency[::-1], density, 1e6, 5e9)


# CELL MISMATCH

def mismatched_line(delays, first=0.3 * NS, stop=4 * NS):
    time = np.arange(0, stop, 1 * PS)
    table = {"time": time}
    offset = first
    for tap in range(15):
        if tap:
            offset += delays[tap - 1]
        table[f"t{tap}"] = clock(time, offset)
    return table


def test_cell_spread_is_sigma_over_mean_in_percent():
    delays = np.array([120, 126, 114, 123, 117, 129, 111, 120, 126, 114, 123, 117, 129, 111]) * PS
    spread, mean = ch.cell_spread(mismatched_line(delays), VDD, 0.2 * NS)
    assert mean == pytest.approx(120 * PS, abs=0.2 * PS)
    assert spread == pytest.approx(100 * np.std(delays, ddof=1) / np.mean(delays), rel=0.02)
    doubled, _ = ch.cell_spread(mismatched_line(120 * PS + 2 * (delays - 120 * PS)), VDD, 0.2 * NS)
    assert doubled == pytest.approx(2 * spread, rel=0.02)


def test_cell_spread_of_a_stopped_line_fails():
    table = mismatched_line(np.full(14, 120 * PS))
    table["t9"] = np.zeros_like(table["time"])
    with pytest.raises(ch.CharacteriseError):
        ch.cell_spread(table, VDD, 0.2 * NS)


# WRITE PATH

def write_table(delay, ramp, load=3, ui=1 * NS, word=(1, 1, 0, 0), low=0.7, high=1.8, stop=8.8 * NS):
    """ck1g from 0.4 ns, ck250 raised 0.34 ns after the ck1g edge at 2.4 ns, the serialiser sending the
    word from the load-th ck1g edge after that, 120 ps after each edge, and the pad ramping linearly
    from delay after each ck1g edge over ramp."""
    time = np.arange(0, stop, 1 * PS)
    raising = 2.4 * NS
    ck250 = np.where((time > raising + 0.34 * NS) & (time < raising + 2.34 * NS), VDD, 0.0)
    bits = np.zeros_like(time)
    pad = np.full_like(time, low)
    for index, bit in enumerate(word):
        edge = raising + (load + index) * ui
        bits[time > edge + 120 * PS] = VDD * bit
        previous = word[index - 1] if index else 0
        if bit != previous:
            start = edge + delay
            share = np.clip((time - start) / ramp, 0, 1)
            target = high if bit else low
            pad = np.where(time > start, pad + (target - pad) * share, pad)
    return {"time": time, "ck1g": clock(time, 0.4 * NS), "ck250": ck250, "tx_ser": bits, "dq": pad}


def test_write_figures_known_delay_and_edge():
    figures = ch.write_figures(write_table(450 * PS, 100 * PS), VDD)
    assert figures["load_ui"] == 3
    assert figures["delay_ps"] == pytest.approx(450, abs=1)
    assert figures["edge_ps"] == pytest.approx(100, abs=2)
    assert figures["rise_delay_ps"] == pytest.approx(figures["fall_delay_ps"], abs=1)
    slow = ch.write_figures(write_table(450 * PS, 200 * PS), VDD)
    assert slow["edge_ps"] == pytest.approx(200, abs=3)
    assert slow["delay_ps"] == pytest.approx(450, abs=1)


def test_write_figures_count_the_load_edges():
    figures = ch.write_figures(write_table(300 * PS, 80 * PS, load=4, stop=9.8 * NS), VDD)
    assert figures["load_ui"] == 4
    assert figures["delay_ps"] == pytest.approx(300, abs=1)


def test_write_figures_of_a_silent_pad_fail():
    table = write_table(450 * PS, 100 * PS)
    table["dq"] = np.full_like(table["time"], 0.7)
    with pytest.raises(ch.CharacteriseError):
        ch.write_figures(table, VDD)


def test_write_figures_of_a_short_run_fail():
    table = write_table(450 * PS, 100 * PS)
    short = {name: values[table["time"] < 7.0 * NS] for name, values in table.items()}
    with pytest.raises(ch.CharacteriseError):
        ch.write_figures(short, VDD)


def test_write_figures_need_the_serialiser():
    table = write_table(450 * PS, 100 * PS)
    table["tx_ser"] = np.zeros_like(table["time"])
    with pytest.raises(ch.CharacteriseError):
        ch.write_figures(table, VDD)
    del table["tx_ser"]
    with pytest.raises(ch.CharacteriseError):
        ch.write_figures(table, VDD)


def test_write_code_nearest_the_target():
    table = [math.inf] + [1360 / code for code in range(1, 64)]
    assert ch.write_code(table) == 34
    assert ch.write_code(table, 60) == 23
    with pytest.raises(ch.CharacteriseError):
        ch.write_code([math.inf] * 64)


def test_high_time_of_a_clock():
    time = np.arange(0, 20 * NS, 1 * PS)
    value = clock(time, 0.3 * NS)
    rises = ch.rising(time, value, VDD / 2)
    falls = ch.falling(time, value, VDD / 2)
    assert ch.high_time(rises, falls, 2 * NS, 18 * NS) == pytest.approx(0.5, abs=0.005)
    # a clock high for 40 % of its period, and an inverted one at 60 %
    narrow = VDD * (((time - 0.3 * NS) % NS) < 0.4 * NS)
    assert ch.high_time(ch.rising(time, narrow, VDD / 2), ch.falling(time, narrow, VDD / 2), 2 * NS,
                        18 * NS) == pytest.approx(0.4, abs=0.005)
    assert ch.high_time(ch.rising(time, VDD - narrow, VDD / 2), ch.falling(time, VDD - narrow, VDD / 2), 2 * NS,
                        18 * NS) == pytest.approx(0.6, abs=0.005)
    with pytest.raises(ch.CharacteriseError):
        ch.high_time(rises, falls, 19 * NS, 20 * NS)


# ONE SET OF BLOCK RUNS A CORNER

def corner_files(folder, corner="tt", bench="lane"):
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* {corner}\n.lib models {corner}\n.temp 27\n")
    cells.write_text(f"* The cells of bench {bench}\n.subckt inv1 a y vdd vss\n.ends\n")
    return ch.Setup(folder, VDD, header, cells)


def counting_runs(monkeypatch, fails=False):
    made = []

    def fake(setup):
        made.append(setup.folder)
        if fails:
            raise ch.CharacteriseError("dll_startup failed")
        setup.cpu["dll_startup"] = 1.5
        return {"figure": len(made)}, f"made = {len(made)}\n"

    monkeypatch.setattr(ch, "characterise", fake)
    return made


def test_second_bench_of_a_corner_reads_the_first_ones_runs(tmp_path, monkeypatch):
    made = counting_runs(monkeypatch)
    lane = corner_files(tmp_path / "lane" / "tt" / "blocks", bench="lane")
    block = corner_files(tmp_path / "blocks" / "tt", bench="blocks")
    first = ch.characterise_once(lane, tmp_path / "store")
    second = ch.characterise_once(block, tmp_path / "store")
    assert made == [lane.folder]
    assert first[:2] == second[:2] == ({"figure": 1}, "made = 1\n")
    assert second[2] == lane.folder.resolve()
    assert block.cpu == {"dll_startup": 1.5}


def test_another_corner_or_netlist_makes_its_own_runs(tmp_path, monkeypatch):
    made = counting_runs(monkeypatch)
    tt = corner_files(tmp_path / "a", corner="tt")
    ss = corner_files(tmp_path / "b", corner="ss")
    ch.characterise_once(tt, tmp_path / "store")
    ch.characterise_once(ss, tmp_path / "store")
    patched = corner_files(tmp_path / "c", corner="tt")
    patched.cells.write_text(patched.cells.read_text().replace("inv1 a y", "inv1 y a"))
    ch.characterise_once(patched, tmp_path / "store")
    assert made == [tt.folder, ss.folder, patched.folder]


def test_failed_runs_are_not_kept(tmp_path, monkeypatch):
    counting_runs(monkeypatch, fails=True)
    setup = corner_files(tmp_path / "a")
    with pytest.raises(ch.CharacteriseError):
        ch.characterise_once(setup, tmp_path / "store")
    made = counting_runs(monkeypatch)
    assert ch.characterise_once(setup, tmp_path / "store")[1] == "made = 1\n"
    assert made == [setup.folder]


def test_run_store_needs_the_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ch.CharacteriseError):
        ch.run_store()
    monkeypatch.setenv("SIGNOFF_DIR", "/x/spec/blocks/tt")
    assert ch.run_store() == Path("/x/spec/block_runs")
