#!/usr/bin/env python3

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import lanemeas as lm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
LEVELS = ["netlist/dll.spice", "netlist/line15.spice", "netlist/mux15.spice", "netlist/deser4.spice", "netlist/ckdiv.spice",
          "netlist/tx.spice", "netlist/lane.spice"]

UI = 1e-9
NS = 1e-9
EDGE = 80e-12          # memory-side driver edges, 0 to 100 %
SUPPLY_RAMP = 2e-9
CONTROL_EDGE = 40e-12
TAPS = 15
RESET_DATA_TAP = 9
RESET_EDGE_TAP = 5

# TIMELINE
DATA_START = 1 * NS
RX_RESET_END = 12 * NS
FIRST_STEP = 20 * NS
STEP_PERIOD = 16 * NS      # requests at least 16 ns apart
STEP_WIDTH = 8 * NS
SETTLE = 12 * NS
WORDS = 32                 # 128 bits compared in each direction
WRITE_START = 30 * NS
DLL_RESET_END = 20 * NS
DLL_STOP = 320 * NS
DLL_SETTLED = 40 * NS      # VCTRL is averaged over the last 40 ns
REVERSALS = 4              # detector reversals that declare lock
TRACK_CODE = 1
AGGRESSOR_DELAY = "250p"

PRBS_VICTIM = (7, 1)
PRBS_AGGRESSOR_A = (9, 1)
PRBS_AGGRESSOR_B = (11, 1)


class LaneError(Exception):
    pass


class Setup:
    def __init__(self, folder, vdd, includes, label):
        self.folder = Path(folder)
        self.vdd = vdd
        self.includes = includes
        self.label = label


# SIGNOFF SET-UP

def signoff_setup():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise LaneError(f"signoff environment incomplete: {error}") from None
    for path in (header, cells, *(ROOT / level for level in LEVELS)):
        if not path.is_file():
            raise LaneError(f"missing {path}")
    channel = folder / "channel"
    run_logged([sys.executable, str(ROOT / "channel/gen_channel.py"), str(channel)], folder / "channel.log")
    if not (channel / "channel.spice").is_file():
        raise LaneError("the channel generator wrote no channel.spice")
    includes = [f'.include "{header}"', f'.include "{cells}"']
    includes += [f'.include "{ROOT / level}"' for level in LEVELS]
    includes.append(f'.include "{channel / "channel.spice"}"')
    return Setup(folder, vdd, includes, corner)


def run_logged(command, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=log.parent)
    if done.returncode:
        raise LaneError(f"{' '.join(map(str, command[:2]))} failed, see {log}")


# NGSPICE

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such (vector|command)|"
                   r"too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)


def simulate(setup, name, template, fields):
    fields = {"INCLUDES": "\n".join(setup.includes), "RAMP": f"{SUPPLY_RAMP / NS:g}n", **fields}
    try:
        return decks.run(setup.folder, name, decks.fill(BENCH / template, fields), FATAL)
    except decks.DeckError as error:
        raise LaneError(str(error)) from None


def wave_fields(setup, name, vectors, charges=()):
    """Fields that save, linearise and write the given vectors; each charge integrates a source current."""
    saves = []
    for vector in vectors:
        kind, net = vector[0], vector[2:-1]
        saves.append(f"{net}#branch" if kind == "i" else net)
    saves += [f"{source}#branch" for _, source in charges]
    lines = [f"let {charge} = integ(i({source}))" for charge, source in charges]
    written = list(vectors) + [charge for charge, _ in charges]
    path = setup.folder / f"{name}.txt"
    return {"WAVES": path.name, "VECTORS": " ".join(written), "SAVES": " ".join(saves),
            "CHARGES": "\n".join(lines)}, path


# STIMULUS

def pwl(bits, start, vdd, edge=EDGE, period=UI):
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = start + index * period
            points.append((centre - edge / 2, vdd * bits[index - 1]))
            points.append((centre + edge / 2, vdd * bits[index]))
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def clock_pwl(start, stop, vdd, invert=False, edge=EDGE):
    bits = []
    for _ in range(int(math.ceil(stop / UI)) + 2):
        bits += [1, 0]
    if invert:
        bits = [1 - bit for bit in bits]
    return pwl(bits, start - UI, vdd, edge, UI / 2)


