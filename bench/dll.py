#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
sys.path.insert(0, str(BENCH))

import decks  # noqa: E402

STARTUP_FIGURES = ["d8_vdd_ui", "lock_d8_ps", "vctrl_lock", "vbp_lock", "vctrl_drift_mv", "locked", "lock_ns", "pd3_lock", "duty_pct"]
LOCK_FIGURES = ["d8_vdd_ui", "lock_d8_ps", "vctrl_lock", "vbp_lock", "vctrl_drift_mv", "line_locked", "logic_locked",
                "logic_fail", "pd3_lock", "duty_pct"]
# Long enough for the slowest corner to declare lock and for the line to settle after it.
LOCK_RUN_NS = 1400
RESET_RELEASE_NS = 20.0   # rst_n in dll_lock.sp
STATE_ACQUIRE = 3
STEP_FIGURES = ["step_min_ps", "step_max_ps", "line_passes"]
SLAVED_STEPS = 14
FLOOR_FIGURES = ["vctrl_floor", "floor_drift_mv", "d8_floor_ps", "pd3_floor"]

# A failed measurement is left to the check of the figures below.
FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)(?!:?\s*measure)|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such command|"
                   r"too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)
# At the floor a line that stops leaves its delay measurements empty, which is a result and not a
# failure of the deck.
FLOOR_FATAL = re.compile(r"simulation\(s\) aborted|timestep too small|could not find a valid modelname|unable to open|"
                         r"no such command|too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)
FIGURE = re.compile(r"^figure\s+(\w+)\s+(\S+)\s*$", re.M)
LOGIC_LINE = re.compile(r"^logic (.*)$", re.M)
LOGIC_STATE = re.compile(r"state (\d+) at (\d+) ps")
LOGIC_WINDOW = re.compile(r"window (\d+) rises (\d+) spacing (\S+) changes (\d+) at (\d+) ps")
LOGIC_EVENT = re.compile(r"(locked|dll_fail) at (\d+) ps")
LOGIC_ACCEPTS = re.compile(r"accepts (\S+)")


class BenchError(Exception):
    pass


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None
    fields = {"HEADER": header, "CELLS": cells,
              "DLL": ROOT / "netlist/dll.spice", "LINE15": ROOT / "netlist/line15.spice"}
    for path in fields.values():
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return folder, {key: f'"{path}"' for key, path in fields.items()}


# ngspice takes the start-up file of its working folder in place of the one that signoff points
# to, so the local copy starts from signoff's own. The parse of the kit is very slow without hsa.
def spiceinit(folder):
    path = folder / ".spiceinit"
    given = Path(os.environ.get("SPICE_USERINIT_DIR", folder)) / ".spiceinit"
    source = path if path.is_file() else given
    lines = source.read_text().splitlines() if source.is_file() else []
    for wanted in ("set ngbehavior=hsa", "set num_threads=1"):
        if wanted not in lines:
            lines.append(wanted)
    path.write_text("\n".join(lines) + "\n")


# THE LOGIC
# The lock deck runs fradq_logic in Icarus, compiled here from the logic's own source list.
def compile_logic(folder):
    try:
        listed = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "sources"], capture_output=True, text=True,
                                check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"the logic's source list could not be read: {error}") from None
    if not listed:
        raise BenchError("the logic's source list is empty")
    image = folder / "dll_logic.vvp"
    log = folder / "dll_logic_build.log"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "dll_logic", str(BENCH / "dll_logic.sv"),
               *(str(ROOT / "rtl" / name) for name in listed)]
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"iverilog could not run: {error}") from None
    if done.returncode or not image.is_file():
        raise BenchError(f"the logic did not compile, see {log}")
    return image


def logic_figures(output):
    """Figures of the monitor lines: the time of lock, the detector's rise spacing and the top bit's
    changes in the acquisition's windows. Every monitor line must parse."""
    states, windows, events, accepts = [], [], {}, []
    for line in LOGIC_LINE.findall(output):
        state, window, event = LOGIC_STATE.fullmatch(line), LOGIC_WINDOW.fullmatch(line), LOGIC_EVENT.fullmatch(line)
        accepted = LOGIC_ACCEPTS.fullmatch(line)
        if accepted:
            accepts.append(float(accepted.group(1)))
        elif state:
            states.append((int(state.group(1)), int(state.group(2)) * 1e-3))
        elif window:
            windows.append((int(window.group(2)), float(window.group(3)), int(window.group(4))))
        elif event:
            events.setdefault(event.group(1), int(event.group(2)) * 1e-3)
        else:
            raise BenchError(f"unparsed monitor line: logic {line}")
    if not states:
        raise BenchError("the logic printed no state")
    if len(accepts) != 1:
        raise BenchError("the logic printed no accepted dither")
    figures = {"acquire_windows": len(windows), "accepted_spacing": accepts[0]}
    acquired = [time for state, time in states if state == STATE_ACQUIRE]
    if acquired:
        figures["acquire_start_us"] = (acquired[0] - RESET_RELEASE_NS) / 1e3
    if windows:
        spaced = [spacing for rises, spacing, _ in windows if rises > 1]
        if spaced:
            figures["rise_spacing_max"] = max(spaced)
            figures["rise_spacing_min"] = min(spaced)
            figures["dither_margin"] = accepts[0] / max(spaced)
        figures["window_changes_min"] = min(changes for _, _, changes in windows)
        figures["window_changes_max"] = max(changes for _, _, changes in windows)
        for number, (rises, spacing, changes) in enumerate(windows):
            figures[f"window{number}_rises"] = rises
            figures[f"window{number}_spacing"] = spacing
            figures[f"window{number}_changes"] = changes
    if "locked" in events:
        figures["lock_us"] = (events["locked"] - RESET_RELEASE_NS) / 1e3
    if "dll_fail" in events:
        figures["dll_fail_us"] = (events["dll_fail"] - RESET_RELEASE_NS) / 1e3
    return figures


