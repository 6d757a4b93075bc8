#!/usr/bin/env python3

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeas as lm  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description='Plot the read eye of a finished lane run.')
    parser.add_argument("folder", help="run folder of bench lane, e.g. build/signoff/fradq.sim.lane/spec/lane/tt")
    parser.add_argument("output", help="PNG to write")
    options = parser.parse_args()
    folder = Path(options.folder)
    try:
        summary = json.loads((folder / "read.json").read_text())
        halves = [(half, lm.read_wrdata(folder / half["waves"])) for half in summary["halves"]]
    except (OSError, ValueError, KeyError, lm.MeasureError) as error:
        print(f"lane_eye: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for half, waves in halves:
        time = waves["time"]
        difference = lm.column(waves, "v(dq)") - lm.column(waves, "v(xlane.xdq.vref_b)")
        clocks = lm.crossings(time, lm.column(waves, "v(xlane.sck_d)"), summary["vdd"] / 2, +1)
        instants = clocks + summary["aperture"]
        index = np.floor((instants - lane.DATA_START - half["delay"]) / lane.UI).astype(int)
        for instant in instants[(index >= half["first"]) & (index < half["first"] + half["bits"])]:
            window = (time > instant - lane.UI) & (time < instant + lane.UI)
            axes.plot((time[window] - instant) / 1e-12, 1e3 * difference[window], color="tab:blue", linewidth=0.4,
                      alpha=0.4)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(-1000, 1000)
    axes.set_xlabel("time from the decision instant (ps)")
    axes.set_ylabel("DQ less VREF (mV)")
    axes.set_title(f"read eye at {summary['corner']}, tap {summary['data_tap']}, {summary['eye_mv']:.0f} mV",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