def control(name, level_at, vdd, resistance=200):
    """A logic input from the bench: steps of a PWL source through a resistor."""
    points = []
    previous = None
    for time, level in level_at:
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points.append((time, previous))
            points.append((time + CONTROL_EDGE, level))
        previous = level
    wave = "pwl(" + " ".join(f"{time:.6e} {vdd * level:.4g}" for time, level in points) + ")"
    return [f"v_{name} {name}_src 0 {wave}", f"r_{name} {name}_src {name} {resistance}"]


def static(name, level, vdd):
    return control(name, [(0.0, level)], vdd)


def code_bits(prefix, code, width):
    return [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(width)]


def rck_sources(stop, vdd):
    return [f"v_rck_t src_t 0 {clock_pwl(DATA_START, stop, vdd)}",
            f"v_rck_c src_c 0 {clock_pwl(DATA_START, stop, vdd, invert=True)}"]


# DLL START-UP

def dll_run(setup):
    vectors = ["v(xclock.vctrl)", "v(dll_pd)", "v(dll_force_slow)", "v(cp3)", "v(rck_t)", "v(rck_c)", "v(ck1g)",
               "v(t0)", "v(t8)", "v(t14)"]
    fields, path = wave_fields(setup, "dll", vectors)
    lines = rck_sources(DLL_STOP, setup.vdd)
    lines += control("dll_rst", [(0.0, 1), (DLL_RESET_END, 0)], setup.vdd)
    lines += control("rx_rst", [(0.0, 1), (4 * NS, 0)], setup.vdd)
    sequencer = ["aseen0 sq_pd sq_ck NULL sq_rst sq_seen0 NULL sq_dff"]
    sequencer += [f"aseen{k} sq_seen{k - 1} sq_ck NULL sq_rst sq_seen{k} NULL sq_dff" for k in range(1, 8)]
    sequencer += ["aeight [" + " ".join(f"sq_seen{k}" for k in range(8)) + "] sq_eight sq_and",
                  "aclose [sq_eight sq_closed] sq_close sq_or",
                  "aclosed sq_close sq_ck NULL sq_rst sq_closed NULL sq_dff",
                  "aturn [sq_seen0 sq_seen1] sq_turn sq_xor"]
    previous = "sq_closed"
    for k in range(1, REVERSALS + 1):
        sequencer += [f"aturned{k} [sq_turn {previous}] sq_turned{k} sq_and",
                      f"ahold{k} [sq_turned{k} sq_count{k}] sq_hold{k} sq_or",
                      f"acount{k} sq_hold{k} sq_ck NULL sq_rst sq_count{k} NULL sq_dff"]
        previous = f"sq_count{k}"
    sequencer += [f"atrack {previous} sq_track_b sq_inv",
                  "aacquire [sq_closed sq_track_b] sq_acquire sq_and",
                  "aslow [sq_closed sq_rst] sq_slow sq_nor",
                  "adrive [sq_slow sq_acquire sq_acquire sq_track_b sq_closed] "
                  "[slow_src cp3_src cp2_src cp1_src cp0_src] sq_dac",
                  "rslow slow_src dll_force_slow 200"]
    sequencer += [f"rcp{bit} cp{bit}_src cp{bit} 200" for bit in range(4)]
    fields |= {"STIMULUS": "\n".join(lines), "SEQUENCER": "\n".join(sequencer), "STOP": f"{DLL_STOP / NS:g}n"}
    simulate(setup, "dll", "lane_dll.sp", fields)
    waves = lm.read_wrdata(path)
    time = waves["time"]
    vctrl = lm.column(waves, "v(xclock.vctrl)")
    slow = lm.column(waves, "v(dll_force_slow)")
    released = lm.crossings(time, slow, setup.vdd / 2, -1)
    released = released[released > DLL_RESET_END]
    if not released.size:
        raise LaneError("the detector never read early eight times, so force_slow never ended")
    window = time > time[-1] - DLL_SETTLED
    settled = float(vctrl[window].mean())
    ripple = float(vctrl[window].max() - vctrl[window].min())
    t0, t8 = (lm.crossings(time, lm.column(waves, f"v({tap})"), setup.vdd / 2, +1) for tap in ("t0", "t8"))
    settled_edges = [edges[edges > time[-1] - DLL_SETTLED] for edges in (t0, t8)]
    if not all(edges.size for edges in settled_edges):
        raise LaneError("no settled line edges in the DLL run")
    # eight slaved cells span one period at lock, so the tap 8 edge of the next cycle is the one to take
    line = UI + ((lm.phase(settled_edges[1]) - lm.phase(settled_edges[0]) + UI / 2) % UI) - UI / 2
    t0 = settled_edges[0]
    rck = lm.crossings(time, lm.column(waves, "v(rck_t)") - lm.column(waves, "v(rck_c)"), 0.0, +1)
    rck = rck[rck > time[-1] - DLL_SETTLED - 2 * UI]
    lag = [t0[t0 > edge][0] - edge for edge in rck if (t0 > edge).any()]
    return {"vctrl": settled, "vctrl_ripple_mv": 1e3 * ripple, "slow_end_ns": released[0] / NS,
            "line_t0_t8_ps": line / 1e-12, "tap0_phase_ps": float(np.mean(lag)) / 1e-12}


