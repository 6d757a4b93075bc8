#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise as ch  # noqa: E402

TAPS = 15
PHASES = 8
TAP_PS = 125.0
UI_PS = 1000.0
LATCH_CLOSE_PS = 950.0     # latest first-stage crossing that the next latch still takes at a full level
STAGES = 2                 # flop stages in each tap gate ahead of its gate latch
STAGE_PS = 1000.0          # time that each further stage adds for a first stage left unresolved
JITTER_PS = 11.0           # rms, DLL and RCK path of the read timing budget
LANE_MUXES = 16            # a data and an edge mux for each of the eight bits
UPDATE_NS = 128.0          # one tracking update every 16 CK125 cycles
WANDER_UI = 0.25           # peak
WANDER_HZ = 100e3
DIRECTIONS = ("rise", "fall")
PHASE_FIGURES = [f"{side}_{direction}_t{tap}_ps" for side in ("setup", "hold") for direction in DIRECTIONS
                 for tap in range(TAPS)]
TAU_KEYS = {"rise": ("resolve_1ps", "tau_ps", "balance_rise_ps"),
            "fall": ("resolve_fall_1ps", "tau_fall_ps", "balance_fall_ps")}
TAU_FIGURES = [name for keys in TAU_KEYS.values() for name in keys]


class MtbfError(Exception):
    pass


def read_figures(path, names):
    """Values of 'name = value' lines in a bench's output; each name exactly once and finite."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MtbfError(f"cannot read {path}: {error}") from None
    try:
        return ch.printed_values(text, names, str(path))
    except ch.CharacteriseError as error:
        raise MtbfError(str(error)) from None


def window_ps(resolve_1ps, tau_ps, latch_close_ps=LATCH_CLOSE_PS, stages=STAGES):
    """Width of the arrivals about the balance point that leave the gate latch's input unresolved
    when it closes. The first stage has until latch_close_ps; each further stage takes a level that
    is still moving and gives it STAGE_PS more, at the first stage's time constant (an estimate:
    a run cannot place an arrival close enough to the balance point to show it)."""
    if not tau_ps > 0:
        raise MtbfError(f"a time constant of {tau_ps} ps")
    if stages < 1 or stages != int(stages):
        raise MtbfError(f"{stages} flop stages")
    return 2 * math.exp((resolve_1ps - latch_close_ps - (stages - 1) * STAGE_PS) / tau_ps)


def balance_margins(setup_ps, hold_ps, balance_ps):
    """Distances from an arrival to the balance point of the next tap edge and of the edge before it.

    The balance point is the enable's crossing less the tap's at which the flop cannot decide."""
    return setup_ps + balance_ps, hold_ps - balance_ps


def unresolved_per_change(margins_ps, jitter_ps, window):
    """Chance that one change, spread normally about its arrival, lands in the window at either edge."""
    if not jitter_ps > 0:
        raise MtbfError(f"a jitter of {jitter_ps} ps")
    density = sum(math.exp(-0.5 * (margin / jitter_ps) ** 2) for margin in margins_ps)
    return window * density / (jitter_ps * math.sqrt(2 * math.pi))


def wander_changes(amplitude_ui=WANDER_UI, frequency_hz=WANDER_HZ, tap_ps=TAP_PS, ui_ps=UI_PS):
    """Changes a second of the busiest tap's enable while tracking follows a sinusoidal wander.

    A tap inside the swing is made and broken on the way up and again on the way down."""
    swing = amplitude_ui * ui_ps
    if swing < tap_ps / 2:
        return 0.0
    return (4 if swing >= tap_ps else 2) * frequency_hz


def update_changes(update_ns=UPDATE_NS):
    """Most changes a second of one tap's enable: one at every tracking update."""
    return 1e9 / update_ns


