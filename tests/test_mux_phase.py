import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import lanemeas as lm  # noqa: E402
import mux_mtbf as mt  # noqa: E402
import mux_phase as mp  # noqa: E402
from waveforms import NS, PS, VDD, clock  # noqa: E402



def toggle(time, first, period=4 * NS, edge=60 * PS):
    """An enable that rises at first and changes every period after it, 50% crossings on those instants."""
    level = np.zeros_like(time)
    for index, instant in enumerate(first + period * np.arange(8)):
        step = np.clip((time - instant + edge / 2) / edge, 0, 1)
        level = level + (step if index % 2 == 0 else -step)
    return VDD * level


TIME = np.arange(0, 30 * NS, 1 * PS)


# MARGINS AT THE SAMPLING FLOP

def test_margins_measure_setup_and_hold_to_the_own_tap():
    tap = clock(TIME, 0.3 * NS)
    enable = toggle(TIME, 2.2 * NS)
    setup, hold = mp.margins(TIME, enable, tap, VDD / 2, +1, 1 * NS, 28 * NS)
    assert setup.size >= 2
    assert setup == pytest.approx(100 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(900 * PS, abs=0.5 * PS)


def test_falling_changes_are_told_from_rising_ones():
    tap = clock(TIME, 0.3 * NS)
    # rising at 2.2 + 8.1n ns, falling at 6.25 + 8.1n ns
    enable = toggle(TIME, 2.2 * NS, period=4.05 * NS)
    setup_rise, _ = mp.margins(TIME, enable, tap, VDD / 2, +1, 1 * NS, 28 * NS)
    setup_fall, _ = mp.margins(TIME, enable, tap, VDD / 2, -1, 1 * NS, 28 * NS)
    assert setup_rise[0] == pytest.approx(100 * PS, abs=0.5 * PS)
    assert setup_fall[0] == pytest.approx(50 * PS, abs=0.5 * PS)


def test_an_enable_that_never_changes_fails():
    with pytest.raises(lm.MeasureError):
        mp.margins(TIME, np.zeros_like(TIME), clock(TIME, 0.3 * NS), VDD / 2, +1, 1 * NS, 28 * NS)


def test_a_tap_that_stops_fails():
    tap = clock(TIME, 0.3 * NS)
    tap[TIME > 9 * NS] = 0
    with pytest.raises(lm.MeasureError):
        mp.margins(TIME, toggle(TIME, 2.2 * NS), tap, VDD / 2, +1, 1 * NS, 28 * NS)


def test_a_tap_that_skips_an_edge_fails():
    tap = clock(TIME, 0.3 * NS)
    tap[(TIME > 10.1 * NS) & (TIME < 11.1 * NS)] = 0
    with pytest.raises(lm.MeasureError):
        mp.margins(TIME, toggle(TIME, 2.2 * NS, period=4 * NS), tap, VDD / 2, +1, 1 * NS, 28 * NS)


# CLOCK PATH

def test_line_delay_is_not_folded_near_one_period():
    for delay in (988 * PS, 1003 * PS):
        first, second = clock(TIME, 0.3 * NS), clock(TIME, 0.3 * NS + delay)
        assert mp.line_delay(TIME, first, second, VDD / 2, 2 * NS, 25 * NS) == pytest.approx(delay, abs=0.5 * PS)


def test_edge_after_takes_the_edge_before():
    first, second = clock(TIME, 0.3 * NS), clock(TIME, 0.65 * NS, period=4 * NS)
    assert mp.edge_after(TIME, first, second, VDD / 2, 2 * NS, 25 * NS) == pytest.approx(350 * PS, abs=0.5 * PS)


def test_a_line_without_edges_fails():
    with pytest.raises(lm.MeasureError):
        mp.line_delay(TIME, clock(TIME, 0.3 * NS), np.zeros_like(TIME), VDD / 2, 2 * NS, 25 * NS)


# MTBF

def test_balance_margins_take_the_balance_point_with_its_sign():
    # An enable 100 ps ahead of the edge, with a flop that still takes it 20 ps after the edge.
    assert mt.balance_margins(100.0, 900.0, 20.0) == (120.0, 880.0)
    assert mt.balance_margins(100.0, 900.0, -20.0) == (80.0, 920.0)


def test_window_follows_the_resolution_fit():
    assert mt.window_ps(950.0, 36.4, stages=1) == pytest.approx(2.0)
    assert mt.window_ps(402.0, 36.4, stages=1) == pytest.approx(2 * math.exp(-548 / 36.4))
    with pytest.raises(mt.MtbfError):
        mt.window_ps(402.0, 0.0)


def test_second_stage_gives_a_period_more():
    one = mt.window_ps(402.0, 36.4, stages=1)
    assert mt.window_ps(402.0, 36.4) == pytest.approx(one * math.exp(-1000 / 36.4))
    assert mt.window_ps(402.0, 18.0, stages=2) == pytest.approx(2 * math.exp(-1548 / 18.0))
    for stages in (0, 1.5):
        with pytest.raises(mt.MtbfError):
            mt.window_ps(402.0, 36.4, stages=stages)


def test_chance_per_change_is_the_normal_density_times_the_window():
    peak = 1e-6 / (11 * math.sqrt(2 * math.pi))
    assert mt.unresolved_per_change([0.0], 11.0, 1e-6) == pytest.approx(peak)
    assert mt.unresolved_per_change([11.0], 11.0, 1e-6) == pytest.approx(peak * math.exp(-0.5))
    assert mt.unresolved_per_change([-22.0], 11.0, 1e-6) == pytest.approx(peak * math.exp(-2))
    assert mt.unresolved_per_change([0.0], 22.0, 1e-6) == pytest.approx(peak / 2)


def test_change_rates():
    # 0.25 UI peak at 100 kHz: a tap inside the swing changes four times a period.
    assert mt.wander_changes() == pytest.approx(4e5)
    assert mt.wander_changes(amplitude_ui=0.1) == pytest.approx(2e5)
    assert mt.update_changes() == pytest.approx(7.8125e6)


def figures_text(lead):
    """Every enable change lead ps ahead of tap 0's edge, so tap k sees it lead + 125 k ps ahead."""
    lines = []
    for direction in ("rise", "fall"):
        for tap in range(15):
            setup = (lead + 125 * tap) % 1000
            lines.append(f"setup_{direction}_t{tap}_ps = {setup:g}")
            lines.append(f"hold_{direction}_t{tap}_ps = {1000 - setup:g}")
    return "\n".join(lines) + "\n"


def test_phase_rows_find_the_phase_on_the_balance_point(tmp_path):
    # A flop that decides nothing 5 ps ahead of its edge: taps 0 and 8 sit on it, the rest 125 ps off.
    phase = mt.read_figures(_write(tmp_path, "phase", figures_text(5.0)), mt.PHASE_FIGURES)
    tau = {"resolve_1ps": 402.0, "tau_ps": 36.4, "balance_rise_ps": -5.0,
           "resolve_fall_1ps": 402.0, "tau_fall_ps": 36.4, "balance_fall_ps": -5.0}
    rows = mt.phase_rows(mt.tap_rows(phase, tau, 11.0, stages=1), 4e5)
    worst = min(rows, key=lambda row: row["mtbf_s"])
    assert worst["phase"] == 0 and worst["taps"] == [0, 8]
    assert worst["nearest_ps"] == pytest.approx(0.0)
    chance = mt.window_ps(402.0, 36.4, stages=1) / (11 * math.sqrt(2 * math.pi))
    assert worst["mtbf_s"] == pytest.approx(1 / (4e5 * chance), rel=1e-6)
    # the next phases lie a tap either side: ahead of tap 1's edge, behind tap 7's last edge
    assert rows[1]["nearest_ps"] == pytest.approx(125.0)
    assert rows[7]["nearest_ps"] == pytest.approx(-125.0)


def test_lane_mtbf_counts_sixteen_muxes_on_the_worst_phase():
    assert mt.LANE_MUXES == 16
    assert mt.lane_mtbf(2.3e13) == pytest.approx(2.3e13 / 16)
    assert mt.lane_mtbf(math.inf) == math.inf
    assert mt.lane_mtbf(8.0, muxes=2) == pytest.approx(4.0)
    for muxes in (0, 2.5):
        with pytest.raises(mt.MtbfError):
            mt.lane_mtbf(8.0, muxes=muxes)


def test_signed_margin_takes_the_nearer_balance_point():
    assert mt.signed_margin(30.0, 970.0) == 30.0
    assert mt.signed_margin(-10.0, 1010.0) == -10.0
    assert mt.signed_margin(960.0, 40.0) == -40.0


def _write(folder, name, text):
    path = folder / f"{name}.log"
    path.write_text(text)
    return path


def test_missing_or_garbled_figures_fail(tmp_path):
    text = figures_text(5.0)
    with pytest.raises(mt.MtbfError):
        mt.read_figures(_write(tmp_path, "short", text.replace("setup_rise_t3_ps", "setup_rise_t3")),
                        mt.PHASE_FIGURES)
    with pytest.raises(mt.MtbfError):
        mt.read_figures(_write(tmp_path, "garbled", text.replace("hold_fall_t7_ps = 120", "hold_fall_t7_ps = nan")),
                        mt.PHASE_FIGURES)
    with pytest.raises(mt.MtbfError):
        mt.read_figures(tmp_path / "absent.log", mt.PHASE_FIGURES)