# CODE TABLES

def codes_run(setup):
    sweep = []
    for code in range(64):
        for bit in range(6):
            level = setup.vdd * ((code >> bit) & 1)
            sweep += [f"alter vc{bit} dc = {level}", f"alter vp{bit} dc = {level}", f"alter vu{bit} dc = {level}"]
        sweep += ["op", f"let vref{code} = v(vref_b)", f"let down{code} = i(vpad_down)",
                  f"let up{code} = i(vpad_up)", f"print vref{code} down{code} up{code}"]
    output = simulate(setup, "codes", "lane_codes.sp", {"SWEEP": "\n".join(sweep)})
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output))
    try:
        vref = [float(found[f"vref{code}"]) for code in range(64)]
        down = [float(found[f"down{code}"]) for code in range(64)]
        up = [float(found[f"up{code}"]) for code in range(64)]
    except (KeyError, ValueError):
        raise LaneError("the code sweep printed no complete table") from None
    if not all(map(math.isfinite, vref + down + up)):
        raise LaneError("the code sweep printed a value that is not finite")
    down_ohm = [0.4 * setup.vdd / -current if current < 0 else math.inf for current in down]
    up_ohm = [0.5 * setup.vdd / current if current > 0 else math.inf for current in up]
    pd_code = min(range(1, 64), key=lambda code: abs(down_ohm[code] - 40))
    pu_code = min(range(1, 64), key=lambda code: abs(up_ohm[code] - 40))
    return {"vref": vref, "pd_code": pd_code, "pd_ohm": down_ohm[pd_code], "pu_code": pu_code,
            "pu_ohm": up_ohm[pu_code]}


# READ

def read_vectors():
    vectors = ["v(dq)", "v(xlane.vref_b)", "v(xlane.sck_d)", "v(ck250)", "v(agg_a)", "v(agg_b)"]
    vectors += [f"v(rx_data{bit})" for bit in range(4)]
    vectors += [f"v(xlane.t{tap})" for tap in range(TAPS)]
    return vectors


def step_requests(start, target):
    """Times of single-tap requests from start to target."""
    count = abs(target - start)
    return [FIRST_STEP + index * STEP_PERIOD for index in range(count)], (1 if target > start else -1)


