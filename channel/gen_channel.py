import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ladder  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: gen_channel.py OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    channel = ladder.fit_channel()
    (out / "channel.spice").write_text(ladder.spice_text(channel, "channel/gen_channel.py"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
