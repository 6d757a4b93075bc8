#!/usr/bin/env python3

import argparse
import concurrent.futures
import fcntl
import hashlib
import math
import os
import pickle
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
BLOCKS = BENCH / "blocks"
sys.path.insert(0, str(BENCH))

import decks  # noqa: E402
import dll  # noqa: E402
import lanemeas as lm  # noqa: E402

LEVELS = ["netlist/dll.spice", "netlist/line15.spice", "netlist/mux15.spice", "netlist/deser4.spice",
          "netlist/ckdiv.spice", "netlist/tx.spice", "netlist/vref.spice", "netlist/lane.spice"]

UI_PS = 1000.0
TAPS = 15
CLOCK_DATA_TAP = 9         # the muxes' reset taps, which the clock path block run passes
CLOCK_EDGE_TAP = 5
MASTER_CELLS = 8
PUMP_CODES = range(1, 16)
VREF_STEP_CODE = 32
CELL_RUN_NS = 5.0
CELL_SETTLE_NS = 1.0
CLOCK_STOP_NS = 10.0
CLOCK_WINDOW_NS = (4.5, 9.5)
AC_HZ = 1e6
RAMP_START_NS = 4.0
RCK_SOURCE_NS = 0.54    # 50% of the first rising edge at the memory end
PULSE_EDGE_PS = 80.0
STEP_START_NS = 1.0     # start of the memory driver's ramp in the step runs
PULSE_SPAN_NS = 32.0    # length of the written pulses, as the model's table holds them
PULSE_GRID_PS = 10.0
MEMORY_OHM = 40.0
RAMP_TURN_NS = 56.0
VREF_STEP_NS = 2.02
VREF_STOP_NS = 150.0

# DLL DITHER
# The closed loop at the acquisition code from just above the lock point: the detector's rises
# are counted once the loop has slewed in, and a mean spacing of P RCK cycles sets the model's
# latency to the shortest in half cycles whose steady dither, 4 x latency + 2 cycles, is not faster.
DITHER_OFFSET_MV = 20
DITHER_RUN_NS = 100
DITHER_FROM_NS = 40

# VCTRL points of the cell table above the floor, in volts; VDD closes the table.
CELL_POINTS_V = [0.0, 0.03, 0.07, 0.15, 0.3, 0.6]

# MISMATCH, NOISE AND WRITE DECKS
MISMATCH_SEED = 1
OFFSET_SPAN_MV = 39        # either side of code 32's VREF, down first and then up
OFFSET_STEP_MV = 3         # a clock cycle
OFFSET_LEAD_NS = 4.0
OFFSET_HOLD_NS = 2.0
CELL_MISMATCH_NS = 4.0
NOISE_LOWEST_HZ = 1e6
PMOS_VTH = "@m.xfree.xmp1.msky130_fd_pr__pfet_01v8[vth]"
WRITE_RELEASE_NS = 1.5
WRITE_STOP_NS = 8.8
WRITE_WORD = (1, 1, 0, 0)  # bit 0 first
WRITE_TARGET_OHM = 40.0

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such (vector|command)|"
                   r"too (few|many) parameters for subcircuit|unknown subckt|singular matrix", re.I | re.M)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)

# TEST SETTINGS
# The memory side, the random sources and the figures that ngspice's silent devices cannot give
# belong to the test, and come from the specification's tracking row and the read-timing budget.
TEST_SETTINGS = {
    "seed": "1",
    "rck_jitter_ps": "11",
    "data_jitter_ps": "10",
    "noise_mv": "5",
    "wander_ui": "0.25",
    "wander_khz": "100",
    "wander_phase_deg": "0",
    "skew_ui": "-0.25 0.25 -0.25 0.25 -0.25 0.25 -0.25 0.25",
    "deser_release_phase": "0 0 0 0 0 0 0 0",   # each word phase follows its own release, as deser4 takes it
    "prbs7_seed": "1 17 35 53 71 89 107 125",
    "prbs31_seed": "495397697 792370277 112583123 1277816954 1944326543 899733186 1528794663 1657226045",
    "memory_driver_ohm": "40",
    "memory_termination_ohm": "60",
    "zq_resistor_ohm": "240",
    "zq_pad": "0",
}

# NOT MEASURED HERE
# No block run of this bench gives these, so they are carried as estimates and printed as such.
ESTIMATES = {
    "zq_pad_pf": ("0.2", "the ZQ block is not built"),
    "zq_offset_mv": ("2", "the ZQ block is not built"),
}


class CharacteriseError(Exception):
    pass


class Setup:
    def __init__(self, folder, vdd, header, cells):
        self.folder = Path(folder)
        self.vdd = vdd
        self.header = header
        self.cells = cells
        self.cpu = {}
        self.lock = threading.Lock()

    def fields(self, **extra):
        fields = {"HEADER": f'"{self.header}"', "CELLS": f'"{self.cells}"',
                  "LEVELS": "\n.include ".join(f'"{ROOT / level}"' for level in LEVELS)}
        fields.update(extra)
        return fields


def signoff_setup():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise CharacteriseError(f"signoff environment incomplete: {error}") from None
    for path in (header, cells, *(ROOT / level for level in LEVELS)):
        if not path.is_file():
            raise CharacteriseError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    dll.spiceinit(folder)
    return Setup(folder, vdd, header, cells)


# NGSPICE

def run_deck(setup, name, text, fatal=FATAL):
    """Runs one deck in the run folder and keeps its CPU time."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=setup.folder)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with setup.lock:
        setup.cpu[name] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    found = fatal.search(output)
    if process.returncode or found:
        reason = found.group(0).strip() if found else f"exit {process.returncode}"
        raise CharacteriseError(f"{name} failed ({reason}), see {log}")
    return output


def deck_text(template, fields):
    try:
        return decks.fill(template, fields)
    except decks.DeckError as error:
        raise CharacteriseError(str(error)) from None


def printed_values(text, names, source, pattern=PRINTED):
    """Values of 'name = value' lines; every name must be there exactly once and finite."""
    found = {}
    for name, value in pattern.findall(text):
        if name in names:
            if name in found:
                raise CharacteriseError(f"{source} prints {name} twice")
            found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise CharacteriseError(f"{source} printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise CharacteriseError(f"{source} printed {name} = {found[name]}, not a number") from None
        if not math.isfinite(values[name]):
            raise CharacteriseError(f"{source} printed {name} = {found[name]}, not finite")
    return values


def waves(setup, name):
    try:
        return lm.read_wrdata(setup.folder / name)
    except lm.MeasureError as error:
        raise CharacteriseError(str(error)) from None


def column(table, name):
    try:
        return lm.column(table, name)
    except lm.MeasureError as error:
        raise CharacteriseError(str(error)) from None


# MEASUREMENTS

def rising(time, value, level, start=-math.inf, stop=math.inf):
    found = lm.crossings(time, value, level, +1)
    return found[(found > start) & (found < stop)]


def chained_steps(first_edges, later_edges, limit):
    """Delays from each first edge through the later taps in turn, each taken as the next edge after
    the one before; one row per first edge that passes every tap within limit a step."""
    rows = []
    for edge in first_edges:
        instant, row = edge, []
        for edges in later_edges:
            after = edges[edges > instant]
            if not after.size or after[0] - instant > limit:
                break
            row.append(after[0] - instant)
            instant = after[0]
        else:
            rows.append(row)
    if not rows:
        raise CharacteriseError("no edge passes every tap")
    return np.array(rows)


def delay_after(reference, later, limit):
    """Median delay from each reference edge to the first later edge, which must come within limit."""
    delays = []
    for edge in reference:
        after = later[later > edge]
        if after.size and after[0] - edge < limit:
            delays.append(after[0] - edge)
    if len(delays) < len(reference) // 2 + 1 or not delays:
        raise CharacteriseError("too few edges follow their reference within the limit")
    return float(np.median(delays))


def cell_delay(table, vdd, start):
    """Mean rising delay of one cell of the slaved line, each edge followed from tap 0 to tap 14."""
    time = column(table, "time")
    taps = [rising(time, column(table, f"t{tap}"), vdd / 2) for tap in range(TAPS)]
    steps = chained_steps(taps[0][taps[0] > start], taps[1:], 1e-9)
    return float(steps.mean())


def master_line(table, vdd, start):
    """Mean delay from master tap 0 to tap 8, each edge followed through the line's own taps."""
    time = column(table, "time")
    first = rising(time, column(table, "xdll.tap0"), vdd / 2, start)
    later = [rising(time, column(table, f"xdll.tap{tap}"), vdd / 2) for tap in range(1, MASTER_CELLS + 1)]
    return float(chained_steps(first, later, 1e-9).sum(axis=1).mean())