def read_run(setup, name, vctrl, data_tap, vref_code):
    edge = lm.edge_tap(data_tap)
    data_steps, data_sign = step_requests(RESET_DATA_TAP, data_tap)
    edge_steps, edge_sign = step_requests(RESET_EDGE_TAP, edge)
    last = max(data_steps + edge_steps, default=FIRST_STEP - STEP_PERIOD)
    compare_start = max(last + STEP_WIDTH + SETTLE, FIRST_STEP + SETTLE)
    stop = compare_start + (WORDS + 3) * 4 * UI

    count = int(stop / UI) + 8
    victim = lm.prbs(PRBS_VICTIM[0], count, PRBS_VICTIM[1])
    aggressor_a = lm.prbs(PRBS_AGGRESSOR_A[0], count, PRBS_AGGRESSOR_A[1])
    aggressor_b = lm.prbs(PRBS_AGGRESSOR_B[0], count, PRBS_AGGRESSOR_B[1])
    vdd = setup.vdd
    lines = rck_sources(stop, vdd)
    lines += [f"v_dq src_dq 0 {pwl(victim, DATA_START, vdd)}",
              f"v_agg_a src_a 0 {pwl(aggressor_a, DATA_START + UI / 2, vdd)}",
              f"v_agg_b src_b 0 {pwl(aggressor_b, DATA_START + UI / 2, vdd)}"]
    lines += control("rx_rst", [(0.0, 1), (RX_RESET_END, 0)], vdd)
    for port, steps, sign in (("d", data_steps, data_sign), ("e", edge_steps, edge_sign)):
        for direction in ("up", "dn"):
            active = steps if (direction == "up") == (sign > 0) else []
            levels = [(0.0, 0)]
            for time in active:
                levels += [(time, 1), (time + STEP_WIDTH, 0)]
            lines += control(f"{direction}_{port}", levels, vdd)
    settings = [("odt_en", 1), ("dll_rst", 0), ("dll_force_slow", 0), ("tx_oe", 0)]
    settings += code_bits("cp", TRACK_CODE, 4) + code_bits("vr", vref_code, 6)
    settings += code_bits("pd", 0, 6) + code_bits("pu", 0, 6) + code_bits("tx_data", 0, 4)
    for net, level in settings:
        lines += static(net, level, vdd)

    fields, path = wave_fields(setup, name, read_vectors(), [("charge_rx", "vrx")])
    fields |= {"STIMULUS": "\n".join(lines), "VCTRL": f"{vctrl:.5f}", "STOP": f"{stop / NS:g}n"}
    simulate(setup, name, "lane_read.sp", fields)
    return {"waves": lm.read_wrdata(path), "victim": victim, "compare_start": compare_start, "stop": stop,
            "data_tap": data_tap, "edge_tap": edge, "vref_code": vref_code}


def bit_timing(time, value, victim, start, stop):
    """Whole delay from the memory driver to the slicer input, found from the crossings and the bits."""
    window = (time > start) & (time < stop)
    level = lm.mid_level(value[window])
    fraction = lm.phase(lm.crossings(time[window], value[window], level) - DATA_START)
    best = None
    for whole in range(6):
        delay = whole * UI + fraction
        first = int((start - DATA_START - delay) / UI) + 1
        last = int((stop - DATA_START - delay) / UI) - 1
        index = np.arange(first, last)
        centres = DATA_START + delay + (index + 0.5) * UI
        decided = lm.sample(time, value, centres) > level
        errors = int(np.sum(decided != np.asarray(victim)[index].astype(bool)))
        if best is None or errors < best[0]:
            best = (errors, delay)
    if best[0] > 0.2 * (last - first):
        raise LaneError(f"the slicer input does not follow the bits sent ({best[0]} of {last - first} wrong)")
    return best[1], level


def bit_index(instants, delay):
    return np.floor((np.asarray(instants) - DATA_START - delay) / UI).astype(int)


def received_words(time, waves, vdd, start):
    clock = lm.crossings(time, lm.column(waves, "v(ck250)"), vdd / 2, +1)
    edges = clock[clock > start][:WORDS + 1]
    if len(edges) < WORDS + 1:
        raise LaneError("the read run ended before its compared words")
    instants = edges - 20e-12
    rows = [lm.sample(time, lm.column(waves, f"v(rx_data{bit})"), instants) > vdd / 2 for bit in range(4)]
    return [tuple(int(rows[bit][word]) for bit in range(4)) for word in range(len(edges))]


