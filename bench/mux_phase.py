#!/usr/bin/env python3

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "model"))

import characterise as ch  # noqa: E402
import lanemeas as lm  # noqa: E402

TAPS = 15
NS = 1e-9
PS = 1e-12
UI = 1 * NS
STOP = 36 * NS
WINDOW_START = 18 * NS     # the pMOS bias and the clock receiver settle for about 18 ns
TRIM_STOP = 26 * NS
TRIM_STEP = 4e-3           # V of VCTRL between the two trim runs
LOCK_TOLERANCE_PS = 3      # master line against the start-up run's lock
MIN_ARRIVALS = 2           # of each direction a tap
SPREAD_PS = 5              # largest spread of one tap's margins over the window
LOGIC_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MASTER = ["xclock.xdll.tap0", "xclock.xdll.tap8"]
BIAS = ["xclock.vctrl", "xclock.vbp"]


class PhaseError(Exception):
    pass


def vectors():
    names = [f"t{tap}" for tap in range(TAPS)] + [f"e{tap}" for tap in range(TAPS)]
    return names + ["ck1g", "ck250"] + BIAS + MASTER


def margins(time, enable, tap, level, direction, start, stop):
    """Setup and hold margins of each enable change against its tap's rising edges, in seconds.

    Setup runs from the enable's crossing to the next rising edge of the tap, hold from the edge
    before it to the crossing."""
    arrivals = lm.crossings(time, enable, level, direction)
    arrivals = arrivals[(arrivals > start) & (arrivals < stop)]
    if arrivals.size < MIN_ARRIVALS:
        raise lm.MeasureError(f"{arrivals.size} enable changes in the window, fewer than {MIN_ARRIVALS}")
    edges = lm.crossings(time, tap, level, +1)
    setup, hold = [], []
    for arrival in arrivals:
        later, earlier = edges[edges > arrival], edges[edges <= arrival]
        if not later.size or not earlier.size:
            raise lm.MeasureError("an enable change has no tap edge on one side")
        if later[0] - earlier[-1] > 1.5 * UI:
            raise lm.MeasureError("the tap missed an edge around an enable change")
        setup.append(later[0] - arrival)
        hold.append(arrival - earlier[-1])
    return np.asarray(setup), np.asarray(hold)


def line_delay(time, first, second, level, start, stop, expected=UI):
    """Mean delay from each rising edge of first to the rising edge of second nearest expected after it.

    A line near one period is then not folded to a few ps, as the next edge would fold it."""
    starts = lm.crossings(time, first, level, +1)
    starts = starts[(starts > start) & (starts < stop)]
    ends = lm.crossings(time, second, level, +1)
    delays = []
    for edge in starts:
        if ends.size:
            nearest = ends[np.argmin(np.abs(ends - edge - expected))]
            if abs(nearest - edge - expected) < expected / 2:
                delays.append(nearest - edge)
    if len(delays) < 2:
        raise lm.MeasureError("too few edges pass the line in the window")
    return float(np.mean(delays))


def edge_after(time, first, second, level, start, stop):
    """Mean delay to each rising edge of second in the window from the rising edge of first before it."""
    ends = lm.crossings(time, second, level, +1)
    ends = ends[(ends > start) & (ends < stop)]
    starts = lm.crossings(time, first, level, +1)
    delays = [end - starts[starts < end][-1] for end in ends if np.any(starts < end)]
    if not delays:
        raise lm.MeasureError("no edge is followed in the window")
    return float(np.mean(delays))


def figures(waves, vdd, start, stop):
    time = lm.column(waves, "time")
    level = vdd / 2
    values = {}
    worst = math.inf
    for tap in range(TAPS):
        enable, clock = lm.column(waves, f"e{tap}"), lm.column(waves, f"t{tap}")
        for name, direction in (("rise", +1), ("fall", -1)):
            setup, hold = margins(time, enable, clock, level, direction, start, stop)
            if np.ptp(setup) > SPREAD_PS * PS:
                raise lm.MeasureError(f"tap {tap} {name} margins spread by {np.ptp(setup) / PS:.1f} ps")
            values[f"setup_{name}_t{tap}_ps"] = float(setup.mean()) / PS
            values[f"hold_{name}_t{tap}_ps"] = float(hold.mean()) / PS
            worst = min(worst, float(setup.min()), float(hold.min()))
    values["min_margin_ps"] = worst / PS

    ck250 = lm.column(waves, "ck250")
    values["ck250_after_ck1g_ps"] = edge_after(time, lm.column(waves, "ck1g"), ck250, level, start, stop) / PS
    for name, direction in (("rise", +1), ("fall", -1)):
        delays = []
        for tap in range(TAPS):
            changes = lm.crossings(time, lm.column(waves, f"e{tap}"), level, direction)
            clock = lm.crossings(time, ck250, level, +1)
            clock = clock[(clock > start) & (clock < stop)]
            for edge in clock:
                after = changes[changes > edge]
                if after.size and after[0] - edge < 2 * NS:
                    delays.append(after[0] - edge)
        if not delays:
            raise lm.MeasureError(f"no {name} enable follows CK250")
        values[f"enable_{name}_after_ck250_ps"] = float(np.mean(delays)) / PS

    values["master_d8_ps"] = master_delay(waves, vdd, start, stop)
    values["line_d8_ps"] = line_delay(time, lm.column(waves, "t0"), lm.column(waves, "t8"), level, start,
                                      stop - UI) / PS
    vctrl = lm.column(waves, "xclock.vctrl")
    values["vctrl_drift_mv"] = 1e3 * (lm.mean_level(time, vctrl, stop - 2 * NS, stop)
                                      - lm.mean_level(time, vctrl, start, start + 2 * NS))
    return values