def fit_slope(codes, currents):
    """Least-squares slope through the origin."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size < 2 or codes.size != currents.size:
        raise CharacteriseError("a slope needs two or more matched points")
    return float(np.dot(codes, currents) / np.dot(codes, codes))


def pump_unit(codes, up, down):
    """Unit current per code from the currents into VCTRL: up must source (positive into the node)
    and down must sink (negative); the unit is the mean of the two slopes."""
    up_slope = fit_slope(codes, up)
    down_slope = -fit_slope(codes, down)
    if up_slope <= 0 or down_slope <= 0:
        raise CharacteriseError(f"the pump runs the wrong way (up {up_slope:.3g}, down {-down_slope:.3g} A a code)")
    return (up_slope + down_slope) / 2, up_slope, down_slope


def settled_level(time, value, window, earlier):
    """Mean of the last window seconds and its change from the window before."""
    stop = time[-1]
    last = lm.mean_level(time, value, stop - window, stop)
    before = lm.mean_level(time, value, stop - window - earlier, stop - earlier)
    return last, abs(last - before)


def capacitance(current_imag, frequency):
    """Capacitance that draws this imaginary AC current at 1 V."""
    farads = abs(current_imag) / (2 * math.pi * frequency)
    if not math.isfinite(farads) or farads <= 0:
        raise CharacteriseError("the AC run gave no capacitance")
    return farads


def time_constant(time, value, step_time):
    """Time from the step to 63.2 % of the way from the level before it to the final level."""
    before = float(np.interp(step_time, time, value))
    final = float(value[-1])
    if abs(final - before) < 1e-6:
        raise CharacteriseError("the step does not move the output")
    target = before + (1 - math.exp(-1)) * (final - before)
    direction = +1 if final > before else -1
    found = lm.crossings(time, value, target, direction)
    found = found[found > step_time]
    if not found.size:
        raise CharacteriseError("the output never reaches 63 % of its step")
    tail = float(np.interp(time[-1] - 0.1 * (time[-1] - step_time), time, value))
    if abs(final - tail) > 0.02 * abs(final - before):
        raise CharacteriseError("the output has not settled at the end of the run")
    return float(found[0] - step_time)


def threshold(inputs, decisions):
    """Input midway between the last sample decided low and the first decided high, for a ramp
    sampled in time order; the ramp may run either way but must flip exactly once."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size < 2 or inputs.size != decisions.size:
        raise CharacteriseError("a threshold needs matched samples")
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if flips.size != 1:
        raise CharacteriseError(f"the decisions flip {flips.size} times on one ramp, not once")
    index = flips[0]
    low, high = (index, index + 1) if not decisions[index] else (index + 1, index)
    if not inputs[high] > inputs[low]:
        raise CharacteriseError("a higher input was decided low")
    return float((inputs[low] + inputs[high]) / 2)


def slicer_offset(table, vdd, turn):
    """Offset of the data slicer from one ramp up and one down, each judged at the clock edges."""
    time = column(table, "time")
    pad, ref, q = column(table, "pad"), column(table, "ref"), column(table, "q")
    edges = rising(time, column(table, "clk"), vdd / 2, RAMP_START_NS * 1e-9)
    edges = edges[edges < time[-1] - 1e-9]
    inputs = lm.sample(time, pad - ref, edges)
    decided = lm.sample(time, q, edges + 0.9e-9) > vdd / 2
    up = edges < turn
    return (threshold(inputs[up], decided[up]) + threshold(inputs[~up], decided[~up])) / 2


def differential_rising(time, positive, negative, start, stop):
    return rising(time, positive - negative, 0.0, start, stop)


def centre_tap(insertion, step, mux, aperture, data=0.0, target=9.0, ui=UI_PS):
    """Fractional tap at which the sampling instant sits half a UI after a bit's crossing at the slicer,
    the whole number of UIs chosen to put it nearest target. Times run from the RCK crossing at the
    pads, and data is the bit's crossing at the slicer input after it."""
    if step <= 0:
        raise CharacteriseError("the slaved step is not positive")
    base = insertion + mux + aperture - data
    whole = round((base + target * step - ui / 2) / ui)
    return (whole * ui + ui / 2 - base) / step


def interpolate(points, values, at):
    points = np.asarray(points, dtype=float)
    if np.any(np.diff(points) <= 0):
        raise CharacteriseError("table points do not rise")
    if not points[0] <= at <= points[-1]:
        raise CharacteriseError(f"{at:.4g} lies outside the table")
    return float(np.interp(at, points, values))


def ramp_threshold(table, vdd, turn, start, pad, ref, clock, decision):
    """Mean threshold of one sampler over the two ramps on either side of turn, judged at its own clock
    edges and read 0.9 ns after each."""
    time = column(table, "time")
    edges = rising(time, column(table, clock), vdd / 2, start)
    edges = edges[edges < time[-1] - 1e-9]
    inputs = lm.sample(time, column(table, pad) - column(table, ref), edges)
    decided = lm.sample(time, column(table, decision), edges + 0.9e-9) > vdd / 2
    first = edges < turn
    return (threshold(inputs[first], decided[first]) + threshold(inputs[~first], decided[~first])) / 2


def sampler_offsets(table, vdd, turn, start, bits=8):
    """Offsets of each bit's data and edge sampler, each bit on its own pad and each sampler on its own VREF
    filter."""
    data, edge = [], []
    for bit in range(bits):
        try:
            data.append(ramp_threshold(table, vdd, turn, start, f"pad{bit}", f"ref{bit}", f"clk{bit}", f"q{bit}"))
            edge.append(ramp_threshold(table, vdd, turn, start, f"pad{bit}", f"ref_e{bit}", f"eclk{bit}", f"qe{bit}"))
        except CharacteriseError as error:
            raise CharacteriseError(f"sampler of bit {bit}: {error}") from None
    return data, edge


def integration_time(table, vdd, vtp, ui=UI_PS * 1e-12):
    """Time from the clock's crossing to the outputs' common mode falling by the pMOS threshold,
    taken after the last clock edge that reaches it within half a UI."""
    time = column(table, "time")
    common = (column(table, "v(xfree.om)") + column(table, "v(xfree.op)")) / 2
    edges = rising(time, column(table, "v(clk)"), vdd / 2)
    ends = lm.crossings(time, common, vdd - vtp, -1)
    found = []
    for edge in edges:
        after = ends[(ends > edge) & (ends < edge + ui / 2)]
        if after.size:
            found.append(after[0] - edge)
    if not found:
        raise CharacteriseError("the sampler's outputs never fall by the pMOS threshold after a clock edge")
    return float(found[-1])