def read_figures(setup, run):
    waves, victim, vdd = run["waves"], run["victim"], setup.vdd
    time = waves["time"]
    dq = lm.column(waves, "v(dq)")
    delay, level = bit_timing(time, dq, victim, run["compare_start"] - 10 * NS, run["stop"] - 2 * NS)

    received = lm.bits_from_words(received_words(time, waves, vdd, run["compare_start"]))
    errors, offset = lm.compare(received, victim, range(0, len(victim) - len(received)), WORDS * 4)

    sck = lm.crossings(time, lm.column(waves, "v(xlane.sck_d)"), vdd / 2, +1)
    index = bit_index(sck, delay)
    chosen = (index >= offset) & (index < offset + WORDS * 4)
    if chosen.sum() < WORDS * 4 - 1:
        raise LaneError("the sampling clock does not cover the compared bits")
    instants, bits = sck[chosen], np.asarray(victim)[index[chosen]]
    difference = dq - lm.column(waves, "v(xlane.vref_b)")
    eye = lm.inner_eye(lm.sample(time, difference, instants), bits)
    start, stop = instants[0], instants[0] + WORDS * 4 * UI
    power = lm.mean_power(time, lm.column(waves, "charge_rx"), vdd, start, stop)
    edges = min(aggressor_transitions(time, lm.column(waves, f"v({net})"), start, stop) for net in ("agg_a", "agg_b"))
    return {"errors": errors, "bits": WORDS * 4, "eye_mv": 1e3 * eye, "energy_pj": lm.energy_per_bit_pj(power),
            "aggressor_edges": edges, "delay": delay, "level": level, "offset": offset}


def aggressor_transitions(time, value, start, stop):
    window = (time > start - UI) & (time < stop + UI)
    level = lm.mid_level(value[window])
    found = lm.crossings(time, value, level)
    return int(np.sum((found > start) & (found < stop)))


# EYE SCAN
# Until the SystemVerilog logic runs on the model, the scan below and the driver code taken from the code
# sweep are this script's own stand-in for training, and the decks use its choices.

def scan(setup, run, vref_table):
    waves, victim, vdd = run["waves"], run["victim"], setup.vdd
    time = waves["time"]
    dq = lm.column(waves, "v(dq)")
    start, stop = run["compare_start"], run["stop"] - 2 * NS
    delay, _ = bit_timing(time, dq, victim, start - 10 * NS, stop)

    sck = lm.crossings(time, lm.column(waves, "v(xlane.sck_d)"), vdd / 2, +1)
    tap9 = lm.crossings(time, lm.column(waves, f"v(xlane.t{RESET_DATA_TAP})"), vdd / 2, +1)
    mux = [sck[sck > edge][0] - edge for edge in tap9 if start < edge < stop and (sck > edge).any()]
    mux_delay = float(np.median(mux))

    openings, phases = [], []
    for tap in range(TAPS):
        edges = lm.crossings(time, lm.column(waves, f"v(xlane.t{tap})"), vdd / 2, +1) + mux_delay
        edges = edges[(edges > start) & (edges < stop)]
        values = lm.sample(time, dq, edges)
        bits = np.asarray(victim)[bit_index(edges, delay)]
        openings.append([lm.opening(values, bits, vref) for vref in vref_table])
        phases.append(lm.phase(edges - DATA_START - delay))
    tap, code, worst = lm.choose_tap(openings)
    return {"data_tap": tap, "vref_code": code, "scan_worst_mv": 1e3 * worst,
            "centre_tap": centre_tap(phases), "mux_delay_ps": mux_delay / 1e-12}


def centre_tap(phases):
    """Fractional tap whose sampling instant is the middle of the bit, nearest tap 9."""
    offsets = [(phase % UI) - UI / 2 for phase in phases]
    found = []
    for tap in range(TAPS - 1):
        low, high = offsets[tap], offsets[tap + 1]
        if low <= 0 < high and high - low < UI / 2:
            found.append(tap + (-low) / (high - low))
    if not found:
        raise LaneError("no tap pair brackets the bit centre")
    return min(found, key=lambda value: abs(value - RESET_DATA_TAP))


# WRITE

