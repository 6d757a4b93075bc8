#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise as ch  # noqa: E402

TAP_EDGE = 2500.0      # ps, start of the swept tap edge's source ramp
PERIOD = 1000.0        # ps
FIRST_LAUNCH = 300.0   # ps, the falling sweep's launch flop rises here first
CALIBRATE = 1600.0     # ps, a launch whose enable lands while the tap is low
CAPTURED = 1000.0      # ps, a later crossing belongs to the next tap edge
LATCH_CLOSE = 950.0    # ps, latest slave crossing that the gate latch still takes at a full level
COARSE = [-260.0 + 10.0 * index for index in range(29)]
REFINE = [(1.0, 2.0), (0.1, 0.5)]    # ps, step of each finer sweep and its reach beyond the last bracket
FIT_SPAN = 5.0         # ps from the balance point
LOGIC_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RESOLVE = re.compile(r"^resolve(\d+)\s*=\s*(\S+)\s*$", re.M)
PIN = re.compile(r"^pin(\d+)\s*=\s*(\S+)\s*$", re.M)
DELAY = re.compile(r"^delay(\d+)\s*=\s*(\S+)\s*$", re.M)
TAP_DELAY = re.compile(r"^tap_delay\s*=\s*(\S+)\s*$", re.M)


class TauError(Exception):
    pass


