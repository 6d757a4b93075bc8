import re
import sys

# Every figure that the timing script must print, in the order printed.
NAMES = [f"{kind}_slack_{clock}_{corner}" for corner in ("slow", "fast")
         for clock in ("CK125", "CK250") for kind in ("setup", "hold")]
NAMES += [f"{kind}_slack_{corner}" for corner in ("slow", "fast") for kind in ("recovery", "removal")]
COUNTS = ["cells", "flops"]
LINE = re.compile(r"^(\w+) = (\S+)$")


def main(log_path):
    text = open(log_path).read()
    errors = [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("Error:")]
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in NAMES + COUNTS:
            figures[match.group(1)] = match.group(2)

    failed = bool(errors)
    for line in errors:
        print(f"synth: tool error: {line}")
    for name in NAMES + COUNTS:
        if name not in figures:
            print(f"synth: no {name} in the timing report")
            failed = True
            continue
        try:
            value = float(figures[name])
        except ValueError:
            print(f"synth: {name} = {figures[name]} is not a number")
            failed = True
            continue
        print(f"{name} = {figures[name]}")
        # a slack printed as -0.000 is negative too
        if name in NAMES and (value < 0 or figures[name].startswith("-")):
            print(f"synth: {name} is negative")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