def tap_rows(phase, tau, jitter_ps, stages=STAGES):
    """For each tap, the signed margins to the balance point and the chance per change, by direction."""
    rows = []
    for tap in range(TAPS):
        row = {"tap": tap}
        for direction in DIRECTIONS:
            resolve, constant, balance = (tau[name] for name in TAU_KEYS[direction])
            window = window_ps(resolve, constant, stages=stages)
            before, after = balance_margins(phase[f"setup_{direction}_t{tap}_ps"], phase[f"hold_{direction}_t{tap}_ps"],
                                            balance)
            row[direction] = {"before": before, "after": after,
                              "chance": unresolved_per_change((before, after), jitter_ps, window)}
        rows.append(row)
    return rows


def signed_margin(before, after):
    """The nearer balance point's distance: positive ahead of the next edge's, negative behind the last one's."""
    return before if abs(before) <= abs(after) else -after


def phase_rows(rows, changes_per_second):
    """The eight phases, each with its worse tap, and the MTBF of one mux that changes that tap's enable
    at the given rate, half the changes each way."""
    result = []
    for phase in range(PHASES):
        taps = [row for row in rows if row["tap"] % PHASES == phase]
        worst = max(taps, key=lambda row: row["rise"]["chance"] + row["fall"]["chance"])
        chance = (worst["rise"]["chance"] + worst["fall"]["chance"]) / 2
        margins = {direction: signed_margin(worst[direction]["before"], worst[direction]["after"])
                   for direction in DIRECTIONS}
        result.append({"phase": phase, "taps": [row["tap"] for row in taps], "worst_tap": worst["tap"],
                       "rise_ps": margins["rise"], "fall_ps": margins["fall"],
                       "nearest_ps": min(margins.values(), key=abs), "chance": chance,
                       "mtbf_s": math.inf if chance == 0 else 1 / (changes_per_second * chance)})
    return result


def lane_mtbf(mux_mtbf_s, muxes=LANE_MUXES):
    """MTBF of a lane whose muxes each track around the worst phase: the bound, since a lane's muxes
    spread over the phases with their bits' skews and the edge muxes sit four taps from their data muxes."""
    if muxes < 1 or muxes != int(muxes):
        raise MtbfError(f"{muxes} muxes in a lane")
    return mux_mtbf_s / muxes


def main():
    parser = argparse.ArgumentParser(description="margins of the tap mux enables to the balance point, and the MTBF")
    parser.add_argument("phase", type=Path, help="output of bench mux_phase at one corner")
    parser.add_argument("tau", type=Path, help="output of bench tapgate_tau at the same corner")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS)
    parser.add_argument("--stages", type=int, default=STAGES,
                        help="flop stages in each tap gate (1 for the gate before its second stage)")
    args = parser.parse_args()
    try:
        phase = read_figures(args.phase, PHASE_FIGURES)
        tau = read_figures(args.tau, TAU_FIGURES)
        rows = tap_rows(phase, tau, args.jitter_ps, args.stages)
    except MtbfError as error:
        print(f"mux_mtbf: {error}", file=sys.stderr)
        return 1

    wander = phase_rows(rows, wander_changes())
    most = phase_rows(rows, update_changes())
    print("phase  taps  rising (ps)  falling (ps)  per change  MTBF wander (s)  MTBF every update (s)")
    for row, fastest in zip(wander, most):
        taps = "/".join(str(tap) for tap in row["taps"])
        print(f"{row['phase']:5d}  {taps:4s}  {row['rise_ps']:11.1f}  {row['fall_ps']:12.1f}  {row['chance']:10.3g}"
              f"  {row['mtbf_s']:15.3g}  {fastest['mtbf_s']:21.3g}")
    worst = min(range(PHASES), key=lambda phase: wander[phase]["mtbf_s"])
    print(f"nearest_margin_ps = {min((row['nearest_ps'] for row in wander), key=abs):.4g}")
    print(f"worst_phase = {worst}")
    print(f"mtbf_wander_s = {wander[worst]['mtbf_s']:.4g}")
    print(f"mtbf_most_s = {most[worst]['mtbf_s']:.4g}")
    print(f"mtbf_lane_wander_s = {lane_mtbf(wander[worst]['mtbf_s']):.4g}")
    print(f"mtbf_lane_most_s = {lane_mtbf(most[worst]['mtbf_s']):.4g}")
    print(f"jitter_ps = {args.jitter_ps:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
