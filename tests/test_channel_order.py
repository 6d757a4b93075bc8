import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic"
sys.path.insert(0, str(ROOT / "tb"))

import run_logic as rl  # noqa: E402

PHASE = "90"


def block_case(flat, *plusargs):
    """Printed lines of the block run's case, less the simulator's own report."""
    divider = rl.divider_reset(rl.NETLIST.read_text())
    command = [str(BUILD / "bench" / "tb_fradq"), f"+params={flat}", "+case=blocks", f"+divider_reset={divider}",
               "+verilator+seed+1", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if not line.startswith("- ")]
    return done.returncode, lines


def test_the_channel_gives_the_same_figures_whatever_the_order_of_its_callers(tmp_path):
    """The block run's tracking case at one wander phase, once as it runs and once with the
    channel asked for every read sample ahead of the samplers, latest instant first. Every
    printed line must match, the eye figures to 0.1 mV."""
    made = subprocess.run(["make", "-s", "-C", str(ROOT / "tb"), "build"], capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr

    args = argparse.Namespace(pulses=BUILD / "pulses.params", work=tmp_path)
    flat = rl.flat_set(args, ROOT / "tests/cases/logic/nominal.params",
                       rl.BLOCK_SETTINGS | {"wander_phase_deg": PHASE}, f"blocks_{PHASE}")
    assert flat is not None

    with ThreadPoolExecutor(max_workers=2) as pool:
        in_order, ahead = pool.map(lambda plusargs: block_case(flat, *plusargs), [(), ("+ask_ahead",)])
    for code, lines in (in_order, ahead):
        assert code == 0, "\n".join(lines[-20:])
        assert not [line for line in lines if "MODEL ASSERTION" in line or "%Error" in line]
        assert [line for line in lines if line.startswith("CASE blocks ")]
        assert [line for line in lines if line.startswith("eye_mv = ")]

    changed = [(first, second) for first, second in zip(in_order[1], ahead[1]) if first != second]
    assert not changed, "\n".join(f"in order: {first}\nahead:    {second}" for first, second in changed)
    assert len(in_order[1]) == len(ahead[1])
