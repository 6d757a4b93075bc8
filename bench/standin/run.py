#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import lane  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description='Close the lane decks on behavioural stand-ins of the blocks, for development only.')
    parser.add_argument("folder", help="run folder, created if needed")
    parser.add_argument("--vdd", type=float, default=1.8)
    options = parser.parse_args()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lane.run_logged([sys.executable, str(lane.ROOT / "channel/gen_channel.py"), str(folder / "channel")],
                    folder / "channel.log")
    includes = [f".param vdd={options.vdd}", f'.include "{HERE / "blocks.spice"}"',
                f'.include "{lane.ROOT / "netlist/lane.spice"}"', f'.include "{folder / "channel/channel.spice"}"']
    setup = lane.Setup(folder, options.vdd, includes, "stand-ins")
    return lane.report(setup, "stand-in lane")


if __name__ == "__main__":
    sys.exit(main())