def band_noise(frequency, density, low, high):
    """rms of a noise density (per root hertz) from low to high, the power taken as a power law of
    frequency between the swept points, as ngspice integrates it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise CharacteriseError("a noise band needs a matched spectrum")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0) or \
            not np.all(np.isfinite(density)):
        raise CharacteriseError("the noise spectrum is not a rising sweep of positive densities")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise CharacteriseError(f"the sweep does not cover {low:.3g} to {high:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density ** 2)))
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def cell_spread(table, vdd, start):
    """Sigma over mean of the delays of cells 1 to 14 of one line, each the mean over the edges that
    pass the whole line, in percent."""
    time = column(table, "time")
    taps = [rising(time, column(table, f"t{tap}"), vdd / 2) for tap in range(TAPS)]
    delays = chained_steps(taps[0][taps[0] > start], taps[1:], 1e-9).mean(axis=0)
    return float(100 * delays.std(ddof=1) / delays.mean()), float(delays.mean())


def pad_edge(time, pad, start, ui):
    """Delay from start to the 50% crossing of the pad's edge within the next UI, less half the edge,
    and the edge as a linear ramp (20 to 80% over 0.6). The levels are the pad at start and one UI
    later."""
    before = float(np.interp(start, time, pad))
    after = float(np.interp(start + ui, time, pad))
    if abs(after - before) < 0.1:
        raise CharacteriseError(f"the pad moves {1e3 * abs(after - before):.0f} mV in the UI after a ck1g edge")
    direction = +1 if after > before else -1
    instants = []
    for share in (0.2, 0.5, 0.8):
        found = lm.crossings(time, pad, before + share * (after - before), direction)
        found = found[(found > start) & (found < start + ui)]
        if not found.size:
            raise CharacteriseError(f"the pad edge does not cross {share:.0%} within the UI")
        instants.append(found[0])
    ramp = (instants[2] - instants[0]) / 0.6
    return instants[1] - ramp / 2 - start, ramp


def write_figures(table, vdd, word=WRITE_WORD, ui=UI_PS * 1e-12):
    """Serialiser load in ck1g edges from the edge that raises the first ck250 to the one that sends
    bit 0, and the delay and edge from a ck1g edge to the pad for bit 0 (rising) and the first zero."""
    if word[0] != 1 or 0 not in word:
        raise CharacteriseError("the word must start with a one and hold a zero")
    zero = list(word).index(0)
    time = column(table, "time")
    ck1g = rising(time, column(table, "ck1g"), vdd / 2)
    ck250 = rising(time, column(table, "ck250"), vdd / 2)
    serial = column(table, "tx_ser")
    if not ck250.size:
        raise CharacteriseError("ck250 never rises")
    raising = np.nonzero(ck1g < ck250[0])[0]
    if not raising.size:
        raise CharacteriseError("no ck1g edge comes before the first ck250 edge")
    rises = lm.crossings(time, serial, vdd / 2, +1)
    rises = rises[rises > ck250[0]]
    if not rises.size:
        raise CharacteriseError("the serialiser never sends bit 0")
    sending = np.nonzero(ck1g < rises[0])[0][-1]
    falls = lm.crossings(time, serial, vdd / 2, -1)
    falls = falls[falls > rises[0]]
    if not falls.size or np.nonzero(ck1g < falls[0])[0][-1] != sending + zero:
        raise CharacteriseError(f"bit {zero} does not leave on the ck1g edge {zero} after bit 0")
    if sending + zero >= ck1g.size or ck1g[sending + zero] + ui > time[-1]:
        raise CharacteriseError(f"the run ends inside the UI of bit {zero}")
    rise_delay, rise_edge = pad_edge(time, column(table, "dq"), ck1g[sending], ui)
    fall_delay, fall_edge = pad_edge(time, column(table, "dq"), ck1g[sending + zero], ui)
    return {"load_ui": int(sending - raising[-1]),
            "delay_ps": (rise_delay + fall_delay) / 2 / 1e-12, "edge_ps": (rise_edge + fall_edge) / 2 / 1e-12,
            "rise_delay_ps": rise_delay / 1e-12, "fall_delay_ps": fall_delay / 1e-12,
            "rise_edge_ps": rise_edge / 1e-12, "fall_edge_ps": fall_edge / 1e-12}


# BLOCK RUNS

def run_dll(setup):
    fields = {"HEADER": f'"{setup.header}"', "CELLS": f'"{setup.cells}"', "DLL": f'"{ROOT / "netlist/dll.spice"}"'}
    output = run_deck(setup, "dll_startup", deck_text(BENCH / "dll_startup.sp", fields), dll.FATAL)
    figures = {}
    for key, value in dll.FIGURE.findall(output):
        figures[key] = value
    result = {}
    for key in ("locked", "lock_d8_ps", "vctrl_lock", "vbp_lock", "pd3_lock", "duty_pct"):
        try:
            result[key] = float(figures[key])
        except (KeyError, ValueError):
            raise CharacteriseError(f"the DLL start-up gave no {key}") from None
        if not math.isfinite(result[key]):
            raise CharacteriseError(f"the DLL start-up gave {key} = {figures[key]}")
    if result["locked"] < 1:
        raise CharacteriseError(f"the DLL did not lock (tap 0 to tap 8 at {result['lock_d8_ps']:.1f} ps)")
    if result["pd3_lock"] > 0:
        raise CharacteriseError("the tap-3 detector reads high at lock")
    return result


def run_codes(setup):
    table = setup.folder / "codes.txt"
    table.unlink(missing_ok=True)
    sweep = decks.code_sweep(table.name, setup.vdd) + ["rusage all"]
    includes = [f'.include "{setup.header}"', f'.include "{setup.cells}"']
    includes += [f'.include "{ROOT / level}"' for level in LEVELS]
    run_deck(setup, "codes", deck_text(BENCH / "lane_codes.sp",
                                        {"INCLUDES": "\n".join(includes), "SWEEP": "\n".join(sweep)}))
    try:
        text = table.read_text()
    except OSError as error:
        raise CharacteriseError(f"the code sweep wrote no table: {error}") from None
    names = [f"{kind}{code}" for code in range(64) for kind in ("vref", "down", "up")]
    values = printed_values(text, names, "the code sweep")
    vref = [values[f"vref{code}"] for code in range(64)]
    down = [values[f"down{code}"] for code in range(64)]
    up = [values[f"up{code}"] for code in range(64)]
    return {"vref": vref, "pd_ohm": pull_down_ohms(down, setup.vdd),
            "pu_ohm": pull_up_ohms(up, setup.vdd)}


def pull_down_ohms(currents, vdd):
    """Impedance with the pad held at 0.4 VDD; a code that draws no current is open."""
    return [0.4 * vdd / -current if current < -1e-9 else math.inf for current in currents]


def pull_up_ohms(currents, vdd):
    """Impedance with the pad held at 0.6 VDD."""
    return [0.4 * vdd / current if current > 1e-9 else math.inf for current in currents]


def run_slicer(setup, centre):
    output = run_deck(setup, "slicer_offset", deck_text(BLOCKS / "slicer_offset.sp",
                                                        setup.fields(CENTRE=f"{centre:.6f}")))
    offset = slicer_offset(waves(setup, "slicer_ramp.txt"), setup.vdd, RAMP_TURN_NS * 1e-9)
    values = printed_values(output, ["termination_ohm"], "the slicer deck")
    return {"offset_mv": offset / 1e-3, "termination_ohm": values["termination_ohm"]}


def run_vref_step(setup):
    run_deck(setup, "vref_step", deck_text(BLOCKS / "vref_step.sp", setup.fields(STOP=f"{VREF_STOP_NS:g}n")))
    table = waves(setup, "vref_step.txt")
    tau = time_constant(column(table, "time"), column(table, "ref"), VREF_STEP_NS * 1e-9)
    return {"vref_tau_ns": tau / 1e-9}


def run_aperture(setup):
    text = (BLOCKS / "sampler_aperture.sp").read_text()
    title, _, body = text.partition("\n")
    body = body.replace("../../netlist/deser4.spice", f'"{ROOT / "netlist/deser4.spice"}"')
    text = "\n".join([title, f'.include "{setup.header}"', f'.include "{setup.cells}"', body])
    output = run_deck(setup, "sampler_aperture", text)
    faults = printed_values(output, ["sweep_faults", "first_flop_errors"], "the aperture deck")
    if faults["sweep_faults"] != 0:
        raise CharacteriseError(f"the aperture sweep has {faults['sweep_faults']:.0f} faults")
    return printed_values(output, ["aperture_ps", "clk_to_q_ps", "aperture_width_ps"], "the aperture deck")


def run_pump(setup, vctrl):
    table = setup.folder / "pump.txt"
    table.unlink(missing_ok=True)
    sweep = [f"alter vhold dc = {vctrl:.6f}"]
    for code in PUMP_CODES:
        for bit in range(4):
            sweep.append(f"alter vc{bit} dc = {setup.vdd * ((code >> bit) & 1)}")
        for direction, level in (("up", 0), ("down", setup.vdd)):
            sweep += [f"alter vpd dc = {level}", "op", f"let {direction}{code} = i(vhold)",
                      f"print {direction}{code} >> {table.name}"]
    # Forced slow at code 1 with VCTRL at VDD, reading late (boost on) and early (boost off).
    sweep += [f"alter vc{bit} dc = {setup.vdd * (bit == 0)}" for bit in range(4)]
    sweep += [f"alter vforce dc = {setup.vdd}", f"alter vhold dc = {setup.vdd}"]
    for name, level in (("forced_late", 0), ("forced_early", setup.vdd)):
        sweep += [f"alter vpd dc = {level}", "op", f"let {name} = i(vhold)", f"print {name} >> {table.name}"]
    run_deck(setup, "pump", deck_text(BLOCKS / "pump.sp", setup.fields(VCTRL=f"{vctrl:.6f}",
                                                                       SWEEP="\n".join(sweep))))
    try:
        text = table.read_text()
    except OSError as error:
        raise CharacteriseError(f"the pump deck wrote no table: {error}") from None
    names = [f"{kind}{code}" for code in PUMP_CODES for kind in ("up", "down")]
    values = printed_values(text, names + ["forced_late", "forced_early"], "the pump deck")
    # A current into VCTRL enters the holding source at its positive node, so it reads positive.
    up = [values[f"up{code}"] for code in PUMP_CODES]
    down = [values[f"down{code}"] for code in PUMP_CODES]
    unit, up_unit, down_unit = pump_unit(list(PUMP_CODES), up, down)
    boost = values["forced_early"] - values["forced_late"]
    return {"unit_ua": unit / 1e-6, "up_ua": up_unit / 1e-6, "down_ua": down_unit / 1e-6, "boost_ua": boost / 1e-6}


def run_load(setup, vctrl):
    output = run_deck(setup, "vctrl_load", deck_text(BLOCKS / "vctrl_load.sp",
                                                     setup.fields(VCTRL=f"{vctrl:.6f}", HZ=f"{AC_HZ:g}")))
    values = printed_values(output, ["vctrl_load"], "the VCTRL load deck")
    return {"filter_pf": capacitance(values["vctrl_load"], AC_HZ) / 1e-12}


def run_dither(setup, vctrl):
    fields = setup.fields(VCTRL=f"{vctrl + DITHER_OFFSET_MV * 1e-3:.6f}", OFFSET_MV=DITHER_OFFSET_MV,
                          TSTOP=DITHER_RUN_NS)
    run_deck(setup, "dll_dither", deck_text(BLOCKS / "dll_dither.sp", fields))
    table = waves(setup, "dither.txt")
    rises = rising(column(table, "time"), column(table, "pd"), setup.vdd / 2, start=DITHER_FROM_NS * 1e-9)
    if rises.size < 3:
        raise CharacteriseError(f"the DLL dither run gave {rises.size} detector rises after {DITHER_FROM_NS} ns")
    spacing = (rises[-1] - rises[0]) / (rises.size - 1) / (UI_PS * 1e-12)
    return {"spacing_rck": spacing, "latency_rck": dither_latency(spacing)}


def dither_latency(spacing):
    """RCK cycles of latency, in half cycles, for a model dither of 4 x latency + 2 cycles not faster
    than spacing."""
    return max(0, math.ceil((spacing - 2) / 2 - 1e-6)) / 2


def run_floor(setup, vctrl):
    run_deck(setup, "floor", deck_text(BLOCKS / "floor.sp", setup.fields(VCTRL=f"{vctrl:.6f}")))
    table = waves(setup, "floor.txt")
    # The floor dithers by some 10 mV, so the windows are longer than the dither's period.
    level, drift = settled_level(column(table, "time"), column(table, "vctrl"), 20e-9, 20e-9)
    return {"floor_v": level, "drift_mv": drift / 1e-3}


def cell_points(floor, lock, vdd):
    points = {round(floor + step, 4) for step in CELL_POINTS_V
              if floor + step < vdd - 0.05 and (step == 0 or abs(floor + step - lock) > 0.01)}
    return sorted(points | {round(lock, 4), vdd})


def run_cells(setup, points, lock):
    taps = " ".join(f"t{tap}" for tap in range(TAPS))
    master = " ".join(f"xdll.tap{tap}" for tap in range(MASTER_CELLS + 1))
    runs = []
    for index, point in enumerate(points):
        runs += [f"alter vhold dc = {point:.5f}", f"tran 5p {CELL_RUN_NS}n 0 10p",
                 f"wrdata cell_delay_{index}.txt {taps} {master}"]
    run_deck(setup, "cell_delay", deck_text(BLOCKS / "cell_delay.sp",
                                             setup.fields(VCTRL_FIRST=f"{points[0]:.5f}", RUNS="\n".join(runs))))
    delays = []
    for index, point in enumerate(points):
        try:
            table = waves(setup, f"cell_delay_{index}.txt")
            delays.append(cell_delay(table, setup.vdd, CELL_SETTLE_NS * 1e-9) / 1e-12)
            if point == round(lock, 4):
                master = master_line(table, setup.vdd, CELL_SETTLE_NS * 1e-9) / 1e-12
        except CharacteriseError as error:
            raise CharacteriseError(f"cell delay at VCTRL {point:.3f} V: {error}") from None
    if np.any(np.diff(delays) >= 0):
        raise CharacteriseError("the cell delay does not fall as VCTRL rises: "
                                + " ".join(f"{value:.1f}" for value in delays))
    return {"vctrl_v": points, "delay_ps": delays, "master_d8_ps": master}


def offset_ramp():
    """Ramp about code 32's VREF, down first and then up, its turning time and the run's stop in ns.
    VREF falls by about 20 mV when the samplers start and recovers with its filter over some tens of
    ns, so the ramp runs down first and reaches its lower end on both ramps after the recovery."""
    span, run = OFFSET_SPAN_MV, 2 * OFFSET_SPAN_MV / OFFSET_STEP_MV
    points = [(0, span), (OFFSET_LEAD_NS, span), (OFFSET_LEAD_NS + run, -span),
              (OFFSET_LEAD_NS + OFFSET_HOLD_NS + run, -span), (OFFSET_LEAD_NS + OFFSET_HOLD_NS + 2 * run, span)]
    wave = "pwl(" + " ".join(f"{time:g}n {level:g}m" for time, level in points) + ")"
    return wave, (OFFSET_LEAD_NS + run + OFFSET_HOLD_NS / 2) * 1e-9, points[-1][0] + 2.0


def run_sampler_offsets(setup, centre):
    wave, turn, stop = offset_ramp()
    fields = setup.fields(SEED=MISMATCH_SEED, CENTRE=f"{centre:.6f}", RAMP=wave, STOP=f"{stop:g}n")
    run_deck(setup, "sampler_offsets", deck_text(BLOCKS / "sampler_offsets.sp", fields))
    data, edge = sampler_offsets(waves(setup, "sampler_offsets.txt"), setup.vdd, turn, OFFSET_LEAD_NS * 1e-9)
    return {"data_mv": [value / 1e-3 for value in data], "edge_mv": [value / 1e-3 for value in edge]}


def run_sampler_noise(setup, centre):
    text = deck_text(BLOCKS / "sampler_noise.sp", setup.fields(CENTRE=f"{centre:.6f}"))
    output = run_deck(setup, "sampler_noise", text.replace("abs(PMOS_VTH)", f"abs({PMOS_VTH})"))
    vtp = printed_values(output, ["pmos_threshold_v"], "the sampler noise deck")["pmos_threshold_v"]
    integration = integration_time(waves(setup, "sampler_integration.txt"), setup.vdd, vtp)
    spectrum = waves(setup, "sampler_noise.txt")
    band = 1 / (2 * integration)
    noise = band_noise(column(spectrum, "frequency"), column(spectrum, "inoise_spectrum"), NOISE_LOWEST_HZ, band)
    return {"noise_mv": noise / 1e-3, "integration_ps": integration / 1e-12, "band_ghz": band / 1e9, "pmos_v": vtp}


def run_cell_mismatch(setup, vctrl):
    fields = setup.fields(SEED=MISMATCH_SEED, VCTRL=f"{vctrl:.6f}", STOP=f"{CELL_MISMATCH_NS:g}n")
    run_deck(setup, "cell_mismatch", deck_text(BLOCKS / "cell_mismatch.sp", fields))
    spread, mean = cell_spread(waves(setup, "cell_mismatch.txt"), setup.vdd, CELL_SETTLE_NS * 1e-9)
    return {"pct": spread, "mean_ps": mean / 1e-12}


def write_code(pd_ohm, target=WRITE_TARGET_OHM):
    """Driver code whose pull-down lies nearest the target."""
    finite = [(abs(value - target), code) for code, value in enumerate(pd_ohm) if math.isfinite(value)]
    if not finite:
        raise CharacteriseError("no driver code pulls down")
    return min(finite)[1]


def run_write(setup, vctrl, code, channel):
    controls = []
    for net, level in [("tx_oe", 1)] + [(f"tx_data{bit}", level) for bit, level in enumerate(WRITE_WORD)] + \
            [(f"{kind}{bit}", (code >> bit) & 1) for kind in ("pd", "pu") for bit in range(6)]:
        controls += [f"v_{net} {net}_src 0 {setup.vdd * level:g}", f"r_{net} {net}_src {net} 200"]
    release = WRITE_RELEASE_NS
    fields = setup.fields(VCTRL=f"{vctrl:.6f}", CHANNEL=f'"{channel}"', CONTROLS="\n".join(controls),
                          RELEASE=f"{release:g}n", RELEASE_END=f"{release + 0.04:g}n", STOP=f"{WRITE_STOP_NS:g}n")
    run_deck(setup, "write_path", deck_text(BLOCKS / "write_path.sp", fields))
    figures = write_figures(waves(setup, "write_path.txt"), setup.vdd)
    figures["code"] = code
    return figures


def live_levels(setup, name, live):
    """The LEVELS field with the tap mux of live_mux in place of the whole one: a deck whose muxes pass
    only the taps in live holds the other taps' gates as their load."""
    mux = setup.folder / f"{name}_mux15.spice"
    mux.write_text(decks.live_mux(live))
    return "\n.include ".join(f'"{mux}"' if level == "netlist/mux15.spice" else f'"{ROOT / level}"'
                               for level in LEVELS)