def clock(edges):
    """PWL of a launch clock that rises at each edge (ps) with 40 ps ramps and stays high 300 ps."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6f}p 0", f"{edge + 40:.6f}p {{vdd}}", f"{edge + 300:.6f}p {{vdd}}", f"{edge + 340:.6f}p 0"]
    return "PWL(" + " ".join(points) + ")"


# The enable comes from a flop of the logic through its wire, and the tap from a slaved cell with
# both muxes' gates on it, as in the lane, because a slow enable or tap edge moves the balance
# point by tens of ps against fast ones. The cell's VCTRL is held at the corner's lock by a
# source, as in the cell table deck of bench blocks. The tap rises once a period ahead of the
# swept edge, so every slave starts from the enable's old level and not from whichever state the
# operating point left it in.
def deck(header, cells, logic, vctrl, launches, rising=True):
    lines = ["tapgate sampling flop resolution", f".include {header}", f".include {cells}", f".include {logic}",
             "Vdd vdd 0 {vdd}", "Vrst rst_src 0 PWL(0 0 100p 0 140p {vdd})", "Rrst rst_src rst 1k",
             f"Vctrl vctrl 0 {vctrl:.6f}", "Xbias vctrl vbp vdd 0 dllbias", "Cw_vbp vbp 0 30f $ wire estimate"]
    for index, launch in enumerate(launches):
        edges = [launch] if rising else [FIRST_LAUNCH, launch]
        lines += [
            f"Vtap{index} tap_src{index} 0 PULSE(0 {{vdd}} {TAP_EDGE - PERIOD:.0f}p 40p 40p 460p {PERIOD:.0f}p)",
            f"Rtap{index} tap_src{index} cell_in{index} 100",
            f"Xcell{index} cell_in{index} cell_out{index} tap{index} vctrl vbp vdd 0 dlycell",
            f"Xnext{index} cell_out{index} next_out{index} next_tap{index} vctrl vbp vdd 0 dlycell",
            f"Cw_tap{index} tap{index} 0 15f $ wire estimate",
            f"Cw_next{index} next_tap{index} 0 15f $ wire estimate",
            f"Xother{index} tap{index} 0 other{index} vdd 0 tapgate",
            f"Vck{index} ck_src{index} 0 {clock(edges)}",
            f"Rck{index} ck_src{index} ck{index} 200",
            f"Xlaunch{index} ck{index} next{index} rst 0 0 vdd vdd en{index} sky130_fd_sc_hd__dfrtp_1",
            f"Xtoggle{index} en{index} 0 0 vdd vdd next{index} sky130_fd_sc_hd__inv_1",
            f"Cw_en{index} en{index} 0 40f $ wire estimate",
            f"X{index} tap{index} en{index} gate{index} vdd 0 tapgate",
            f"Cw_gate{index} gate{index} 0 5f $ wire estimate",
        ]
    saved = " ".join(f"v(x{index}.slave_b) v(en{index}) v(tap{index}) v(ck{index})" for index in range(len(launches)))
    edge = "rise" if rising else "fall"
    swept = 1 if rising else 2
    settle = (TAP_EDGE - 100) / 1000
    lines += [f".save v(vdd) v(tap0) {saved}",
              "* tight tolerances, because the balance point is resolved to a few fs",
              ".option reltol=1e-4 chgtol=1e-16",
              f".tran 1p {(TAP_EDGE + 2000) / 1000:g}n 0 1p",
              ".control", "set num_threads=1", "run", "let half = mean(v(vdd)) / 2",
              f"meas tran tap_edge when v(tap0)=$&half rise=1 td={settle:g}n",
              f"let tap_delay = tap_edge * 1e12 - {TAP_EDGE:g}",
              'echo "tap_delay = $&tap_delay"']
    for index in range(len(launches)):
        lines += [f"meas tran slave{index} when v(x{index}.slave_b)=$&half {edge}=1 td={settle:g}n",
                  f"let resolve{index} = (slave{index} - tap_edge) * 1e12",
                  f'echo "resolve{index} = $&resolve{index}"',
                  f"meas tran enable{index} when v(en{index})=$&half {edge}=1",
                  f"meas tran clock{index} when v(tap{index})=$&half rise=1 td={settle:g}n",
                  f"meas tran launch{index} when v(ck{index})=$&half rise={swept}",
                  f"let pin{index} = (enable{index} - clock{index}) * 1e12",
                  f"let delay{index} = (enable{index} - launch{index}) * 1e12",
                  f'echo "pin{index} = $&pin{index}"',
                  f'echo "delay{index} = $&delay{index}"']
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", path.name], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    return log, log.read_text(errors="replace")


def launch_delay(folder, name, header, cells, logic, vctrl, rising):
    """Launch clock to the enable's crossing at the tap gate, and tap source to tap, ps."""
    log, text = run_deck(folder, name, deck(header, cells, logic, vctrl, [CALIBRATE], rising))
    found, tap = DELAY.findall(text), TAP_DELAY.findall(text)
    if len(found) != 1 or len(tap) != 1:
        raise TauError(f"{name}: no launch or tap delay, see {log}")
    return float(found[0][1]), float(tap[0])


def sweep(folder, name, header, cells, logic, vctrl, offsets, delays, rising=True):
    """For each offset, the enable's lead at the pins (enable 50% less tap 50%, ps) and the resolution time.

    An offset places the enable's crossing near the tap's crossing plus offset, by the calibrated delays."""
    delay, tap = delays
    launches = [TAP_EDGE + tap + offset - delay for offset in offsets]
    log, text = run_deck(folder, name, deck(header, cells, logic, vctrl, launches, rising))
    found = {int(index): float(value) for index, value in RESOLVE.findall(text)}
    pins = {int(index): float(value) for index, value in PIN.findall(text)}
    if len(found) != len(offsets) or len(pins) != len(offsets):
        raise TauError(f"{name}: {len(offsets) - min(len(found), len(pins))} offsets gave no crossing, see {log}")
    return [(offsets[index], pins[index], found[index]) for index in range(len(offsets))]