def master_delay(waves, vdd, start, stop):
    time = lm.column(waves, "time")
    return line_delay(time, *(lm.column(waves, name) for name in MASTER), vdd / 2, start, stop - UI) / PS


def trim_point(setup, channel, vctrl, vbp, name):
    """Master line delay (ps) and the settled pMOS bias of the clock path with VCTRL held at vctrl."""
    fields = setup.fields(CHANNEL=f'"{channel}"', VCTRL=f"{vctrl:.6f}", VBP=f"{vbp:.6f}",
                          STOP=f"{TRIM_STOP / NS:g}n", SAVES=" ".join(BIAS + MASTER), WAVES=f"{name}.txt")
    ch.run_deck(setup, name, ch.deck_text(BENCH / "mux_phase_trim.sp", fields))
    waves = lm.read_wrdata(setup.folder / f"{name}.txt")
    time = lm.column(waves, "time")
    settled = lm.mean_level(time, lm.column(waves, "xclock.vbp"), TRIM_STOP - 4 * NS, TRIM_STOP)
    return master_delay(waves, setup.vdd, WINDOW_START, TRIM_STOP), settled


def held_bias(setup, channel, locked):
    """VCTRL and pMOS bias at which the held master line in the lane's clock path takes the start-up
    run's lock delay, from two held runs either side of the start-up run's VCTRL."""
    first = locked["vctrl_lock"]
    delay, bias = trim_point(setup, channel, first, locked["vbp_lock"], "trim_lock")
    target = locked["lock_d8_ps"]
    second = first - TRIM_STEP if delay < target else first + TRIM_STEP
    second_delay, second_bias = trim_point(setup, channel, second, bias, "trim_step")
    slope = (second_delay - delay) / (second - first)
    if not slope < 0:
        raise PhaseError(f"the master line does not slow as VCTRL falls ({delay:.1f} and {second_delay:.1f} ps)")
    vctrl = first + (target - delay) / slope
    vbp = bias + (second_bias - bias) * (vctrl - first) / (second - first)
    return vctrl, vbp, delay


def run(setup):
    locked = ch.run_dll(setup)
    channel = ch.write_channel(setup)
    logic = Path(os.environ.get("PDK_ROOT", "")) / LOGIC_CELLS
    if not logic.is_file():
        raise PhaseError(f"missing the kit's standard cells {logic}")
    vctrl, vbp, held = held_bias(setup, channel, locked)

    fields = setup.fields(CHANNEL=f'"{channel}"', LOGIC_CELLS=f'"{logic}"', VCTRL=f"{vctrl:.6f}",
                          VBP=f"{vbp:.6f}", STOP=f"{STOP / NS:g}n", SAVES=" ".join(vectors()),
                          WAVES="mux_phase.txt")
    ch.run_deck(setup, "mux_phase", ch.deck_text(BENCH / "mux_phase.sp", fields))
    waves = lm.read_wrdata(setup.folder / "mux_phase.txt")
    values = figures(waves, setup.vdd, WINDOW_START, STOP - 1.5 * UI)
    if abs(values["master_d8_ps"] - locked["lock_d8_ps"]) > LOCK_TOLERANCE_PS:
        raise PhaseError(f"the held master line takes {values['master_d8_ps']:.1f} ps against the lock's "
                         f"{locked['lock_d8_ps']:.1f} ps")
    values.update({"lock_d8_ps": locked["lock_d8_ps"], "held_d8_ps": held, "vctrl_lock": locked["vctrl_lock"],
                   "vctrl_held": vctrl, "s_per_ns": setup.cpu["mux_phase"] / (STOP / NS)})
    return values


def main():
    try:
        setup = ch.signoff_setup()
        values = run(setup)
    except (ch.CharacteriseError, lm.MeasureError, PhaseError) as error:
        print(f"mux_phase: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"mux_phase: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
