import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_logic as rl  # noqa: E402


def figures(errors, ratio, bits=1000192, train=101.5, eye=120.0, jitter=3.2, vref=30, lost=0):
    return {"train_us": str(train), "track_errors": str(errors), "track_bits": str(bits), "drv_pd_code": "34",
            "vref_code": str(vref), "vref_edge_code": "32", "data_tap_mean": "9.000", "xtalk_eye_ratio": str(ratio),
            "dll_jitter_ps": str(jitter), "eye_mv": str(eye), "dq_delay_ps": "857.70", "lost_halves": str(lost)}


def test_worst_phase_takes_each_figure_at_its_worst():
    runs = {"0": figures(0, 0.41, train=101.0, eye=130.0, jitter=3.1, vref=31),
            "90": figures(12, 0.52, bits=1000064, train=102.0, eye=90.0, vref=27),
            "180": figures(3, 0.20, train=103.5, eye=140.0, jitter=3.4, vref=33),
            "270": figures(0, 0.60, train=100.0, eye=150.0, vref=30)}
    worst, result = rl.worst_phase(runs)
    assert worst == "90"
    assert result["track_errors"] == "12"          # the most, not the sum of 15
    assert result["xtalk_eye_ratio"] == "0.2"       # the lowest, from another phase
    assert result["track_bits"] == "1000064"
    assert result["train_us"] == "103.5"
    assert result["eye_mv"] == "90.0"
    assert result["dll_jitter_ps"] == "3.4"
    assert result["vref_code"] == "27"              # from the phase with the most errors


def test_lost_halves_are_summed_over_the_phases():
    runs = {"0": figures(0, 0.4, lost=2), "90": figures(5, 0.4), "180": figures(0, 0.4, lost=3),
            "270": figures(0, 0.4)}
    worst, result = rl.worst_phase(runs)
    assert worst == "90"
    assert result["lost_halves"] == "5"


def test_equal_errors_go_to_the_lower_ratio():
    worst, result = rl.worst_phase({"0": figures(0, 0.5), "90": figures(0, -0.1), "180": figures(0, 0.3)})
    assert worst == "90"
    assert result["xtalk_eye_ratio"] == "-0.1"


def test_a_missing_figure_fails():
    runs = {"0": figures(0, 0.5), "90": figures(0, 0.5)}
    del runs["90"]["xtalk_eye_ratio"]
    with pytest.raises(ValueError, match="phase 90 printed no xtalk_eye_ratio"):
        rl.worst_phase(runs)


def test_a_garbled_figure_fails():
    runs = {"0": figures(0, 0.5), "90": figures(0, 0.5)}
    runs["0"]["track_errors"] = "12x"
    with pytest.raises(ValueError, match="not a number"):
        rl.worst_phase(runs)
    runs["0"]["track_errors"] = "nan"
    with pytest.raises(ValueError, match="not finite"):
        rl.worst_phase(runs)


def test_no_phase_fails():
    with pytest.raises(ValueError):
        rl.worst_phase({})


def test_the_block_run_covers_four_phases():
    assert rl.BLOCK_SETTINGS["wander_phase_deg"].split() == ["0", "90", "180", "270"]
    assert set(rl.BLOCK_ASSUMPTIONS) <= set(rl.BLOCK_SETTINGS)


def outcome(lines, errors=()):
    output = "\n".join(lines)
    results = [m for m in (rl.RESULT.match(line) for line in lines) if m]
    return rl.phase_outcome(output, results, list(errors), 0, "blocks_90.log")


UNTRAINED = ["drv_pd_code = 34", "train_us = 400.00", "track_errors = 8000000", "track_bits = 0",
             "vref_code = 32", "vref_edge_code = 32", "data_tap_mean = 9.125", "xtalk_eye_ratio = 0.0000",
             "dll_jitter_ps = 3.100", "eye_mv = 0.0", "dq_delay_ps = 940.49", "lost_halves = 80",
             "CASE blocks FAIL train_us=123.4 taps=9,12,8,12,9,13,9,13 read_words=0 | training did not finish"]


def test_an_untrained_phase_gives_failing_figures_and_no_run_failure():
    printed, trained, failure = outcome(UNTRAINED)
    assert not trained
    assert failure is None
    assert set(printed) == set(rl.BLOCK_FIGURES)
    worst, result = rl.worst_phase({"0": figures(0, 0.41), "90": printed})
    assert worst == "90"
    assert result["track_errors"] == "8000000"
    assert result["track_bits"] == "0"
    assert result["train_us"] == "400.00"
    assert result["xtalk_eye_ratio"] == "0.0000"
    assert result["lost_halves"] == "80"


def test_an_untrained_phase_with_assertions_fails():
    lines = UNTRAINED[:-1] + [UNTRAINED[-1] + "; 16 model assertions"]
    printed, trained, failure = outcome(lines)
    assert not trained
    assert failure.startswith("errors:")


def test_a_phase_without_a_result_line_fails():
    printed, trained, failure = outcome(UNTRAINED[:-1])
    assert failure.startswith("no result line")


def test_an_untrained_phase_missing_a_figure_fails_the_worst():
    lines = [line for line in UNTRAINED if not line.startswith("track_bits")]
    printed, trained, failure = outcome(lines)
    with pytest.raises(ValueError, match="phase 90 printed no track_bits"):
        rl.worst_phase({"0": figures(0, 0.41), "90": printed})