def run_clock(setup, vctrl, vbp, channel):
    live = {CLOCK_DATA_TAP, CLOCK_EDGE_TAP}
    mux = decks.mux_start("xmux_d", [CLOCK_DATA_TAP], setup.vdd, live=live) + \
        decks.mux_start("xmux_e", [CLOCK_EDGE_TAP], setup.vdd, live=live)
    try:
        chan = decks.channel_start(channel, {"xchanck": "chanck"}, ["rck_t", "rck_c", "rck_t_far", "rck_c_far"],
                                   setup.vdd)
    except decks.DeckError as error:
        raise CharacteriseError(str(error)) from None
    fields = setup.fields(VCTRL=f"{vctrl:.6f}", VBP=f"{vbp:.6f}", CHANNEL=f'"{channel}"', STOP=f"{CLOCK_STOP_NS:g}n",
                          MUX_START="\n".join(mux), CHANNEL_START="\n".join(chan),
                          LEVELS=live_levels(setup, "clock_path", live))
    run_deck(setup, "clock_path", deck_text(BLOCKS / "clock_path.sp", fields))
    return clock_figures(waves(setup, "clock_path.txt"), setup.vdd)


def clock_figures(table, vdd):
    time = column(table, "time")
    half = vdd / 2
    start, stop = (value * 1e-9 for value in CLOCK_WINDOW_NS)
    pad = differential_rising(time, column(table, "rck_t"), column(table, "rck_c"), start, stop)
    if pad.size < 4:
        raise CharacteriseError("too few RCK edges at the pads")
    ck1g = rising(time, column(table, "ck1g"), half)
    taps = [rising(time, column(table, f"t{tap}"), half) for tap in range(TAPS)]
    ck250 = rising(time, column(table, "ck250"), half)
    sck_d = rising(time, column(table, "sck_d"), half)
    sck_e = rising(time, column(table, "sck_e"), half)

    starts, ends = chain_ends(pad, [ck1g, taps[0]])
    steps = chained_steps(ends, taps[1:], 1e-9)
    divided_starts, divided = chain_ends(pad, [ck1g, ck250])
    window = (taps[9] > start) & (taps[9] < stop)
    return {
        "rck_channel_ps": lm.phase(pad - RCK_SOURCE_NS * 1e-9) / 1e-12,
        "insertion_ps": float(np.median(ends - starts)) / 1e-12,
        "ck1g_ps": delay_after(pad, ck1g, 1e-9) / 1e-12,
        "step_ps": float(steps.mean()) / 1e-12,
        "mux_ps": delay_after(taps[9][window], sck_d, 1e-9) / 1e-12,
        "edge_mux_ps": delay_after(taps[5][(taps[5] > start) & (taps[5] < stop)], sck_e, 1e-9) / 1e-12,
        "sck_duty": high_time(sck_d, falling(time, column(table, "sck_d"), half), start, stop),
        "divider_ps": divided_delay(divided_starts, divided) / 1e-12,
    }


