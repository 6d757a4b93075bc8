import argparse
import math
import os
import sys
from pathlib import Path

# One thread, because the runner shares the machine with other jobs.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "channel"))

import ladder  # noqa: E402

UI = 1000e-12
EDGE = 80e-12                 # linear ramp, 0 to 100 %
MEMORY_OHMS = 40.0
TERMINATION_OHMS = 60.0
PAD_FARADS = 200e-15
STEP = 10e-12                 # spacing of the written samples
SPAN = 32e-9                  # length of the written pulses
FFT_STEP = 2.5e-12
FFT_POINTS = 1 << 16
BANDWIDTH = 40e9


def transfers(channel, f):
    # Nodes: slice ends A, V, B, then memory ends A, V, B.
    z = channel.impedance_matrix(f)
    y = channel.admittance_matrix(f)
    victim = np.zeros(len(f), dtype=complex)
    crosstalk = np.zeros(len(f), dtype=complex)
    for i, frequency in enumerate(f):
        nodal = ladder.line_admittance(z[i], y[i], channel.length).astype(complex)
        cap = 2j * math.pi * frequency * PAD_FARADS
        nodal[np.arange(3), np.arange(3)] += 1 / TERMINATION_OHMS + cap
        nodal[np.arange(3, 6), np.arange(3, 6)] += 1 / MEMORY_OHMS + cap
        drive = np.zeros((6, 2), dtype=complex)
        drive[4, 0] = 1 / MEMORY_OHMS
        drive[3, 1] = 1 / MEMORY_OHMS
        v = np.linalg.solve(nodal, drive)
        victim[i], crosstalk[i] = v[1, 0], v[1, 1]
    return victim, crosstalk


def pulse_spectrum(f):
    # one UI between 50 % points, starting its rise at t = 0
    return (UI * np.sinc(f * UI) * np.sinc(f * EDGE)
            * np.exp(-1j * math.pi * f * (UI + EDGE)))


def pulses(channel):
    f = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    band = f <= BANDWIDTH
    victim = np.zeros(len(f), dtype=complex)
    crosstalk = np.zeros(len(f), dtype=complex)
    # The line's chain matrix needs a non-zero frequency, so DC is taken just above it.
    probe = f[band].copy()
    probe[0] = 1e3
    victim[band], crosstalk[band] = transfers(channel, probe)
    dc_gain = victim[0].real
    spectrum = pulse_spectrum(f)
    time_victim = np.fft.irfft(victim * spectrum, FFT_POINTS) / FFT_STEP / dc_gain
    time_crosstalk = np.fft.irfft(crosstalk * spectrum, FFT_POINTS) / FFT_STEP / dc_gain
    t = np.arange(0, SPAN, STEP)
    grid = np.arange(FFT_POINTS) * FFT_STEP
    return (np.interp(t, grid, time_victim), np.interp(t, grid, time_crosstalk), dc_gain)


def number_list(values):
    return " ".join(f"{value:.6g}" for value in values)


def main():
    parser = argparse.ArgumentParser(description="victim and crosstalk pulses of the DQ channel")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    channel = ladder.fit_channel()
    victim, crosstalk, dc_gain = pulses(channel)
    # The skin sections give a slow tail, so the pulse holds only about 98 % of its area at 32 ns.
    area = victim.sum() * STEP / UI
    if not 0.5 < victim.max() < 1.2 or not 0.95 < area <= 1.0:
        raise SystemExit(f"victim pulse out of shape: peak {victim.max():.3f}, area {area:.3f}")
    peak = np.argmax(np.abs(crosstalk))
    # DC resistance of the line, from the same DC gain the pulses are normalised to
    line_ohms = TERMINATION_OHMS / dc_gain - TERMINATION_OHMS - MEMORY_OHMS

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join([
        f"# victim and far-end crosstalk pulses, {EDGE * 1e12:.0f} ps edges, "
        f"{MEMORY_OHMS:.0f} ohm memory driver, {TERMINATION_OHMS:.0f} ohm termination, "
        f"{PAD_FARADS * 1e15:.0f} fF at each end",
        f"# normalised to the victim's DC gain {dc_gain:.4f}; victim peak {victim.max():.4f} at "
        f"{np.argmax(victim) * STEP * 1e12:.0f} ps, crosstalk peak {crosstalk[peak]:.4f} at "
        f"{peak * STEP * 1e12:.0f} ps",
        f"channel_dc_ohm = {line_ohms:.4g}",
        f"pulse_step_ps = {STEP * 1e12:g}",
        f"pulse_victim = {number_list(victim)}",
        f"pulse_xtalk = {number_list(crosstalk)}",
        "",
    ]))
    print(f"pulses: victim peak {victim.max():.4f}, crosstalk peak {crosstalk[peak]:.4f}, "
          f"{len(victim)} points at {STEP * 1e12:g} ps")


if __name__ == "__main__":
    main()
