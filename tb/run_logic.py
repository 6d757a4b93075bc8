import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

RESULT = re.compile(r"^CASE (\S+) (PASS|FAIL)\b(.*)$")
NETLIST = Path(__file__).resolve().parents[1] / "netlist/lane.spice"
# CK125 edges in the first microsecond after reset and after a retrain starts
RESET_CASE = "reset_retrain"
RESET_FIGURES = {"ck125_after_reset": "reset_ck125_edges", "ck125_in_retrain": "retrain_ck125_edges"}

# SETTINGS OF THE BLOCK RUN
# Neighbours alternate between -0.25 and +0.25 UI, so every victim's aggressors run 0.5 UI from it.
# The run is repeated from reset at each wander phase, because the phase at which training meets
# the wander decides the scan's choice.
BLOCK_SETTINGS = {
    "seed": "1",
    "noise_mv": "5",
    "data_jitter_ps": "10",
    "wander_ui": "0.25",
    "wander_khz": "100",
    "wander_phase_deg": "0 90 180 270",
    "skew_ui": "-0.25 0.25 -0.25 0.25 -0.25 0.25 -0.25 0.25",
    "zq_pad": "0",
    "prbs7_seed": "1 17 35 53 71 89 107 125",
    "prbs31_seed": "495397697 792370277 112583123 1277816954 1944326543 899733186 1528794663 1657226045",
    "deser_release_phase": "0 0 0 0 0 0 0 0",   # each word phase follows its own release, as deser4 takes it
}
# SETTINGS OF THE FIXED-TAP EYE
# The transistor lane's footing: neighbours 0.5 UI off, no jitter, wander or noise.
EYE_SETTINGS = {
    "seed": "1",
    "noise_mv": "0",
    "rck_jitter_ps": "0",
    "data_jitter_ps": "0",
    "wander_ui": "0",
    "skew_ui": "-0.25 0.25 -0.25 0.25 -0.25 0.25 -0.25 0.25",
    "zq_pad": "0",
}
# SETTINGS OF THE LANE'S TRAINING
# Even bits run skew-free with both neighbours 0.5 UI late, as the transistor lane's victim and
# aggressors do, so bit 2 stands for the lane's victim. Every deserialiser takes its release as
# deser4 does, with no decisions dropped, so the word latency is the transistor lane's.
LANE_SKEWS = "0 0.5 0 0.5 0 0.5 0 0.5"
LANE_SETTINGS = {
    "seed": "1",
    "noise_mv": "0",
    "data_jitter_ps": "0",
    "wander_ui": "0",
    "skew_ui": LANE_SKEWS,
    "zq_pad": "0",
    "deser_release_phase": "0 0 0 0 0 0 0 0",
}
LANE_BIT = 2
LANE_FIGURES = ["train_us", "drv_pd_code", "drv_pu_code", "vref_code", "vref_edge_code", "lane_latency_ui",
                "lane_edge_slot", f"data_tap{LANE_BIT}"]
EYE_LINE = re.compile(r"^tap (\d+) bit (\d) phase_ps = (\S+) eye_mv = (\S+) quiet_mv = (\S+) samples = (\d+)$")
BLOCK_FIGURES = ["train_us", "track_errors", "track_bits", "drv_pd_code", "vref_code", "vref_edge_code",
                 "data_tap_mean", "xtalk_eye_ratio", "dll_jitter_ps", "eye_mv", "dq_delay_ps", "lost_halves"]
# Figures taken at their worst over the phases, or summed over them; the rest come from the phase
# with the most errors.
WORST_HIGH = ("train_us", "track_errors", "dll_jitter_ps")
WORST_LOW = ("track_bits", "xtalk_eye_ratio", "eye_mv")
SUMMED = ("lost_halves",)
BLOCK_ASSUMPTIONS = {
    "noise_mv": "sampler input noise, rms",
    "data_jitter_ps": "memory side's data jitter, rms",
    "wander_ui": "wander common to the byte, amplitude",
    "wander_khz": "wander frequency",
    "wander_phase_deg": "wander phase at reset release, one run from reset each",
    "skew_ui": "static skew of each bit",
}
PULSES = ("channel_dc_ohm", "pulse_step_ps", "pulse_victim", "pulse_xtalk")