def write_run(setup, vctrl, pd_code, pu_code):
    vdd = setup.vdd
    stop = WRITE_START + (WORDS + 2) * 4 * UI
    lines = rck_sources(stop, vdd)
    lines += control("rx_rst", [(0.0, 1), (RX_RESET_END, 0)], vdd)
    settings = [("odt_en", 0), ("dll_rst", 0), ("dll_force_slow", 0), ("tx_oe", 1),
                ("up_d", 0), ("dn_d", 0), ("up_e", 0), ("dn_e", 0)]
    settings += code_bits("cp", TRACK_CODE, 4) + code_bits("vr", 32, 6)
    settings += code_bits("pd", pd_code, 6) + code_bits("pu", pu_code, 6)
    for net, level in settings:
        lines += static(net, level, vdd)

    # parallel PRBS7 on CK250: four steps of x^7 + x^6 + 1 a cycle
    logic = []
    seed = [1, 0, 0, 0, 0, 0, 0]
    for bit in range(7):
        flop_set, flop_reset = ("lg_rst", "NULL") if seed[bit] else ("NULL", "lg_rst")
        logic.append(f"aword{bit} lg_next{bit} lg_ck250 {flop_set} {flop_reset} lg_s{bit} NULL lg_dff")
    for bit in range(3):
        logic.append(f"akeep{bit} lg_s{bit + 4} lg_next{bit} lg_buf")
    for bit in range(4):
        logic.append(f"anew{bit} [lg_s{bit} lg_s{bit + 1}] lg_next{bit + 3} lg_xor")
    logic.append(".model lg_buf d_buffer(rise_delay=1p fall_delay=1p)")
    logic.append("atx [lg_s3 lg_s4 lg_s5 lg_s6] [tx_src0 tx_src1 tx_src2 tx_src3] lg_dac")
    logic += [f"rtx{bit} tx_src{bit} tx_data{bit} 200" for bit in range(4)]
    for name, (order, tap) in (("a", (9, 5)), ("b", (11, 9))):
        for bit in range(order):
            flop_set = "lg_rst" if bit == 0 else "NULL"
            flop_reset = "NULL" if bit == 0 else "lg_rst"
            logic.append(f"a{name}{bit} lg_{name}next{bit} lg_ck1g_b {flop_set} {flop_reset} lg_{name}{bit} NULL lg_agg_dff")
        for bit in range(order - 1):
            logic.append(f"a{name}shift{bit} lg_{name}{bit + 1} lg_{name}next{bit} lg_buf")
        logic.append(f"a{name}feed [lg_{name}0 lg_{name}{order - tap}] lg_{name}next{order - 1} lg_xor")
        logic.append(f"a{name}out [lg_{name}{order - 1}] [src_{name}] lg_agg")

    vectors = ["v(dq_far)", "v(dq)", "v(ck250)", "v(agg_a_far)", "v(agg_b_far)"]
    vectors += [f"v(tx_data{bit})" for bit in range(4)]
    fields, path = wave_fields(setup, "write", vectors)
    fields |= {"STIMULUS": "\n".join(lines), "LOGIC": "\n".join(logic), "VCTRL": f"{vctrl:.5f}",
               "STOP": f"{stop / NS:g}n", "AGG_DELAY": AGGRESSOR_DELAY}
    simulate(setup, "write", "lane_write.sp", fields)
    return {"waves": lm.read_wrdata(path), "stop": stop}