def falling(time, value, level):
    return lm.crossings(time, value, level, -1)


def high_time(rises, falls, start, stop, period=UI_PS * 1e-12):
    """Mean share of the period from each rising edge in the window to the next falling edge."""
    shares = []
    for edge in rises[(rises > start) & (rises < stop)]:
        after = falls[falls > edge]
        if after.size and after[0] - edge < period:
            shares.append((after[0] - edge) / period)
    if len(shares) < 2:
        raise CharacteriseError("too few clock pulses for a duty cycle")
    return float(np.mean(shares))


def chain_ends(starts, chain):
    """For each start edge, the edge reached by taking the next edge of each stage in turn."""
    kept, ends = [], []
    for edge in starts:
        instant = edge
        for edges in chain:
            after = edges[edges > instant]
            if not after.size:
                break
            instant = after[0]
        else:
            kept.append(edge)
            ends.append(instant)
    if not ends:
        raise CharacteriseError("no edge reaches the end of the chain")
    return np.array(kept), np.array(ends)


def divided_delay(starts, ends):
    """Delay of a clock divided from the start edges: only the shortest start-to-end delays within one
    period of the least belong to the edge that the divider follows."""
    delays = np.asarray(ends) - np.asarray(starts)
    if not delays.size:
        raise CharacteriseError("no divided edge")
    own = delays[delays < delays.min() + 0.5e-9]
    if own.size * 2 > delays.size:
        raise CharacteriseError("the divided clock follows more than half of the edges")
    return float(np.median(own))


