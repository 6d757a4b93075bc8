import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ladder  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# SWEEPS
STEP = 10e6              # lin sweep for the FFT, so the pulse repeats every 100 ns
TOP = 20e9
CHECK_TOP = 3e9
FIT = ladder.FIT_FREQUENCY

# PULSE AND READ CROSSTALK
PULSE = (1.0, 100e-12, 80e-12, 920e-12)   # amplitude, delay, edge, flat top (1 UI at half height)
VDD = 1.8
EDGE_AT = 1e-9
STOP = 10e-9
PAD = 200e-15

# Loss (loss_db) and FEXT (fext_db) are read between 50 ohm ports on the bare line, with every
# port that is not driven ended in 50 ohm. A 1 V source behind 50 ohm gives S21 = 2 v(far).
AC_DECK = """channel ac check
.include channel.spice

* VICTIM DRIVEN
Vv sv 0 dc 0 ac 1
Rv sv vn1 50
X1 an1 vn1 bn1 af1 vf1 bf1 0 chan3
Ran1 an1 0 50
Rbn1 bn1 0 50
Raf1 af1 0 50
Rvf1 vf1 0 50
Rbf1 bf1 0 50

* AGGRESSOR A DRIVEN
Va sa 0 dc 0 ac 1
Ra sa an2 50
X2 an2 vn2 bn2 af2 vf2 bf2 0 chan3
Rvn2 vn2 0 50
Rbn2 bn2 0 50
Raf2 af2 0 50
Rvf2 vf2 0 50
Rbf2 bf2 0 50

* CLOCK LINE
Vt st 0 dc 0 ac 1
Rt st tn3 50
X3 tn3 cn3 tf3 cf3 0 chanck
Rcn3 cn3 0 50
Rtf3 tf3 0 50
Rcf3 cf3 0 50

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vv 1 1 1
wrdata dc.txt v(vf1)
ac lin {lin_points} {step} {top}
wrdata aclin.txt v(vf1) v(vf2) v(tf3)
ac dec 50 1meg {check_top}
wrdata aclog.txt v(vf1) v(vf2) v(tf3)
quit
.endc
.end
"""

# The crosstalk set-up copies a read. Aggressor A switches from 0 to 1.8 V in 80 ps behind 40 ohm
# at the memory (far) end, and the victim and aggressor B are held low behind 40 ohm there.
# Every slice (near) end has its 60 ohm to VDD, and each of the six ends carries 200 fF of pad.
# xtalk_peak_mv is the victim's largest excursion at the slice end, and coupling_ps divides it
# by the steepest slope of aggressor A at its own slice end.
TRAN_DECK = """channel pulse and crosstalk check
.include channel.spice

* PULSE, 50 OHM PORTS
Vp sp 0 pulse(0 {amplitude} {delay} {edge} {edge} {flat} 1)
Rp sp vn1 50
X1 an1 vn1 bn1 af1 vf1 bf1 0 chan3
Ran1 an1 0 50
Rbn1 bn1 0 50
Raf1 af1 0 50
Rvf1 vf1 0 50
Rbf1 bf1 0 50

* READ CROSSTALK
Vdd vdd 0 {vdd}
Vagg sagg 0 pulse(0 {vdd} {edge_at} {edge} {edge} 1 2)
Ragg sagg af2 40
Rvf2 vf2 0 40
Rbf2 bf2 0 40
Ran2 an2 vdd 60
Rvn2 vn2 vdd 60
Rbn2 bn2 vdd 60
Can2 an2 0 {pad}
Cvn2 vn2 0 {pad}
Cbn2 bn2 0 {pad}
Caf2 af2 0 {pad}
Cvf2 vf2 0 {pad}
Cbf2 bf2 0 {pad}
X2 an2 vn2 bn2 af2 vf2 bf2 0 chan3

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop} 0 2p
wrdata tran.txt v(vf1) v(vn2) v(an2)
quit
.endc
.end
"""


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice {name} exited with {result.returncode}, see {log}")
    for line in log.read_text().splitlines():
        text = line.strip().lower()
        if text.startswith(("error", "fatal")) or "ignored" in text:
            raise MeasureError(f"ngspice {name}: {line.strip()}")