def write_figures(setup, run):
    waves, vdd = run["waves"], setup.vdd
    time = waves["time"]
    clock = lm.crossings(time, lm.column(waves, "v(ck250)"), vdd / 2, -1)
    clock = clock[clock > RX_RESET_END]
    rows = [lm.sample(time, lm.column(waves, f"v(tx_data{bit})"), clock) > vdd / 2 for bit in range(4)]
    sent = lm.bits_from_words([tuple(int(rows[bit][word]) for bit in range(4)) for word in range(len(clock))])

    pad = lm.column(waves, "v(dq_far)")
    start, stop = WRITE_START, WRITE_START + WORDS * 4 * UI
    window = (time > start) & (time < stop)
    level = lm.mid_level(pad[window])
    centre = lm.phase(lm.crossings(time[window], pad[window], level)) + UI / 2
    instants = start + ((centre - start) % UI) + UI * np.arange(WORDS * 4)
    values = lm.sample(time, pad, instants)
    level = lm.mid_level(values)
    received = [int(value > level) for value in values]
    errors, offset = lm.compare(received, sent, range(0, len(sent) - len(received)), len(received))
    bits = np.asarray(sent[offset:offset + len(received)])
    eye = lm.inner_eye(values, bits)
    edges = min(aggressor_transitions(time, lm.column(waves, f"v({net})"), instants[0], instants[-1] + UI)
                for net in ("agg_a_far", "agg_b_far"))
    victim_edges = lm.crossings(time[window], pad[window], level)
    skews = []
    for net in ("agg_a_far", "agg_b_far"):
        value = lm.column(waves, f"v({net})")
        found = lm.crossings(time[window], value[window], lm.mid_level(value[window]))
        skews.append(((lm.phase(found) - lm.phase(victim_edges)) % UI) / 1e-12)
    return {"errors": errors, "bits": len(received), "eye_mv": 1e3 * eye, "aggressor_edges": edges,
            "aggressor_skew_ps": skews}


# MAIN

def run_lane(setup):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        dll_job = pool.submit(dll_run, setup)
        codes_job = pool.submit(codes_run, setup)
        dll, codes = dll_job.result(), codes_job.result()

    vctrl = dll["vctrl"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        scan_job = pool.submit(read_run, setup, "scan", vctrl, RESET_DATA_TAP, 32)
        write_job = pool.submit(write_run, setup, vctrl, codes["pd_code"], codes["pu_code"])
        reset_run, written = scan_job.result(), write_job.result()
    chosen = scan(setup, reset_run, codes["vref"])
    reset_read = read_figures(setup, reset_run)
    write = write_figures(setup, written)

    final = read_run(setup, "read", vctrl, chosen["data_tap"], chosen["vref_code"])
    read = read_figures(setup, final)
    summary = {"corner": setup.label, "vdd": setup.vdd, "data_tap": final["data_tap"], "delay": read["delay"],
               "offset": read["offset"], "bits": read["bits"], "eye_mv": read["eye_mv"]}
    (setup.folder / "read.json").write_text(json.dumps(summary, indent=1) + "\n")

    figures = {
        "read_errors": read["errors"], "read_bits": read["bits"],
        "write_errors": write["errors"], "write_bits": write["bits"],
        "aggressor_edges": min(read["aggressor_edges"], write["aggressor_edges"]),
        "read_eye_mv": read["eye_mv"], "rx_energy_pj": read["energy_pj"], "write_eye_mv": write["eye_mv"],
        "vctrl": vctrl, "vctrl_ripple_mv": dll["vctrl_ripple_mv"], "dll_slow_end_ns": dll["slow_end_ns"],
        "line_t0_t8_ps": dll["line_t0_t8_ps"], "tap0_phase_ps": dll["tap0_phase_ps"],
        "centre_tap": chosen["centre_tap"], "mux_delay_ps": chosen["mux_delay_ps"],
        "data_tap": chosen["data_tap"], "edge_tap": lm.edge_tap(chosen["data_tap"]),
        "vref_code": chosen["vref_code"], "scan_worst_mv": chosen["scan_worst_mv"],
        "reset_tap_errors": reset_read["errors"], "reset_tap_eye_mv": reset_read["eye_mv"],
        "drv_pd_code": codes["pd_code"], "drv_pd_ohm": codes["pd_ohm"],
        "drv_pu_code": codes["pu_code"], "drv_pu_ohm": codes["pu_ohm"],
        "write_skew_a_ps": write["aggressor_skew_ps"][0], "write_skew_b_ps": write["aggressor_skew_ps"][1],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise LaneError(f"{name} is not a finite number")
    return figures


def report(setup, label):
    try:
        figures = run_lane(setup)
    except (LaneError, lm.MeasureError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return report(signoff_setup(), "lane")


if __name__ == "__main__":
    sys.exit(main())