def victim_delay(pulses_text):
    """Delay from the memory driver's 50% crossing to the victim step's half swing at the slice pad."""
    found = dict(PRINTED.findall(pulses_text))
    try:
        step = float(found["pulse_step_ps"])
    except (KeyError, ValueError):
        raise CharacteriseError("the pulses give no pulse_step_ps") from None
    line = re.search(r"(?m)^pulse_victim\s*=\s*(.+)$", pulses_text)
    if not line or step <= 0:
        raise CharacteriseError("the pulses give no victim pulse")
    try:
        pulse = np.array([float(word) for word in line.group(1).split()])
    except ValueError:
        raise CharacteriseError("the victim pulse is not numeric") from None
    per_ui = int(round(UI_PS / step))
    steps = np.zeros_like(pulse)
    for shift in range(0, pulse.size, per_ui):
        steps[shift:] += pulse[:pulse.size - shift]
    above = np.nonzero(steps >= 0.5)[0]
    if not above.size or above[0] == 0:
        raise CharacteriseError("the victim step never crosses half its swing")
    index = above[0]
    half = step * (index - 1 + (0.5 - steps[index - 1]) / (steps[index] - steps[index - 1]))
    return half - PULSE_EDGE_PS / 2


# PARAMETER FILE

def number_list(values):
    return " ".join(f"{value:.6g}" for value in values)


def parameters(measured, setup):
    """The model's parameter file: measured blocks, test settings, estimates and the pulses."""
    pulses_text = measured["step"]["pulses"]
    data_path = victim_delay(pulses_text) - measured["clock"]["rck_channel_ps"]
    cells = measured["cells"]
    dll_run = measured["dll"]
    codes = measured["codes"]
    lock_cell = interpolate(cells["vctrl_v"], cells["delay_ps"], dll_run["vctrl_lock"])
    pd_ohm = [value if math.isfinite(value) else 1e9 for value in codes["pd_ohm"]]
    values = {
        "vdd_v": f"{setup.vdd:g}",
        "divider_delay_ps": f"{measured['clock']['divider_ps']:.1f}",
        "vctrl_floor_v": f"{measured['floor']['floor_v']:.4f}",
        "pump_unit_ua": f"{measured['pump']['unit_ua']:.4g}",
        "pump_boost_ua": f"{max(measured['pump']['boost_ua'], 0.0):.4g}",
        "filter_pf": f"{measured['pump']['filter_pf']:.4g}",
        "tap0_duty": f"{dll_run['duty_pct'] / 100:.4f}",
        "dll_pd_offset_ps": f"{UI_PS - MASTER_CELLS * lock_cell:.1f}",
        "dll_latency_rck": f"{measured['dither']['latency_rck']:g}",
        "cell_vctrl_v": number_list(cells["vctrl_v"]),
        "cell_delay_ps": number_list(cells["delay_ps"]),
        "clock_insertion_ps": f"{measured['clock']['insertion_ps']:.1f}",
        "data_path_ps": f"{data_path:.1f}",
        "mux_delay_ps": f"{measured['clock']['mux_ps']:.1f}",
        "rck_channel_ps": f"{measured['clock']['rck_channel_ps']:.1f}",
        "sck_duty": f"{measured['clock']['sck_duty']:.4f}",
        "deser_take_ps": f"{measured['deser']['take_ps']:.1f}",
        "deser_capture_ps": f"{measured['deser']['capture_ps']:.1f}",
        "edge_mux_delay_ps": f"{measured['clock']['edge_mux_ps']:.1f}",
        "cell_mismatch_pct": f"{measured['mismatch']['pct']:.3g}",
        "sampler_aperture_ps": f"{measured['aperture']['aperture_ps']:.1f}",
        "sampler_c2q_ps": f"{measured['aperture']['clk_to_q_ps']:.1f}",
        "sampler_noise_mv": f"{measured['noise']['noise_mv']:.3g}",
        "data_offset_mv": number_list(measured["offsets"]["data_mv"]),
        "edge_offset_mv": number_list(measured["offsets"]["edge_mv"]),
        "termination_ohm": f"{measured['slicer']['termination_ohm']:.2f}",
        "channel_dc_ohm": f"{line_ohms(setup.vdd, measured['step']['swing_v'], measured['slicer']['termination_ohm']):.4g}",
        "vref_codes": number_list(range(64)),
        "vref_mv": number_list([1e3 * value for value in codes["vref"]]),
        "vref_tau_ns": f"{measured['slicer']['vref_tau_ns']:.3g}",
        "drv_pd_ohm": number_list(pd_ohm),
        "tx_delay_ps": f"{measured['write']['delay_ps']:.1f}",
        "tx_edge_ps": f"{measured['write']['edge_ps']:.1f}",
        "serialiser_load_ui": f"{measured['write']['load_ui']:d}",
    }
    values.update(TEST_SETTINGS)
    values.update({name: value for name, (value, _) in ESTIMATES.items()})
    lines = [f"{name} = {value}" for name, value in values.items()]
    lines += ["", pulses_text.strip(), ""]
    return "\n".join(lines), lock_cell


def step_shares(time, value, start, high, low, grid, span):
    """Share of the swing pulled low at the slice pad on a grid from the start of the driver's ramp."""
    swing = high - low
    if not swing > 0:
        raise CharacteriseError(f"the step runs the wrong way (high {high:.4g} V, low {low:.4g} V)")
    instants = start + np.arange(0.0, span + grid / 2, grid)
    if instants[-1] > time[-1] or start < time[0]:
        raise CharacteriseError("the step run is shorter than the pulse span")
    return (high - np.interp(instants, time, value)) / swing


def pulse_of(step, per_ui):
    """Response to one UI from the step response: the step less itself one UI later."""
    step = np.asarray(step, dtype=float)
    if per_ui < 1 or step.size <= per_ui:
        raise CharacteriseError("a pulse needs a step longer than one UI")
    pulse = step.copy()
    pulse[per_ui:] -= step[:-per_ui]
    return pulse