def read_set(path, seen=()):
    # A set is 'name = value' lines; 'include = FILE' pulls in another set, which later lines override.
    if path in seen:
        raise SystemExit(f"{path}: include loop")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise SystemExit(f"{path} line {number}: not 'name = value'")
        name, value = name.strip(), value.strip()
        if name == "include":
            values.update(read_set(path.parent / value, seen + (path,)))
        else:
            values[name] = value
    return values


def is_case(path):
    return any(line.startswith("include") for line in path.read_text().splitlines())


# DIVIDER RESET
# The testbench connects the model's dividers as the netlist connects the slice's.
DIVIDER_LEVELS = ("fradq_clock", "fradq_write")
DIVIDER_RESETS = {("rst_n", True): "rst_n", ("rx_rst", False): "rx_rst"}


class NetlistError(Exception):
    pass


def spice_cards(text):
    """The cards of a SPICE text as word lists, continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError("a continuation line comes before any card")
            cards[-1] += line[1:].split()
        else:
            cards.append(line.split())
    return cards


def subcircuits(text):
    """Each subcircuit's ports and instance cards."""
    found, current = {}, None
    for card in spice_cards(text):
        word = card[0].lower()
        if word == ".subckt":
            current = card[1]
            found[current] = {"ports": card[2:], "instances": []}
        elif word == ".ends":
            current = None
        elif current is not None and word.startswith("x"):
            found[current]["instances"].append(card)
    return found


def divider_reset(text):
    """The slice port that holds the clock dividers in reset, as the testbench names it: 'rx_rst' where
    each divider takes that port, 'rst_n' where it takes that port's complement from an inverter."""
    levels = subcircuits(text)
    named = set()
    for level in DIVIDER_LEVELS:
        if level not in levels:
            raise NetlistError(f"no subcircuit {level}")
        ports, instances = levels[level]["ports"], levels[level]["instances"]
        dividers = [card for card in instances if card[-1] == "ckdiv"]
        if len(dividers) != 1 or len(dividers[0]) != 8:
            raise NetlistError(f"{level} holds {len(dividers)} ckdiv instances, not one of six nodes")
        net = dividers[0][2]
        if net in ports:
            port, inverted = net, False
        else:
            drivers = [card for card in instances if card[-1] == "inv1" and len(card) == 6 and card[2] == net]
            if len(drivers) != 1 or drivers[0][1] not in ports:
                raise NetlistError(f"the divider's reset {net} in {level} is neither a port nor a port's complement")
            port, inverted = drivers[0][1], True
        if (port, inverted) not in DIVIDER_RESETS:
            shown = f"the complement of {port}" if inverted else port
            raise NetlistError(f"the divider in {level} is reset by {shown}, which the testbench cannot connect")
        for parent, contents in levels.items():
            for card in contents["instances"]:
                if card[-1] == level and (card[1 + ports.index(port)] != port or port not in contents["ports"]):
                    raise NetlistError(f"{parent} does not pass its own {port} to {level}")
        named.add(DIVIDER_RESETS[(port, inverted)])
    if len(named) != 1:
        raise NetlistError(f"the dividers take different resets: {', '.join(sorted(named))}")
    return named.pop()


def reset_figures(text):
    """The CK125 edge counts that the reset case's result line gives ahead of its notes."""
    figures = text.split("|", 1)[0]
    found = {}
    for figure, printed in RESET_FIGURES.items():
        match = re.search(rf"(?:^|\s){figure}=(\d+)(?=\s|$)", figures)
        if match:
            found[printed] = int(match.group(1))
    return found


def run_case(binary, params, name, divider):
    command = [str(binary), f"+params={params}", f"+case={name}", f"+divider_reset={divider}",
               "+verilator+seed+1", "+verilator+error+limit+1000000"]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    results = [m for m in (RESULT.match(line) for line in output.splitlines()) if m]
    errors = [line for line in output.splitlines() if "%Error" in line or "Assertion failed" in line]
    return name, done.returncode, results, errors, output