def generate(folder):
    result = subprocess.run([sys.executable, str(HERE / "gen_channel.py"), str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"gen_channel.py failed: {result.stderr.strip()}")
    text = (folder / "channel.spice").read_text()
    segments = sum(1 for line in text.splitlines() if line.startswith("Ct") and line.split()[0].endswith("g"))
    if segments == 0:
        raise MeasureError("the written ladder holds no clock segment")
    return segments


def run_ac(folder):
    lin_points = round(TOP / STEP)
    run_ngspice(folder, "ac", AC_DECK.format(lin_points=lin_points, step=STEP,
                                             top=lin_points * STEP, check_top=CHECK_TOP))
    dc = measure.read_columns(folder / "dc.txt", 2, least=1)[1]
    if dc.size != 1:
        raise MeasureError("dc.txt should hold one point")
    lin = measure.read_complex(folder / "aclin.txt", 3)
    log = measure.read_complex(folder / "aclog.txt", 3)
    return float(dc[0]), lin, log


def run_tran(folder):
    amplitude, delay, edge, flat = PULSE
    run_ngspice(folder, "tran", TRAN_DECK.format(
        amplitude=amplitude, delay=delay, edge=edge, flat=flat, vdd=VDD, edge_at=EDGE_AT,
        stop=STOP, pad=PAD))
    return measure.read_columns(folder / "tran.txt", 4)


def figures(folder):
    segments = generate(folder)
    channel = ladder.fit_channel()
    dc, (freq, (victim, aggressor, clock)), (log_freq, log_waves) = run_ac(folder)

    # S21 of each excitation against scikit-rf
    through, fext, clock_through = (2 * wave for wave in log_waves)
    coupled = ladder.coupled_network(channel, log_freq)
    single = ladder.single_network(channel, log_freq)
    error = max(
        measure.largest_db_difference(log_freq, through, coupled.s[:, 4, 1], CHECK_TOP),
        measure.largest_db_difference(log_freq, fext, coupled.s[:, 4, 0], CHECK_TOP),
        measure.largest_db_difference(log_freq, clock_through, single.s[:, 1, 0], CHECK_TOP),
    )

    loss = -measure.db(2 * measure.value_at(freq, victim, FIT))
    crosstalk = measure.db(2 * measure.value_at(freq, aggressor, FIT))
    segment = measure.phase_delay(freq, clock, FIT) / segments

    # ladder pulse against the FFT of its own transfer
    time, pulse, victim_near, aggressor_near = run_tran(folder)
    reference_time, reference = measure.pulse_from_transfer(freq, victim, dc, PULSE)
    pulse_error = measure.pulse_error_pct(time, pulse, reference_time, reference, STOP)

    # read crosstalk and the coupling it implies
    peak = measure.peak_deviation(time, victim_near, EDGE_AT)
    slope = measure.largest_slope(time, aggressor_near, EDGE_AT)

    values = {
        "loss_db": loss,
        "fext_db": crosstalk,
        "ac_error_db": error,
        "pulse_error_pct": pulse_error,
        "segment_ps": segment * 1e12,
        "coupling_ps": peak / slope * 1e12,
        "xtalk_peak_mv": peak * 1e3,
    }
    return {name: measure.finite(value, name) for name, value in values.items()}


def plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    generate(folder)
    channel = ladder.fit_channel()
    _, (freq, (victim, aggressor, _)), _ = run_ac(folder)
    keep = freq <= CHECK_TOP
    freq, victim, aggressor = freq[keep], victim[keep], aggressor[keep]
    reference = ladder.coupled_network(channel, freq)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(freq / 1e9, measure.db(2 * victim), label="victim S21, ngspice")
    axis.plot(freq / 1e9, measure.db(2 * aggressor), label="FEXT, one aggressor, ngspice")
    axis.plot(freq / 1e9, measure.db(reference.s[:, 4, 1]), "k:", lw=1, label="scikit-rf")
    axis.plot(freq / 1e9, measure.db(reference.s[:, 4, 0]), "k:", lw=1)
    axis.axvline(FIT / 1e9, color="0.7", lw=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 50 ohm ports")
    axis.set_xlim(0, CHECK_TOP / 1e9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.plot:
            with tempfile.TemporaryDirectory() as folder:
                plot(Path(folder), args.plot)
            return 0
        if os.environ.get("SIGNOFF_DIR"):
            values = figures(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                values = figures(Path(folder))
    except (MeasureError, ladder.ModelError, OSError) as error:
        print(f"channel check failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
