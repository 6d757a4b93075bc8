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
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise as ch  # noqa: E402
import decks  # noqa: E402
import dll  # noqa: E402
import lanemeas as lm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
LEVELS = ["netlist/dll.spice", "netlist/line15.spice", "netlist/mux15.spice", "netlist/deser4.spice",
          "netlist/ckdiv.spice", "netlist/tx.spice", "netlist/vref.spice", "netlist/lane.spice"]

UI = 1e-9
NS = 1e-9
EDGE = 80e-12          # memory-side driver edges, 0 to 100 %
SUPPLY_RAMP = 2e-9
CONTROL_EDGE = 40e-12
TAPS = 15
RESET_DATA_TAP = 9
VREF_CODES = 64

# TIMELINE
# The read deck starts settled: the supplies, VCTRL, its pMOS bias, both VREFs and the channel at their
# values and every memory-end source high. RCK's first edge comes at 0.5 ns, and the master line,
# the slaved line and both muxes run within 4 ns. The deserialisers' release is launched on CK250
# and taken on the next falling edge of sck, so it must wait for a running sck, as the logic's
# release does after lock. The dividers leave reset with rst_n before that, so CK250 runs while
# rx_rst holds the deserialisers. Their release comes half a UI ahead of a ck1g edge, because the
# ck1g edges lie within about 0.1 ns of whole nanoseconds in these decks, and a release inside a
# flop's recovery window may take either edge.
DATA_START = 1 * NS
PUMP_START = 6 * NS        # the detector sees no steady clock before it
RX_RESET_END = 9 * NS      # release at the reset taps
DIVIDER_RESET_END = RX_RESET_END - 4.5 * UI
FIRST_STEP = 15 * NS
STEP_PERIOD = 8 * NS       # a make, and the break more than one CK250 cycle after it
STEP_BREAK = 4.5 * NS
# A word leaves the deserialiser about 13 UI after its first bit is sampled, so the words read
# must wait that long after the last break as well as for the line to settle.
SETTLE = 14 * NS
WORDS = 32                 # 128 bits compared in each direction
HALVES = 2                 # the read's compared words in two decks side by side
# The write deck's dividers and serialiser leave reset together once its clock runs, half a UI
# ahead of a ck1g edge, so the serialiser sees CK250 low before its first rise.
WRITE_RESET_END = 7.5 * NS
WRITE_START = 14 * NS
WORD_LAUNCH = 1.5 * NS
AGGRESSOR_LAUNCH = DATA_START + 1.1 * NS    # victim launch at tt (RCK to ck1g, serialiser, driver) plus half a UI
TRACK_CODE = 1

# SETTLED STATE
LOCK_WINDOW_PS = 30        # master tap 0 to tap 8 within this of one period
VREF_WINDOW = 5e-3
MIN_LATENCY = 2            # UI from a bit's launch at the memory end to the edge that captures its word
MAX_LATENCY = 16
EDGE_SLOTS = range(-2, 3)

PRBS_VICTIM = (7, 1)
PRBS_AGGRESSOR_A = (9, 1)
PRBS_AGGRESSOR_B = (11, 1)


class LaneError(Exception):
    pass


class Setup:
    def __init__(self, folder, vdd, includes, label, header, cells, channel):
        self.folder = Path(folder)
        self.vdd = vdd
        self.includes = includes
        self.label = label
        self.header = header
        self.cells = cells
        self.channel = channel


# SIGNOFF SET-UP

def signoff_setup():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise LaneError(f"signoff environment incomplete: {error}") from None
    for path in (header, cells, *(ROOT / level for level in LEVELS)):
        if not path.is_file():
            raise LaneError(f"missing {path}")
    dll.spiceinit(folder)
    channel = folder / "channel"
    run_logged([sys.executable, str(ROOT / "channel/gen_channel.py"), str(channel)], folder / "channel.log")
    if not (channel / "channel.spice").is_file():
        raise LaneError("the channel generator wrote no channel.spice")
    includes = [f'.include "{header}"', f'.include "{cells}"']
    includes += [f'.include "{ROOT / level}"' for level in LEVELS]
    includes.append(f'.include "{channel / "channel.spice"}"')
    return Setup(folder, vdd, includes, corner, header, cells, channel / "channel.spice")


