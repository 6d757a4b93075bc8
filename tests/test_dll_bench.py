import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import characterise as ch  # noqa: E402
import dll  # noqa: E402

# Monitor lines as the lock deck's wrapper prints them, with ngspice's own lines around them.
LOCKED = """Circuit: dll lock
logic accepts 32.250
logic state 0 at 23541 ps
logic state 1 at 55541 ps
logic state 2 at 183540 ps
logic state 3 at 263544 ps
logic window 0 rises 33 spacing 11.000 changes 4 at 695543 ps
logic state 4 at 695543 ps
logic locked at 847548 ps
logic state 5 at 855542 ps
figure logic_locked 1
"""


# MONITOR LINES

def test_a_locked_run_gives_its_lock_time_spacing_and_margin():
    figures = dll.logic_figures(LOCKED)
    assert figures["acquire_start_us"] == pytest.approx((263.544 - dll.RESET_RELEASE_NS) / 1e3)
    assert figures["lock_us"] == pytest.approx((847.548 - dll.RESET_RELEASE_NS) / 1e3)
    assert figures["rise_spacing_max"] == pytest.approx(11.0)
    assert figures["window_changes_min"] == 4
    assert figures["dither_margin"] == pytest.approx(32.25 / 11.0)
    assert "dll_fail_us" not in figures


def test_the_slowest_window_sets_the_margin():
    text = LOCKED.replace("logic window 0 rises 33 spacing 11.000 changes 4 at 695543 ps",
                          "logic window 0 rises 24 spacing 11.000 changes 3 at 519544 ps\n"
                          "logic window 1 rises 20 spacing 12.500 changes 2 at 783544 ps")
    figures = dll.logic_figures(text)
    assert figures["rise_spacing_max"] == pytest.approx(12.5)
    assert figures["rise_spacing_min"] == pytest.approx(11.0)
    assert figures["window_changes_max"] == 3
    assert (figures["window1_rises"], figures["window1_spacing"], figures["window1_changes"]) == (20, 12.5, 2)
    assert figures["dither_margin"] == pytest.approx(32.25 / 12.5)


def test_a_run_that_never_acquires_gives_no_spacing():
    text = "\n".join(line for line in LOCKED.splitlines() if "window" not in line and "state 3" not in line)
    figures = dll.logic_figures(text)
    assert figures["acquire_windows"] == 0
    assert "dither_margin" not in figures and "acquire_start_us" not in figures


def test_an_unparsed_monitor_line_fails():
    with pytest.raises(dll.BenchError, match="unparsed"):
        dll.logic_figures(LOCKED + "logic window 1 rises many\n")


def test_a_run_without_the_accepted_dither_fails():
    with pytest.raises(dll.BenchError, match="accepted"):
        dll.logic_figures(LOCKED.replace("logic accepts 32.250\n", ""))


def test_a_run_without_states_fails():
    with pytest.raises(dll.BenchError, match="no state"):
        dll.logic_figures("logic accepts 32.250\n")


# THE LOGIC IMAGE

def test_the_wrapper_compiles_with_the_logic(tmp_path):
    image = dll.compile_logic(tmp_path)
    assert image.is_file() and image.stat().st_size > 0


def test_the_lock_deck_takes_every_field():
    fields = {key: "x" for key in ("HEADER", "CELLS", "DLL", "LOGIC", "TSTOP")}
    text = dll.decks.fill(ROOT / "bench/dll_lock.sp", fields)
    assert "d_cosim" in text and "stop when v(done)" in text


# MODEL LATENCY FROM THE DITHER

@pytest.mark.parametrize("spacing, latency", [(1.5, 0), (2.0, 0), (6.5, 1.5), (8.0, 1.5), (8.3, 2), (11.0, 2.5),
                                              (12.0, 2.5)])
def test_the_model_latency_never_dithers_faster_than_the_transistors(spacing, latency):
    assert ch.dither_latency(spacing) == latency
    assert 4 * latency + 2 >= spacing - 1e-9
    assert 4 * (latency - 0.5) + 2 < spacing


# SLAVED STEPS

def test_the_step_range_takes_the_smallest_and_largest_step():
    figures = {f"step{step}_ps": 125.0 for step in range(1, 15)}
    figures["step3_ps"] = 118.5
    figures["step12_ps"] = 131.0
    assert dll.step_range(figures) == {"step_min_ps": 118.5, "step_max_ps": 131.0}
    figures["step3_ps"], figures["step12_ps"] = 131.0, 118.5
    assert dll.step_range(figures) == {"step_min_ps": 118.5, "step_max_ps": 131.0}


def test_an_unmeasured_step_gives_no_step_range():
    figures = {f"step{step}_ps": 125.0 for step in range(1, 15)}
    del figures["step14_ps"]
    assert dll.step_range(figures) == {}
    figures["step14_ps"] = float("nan")
    assert dll.step_range(figures) == {}


def test_a_deck_line_without_its_value_gives_no_figure():
    output = "figure step13_ps 125.5\nfigure step14_ps\nfigure line_passes 0\n"
    found = dict(dll.FIGURE.findall(output))
    assert "step14_ps" not in found and found["line_passes"] == "0"
