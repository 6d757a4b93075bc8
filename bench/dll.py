#!/usr/bin/env python3

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
sys.path.insert(0, str(BENCH))

import decks  # noqa: E402

STARTUP_FIGURES = ["d8_vdd_ui", "lock_d8_ps", "vctrl_lock", "vbp_lock", "vctrl_drift_mv", "locked", "lock_ns", "pd3_lock", "duty_pct"]
STEP_FIGURES = ["step_min_ps", "step_max_ps", "line_passes"]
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


def finite(figures, key):
    return math.isfinite(figures.get(key, math.nan))


def simulate(folder, name, fields, wanted, run=None, prefix="", fatal=FATAL):
    run = run or name
    try:
        output = decks.run(folder, run, decks.fill(BENCH / f"{name}.sp", fields), fatal)
    except decks.DeckError as error:
        raise BenchError(str(error)) from None
    figures = {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            continue
    for key in wanted:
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

    startup = simulate(folder, "dll_startup", fields, STARTUP_FIGURES)
    require(startup, STARTUP_FIGURES, folder, "dll_startup")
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