def live_includes(setup, name, live):
    """The deck's includes with the tap mux of bench/decks.py live_mux for the taps in live."""
    mux = setup.folder / f"{name}_mux15.spice"
    mux.write_text(decks.live_mux(live))
    whole = f'.include "{ROOT / "netlist/mux15.spice"}"'
    if whole not in setup.includes:
        raise LaneError("the read deck's includes hold no tap mux")
    return [f'.include "{mux}"' if line == whole else line for line in setup.includes]


def run_logged(command, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=log.parent)
    if done.returncode:
        raise LaneError(f"{' '.join(map(str, command[:2]))} failed, see {log}")


# NGSPICE

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such (vector|command)|"
                   r"too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)


def simulate(setup, name, template, fields, includes=None):
    fields = {"INCLUDES": "\n".join(includes or setup.includes), "RAMP": f"{SUPPLY_RAMP / NS:g}n", **fields}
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

def pwl(bits, start, vdd, edge=EDGE, period=UI, idle=None):
    """Bit i from start + i period; with idle given, the level before bit 0 is idle."""
    if idle is not None:
        bits = [idle] + list(bits)
        start -= period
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
        # The complement starts high too, so both lines and the channel sit at VDD until the first edge.
        bits = [1] + [1 - bit for bit in bits[1:]]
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


CONTROL_SOURCE = re.compile(r"^v_(\w+) \1_src 0 pwl\(0\.000000e\+00 ([^\s)]+)")


def control_start(lines):
    """Start values of the logic inputs at their first level, so that no code sweeps through the decoders
    while the nets charge from zero."""
    found = [CONTROL_SOURCE.match(line) for line in lines]
    return [f".ic v({match.group(1)})={match.group(2)}" for match in found if match]


def static(name, level, vdd):
    return control(name, [(0.0, level)], vdd)


def code_bits(prefix, code, width):
    return [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(width)]


def rck_sources(stop, vdd):
    return [f"v_rck_t src_t 0 {clock_pwl(DATA_START, stop, vdd)}",
            f"v_rck_c src_c 0 {clock_pwl(DATA_START, stop, vdd, invert=True)}"]


# TRAINING ON THE MODEL

