import re
import subprocess
from pathlib import Path


class DeckError(Exception):
    pass


def fill(template, fields):
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in re.sub(r"(?m)^\*.*$", "", text):
        raise DeckError(f"{template.name} keeps a field that was not filled")
    return text


def run(folder, name, text, fatal):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    output = log.read_text(errors="replace")
    found = fatal.search(output)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit {done.returncode}"
        raise DeckError(f"{name} failed ({reason}), see {log}")
    return output



def code_sweep(table, vdd):
    """ngspice lines that set each 6-bit code of lane_codes.sp's VREF, pull-down and pull-up sources in turn
    and print VREF and both pad currents to the file table."""
    lines = []
    for code in range(64):
        for bit in range(6):
            level = vdd * ((code >> bit) & 1)
            lines += [f"alter vc{bit} dc = {level}", f"alter vp{bit} dc = {level}", f"alter vu{bit} dc = {level}"]
        lines += ["op", f"let vref{code} = v(vref_b)", f"let down{code} = i(vpad_down)",
                  f"let up{code} = i(vpad_up)", f"print vref{code} down{code} up{code} >> {table}"]
    return lines


# The storage nodes of a tap gate, each True where it holds the enable's level and False where it holds
# the inverse, once the enable has been steady for two tap cycles.
TAPGATE_STATE = (("master", True), ("master_b", False), ("slave", False), ("slave_b", True), ("m2", True),
                 ("m2_b", False), ("s2", False), ("s2_b", True), ("enable", True))


def tapgate_start(gate, enabled, vdd):
    """One .ic line that starts the tap gate at instance path gate as a steady enable leaves it. At the
    operating point the latches that hold while the tap is at its start level have no input, and
    ngspice may leave them at either level or between, so the gate drops its first pulses."""
    levels = {True: f"{vdd:g}" if isinstance(vdd, (int, float)) else str(vdd), False: "0"}
    return ".ic " + " ".join(f"v({gate}.{node})={levels[holds == bool(enabled)]}" for node, holds in TAPGATE_STATE)


def mux_start(mux, enabled, vdd, taps=15):
    """.ic lines for every tap gate of the mux15 instance at path mux, with the taps in enabled on."""
    return [tapgate_start(f"{mux}.xg{tap}", tap in enabled, vdd) for tap in range(taps)]


CHANNEL_ELEMENT = re.compile(r"^[rc]\S*\s+(\S+)\s+(\S+)", re.I)


def channel_nodes(path):
    """Inner nodes of each subcircuit of the channel file that a resistor or capacitor reaches. A node
    between inductors alone has no entry of its own in the matrix, which KLU cannot add for a start
    value, and it takes its value from the inductor currents at the first time point anyway."""
    nodes, ports, name = {}, {}, None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read the channel: {error}") from None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            ports[name], nodes[name] = words[2:], set()
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name is not None:
            found = CHANNEL_ELEMENT.match(line)
            if found:
                nodes[name].update(found.groups())
    return {key: sorted(found - set(ports[key]) - {"0"}) for key, found in nodes.items()}


def channel_start(path, instances, outer, vdd):
    """.ic lines at vdd for every node of the channel's instances (instance path to subcircuit name)
    and for the nets on their ports; with every source and termination at VDD that is the channel's
    settled state."""
    inner = channel_nodes(path)
    lines = []
    for instance, subcircuit in instances.items():
        if subcircuit not in inner or not inner[subcircuit]:
            raise DeckError(f"the channel has no subcircuit {subcircuit}")
        lines += [f".ic v({instance}.{node})={vdd:g}" for node in inner[subcircuit]]
    lines += [f".ic v({net})={vdd:g}" for net in outer]
    return lines