def step_delay(time, value, high, low, start):
    """Time from the driver's 50 % crossing to the pad's first fall through half the swing."""
    found = lm.crossings(time, value, (high + low) / 2, -1)
    found = found[found > start]
    if not found.size:
        raise CharacteriseError("the pad never falls through half its swing")
    return float(found[0] - start - PULSE_EDGE_PS * 1e-12 / 2)


FLOP_OFFSETS_PS = list(range(0, 241, 15)) + [300, 450]
FLOP_EDGES_NS = (2.0, 3.0)
FLOP_SLOWER = 1.1     # setup: the smallest offset at which clock to q is within 10 % of its value far from the edge


def flop_setup(offsets, delays):
    """Smallest data-to-clock offset at which clock to q stays within FLOP_SLOWER of the value at the
    largest offset, and that value; a flop that never settles there fails."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.size < 3 or offsets.size != delays.size or np.any(np.diff(offsets) <= 0):
        raise CharacteriseError("a setup needs three or more rising offsets with their delays")
    settled = delays[-1]
    if not math.isfinite(settled) or settled <= 0:
        raise CharacteriseError("the flop does not take data far ahead of its clock")
    good = np.isfinite(delays) & (delays <= FLOP_SLOWER * settled)
    index = len(good) - 1
    while index > 0 and good[index - 1]:
        index -= 1
    if index == 0:
        raise CharacteriseError("the flop takes data at every offset, so its setup lies below the sweep")
    return float(offsets[index]), float(settled)


def flop_boundary(offsets, delays):
    """Data-to-clock offset at which the flop stops taking the data at all: midway between the
    largest offset that it misses and the smallest that it takes."""
    offsets = np.asarray(offsets, dtype=float)
    taken = np.isfinite(np.asarray(delays, dtype=float))
    if offsets.size != taken.size or np.any(np.diff(offsets) <= 0):
        raise CharacteriseError("a boundary needs rising offsets with their delays")
    if taken.all() or not taken.any() or not taken[-1]:
        raise CharacteriseError("the offsets do not straddle the flop's boundary")
    first = int(np.argmax(taken))
    if not taken[first:].all():
        raise CharacteriseError("the flop misses data after taking it at a shorter offset")
    return float((offsets[first - 1] + offsets[first]) / 2)


def run_flop_timing(setup):
    """Setup and clock to q of dffrq and dffq for rising and falling data, as the deserialiser's
    release and capture flops meet them."""
    vdd = setup.vdd
    lines, vectors = [], []
    first, second = (edge * 1e-9 for edge in FLOP_EDGES_NS)
    for index, offset in enumerate(FLOP_OFFSETS_PS):
        lead = offset * 1e-12
        wave = (f"pwl(0 0 {first - lead - 20e-12:.5e} 0 {first - lead + 20e-12:.5e} {vdd:g} "
                f"{second - lead - 20e-12:.5e} {vdd:g} {second - lead + 20e-12:.5e} 0)")
        lines += [f"v_d{index} d{index}_src 0 {wave}", f"r_d{index} d{index}_src d{index} 200",
                  f"xc{index} clock_b clk{index} vdd 0 inv1",
                  f"xr{index} d{index} clk{index} 0 qr{index} vdd 0 dffrq",
                  f"xq{index} d{index} clk{index} qq{index} vdd 0 dffq",
                  f"xlr{index} qr{index} lr{index} vdd 0 inv1", f"xlq{index} qq{index} lq{index} vdd 0 inv1"]
        vectors += [f"clk{index}", f"d{index}", f"qr{index}", f"qq{index}"]
    fields = setup.fields(STAGGER="\n".join(lines), VECTORS=" ".join(vectors))
    run_deck(setup, "flop_timing", deck_text(BLOCKS / "flop_timing.sp", fields))
    table = waves(setup, "flop_timing.txt")
    time = column(table, "time")
    half = vdd / 2
    result = {}
    for kind in ("qr", "qq"):
        for step, direction in ((0, +1), (1, -1)):
            offsets, delays = [], []
            for index in range(len(FLOP_OFFSETS_PS)):
                edges = rising(time, column(table, f"clk{index}"), half, (first, second)[step] - 0.3e-9,
                               (first, second)[step] + 0.3e-9)
                if edges.size != 1:
                    raise CharacteriseError(f"flop clock {index} gives no single edge near its data edge")
                clock_edge = edges[0]
                data = lm.crossings(time, column(table, f"d{index}"), half, direction)
                data = data[(data > clock_edge - 0.7e-9) & (data < clock_edge + 0.1e-9)]
                out = lm.crossings(time, column(table, f"{kind}{index}"), half, direction)
                out = out[(out > clock_edge - 0.05e-9) & (out < clock_edge + 0.8e-9)]
                if data.size != 1:
                    raise CharacteriseError(f"data edge {index} of the flop deck not found")
                offsets.append(clock_edge - data[0])
                delays.append(out[0] - clock_edge if out.size else math.inf)
            order = np.argsort(offsets)
            ordered = (np.asarray(offsets)[order] / 1e-12, np.asarray(delays)[order] / 1e-12)
            found, settled = flop_setup(*ordered)
            name = {"qr": "dffrq", "qq": "dffq"}[kind] + ("_rise" if direction > 0 else "_fall")
            result[f"{name}_setup_ps"], result[f"{name}_c2q_ps"] = found, settled
            result[f"{name}_boundary_ps"] = flop_boundary(*ordered)
    return result


def deser_timing(flops):
    """The model's release and capture thresholds from the flops: the launch flop's clock to q and the
    take flop's boundary; the counter's and the word flop's clock to q and the capture flop's boundary.
    The boundary, where a flop stops taking its data at all, decides which edge takes a change; the
    setup, where its clock to q starts to grow, is a margin and is printed beside it."""
    take = flops["dffrq_rise_c2q_ps"] + flops["dffrq_rise_boundary_ps"]
    word_c2q = max(flops["dffq_rise_c2q_ps"], flops["dffq_fall_c2q_ps"])
    boundary = max(flops["dffq_rise_boundary_ps"], flops["dffq_fall_boundary_ps"])
    capture = flops["dffrq_rise_c2q_ps"] + word_c2q + boundary
    return {"take_ps": take, "capture_ps": capture}


def run_dq_step(setup, channel):
    """Victim and crosstalk steps of the written ladder at the slice pad, loaded as in the read deck,
    and the model's pulses and line resistance from them."""
    start = STEP_START_NS * 1e-9
    edge = PULSE_EDGE_PS * 1e-12
    wave = f"pwl(0 0 {start:.6e} 0 {start + edge:.6e} {-setup.vdd:.4g})"
    stop = f"{STEP_START_NS + PULSE_SPAN_NS + 0.5:g}n"
    runs = {}
    for name, stepped in (("victim", "src_dq"), ("crosstalk", "src_a")):
        still = [f"v_{net} {net} 0 dc {setup.vdd:g}" for net in ("src_dq", "src_a", "src_b") if net != stepped]
        fields = setup.fields(CHANNEL=f'"{channel}"', STEPPED=stepped, WAVE=wave, STILL="\n".join(still),
                              STOP=stop, WAVES=f"dq_{name}.txt", VDD=f"{setup.vdd:g}")
        output = run_deck(setup, f"dq_{name}", deck_text(BLOCKS / "dq_step.sp", fields))
        levels = printed_values(output, ["high", "low"], f"the {name} step deck")
        table = waves(setup, f"dq_{name}.txt")
        runs[name] = (column(table, "time"), column(table, "dq"), levels)

    time, value, levels = runs["victim"]
    high, low = levels["high"], levels["low"]
    grid, span = PULSE_GRID_PS * 1e-12, PULSE_SPAN_NS * 1e-9
    per_ui = int(round(UI_PS / PULSE_GRID_PS))
    victim = pulse_of(step_shares(time, value, start, high, low, grid, span), per_ui)
    # The crosstalk share is taken against the victim's own swing, as the model adds it.
    xtime, xvalue, xlevels = runs["crosstalk"]
    crosstalk = pulse_of(step_shares(xtime, xvalue, start, xlevels["high"], xlevels["high"] - (high - low), grid,
                                     span), per_ui)
    text = "\n".join([
        "# victim and far-end crosstalk pulses from step runs of the written ladder into the slice pad",
        f"pulse_step_ps = {PULSE_GRID_PS:g}",
        f"pulse_victim = {number_list(victim)}",
        f"pulse_xtalk = {number_list(crosstalk)}",
        "",
    ])
    return {"pulses": text, "high_v": high, "low_v": low, "swing_v": high - low,
            "step_ps": step_delay(time, value, high, low, start) / 1e-12,
            "xtalk_peak_mv": 1e3 * float(np.max(np.abs(crosstalk))) * (high - low)}