def finite(figures, key):
    return math.isfinite(figures.get(key, math.nan))


def step_range(figures):
    """Smallest and largest of the slaved line's 14 steps, or nothing unless every step was measured."""
    steps = [figures.get(f"step{step}_ps", math.nan) for step in range(1, SLAVED_STEPS + 1)]
    if not all(math.isfinite(step) for step in steps):
        return {}
    return {"step_min_ps": min(steps), "step_max_ps": max(steps)}


def simulate(folder, name, fields, wanted, run=None, prefix="", fatal=FATAL, logic=False):
    run = run or name
    try:
        output = decks.run(folder, run, decks.fill(BENCH / f"{name}.sp", fields), fatal)
    except decks.DeckError as error:
        raise BenchError(str(error)) from None
    figures = logic_figures(output) if logic else {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            continue
    if name == "dll_steps":
        figures.update(step_range(figures))
    for key in [*wanted, *(key for key in figures if key not in wanted)] if logic else wanted:
        if finite(figures, key):
            print(f"{prefix}{key} = {figures[key]:.10g}", flush=True)
    return figures


def require(figures, wanted, folder, run):
    missing = [key for key in wanted if not finite(figures, key)]
    if missing:
        raise BenchError(f"{run} gave no finite {', '.join(missing)}, see {folder / (run + '.log')}")


def main():
    folder, fields = environment()
    spiceinit(folder)

    if os.environ.get("SIGNOFF_SEED"):
        # A mismatch sample feeds only the step rows: the stand-in sequencer's start-up gives its lock point.
        startup = simulate(folder, "dll_startup", fields, STARTUP_FIGURES)
        require(startup, STARTUP_FIGURES, folder, "dll_startup")
    else:
        # From reset with the shipped logic: the DLL is locked when the logic says so and the line
        # sits at one period.
        fields["LOGIC"] = f'"{compile_logic(folder)}"'
        fields["TSTOP"] = f"{LOCK_RUN_NS}n"
        startup = simulate(folder, "dll_lock", fields, LOCK_FIGURES, logic=True)
        require(startup, LOCK_FIGURES, folder, "dll_lock")
        startup["locked"] = startup["logic_locked"] * startup["line_locked"] * (1 - startup["logic_fail"])
        print(f"locked = {startup['locked']:.10g}", flush=True)
    fields["VCTRL"] = f"{startup['vctrl_lock']:.6f}"
    fields["FORCE"] = "0"
    fields["TSTOP"] = "24n"
    steps = simulate(folder, "dll_steps", fields, STEP_FIGURES)
    require(steps, STEP_FIGURES, folder, "dll_steps")

    # A mismatch sample feeds only the step rows, so it stops here; the floor rows hold at the corners.
    if os.environ.get("SIGNOFF_SEED"):
        return

    # FLOOR
    # Forced slow from the lock point, then the slaved line with VCTRL held where the floor stopped it.
    floor = simulate(folder, "dll_floor", fields, FLOOR_FIGURES, fatal=FLOOR_FATAL)
    passes = finite(floor, "d8_floor_ps") and finite(floor, "vctrl_floor")
    if passes:
        print(f"floor_margin_mv = {(startup['vctrl_lock'] - floor['vctrl_floor']) / 1e-3:.10g}", flush=True)
        fields["VCTRL"] = f"{floor['vctrl_floor']:.6f}"
        fields["FORCE"] = "{vdd}"
        fields["TSTOP"] = "27n"
        line = simulate(folder, "dll_steps", fields, ["step_min_ps", "step_max_ps"], run="dll_steps_floor",
                        prefix="floor_", fatal=FLOOR_FATAL)
        passes = line.get("line_passes") == 1
    print(f"floor_passes = {int(passes)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"dll: {error}", file=sys.stderr)
        sys.exit(1)