def train_on_model(setup):
    """Block runs of this corner, the model's parameters from them, and the logic trained on the model
    on the lane's footing: the data tap, VREF codes and driver codes that the lane decks use."""
    blocks = ch.Setup(setup.folder / "blocks", setup.vdd, setup.header, setup.cells)
    blocks.folder.mkdir(parents=True, exist_ok=True)
    dll.spiceinit(blocks.folder)
    try:
        measured, text, made = ch.characterise_once(blocks, ch.run_store())
    except (ch.CharacteriseError, lm.MeasureError) as error:
        raise LaneError(f"block runs: {error}") from None
    if made.resolve() != blocks.folder.resolve():
        print(f"lane: the block runs of this corner were made in {made} for this sign-off run", file=sys.stderr)
    params = setup.folder / "model.params"
    params.write_text(text)

    log = setup.folder / "model.log"
    command = ["make", "-s", "-C", str(ROOT / "tb"), "lane", f"PARAMS={params.resolve()}",
               f"WORK={(setup.folder / 'model').resolve()}"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode:
        raise LaneError(f"the logic's training on the model failed (exit {done.returncode}), see {log}")
    try:
        model = ch.printed_values(log.read_text(errors="replace"), MODEL_FIGURES, str(log))
    except ch.CharacteriseError as error:
        raise LaneError(str(error)) from None
    for name in ("data_tap", "vref_code", "vref_edge_code", "drv_pd_code", "drv_pu_code", "lane_latency_ui",
                 "lane_edge_slot"):
        if model[name] != int(model[name]):
            raise LaneError(f"the model's {name} {model[name]:g} is not a code")
    for name in ("vref_code", "vref_edge_code"):
        if not 0 <= model[name] < VREF_CODES:
            raise LaneError(f"the model's {name} {model[name]:g} is not a VREF code")
    if not 0 <= model["data_tap"] < TAPS:
        raise LaneError(f"the model's data tap {model['data_tap']:g} is not a tap")
    if not MIN_LATENCY <= model["lane_latency_ui"] <= MAX_LATENCY or model["lane_edge_slot"] not in EDGE_SLOTS:
        raise LaneError(f"the model's word latency {model['lane_latency_ui']:g} UI and edge slot "
                        f"{model['lane_edge_slot']:g} lie outside the deck's reach")
    return measured, model


MODEL_FIGURES = ["data_tap", "vref_code", "vref_edge_code", "drv_pd_code", "drv_pu_code", "train_us", "model_eye_mv",
                 "model_phase_ps", "lane_latency_ui", "lane_edge_slot"]


# nodes of fradq_dq's VREF network in bench/lane_vref.sp's printout
VREF_NODE = re.compile(r"^((?:xvref|xfilter|xfilter_e)\.\S+|vref|vref_b|vref_e|vref_e_b)\s*=\s*(\S+)\s*$", re.M)


def vref_start(setup, code, edge_code):
    """.ic lines that start every node of the read deck's VREF network at its operating point at the two
    codes, and the filtered data and edge VREF there."""
    table = setup.folder / "vref_start.txt"
    table.unlink(missing_ok=True)
    codes = code_bits("vref_code", code, 6) + code_bits("vref_edge_code", edge_code, 6)
    lines = [f"v_{net} {net} 0 {setup.vdd * level:g}" for net, level in codes]
    simulate(setup, "vref_start", "lane_vref.sp", {"CODES": "\n".join(lines), "TABLE": table.name})
    try:
        found = VREF_NODE.findall(table.read_text())
    except OSError as error:
        raise LaneError(f"the VREF operating point wrote no table: {error}") from None
    values = {}
    for node, text in found:
        try:
            values[node] = float(text)
        except ValueError:
            raise LaneError(f"the VREF operating point printed {node} = {text}") from None
        if not math.isfinite(values[node]):
            raise LaneError(f"the VREF operating point printed {node} = {text}")
    if not {"vref_b", "vref_e_b"} <= set(values) or len([node for node in values if ".k[" in node]) != VREF_CODES:
        raise LaneError("the VREF operating point printed no filtered VREFs or not every ladder tap")
    lines = [f".ic v(xlane.xdq.{node})={value:.6f}" for node, value in sorted(values.items())]
    return "\n".join(lines), values["vref_b"], values["vref_e_b"]


def bias_values(bias):
    vctrl, vbp = bias
    return {"VCTRL": f"{vctrl:.5f}", "VBP": f"{vbp:.5f}"}


def data_sources(count, vdd, shift=0):
    """The memory end's victim and both aggressors, each its own PRBS advanced by shift bits, the
    aggressors half a UI off, every source high before its first bit."""
    victim = lm.prbs(PRBS_VICTIM[0], count + shift, PRBS_VICTIM[1])[shift:]
    aggressor_a = lm.prbs(PRBS_AGGRESSOR_A[0], count + shift, PRBS_AGGRESSOR_A[1])[shift:]
    aggressor_b = lm.prbs(PRBS_AGGRESSOR_B[0], count + shift, PRBS_AGGRESSOR_B[1])[shift:]
    return [f"v_dq src_dq 0 {pwl(victim, DATA_START, vdd, idle=1)}",
            f"v_agg_a src_a 0 {pwl(aggressor_a, DATA_START + UI / 2, vdd, idle=1)}",
            f"v_agg_b src_b 0 {pwl(aggressor_b, DATA_START + UI / 2, vdd, idle=1)}"], victim


def channel_start(setup, instances, outer):
    """Start values at VDD for every node of the channel's instances and for the nets on their ports;
    with every source and termination at VDD that is the channel's settled state."""
    try:
        return "\n".join(decks.channel_start(setup.channel, instances, outer, setup.vdd))
    except decks.DeckError as error:
        raise LaneError(str(error)) from None


READ_CHANNEL = {"xchan": "chan3", "xchanck": "chanck"}
READ_CHANNEL_NETS = ["agg_a", "dq", "agg_b", "agg_a_far", "dq_far", "agg_b_far", "rck_t", "rck_c", "rck_t_far",
                     "rck_c_far"]


# READ

def read_vectors():
    vectors = ["v(dq)", "v(xlane.xdq.vref_b)", "v(xlane.xdq.vref_e_b)", "v(xlane.sck_d)", "v(xlane.sck_e)",
               "v(ck250)", "v(agg_a)", "v(agg_b)", "v(dll_pd3)"]
    vectors += [f"v(rx_data{bit})" for bit in range(4)] + [f"v(rx_edge{bit})" for bit in range(4)]
    vectors += [f"v(xlane.xclock.xdll.tap{tap})" for tap in range(9)]
    return vectors


def tap_path(target):
    """Data taps from the reset tap to the target, one step at a time."""
    step = 1 if target > RESET_DATA_TAP else -1
    return list(range(RESET_DATA_TAP, target + step, step))


def enable_levels(path):
    """Level timeline of each enable while a mux steps along path: make, then break one step later."""
    timeline = {tap: [(0.0, int(tap == path[0]))] for tap in range(TAPS)}
    for index, (old, new) in enumerate(zip(path[:-1], path[1:])):
        make = FIRST_STEP + index * STEP_PERIOD
        timeline[new].append((make, 1))
        timeline[old].append((make + STEP_BREAK, 0))
    return timeline


def read_run(setup, bias, start, vref_code, vref_edge_code, data_tap, half=0):
    """Release at the reset taps, single steps to the trained taps, then the compared words of one half
    of the read, the memory end's streams advanced by the half's bits."""
    data_path = tap_path(data_tap)
    edge_path = [lm.edge_tap(tap) for tap in data_path]
    # Both muxes hold whole gates for every tap that either passes; the other taps' gates only hold
    # their disabled state and stand as their load (bench/decks.py live_mux).
    live = set(data_path) | set(edge_path)
    steps = len(data_path) - 1
    settled = FIRST_STEP + max(steps - 1, 0) * STEP_PERIOD + (STEP_BREAK if steps else 0) + SETTLE
    compare = settled
    stop = compare + (WORDS // HALVES + 2) * 4 * UI

    count = int(stop / UI) + 8
    vdd = setup.vdd
    sources, victim = data_sources(count, vdd, half * 4 * WORDS // HALVES)
    lines = rck_sources(stop, vdd) + sources
    lines += control("rst_n", [(0.0, 0), (DIVIDER_RESET_END, 1)], vdd)
    lines += control("rx_rst", [(0.0, 1), (RX_RESET_END, 0)], vdd)
    for prefix, path in (("sd", data_path), ("se", edge_path)):
        for tap, levels in enable_levels(path).items():
            lines += control(f"{prefix}{tap}", sorted(levels), vdd)
    for net, level in code_bits("cp", TRACK_CODE, 4):
        lines += control(net, [(0.0, 0), (PUMP_START, level)], vdd)
    settings = [("odt_en", 1), ("dll_rst", 0), ("dll_force_slow", 0)] + code_bits("vr", vref_code, 6)
    settings += code_bits("ve", vref_edge_code, 6)
    for net, level in settings:
        lines += static(net, level, vdd)

    name = f"read{half}"
    fields, path = wave_fields(setup, name, read_vectors(), [("charge_rx", "vrx")])
    fields |= {"STIMULUS": "\n".join(lines + control_start(lines)), "STOP": f"{stop / NS:g}n", "VDD": f"{vdd:g}",
               "CHANNEL_START": channel_start(setup, READ_CHANNEL, READ_CHANNEL_NETS),
               "MUX_START": "\n".join(decks.mux_start("xlane.xmux_d", [data_path[0]], vdd, live=live) +
                                      decks.mux_start("xlane.xmux_e", [edge_path[0]], vdd, live=live))}
    fields |= bias_values(bias) | {"VREF_START": start}
    output = simulate(setup, name, "lane_read.sp", fields, live_includes(setup, name, live))
    return {"waves": lm.read_wrdata(path), "victim": victim, "settled": settled, "compare": compare, "stop": stop,
            "data_tap": data_tap, "edge_tap": edge_path[-1], "vref_code": vref_code, "vref_edge_code": vref_edge_code,
            "steps": steps, "analysis_s": analysis_seconds(output), "half": half}


def analysis_seconds(output):
    """ngspice's own time for the transient, on its one thread."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", output)
    if not found:
        raise LaneError("ngspice printed no analysis time")
    return float(found[-1])


def captured_words(waves, vdd, start, count, prefix):
    """Words taken just before the first count CK250 rising edges after start, and the bit index of each edge."""
    time = waves["time"]
    clock = lm.crossings(time, lm.column(waves, "v(ck250)"), vdd / 2, +1)
    edges = clock[clock > start][:count]
    if len(edges) < count:
        raise LaneError("the read run ended before its compared words")
    instants = edges - 20e-12
    rows = [lm.sample(time, lm.column(waves, f"v({prefix}{bit})"), instants) > vdd / 2 for bit in range(4)]
    words = [[int(rows[bit][word]) for bit in range(4)] for word in range(count)]
    return words, np.floor((edges - DATA_START) / UI).astype(int)


def read_figures(setup, run, vref_code_volts, vref_edge_code_volts, aperture, delay, latency, shift):
    waves, victim, vdd = run["waves"], run["victim"], setup.vdd
    time = waves["time"]
    sck = lm.crossings(time, lm.column(waves, "v(xlane.sck_d)"), vdd / 2, +1)
    before = sck[(sck > RX_RESET_END - 4 * UI) & (sck < RX_RESET_END + UI)]
    if len(before) < 4 or np.diff(before).max() > 1.2 * UI:
        raise LaneError("the data sampler's clock does not run steadily at the deserialisers' release")
    divided = lm.crossings(time, lm.column(waves, "v(ck250)"), vdd / 2, +1)
    if not np.any((divided > DIVIDER_RESET_END) & (divided < RX_RESET_END)):
        raise LaneError("CK250 does not run while rx_rst holds the deserialisers")

    # The words are compared at the word latency and edge slot that the logic's training found on
    # the model, with no search.
    words, bases = captured_words(waves, vdd, run["compare"], WORDS // HALVES, "rx_data")
    errors = lm.word_errors(words, bases, victim, latency)
    edges, _ = captured_words(waves, vdd, run["compare"], WORDS // HALVES, "rx_edge")
    wrong_edges, compared_edges = lm.edge_errors(edges, bases, victim, latency, shift)

    # eye, energy and settled state over the bits taken at the trained taps
    # Each decision is the data sampler clock's crossing plus the aperture, and each bit's centre half
    # a UI after the 50 % crossing of a settled step at the slicer input, both from this corner's
    # block runs. A step inside the PRBS never settles, because the line's skin loss leaves some
    # percent of the swing after seven bits.
    dq = lm.column(waves, "v(dq)")
    vref_b = lm.column(waves, "v(xlane.xdq.vref_b)")
    clocks = sck[(sck > run["settled"]) & (sck < run["stop"] - 4 * NS)]
    if len(clocks) < 64:
        raise LaneError("too few bits at the trained taps")
    decided = lm.decision_eye(time, dq, vref_b, clocks, aperture, victim, DATA_START, delay)
    instants, eye, sample_phase = decided["instants"], decided["eye"], decided["instant"]
    edge_clocks = lm.crossings(time, lm.column(waves, "v(xlane.sck_e)"), vdd / 2, +1)
    edge_lead = lm.lead(clocks, edge_clocks, UI)
    # each VREF as the mean over the first compared word, because each sampler decision kicks it for a moment
    first_bit = sck[sck > run["settled"]][0]
    vref_error = lm.mean_level(time, vref_b, first_bit - 2 * UI, first_bit + 2 * UI) - vref_code_volts
    if abs(vref_error) > VREF_WINDOW:
        raise LaneError(f"VREF is {1e3 * vref_error:.1f} mV off its code's value at the first compared bit")
    vref_e_b = lm.column(waves, "v(xlane.xdq.vref_e_b)")
    vref_edge_error = lm.mean_level(time, vref_e_b, first_bit - 2 * UI, first_bit + 2 * UI) - vref_edge_code_volts
    if abs(vref_edge_error) > VREF_WINDOW:
        raise LaneError(f"the edge VREF is {1e3 * vref_edge_error:.1f} mV off its code's value at the first "
                        "compared bit")

    start, stop = instants[0], instants[-1]
    master = lm.chained_delay(time, [lm.column(waves, f"v(xlane.xclock.xdll.tap{tap})") for tap in range(9)],
                              vdd / 2, start, stop)
    if abs(master - UI) > LOCK_WINDOW_PS * 1e-12:
        raise LaneError(f"the master line runs at {master / 1e-12:.1f} ps, not one period")
    window = (time > run["settled"]) & (time < stop)
    if lm.column(waves, "v(dll_pd3)")[window].max() > vdd / 2:
        raise LaneError("the tap-3 detector reads high during the compared bits")

    power = lm.mean_power(time, lm.column(waves, "charge_rx"), vdd, start, stop)
    aggressors = sum(aggressor_transitions(time, lm.column(waves, f"v({net})"), run["compare"], stop)
                     for net in ("agg_a", "agg_b"))
    return {"errors": errors, "bits": 4 * WORDS // HALVES, "edge_errors": wrong_edges, "edge_bits": compared_edges,
            "latency": latency, "edge_slot": shift,
            "eye_mv": 1e3 * eye, "eye_bits": len(instants), "energy_pj": lm.energy_per_bit_pj(power),
            "aggressor_edges": aggressors, "delay": delay, "first": int(decided["index"][0]),
            "vref_error_mv": 1e3 * vref_error, "vref_edge_error_mv": 1e3 * vref_edge_error,
            "master_ps": master / 1e-12, "sample_phase_ps": sample_phase / 1e-12,
            "edge_lead_ps": edge_lead / 1e-12,
            "seconds_per_ns": run["analysis_s"] / (run["stop"] / NS), "half": run["half"]}


def model_edge_lead(measured, data_tap):
    """Time from the edge sampler's clock to the next data sampler clock in the model: four slaved
    steps and the two muxes' own delays, wrapped into one UI where the edge tap runs four taps later."""
    clock = measured["clock"]
    lead = (data_tap - lm.edge_tap(data_tap)) * clock["step_ps"] + clock["mux_ps"] - clock["edge_mux_ps"]
    return lead % (UI / 1e-12)


def joined(parts):
    """The halves of the read as one run: counts add and the eye is the smaller."""
    read = dict(parts[0])
    for name in ("errors", "bits", "edge_errors", "edge_bits", "eye_bits", "aggressor_edges"):
        read[name] = sum(part[name] for part in parts)
    read["eye_mv"] = min(part["eye_mv"] for part in parts)
    for name in ("vref_error_mv", "vref_edge_error_mv"):
        read[name] = max((part[name] for part in parts), key=abs)
    for name in ("energy_pj", "sample_phase_ps", "master_ps", "edge_lead_ps", "seconds_per_ns"):
        read[name] = float(np.mean([part[name] for part in parts]))
    return read


def aggressor_transitions(time, value, start, stop):
    window = (time > start - UI) & (time < stop + UI)
    level = lm.mid_level(value[window])
    found = lm.crossings(time, value, level)
    return int(np.sum((found > start) & (found < stop)))


# WRITE

def write_run(setup, bias, pd_code, pu_code):
    """The logic's words as bench sources, launched just after each CK250 rising edge.

    The dividers start CK250 on the first ck1g edge after rst_n rises, so word m is launched
    WORD_LAUNCH after the release plus m CK250 cycles; the serialiser loads it more than 2 ns later.
    The neighbours' drivers switch half a UI after the victim's launch as estimated at tt."""
    vdd = setup.vdd
    stop = WRITE_START + (WORDS + 1) * 4 * UI
    count = int(stop / UI) + 8
    words = lm.prbs(PRBS_VICTIM[0], count, PRBS_VICTIM[1])
    aggressor_a = lm.prbs(PRBS_AGGRESSOR_A[0], count, PRBS_AGGRESSOR_A[1])
    aggressor_b = lm.prbs(PRBS_AGGRESSOR_B[0], count, PRBS_AGGRESSOR_B[1])
    lines = rck_sources(stop, vdd)
    lines += control("rst_n", [(0.0, 0), (WRITE_RESET_END, 1)], vdd)
    lines += control("rx_rst", [(0.0, 1), (WRITE_RESET_END, 0)], vdd)
    for bit in range(4):
        levels = [(0.0, words[bit])]
        levels += [(WRITE_RESET_END + WORD_LAUNCH + (word - 1) * 4 * UI, words[4 * word + bit])
                   for word in range(1, count // 4)]
        lines += control(f"tx_data{bit}", levels, vdd)
    lines += [f"v_agg_a src_a 0 {pwl(aggressor_a, AGGRESSOR_LAUNCH, vdd)}",
              f"v_agg_b src_b 0 {pwl(aggressor_b, AGGRESSOR_LAUNCH, vdd)}"]
    settings = [("tx_oe", 1)] + code_bits("vr", 32, 6)
    settings += code_bits("pd", pd_code, 6) + code_bits("pu", pu_code, 6)
    for net, level in settings:
        lines += static(net, level, vdd)

    vectors = ["v(dq_far)", "v(dq)", "v(ck250)", "v(agg_a_far)", "v(agg_b_far)"]
    vectors += [f"v(tx_data{bit})" for bit in range(4)]
    fields, path = wave_fields(setup, "write", vectors)
    fields |= {"STIMULUS": "\n".join(lines), "STOP": f"{stop / NS:g}n", "VDD": f"{setup.vdd:g}"} | bias_values(bias)
    output = simulate(setup, "write", "lane_write.sp", fields)
    return {"waves": lm.read_wrdata(path), "stop": stop, "analysis_s": analysis_seconds(output)}


def write_figures(setup, run):
    waves, vdd = run["waves"], setup.vdd
    time = waves["time"]
    clock = lm.crossings(time, lm.column(waves, "v(ck250)"), vdd / 2, -1)
    clock = clock[clock > WRITE_RESET_END]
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
    edges = sum(aggressor_transitions(time, lm.column(waves, f"v({net})"), instants[0], instants[-1] + UI)
                for net in ("agg_a_far", "agg_b_far"))
    victim_edges = lm.crossings(time[window], pad[window], level)
    skews = []
    for net in ("agg_a_far", "agg_b_far"):
        value = lm.column(waves, f"v({net})")
        found = lm.crossings(time[window], value[window], lm.mid_level(value[window]))
        skews.append(((lm.phase(found) - lm.phase(victim_edges)) % UI) / 1e-12)
    return {"errors": errors, "bits": len(received), "eye_mv": 1e3 * eye, "aggressor_edges": edges,
            "aggressor_skew_ps": skews, "seconds_per_ns": run["analysis_s"] / (run["stop"] / NS)}


# MAIN

def run_lane(setup):
    measured, model = train_on_model(setup)
    locked, codes = measured["dll"], measured["codes"]
    vref = codes["vref"]
    bias = (locked["vctrl_lock"], locked["vbp_lock"])
    tap, code, edge_code = int(model["data_tap"]), int(model["vref_code"]), int(model["vref_edge_code"])
    pd_code, pu_code = int(model["drv_pd_code"]), int(model["drv_pu_code"])

    aperture = measured["aperture"]["aperture_ps"] * 1e-12
    start, vref_b, vref_e_b = vref_start(setup, code, edge_code)
    for name, value, level in (("VREF", vref_b, vref[code]), ("edge VREF", vref_e_b, vref[edge_code])):
        if abs(value - level) > VREF_WINDOW:
            raise LaneError(f"the {name} network's operating point lies {1e3 * (value - level):.1f} mV off its "
                            "code's value")
    with concurrent.futures.ThreadPoolExecutor(max_workers=HALVES + 1) as pool:
        read_jobs = [pool.submit(read_run, setup, bias, start, code, edge_code, tap, half) for half in range(HALVES)]
        write_job = pool.submit(write_run, setup, bias, pd_code, pu_code)
        finals, written = [job.result() for job in read_jobs], write_job.result()
    delay = measured["step"]["step_ps"] * 1e-12
    latency, shift = int(model["lane_latency_ui"]), int(model["lane_edge_slot"])
    parts = [read_figures(setup, final, vref[code], vref[edge_code], aperture, delay, latency, shift)
             for final in finals]
    read = joined(parts)
    final = finals[0]
    write = write_figures(setup, written)
    summary = {"corner": setup.label, "vdd": setup.vdd, "data_tap": final["data_tap"], "eye_mv": read["eye_mv"],
               "aperture": aperture,
               "halves": [{"waves": f"read{part['half']}.txt", "delay": part["delay"], "first": part["first"],
                           "bits": part["eye_bits"]} for part in parts]}
    (setup.folder / "read.json").write_text(json.dumps(summary, indent=1) + "\n")

    # The model's eye of the lane's bit at the same tap, on the same footing
    eye_error = 100 * abs(model["model_eye_mv"] - read["eye_mv"]) / read["eye_mv"]
    figures = {
        "read_errors": read["errors"], "read_bits": read["bits"],
        "edge_errors": read["edge_errors"], "edge_bits": read["edge_bits"],
        "write_errors": write["errors"], "write_bits": write["bits"],
        "aggressor_edges": min(read["aggressor_edges"], write["aggressor_edges"]),
        "read_eye_mv": read["eye_mv"], "rx_energy_pj": read["energy_pj"], "write_eye_mv": write["eye_mv"],
        "eye_model_error_pct": eye_error, "model_eye_mv": model["model_eye_mv"],
        "sample_phase_ps": read["sample_phase_ps"], "model_phase_ps": model["model_phase_ps"],
        "edge_lead_ps": read["edge_lead_ps"], "model_edge_lead_ps": model_edge_lead(measured, final["data_tap"]),
        "vctrl": bias[0], "vbp": bias[1], "lock_d8_ps": locked["lock_d8_ps"], "master_d8_ps": read["master_ps"],
        "vref_error_mv": read["vref_error_mv"], "vref_edge_error_mv": read["vref_edge_error_mv"],
        "latency_ui": read["latency"], "edge_slot": read["edge_slot"],
        "data_tap": final["data_tap"], "edge_tap": final["edge_tap"], "steps": final["steps"],
        "vref_code": code, "vref_edge_code": edge_code, "model_train_us": model["train_us"],
        "drv_pd_code": pd_code, "drv_pd_ohm": codes["pd_ohm"][pd_code],
        "drv_pu_code": pu_code, "drv_pu_ohm": codes["pu_ohm"][pu_code],
        "write_skew_a_ps": write["aggressor_skew_ps"][0], "write_skew_b_ps": write["aggressor_skew_ps"][1],
        "read_s_per_ns": read["seconds_per_ns"], "write_s_per_ns": write["seconds_per_ns"],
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
    try:
        setup = signoff_setup()
    except LaneError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return report(setup, "lane")


if __name__ == "__main__":
    sys.exit(main())