def run_pin_cap(setup):
    """Capacitance of the slice pad as the step runs load it, and of a neighbour's pad load, at 500 MHz."""
    output = run_deck(setup, "pin_cap", deck_text(BLOCKS / "pin_cap.sp", setup.fields()))
    values = printed_values(output, ["pin_cap_ff", "neighbour_cap_ff"], "the pin capacitance deck")
    for name, value in values.items():
        if not value > 0:
            raise CharacteriseError(f"the pin capacitance deck gave {name} = {value:g}")
    return values


def line_ohms(vdd, swing, termination):
    """Series resistance that gives the model's read swing, VDD R_term / (R_mem + R_line + R_term), the
    measured swing."""
    if not 0 < swing < vdd or termination <= 0:
        raise CharacteriseError(f"no line resistance for a swing of {swing:.4g} V")
    return vdd * termination / swing - termination - MEMORY_OHM


def write_channel(setup):
    channel = setup.folder / "channel"
    log = setup.folder / "channel.log"
    with open(log, "w") as handle:
        done = subprocess.run([sys.executable, str(ROOT / "channel/gen_channel.py"), str(channel)], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    path = channel / "channel.spice"
    if done.returncode or not path.is_file():
        raise CharacteriseError(f"the channel generator failed, see {log}")
    return path


# MAIN

def characterise(setup):
    """Every block run of one corner, in three branches side by side, and the model's parameters.
    The branches are balanced on their CPU times at tt: the DLL start-up and the clock path; the
    sampler's aperture and the flops, then the VCTRL pump, load, dither, floor and cell table at lock; the
    codes, the step runs of the ladder and the slicer's runs, then the cell mismatch and the write
    path at lock."""
    channel = write_channel(setup)
    measured = {}
    dll_job = concurrent.futures.Future()

    def clock_branch():
        try:
            locked = run_dll(setup)
        except BaseException as error:
            dll_job.set_exception(error)
            raise
        dll_job.set_result(locked)
        return run_clock(setup, locked["vctrl_lock"], locked["vbp_lock"], channel)

    def locked_branch():
        aperture = run_aperture(setup)
        flops = run_flop_timing(setup)
        vctrl = dll_job.result()["vctrl_lock"]
        pump = run_pump(setup, vctrl)
        pump.update(run_load(setup, vctrl))
        dither = run_dither(setup, vctrl)
        floor = run_floor(setup, vctrl)
        cells = run_cells(setup, cell_points(floor["floor_v"], vctrl, setup.vdd), vctrl)
        return {"aperture": aperture, "flops": flops, "deser": deser_timing(flops), "pump": pump,
                "dither": dither, "floor": floor, "cells": cells}

    def slicer_branch():
        codes = run_codes(setup)
        step = run_dq_step(setup, channel)
        step.update(run_pin_cap(setup))
        slicer = run_slicer(setup, codes["vref"][VREF_STEP_CODE])
        slicer.update(run_vref_step(setup))
        offsets = run_sampler_offsets(setup, codes["vref"][VREF_STEP_CODE])
        noise = run_sampler_noise(setup, codes["vref"][VREF_STEP_CODE])
        vctrl = dll_job.result()["vctrl_lock"]
        mismatch = run_cell_mismatch(setup, vctrl)
        write = run_write(setup, vctrl, write_code(codes["pd_ohm"]), channel)
        return {"codes": codes, "step": step, "slicer": slicer, "offsets": offsets, "noise": noise,
                "mismatch": mismatch, "write": write}

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        clock_job = pool.submit(clock_branch)
        locked_job = pool.submit(locked_branch)
        slicer_job = pool.submit(slicer_branch)
        measured["clock"] = clock_job.result()
        measured.update(locked_job.result())
        measured.update(slicer_job.result())
        measured["dll"] = dll_job.result()
    text, lock_cell = parameters(measured, setup)
    measured["lock_cell_ps"] = lock_cell
    measured["dq_channel_ps"] = victim_delay(measured["step"]["pulses"])
    return measured, text


# ONE SET OF BLOCK RUNS A CORNER

SOURCES = ("bench", "channel", "model", "netlist")
SOURCE_SUFFIXES = {".py", ".sp", ".spice", ".sv"}


def run_key(setup):
    """Digest of everything that the block runs read: the corner's header and cells without their
    comment lines (each bench's copy names the bench), and the project's benches, channel, model
    and netlists. Two benches with equal keys get equal block runs."""
    digest = hashlib.sha256()
    for path in (setup.header, setup.cells):
        for line in Path(path).read_text(errors="replace").splitlines():
            if not line.startswith("*"):
                digest.update(line.encode() + b"\n")
    digest.update(f"vdd={setup.vdd!r}".encode())
    for folder in SOURCES:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and path.suffix in SOURCE_SUFFIXES and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:24]


def run_store():
    """Folder for the block runs that the benches of one sign-off run share: beside the benches'
    own folders, so that each sign-off run, which empties its folder first, makes them afresh."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]).resolve().parents[1] / "block_runs"
    except (KeyError, IndexError):
        raise CharacteriseError("signoff environment incomplete: no SIGNOFF_DIR") from None


def characterise_once(setup, store):
    """The block runs of one corner, made once for the benches of a sign-off run that need them
    (bench blocks and bench lane): the first to come makes them while the others wait, and the
    others read its figures. Returns the figures, the parameter text and the folder of the runs."""
    store.mkdir(parents=True, exist_ok=True)
    key = run_key(setup)
    saved = store / f"{key}.pickle"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            with open(saved, "rb") as handle:
                runs = pickle.load(handle)
            setup.cpu.update(runs["cpu"])
            return runs["measured"], runs["text"], Path(runs["folder"])
        measured, text = characterise(setup)
        part = saved.with_suffix(".part")
        with open(part, "wb") as handle:
            pickle.dump({"measured": measured, "text": text, "cpu": dict(setup.cpu),
                         "folder": str(setup.folder.resolve())}, handle)
        part.replace(saved)
        return measured, text, setup.folder


def main():
    parser = argparse.ArgumentParser(description="block runs of one corner and the model's parameter file")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        setup = signoff_setup()
        _, text = characterise(setup)
    except (CharacteriseError, lm.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    for name, seconds in sorted(setup.cpu.items()):
        print(f"{name} {seconds:.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