def with_pulses(args, path):
    values = read_set(path)
    given = [name for name in PULSES if name in values]
    if given and len(given) != len(PULSES):
        print(f"{path} gives {', '.join(given)} but not every pulse parameter", file=sys.stderr)
        return None
    if not given:
        if not args.pulses.exists():
            print(f"missing {args.pulses}", file=sys.stderr)
            return None
        values.update(read_set(args.pulses))
    return values


def flat_set(args, path, settings, name):
    """The set with the channel pulses and the run's own settings, written as one file for the binary."""
    values = with_pulses(args, path)
    if values is None:
        return None
    values.update(settings)
    args.work.mkdir(parents=True, exist_ok=True)
    flat = args.work / f"{name}.params"
    flat.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return flat


def eye_table(binary, flat, log):
    """Rows (tap, bit, phase_ps, eye_mv, quiet_mv, samples) of the fixed-tap eye and its assertion count."""
    done = subprocess.run([str(binary), f"+params={flat}", "+verilator+seed+1"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    rows = [m.groups() for m in (EYE_LINE.match(line) for line in output.splitlines()) if m]
    assertions = re.findall(r"^model assertions = (\d+)$", output, re.M)
    if done.returncode or len(rows) != 15 * 8 or len(assertions) != 1:
        print(f"the eye run stopped early (exit {done.returncode}, {len(rows)} of 120 lines), see {log}",
              file=sys.stderr)
        return None, None
    return rows, int(assertions[0])


def run_eye(args):
    if not args.binary.exists():
        print(f"missing {args.binary}", file=sys.stderr)
        return 2
    flat = flat_set(args, args.eye, EYE_SETTINGS, "eye")
    if flat is None:
        return 2
    rows, assertions = eye_table(args.binary, flat, args.work / "eye.log")
    if rows is None:
        return 2
    print("tap bit phase_ps eye_mv quiet_mv samples")
    for row in rows:
        print(" ".join(row))
    print(f"model assertions = {assertions}")
    return 1 if assertions else 0


def run_lane(args):
    """Static training on the lane's footing, then the fixed-tap eye of the lane's bit at its trained tap."""
    for binary in (args.binary, args.eye_binary):
        if binary is None or not binary.exists():
            print(f"missing {binary}", file=sys.stderr)
            return 2
    flat = flat_set(args, args.lane, LANE_SETTINGS, "lane")
    if flat is None:
        return 2
    name, code, results, errors, output = run_case(args.binary, flat, "lane", args.divider)
    (args.work / "lane.log").write_text(output)
    if len(results) != 1 or results[0].group(2) != "PASS" or errors:
        first = results[0].group(0) if results else f"no result line (exit {code})"
        print(f"the lane's training on the model failed: {first} {errors[:1]}", file=sys.stderr)
        return 1
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", output))
    missing = [figure for figure in LANE_FIGURES if figure not in figures]
    if missing:
        print(f"the lane's training printed no {', '.join(missing)}", file=sys.stderr)
        return 1

    tap = figures[f"data_tap{LANE_BIT}"]
    flat = flat_set(args, args.lane, EYE_SETTINGS | {"skew_ui": LANE_SKEWS}, "lane_eye")
    rows, assertions = eye_table(args.eye_binary, flat, args.work / "lane_eye.log")
    if rows is None:
        return 2
    row = [r for r in rows if r[0] == tap and r[1] == str(LANE_BIT)]
    if len(row) != 1:
        print(f"the eye run gave no row for tap {tap} of bit {LANE_BIT}", file=sys.stderr)
        return 2
    for figure in LANE_FIGURES[:-1]:
        print(f"{figure} = {figures[figure]}")
    print(f"data_tap = {tap}")
    print(f"model_phase_ps = {row[0][2]}")
    print(f"model_eye_mv = {row[0][3]}")
    print(f"model_assertions = {assertions}")
    return 1 if assertions else 0


def worst_phase(runs):
    """The block figures over all phases: the worst of each figure in WORST_HIGH and WORST_LOW, the
    total of each in SUMMED, the others from the phase with the most errors (the lowest eye ratio
    among equals)."""
    if not runs:
        raise ValueError("no phase gave figures")
    for phase, figures in runs.items():
        missing = [name for name in BLOCK_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"phase {phase} printed no {', '.join(missing)}")
        for name in BLOCK_FIGURES:
            try:
                value = float(figures[name])
            except ValueError:
                raise ValueError(f"phase {phase} printed {name} = {figures[name]}, not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise ValueError(f"phase {phase} printed {name} = {figures[name]}, not finite")
    number = {phase: {name: float(value) for name, value in figures.items()} for phase, figures in runs.items()}
    worst = max(number, key=lambda phase: (number[phase]["track_errors"], -number[phase]["xtalk_eye_ratio"]))
    result = dict(runs[worst])
    for name in WORST_HIGH:
        result[name] = runs[max(number, key=lambda phase: number[phase][name])][name]
    for name in WORST_LOW:
        result[name] = runs[min(number, key=lambda phase: number[phase][name])][name]
    for name in SUMMED:
        result[name] = f"{sum(number[phase][name] for phase in number):g}"
    return worst, result


def block_phase(args, phase):
    """One tracking run from reset at one wander phase: its figures, whether it trained, and the
    reason when the run failed."""
    flat = flat_set(args, args.blocks, BLOCK_SETTINGS | {"wander_phase_deg": phase}, f"blocks_{phase}")
    if flat is None:
        return {}, False, "no parameter set"
    name, code, results, errors, output = run_case(args.binary, flat, "blocks", args.divider)
    log = args.work / f"blocks_{phase}.log"
    log.write_text(output)
    return phase_outcome(output, results, errors, code, log)


def phase_outcome(output, results, errors, code, log):
    """A phase that did not train prints every figure at a value that fails its row, so it is no
    failure of the run. A crash, a missing result line, an error or a model assertion is one."""
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match and match.group(1) in BLOCK_FIGURES:
            figures[match.group(1)] = match.group(2)
    if len(results) != 1:
        return figures, False, f"no result line (exit {code}), see {log}"
    trained = "training did not finish" not in results[0].group(3)
    if errors or "model assertions" in results[0].group(3):
        return figures, trained, f"errors: {results[0].group(0)} {errors[:1]}"
    return figures, trained, None


def run_blocks(args):
    if not args.binary.exists():
        print(f"missing {args.binary}", file=sys.stderr)
        return 2
    phases = BLOCK_SETTINGS["wander_phase_deg"].split()
    for name, reason in BLOCK_ASSUMPTIONS.items():
        print(f"blocks model: {name} = {BLOCK_SETTINGS[name]} is an estimate ({reason})", file=sys.stderr)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = dict(zip(phases, pool.map(lambda phase: block_phase(args, phase), phases)))
    for phase, (figures, trained, failure) in outcomes.items():
        shown = ", ".join(f"{name} {figures[name]}" for name in ("track_errors", "xtalk_eye_ratio", "vref_code",
                                                                  "lost_halves", "train_us") if name in figures)
        untrained = "" if trained else ", training failed"
        print(f"wander phase {phase} deg: {shown or 'no figures'}{untrained}"
              f"{'' if failure is None else ', ' + failure}", file=sys.stderr)
    failed = {phase: failure for phase, (figures, trained, failure) in outcomes.items() if failure is not None}

    # The driver code comes from calibration ahead of the scan, so it is printed even when a run fails.
    codes = {figures["drv_pd_code"] for figures, trained, failure in outcomes.values() if "drv_pd_code" in figures}
    if failed:
        if len(codes) == 1:
            print(f"drv_pd_code = {codes.pop()}")
        sys.stdout.flush()
        for phase, failure in failed.items():
            print(f"the block run at wander phase {phase} deg failed: {failure}", file=sys.stderr)
        return 1
    try:
        worst, figures = worst_phase({phase: figures for phase, (figures, trained, failure) in outcomes.items()})
    except ValueError as error:
        print(f"the block run {error}", file=sys.stderr)
        return 1
    for figure in BLOCK_FIGURES:
        print(f"{figure} = {figures[figure]}")
    print(f"wander phase with the most errors: {worst} deg", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser(description="runs every case of the logic testbench")
    parser.add_argument("--binary", type=Path)
    parser.add_argument("--cases", type=Path)
    parser.add_argument("--flatten", type=Path, help="only write this set with the pulses into --work")
    parser.add_argument("--blocks", type=Path, help="run the block characterisation's case on this set")
    parser.add_argument("--eye", type=Path, help="run the fixed-tap eye on this set")
    parser.add_argument("--lane", type=Path, help="train on the lane's footing on this set, and its eye")
    parser.add_argument("--eye-binary", type=Path)
    parser.add_argument("--pulses", type=Path, required=True)
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=3, help="cases, or wander phases of --blocks, run at once")
    args = parser.parse_args()
    try:
        args.divider = divider_reset(NETLIST.read_text())
    except (OSError, NetlistError) as error:
        print(f"{NETLIST}: {error}", file=sys.stderr)
        return 2

    if args.blocks:
        return run_blocks(args)
    if args.eye:
        return run_eye(args)
    if args.lane:
        return run_lane(args)
    if args.flatten:
        values = read_set(args.flatten)
        values.update(read_set(args.pulses))
        args.work.mkdir(parents=True, exist_ok=True)
        (args.work / args.flatten.name).write_text("".join(f"{n} = {v}\n" for n, v in values.items()))
        return 0
    if args.binary is None or args.cases is None:
        parser.error("--binary and --cases are needed to run the cases")
    if not args.binary.exists() or not args.pulses.exists():
        print(f"missing {args.binary if not args.binary.exists() else args.pulses}")
        return 2
    pulses = read_set(args.pulses)
    args.work.mkdir(parents=True, exist_ok=True)
    cases = sorted(p for p in args.cases.glob("*.params") if is_case(p))
    if not cases:
        print(f"no cases in {args.cases}")
        return 2

    jobs = []
    for path in cases:
        values = read_set(path)
        values.update(pulses)
        flat = args.work / f"{path.stem}.params"
        flat.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
        jobs.append((flat, path.stem))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_case(args.binary, *job, args.divider), jobs))

    failures, broken = [], []
    for name, code, results, errors, output in outcomes:
        (args.work / f"{name}.log").write_text(output)
        if len(results) != 1 or results[0].group(1) != name:
            broken.append(name)
            print(f"CASE {name} FAIL no result line (exit {code}), see {args.work / (name + '.log')}")
            failures.append(name)
            continue
        line = results[0].group(0)
        if errors:
            line += f" | {len(errors)} error lines from the simulation, first: {errors[0].strip()}"
            if results[0].group(2) == "PASS":
                line = line.replace(" PASS ", " FAIL ", 1)
        print(line)
        if " FAIL " in line.split("|")[0] + " ":
            failures.append(name)

    print(f"failures = {len(failures)}")
    print(f"cases = {len(outcomes)}")
    for name, code, results, errors, output in outcomes:
        if name == RESET_CASE and len(results) == 1:
            for printed, value in reset_figures(results[0].group(3)).items():
                print(f"{printed} = {value}")
    if failures:
        print("failed: " + ", ".join(failures))
    sys.stdout.flush()

    reset = subprocess.run(["make", "-s", "-C", str(Path(__file__).resolve().parents[1] / "rtl"), "reset"],
                           capture_output=True, text=True)
    lines = [line for line in (reset.stdout + reset.stderr).splitlines() if line.startswith("reset_unknowns = ")]
    if reset.returncode != 0 or len(lines) != 1:
        print(reset.stdout + reset.stderr)
        print("the Icarus reset test printed no reset_unknowns line")
        return 2
    print(lines[0])
    return 2 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
