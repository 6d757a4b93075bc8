#!/usr/bin/env python3

import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import characterise as ch  # noqa: E402
import lanemeas as lm  # noqa: E402

MODEL_FIGURES = ["train_us", "track_errors", "track_bits", "drv_pd_code", "vref_code", "vref_edge_code",
                 "data_tap_mean", "xtalk_eye_ratio", "dll_jitter_ps", "eye_mv", "dq_delay_ps", "lost_halves"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class BlocksError(Exception):
    pass


def model_run(setup, params):
    """The logic trained on the model with this corner's parameters: its figures, each printed once,
    and the reason when the run failed (None when it passed)."""
    log = setup.folder / "model.log"
    command = ["make", "-s", "-C", str(ROOT / "tb"), "blocks", f"PARAMS={params.resolve()}", "JOBS=1",
               f"WORK={(setup.folder / 'model').resolve()}"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    text = log.read_text(errors="replace")
    # The tracking run's settings are the model's assumptions, and each wander phase is shown.
    for line in text.splitlines():
        if line.startswith(("blocks model: ", "wander phase ")):
            print(line, file=sys.stderr, flush=True)
    if done.returncode:
        return driver_code(text, str(log)), f"the model run failed (exit {done.returncode}), see {log}"
    return model_figures(text, str(log)), None


def model_figures(text, source):
    try:
        return ch.printed_values(text, MODEL_FIGURES, source, FIGURE)
    except ch.CharacteriseError as error:
        raise BlocksError(str(error)) from None


def driver_code(text, source):
    """The driver code alone, from a model run whose training failed after calibration; {} without it."""
    try:
        return ch.printed_values(text, ["drv_pd_code"], source, FIGURE)
    except ch.CharacteriseError:
        return {}


def calibrated_impedance(pd_ohm, code):
    """Transistor pull-down impedance at the code that the logic's calibration found on the model."""
    if code != int(code) or not 0 <= code < len(pd_ohm):
        raise BlocksError(f"the model's drv_pd_code {code:g} is not a driver code")
    value = pd_ohm[int(code)]
    if not math.isfinite(value):
        raise BlocksError(f"the driver is open at code {int(code)}")
    return value


def block_figures(measured):
    """Figures of the transistor block runs alone, printed ahead of the model run."""
    clock, aperture, codes = measured["clock"], measured["aperture"], measured["codes"]
    data_path = measured["dq_channel_ps"] - clock["rck_channel_ps"]
    return finite({
        "centre_tap": ch.centre_tap(clock["insertion_ps"], clock["step_ps"], clock["mux_ps"],
                                    aperture["aperture_ps"], data_path),
        "data_path_ps": data_path,
        "dq_channel_ps": measured["dq_channel_ps"],
        "ladder_step_ps": measured["step"]["step_ps"],
        "dq_swing_mv": 1e3 * measured["step"]["swing_v"],
        "dq_xtalk_peak_mv": measured["step"]["xtalk_peak_mv"],
        "pin_cap_ff": measured["step"]["pin_cap_ff"],
        "neighbour_cap_ff": measured["step"]["neighbour_cap_ff"],
        "rck_channel_ps": clock["rck_channel_ps"],
        "clock_insertion_ps": clock["insertion_ps"],
        "slaved_step_ps": clock["step_ps"],
        "mux_delay_ps": clock["mux_ps"],
        "edge_mux_delay_ps": clock["edge_mux_ps"],
        "sck_duty_pct": 100 * clock["sck_duty"],
        "ck1g_delay_ps": clock["ck1g_ps"],
        "divider_delay_ps": clock["divider_ps"],
        "sampler_aperture_ps": aperture["aperture_ps"],
        "sampler_c2q_ps": aperture["clk_to_q_ps"],
        "dffrq_setup_ps": max(measured["flops"]["dffrq_rise_setup_ps"], measured["flops"]["dffrq_fall_setup_ps"]),
        "dffq_setup_ps": max(measured["flops"]["dffq_rise_setup_ps"], measured["flops"]["dffq_fall_setup_ps"]),
        "dffrq_boundary_ps": measured["flops"]["dffrq_rise_boundary_ps"],
        "dffq_boundary_ps": max(measured["flops"]["dffq_rise_boundary_ps"], measured["flops"]["dffq_fall_boundary_ps"]),
        "deser_take_ps": measured["deser"]["take_ps"],
        "deser_capture_ps": measured["deser"]["capture_ps"],
        "vctrl_lock": measured["dll"]["vctrl_lock"],
        "lock_d8_ps": measured["dll"]["lock_d8_ps"],
        "tap0_duty_pct": measured["dll"]["duty_pct"],
        "cell_delay_lock_ps": measured["lock_cell_ps"],
        "master_d8_held_ps": measured["cells"]["master_d8_ps"],
        "vctrl_floor": measured["floor"]["floor_v"],
        "floor_drift_mv": measured["floor"]["drift_mv"],
        "pump_unit_ua": measured["pump"]["unit_ua"],
        "pump_up_ua": measured["pump"]["up_ua"],
        "pump_down_ua": measured["pump"]["down_ua"],
        "pump_boost_ua": measured["pump"]["boost_ua"],
        "filter_pf": measured["pump"]["filter_pf"],
        "dll_dither_rck": measured["dither"]["spacing_rck"],
        "dll_latency_rck": measured["dither"]["latency_rck"],
        "slicer_offset_mv": measured["slicer"]["offset_mv"],
        **offset_figures(measured["offsets"]),
        "sampler_noise_mv": measured["noise"]["noise_mv"],
        "sampler_integration_ps": measured["noise"]["integration_ps"],
        "cell_mismatch_pct": measured["mismatch"]["pct"],
        "tx_delay_ps": measured["write"]["delay_ps"],
        "tx_edge_ps": measured["write"]["edge_ps"],
        "serialiser_load_ui": measured["write"]["load_ui"],
        "termination_ohm": measured["slicer"]["termination_ohm"],
        "vref_tau_ns": measured["slicer"]["vref_tau_ns"],
        "vref_code32_mv": 1e3 * codes["vref"][32],
    })


def offset_figures(offsets):
    """Each sampler's offset and the spread of all sixteen."""
    figures = {}
    for kind in ("data", "edge"):
        for bit, value in enumerate(offsets[f"{kind}_mv"]):
            figures[f"{kind}_offset_{bit}_mv"] = value
    figures["sampler_offset_sigma_mv"] = statistics.stdev(figures.values())
    return figures


def driver_figures(measured, model):
    """Transistor driver impedances at the code that the model's calibration left."""
    code = model["drv_pd_code"]
    return finite({"drv_pd_ohm": calibrated_impedance(measured["codes"]["pd_ohm"], code),
                   "drv_pu_ohm": calibrated_impedance(measured["codes"]["pu_ohm"], code)})


def model_figures_with_driver(measured, model):
    """The model's figures and the transistor driver impedance at the code that its calibration found."""
    result = driver_figures(measured, model)
    result.update(model)
    # The model's delay runs from the start of the driver's ramp, the ladder's from its 50 % crossing.
    result["model_step_ps"] = model["dq_delay_ps"] - ch.PULSE_EDGE_PS / 2
    result["dq_delay_error_ps"] = abs(result["model_step_ps"] - measured["step"]["step_ps"])
    return finite(result)


def finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BlocksError(f"{name} is not a finite number")
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        setup = ch.signoff_setup()
        measured, text, made = ch.characterise_once(setup, ch.run_store())
        if made.resolve() != setup.folder.resolve():
            print(f"blocks: the block runs of this corner were made in {made} for this sign-off run",
                  file=sys.stderr)
        params = setup.folder / "blocks.params"
        params.write_text(text)
        for name, seconds in sorted(setup.cpu.items()):
            print(f"cpu_{name}_s = {seconds:.1f}", flush=True)
        print(f"cpu_blocks_s = {sum(setup.cpu.values()):.1f}", flush=True)
        for name, (value, reason) in ch.ESTIMATES.items():
            print(f"blocks: {name} = {value} is an estimate ({reason})", file=sys.stderr)
        report(block_figures(measured))
        model, failure = model_run(setup, params)
        if failure is None:
            report(model_figures_with_driver(measured, model))
            return 0
        # A failed training still leaves the driver at a code, which the driver rows judge; the
        # model's other figures are not printed, and their rows fail as not measured.
        if model:
            report(driver_figures(measured, model))
        print(f"blocks: {failure}; the model's figures are not printed"
              + ("" if model else ", nor the driver's, for want of its code"), file=sys.stderr)
        return 0
    except (ch.CharacteriseError, BlocksError, lm.MeasureError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
