#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dll import spiceinit  # noqa: E402

TAP_EDGE = 1500.0      # ps, start of the tap source's rising edge
ENABLE_EDGE = 100.0    # ps
CAPTURED = 1000.0      # ps, a later crossing belongs to the next tap edge
LATCH_CLOSE = 950.0    # ps, latest slave crossing that the gate latch still takes at a full level
COARSE = [-40.0 + 2.5 * index for index in range(49)]
FINE_STEP = 0.1        # ps
FIT_SPAN = 5.0         # ps from the balance point
RESOLVE = re.compile(r"^resolve(\d+)\s*=\s*(\S+)\s*$", re.M)


def deck(header, cells, offsets):
    lines = ["tapgate sampling flop resolution", f".include {header}", f".include {cells}",
             "Vdd vdd 0 {vdd}"]
    for index, offset in enumerate(offsets):
        start = TAP_EDGE + offset - ENABLE_EDGE / 2
        lines += [
            f"Vtap{index} tap_src{index} 0 PULSE(0 {{vdd}} {TAP_EDGE:.0f}p 40p 40p 460p 1n)",
            f"Rtap{index} tap_src{index} tap{index} 1.5k",
            f"Cw_tap{index} tap{index} 0 20f $ wire estimate",
            f"Ven{index} en_src{index} 0 PWL(0 0 {start:.6f}p 0 {start + ENABLE_EDGE:.6f}p {{vdd}})",
            f"Ren{index} en_src{index} en{index} 1k",
            f"Cw_en{index} en{index} 0 10f $ wire estimate",
            f"X{index} tap{index} en{index} gate{index} vdd 0 tapgate",
            f"Cw_gate{index} gate{index} 0 5f $ wire estimate",
        ]
    saved = " ".join(f"v(x{index}.slave_b)" for index in range(len(offsets)))
    lines += [f".save v(vdd) v(tap0) {saved}",
              "* tight tolerances, because the balance point is resolved to a few fs",
              ".option reltol=1e-4 chgtol=1e-16",
              ".tran 1p 3n 0 1p",
              ".control", "set num_threads=1", "run", "let half = mean(v(vdd)) / 2",
              "meas tran tap_edge when v(tap0)=$&half rise=1 td=1.4n"]
    for index in range(len(offsets)):
        lines += [f"meas tran slave{index} when v(x{index}.slave_b)=$&half rise=1 td=1.4n",
                  f"let resolve{index} = (slave{index} - tap_edge) * 1e12",
                  f'echo "resolve{index} = $&resolve{index}"']
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(folder, name, header, cells, offsets):
    path = folder / f"{name}.sp"
    path.write_text(deck(header, cells, offsets))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", path.name], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    found = {int(index): float(value) for index, value in RESOLVE.findall(log.read_text(errors="replace"))}
    if len(found) != len(offsets):
        sys.exit(f"{name}: {len(offsets) - len(found)} offsets gave no crossing, see {log}")
    return [(offsets[index], found[index]) for index in range(len(offsets))]


def fit(points, low, high):
    # resolve = a - tau ln(balance - offset), with the balance point searched between the last
    # captured and the first missed offset
    best = None
    for step in range(1, 400):
        balance = low + (high - low) * step / 400
        near = [(balance - offset, time) for offset, time in points if 0 < balance - offset < FIT_SPAN]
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
    return intercept, tau, math.sqrt(error / count)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    spiceinit(folder)

    coarse = sweep(folder, "coarse", header, cells, COARSE)
    captured = [offset for offset, time in coarse if time < CAPTURED]
    missed = [offset for offset, time in coarse if time >= CAPTURED and offset > max(captured)]
    if not captured or not missed:
        sys.exit("the coarse sweep did not cross the balance point")
    start = max(captured)
    fine_offsets = [start + FINE_STEP * index for index in range(int(round((min(missed) - start) / FINE_STEP)) + 1)]
    fine = sweep(folder, "fine", header, cells, fine_offsets)

    points = [(offset, time) for offset, time in coarse + fine if time < CAPTURED]
    low = max(offset for offset, _ in points)
    high = min(offset for offset, time in coarse + fine if time >= CAPTURED and offset > low)
    intercept, tau, residual = fit(points, low, high)

    # An enable change lands at a uniform phase over the 1 ns period. It leaves the slave
    # unresolved when the gate latch closes if it falls within this window of the balance point.
    window = 2 * math.exp((intercept - LATCH_CLOSE) / tau)
    print(f"tau_ps = {tau:.4g}")
    print(f"resolve_1ps = {intercept:.4g}")
    print(f"fit_rms_ps = {residual:.3g}")
    print(f"unresolved_per_change = {window / 1000.0:.3g}")


if __name__ == "__main__":
    main()