def fit(points, low, high):
    # resolve = a - tau ln(balance - lead), with the balance point searched between the last
    # captured and the first missed lead
    best = None
    for step in range(1, 400):
        balance = low + (high - low) * step / 400
        near = [(balance - lead, time) for lead, time in points if 0 < balance - lead < FIT_SPAN]
        count = len(near)
        mean_x = sum(math.log(gap) for gap, _ in near) / count
        mean_y = sum(time for _, time in near) / count
        spread = sum((math.log(gap) - mean_x) ** 2 for gap, _ in near)
        slope = sum((math.log(gap) - mean_x) * (time - mean_y) for gap, time in near) / spread
        intercept = mean_y - slope * mean_x
        error = sum((intercept + slope * math.log(gap) - time) ** 2 for gap, time in near)
        if best is None or error < best[0]:
            best = (error, balance, intercept, -slope, count)
    error, balance, intercept, tau, count = best
    return intercept, tau, math.sqrt(error / count), balance


def bracket(points):
    """The last captured offset of a sweep and the first missed one after it."""
    captured = [offset for offset, _, time in points if time < CAPTURED]
    if not captured:
        return None
    low = max(captured)
    missed = [offset for offset, _, time in points if time >= CAPTURED and offset > low]
    return (low, min(missed)) if missed else None


# The flop's clock to q carries about 1 ps of numerical scatter from one deck to the next, so the
# fit and the balance point use the enable's crossing at the pin as measured, and each finer
# sweep reaches beyond the last bracket.
def characterise(folder, header, cells, logic, vctrl, rising, label):
    delays = launch_delay(folder, f"launch_{label}", header, cells, logic, vctrl, rising)
    latest = sweep(folder, f"coarse_{label}", header, cells, logic, vctrl, COARSE, delays, rising)
    points = list(latest)
    for number, (step, reach) in enumerate(REFINE):
        found = bracket(latest)
        if found is None:
            raise TauError(f"the {label} sweeps did not cross the balance point")
        low, high = found[0] - reach, found[1] + reach
        offsets = [low + step * index for index in range(int(round((high - low) / step)) + 1)]
        latest = sweep(folder, f"fine{number}_{label}", header, cells, logic, vctrl, offsets, delays, rising)
        points += latest

    if bracket(latest) is None:
        raise TauError(f"the last {label} sweep did not cross the balance point")
    low = max(pin for _, pin, time in latest if time < CAPTURED)
    high = min(pin for _, pin, time in latest if time >= CAPTURED and pin > low)
    return fit([(pin, time) for _, pin, time in points if time < CAPTURED], low, high)


def main():
    logic = Path(os.environ.get("PDK_ROOT", "")) / LOGIC_CELLS
    try:
        setup = ch.signoff_setup()
        if not logic.is_file():
            raise TauError(f"missing the kit's standard cells {logic}")
        vctrl = ch.run_dll(setup)["vctrl_lock"]
        arguments = (setup.folder, setup.header, setup.cells, logic, vctrl)
        intercept, tau, residual, balance = characterise(*arguments, True, "rise")
        fall_intercept, fall_tau, fall_residual, fall_balance = characterise(*arguments, False, "fall")
    except (TauError, ch.CharacteriseError) as error:
        sys.exit(f"tapgate_tau: {error}")

    # Arrivals within this window of the balance point leave the slave unresolved when the gate
    # latch closes.
    window = 2 * math.exp((intercept - LATCH_CLOSE) / tau)
    fall_window = 2 * math.exp((fall_intercept - LATCH_CLOSE) / fall_tau)
    print(f"tau_ps = {tau:.4g}")
    print(f"resolve_1ps = {intercept:.4g}")
    print(f"fit_rms_ps = {residual:.3g}")
    print(f"balance_rise_ps = {balance:.4g}")
    print(f"window_rise_ps = {window:.3g}")
    print(f"tau_fall_ps = {fall_tau:.4g}")
    print(f"resolve_fall_1ps = {fall_intercept:.4g}")
    print(f"fit_rms_fall_ps = {fall_residual:.3g}")
    print(f"balance_fall_ps = {fall_balance:.4g}")
    print(f"window_fall_ps = {fall_window:.3g}")


if __name__ == "__main__":
    main()
