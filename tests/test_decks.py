import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import decks  # noqa: E402

CLOCKS = {"tap", "tap_b", "tap_d"}
PORTS = {"tap", "en", "gclk_b", "vdd", "vss"}


def tapgate_devices():
    """(gate, drain, source) of every MOS device of the tap gate's schematic."""
    text = (ROOT / "cells/tapgate.sch").read_text()
    names = re.findall(r"C \{sky130_fd_pr/\w+\.sym\} [^{]*\{name=(\w+) ", text)
    pins = {(name, int(pin)): label for name, pin, label in re.findall(r"name=l_(\w+)_(\d) lab=(\w+)", text)}
    return [(pins[(name, 0)], pins[(name, 1)], pins[(name, 2)]) for name in names]


def steady_state(enabled):
    """Each storage node's level once a steady enable has passed the gate, from the schematic alone:
    a pass gate clocked by the local phases makes its two ends equal, and an inverter to a rail makes
    its output the inverse of its gate. Keepers, the NAND and the ports other than en are left out."""
    known = {"en": enabled}
    devices = tapgate_devices()
    changed = True
    while changed:
        changed = False
        for gate, drain, source in devices:
            ends = {drain, source}
            if "keep" in drain or "keep" in source or ends & {"gclk_b", "stack"}:
                continue
            if gate in CLOCKS and not ends & {"vdd", "vss"}:
                pairs = [(drain, source), (source, drain)]
                rule = lambda level: level  # noqa: E731
            elif gate not in CLOCKS and gate not in PORTS - {"en"} and ends & {"vdd", "vss"}:
                output = (ends - {"vdd", "vss"}).pop()
                pairs = [(gate, output)]
                rule = lambda level: not level  # noqa: E731
            else:
                continue
            for source_node, target in pairs:
                if source_node in known and target not in known:
                    known[target] = rule(known[source_node])
                    changed = True
    known.pop("en")
    return known


def ic_levels(line):
    assert line.startswith(".ic ")
    return {node: float(value) for node, value in re.findall(r"v\(x\.([\w]+)\)=(\S+)", line)}


def test_start_matches_the_schematic():
    for enabled in (True, False):
        expected = steady_state(enabled)
        assert set(expected) == {node for node, _ in decks.TAPGATE_STATE}
        levels = ic_levels(decks.tapgate_start("x", enabled, 1.8))
        assert levels == {node: 1.8 if level else 0.0 for node, level in expected.items()}


def test_enabled_gate_starts_open_and_disabled_gate_closed():
    assert ic_levels(decks.tapgate_start("x", True, 1.8))["enable"] == 1.8
    assert ic_levels(decks.tapgate_start("x", False, 1.8))["enable"] == 0.0


def test_mux_start_enables_only_the_listed_taps():
    lines = decks.mux_start("xlane.xmux_d", [9], "{vdd}")
    assert len(lines) == 15
    for tap, line in enumerate(lines):
        assert f"v(xlane.xmux_d.xg{tap}.enable)=" in line
        assert line.endswith("enable)={vdd}") == (tap == 9)


def gate_widths(cell):
    """Total width (um) of the n and p devices whose gates each clock net of the cell drives."""
    text = (ROOT / f"cells/{cell}.sch").read_text()
    found = re.findall(r"C \{sky130_fd_pr/(\w)fet_01v8\.sym\} [^{]*\{name=(\w+) W=([\d.]+) L=[\d.]+ nf=1 mult=(\d+)", text)
    pins = {(name, int(pin)): label for name, pin, label in re.findall(r"name=l_(\w+)_(\d) lab=(\w+)", text)}
    widths = {}
    for kind, name, width, mult in found:
        net = pins[(name, 0)]
        if net in CLOCKS:
            widths[(net, kind)] = round(widths.get((net, kind), 0.0) + float(width) * int(mult), 3)
    return widths


def test_tap_load_matches_the_tap_gate():
    """The tap load stands for a disabled tap gate on the taps: every clock net drives the same device
    widths in both cells."""
    assert gate_widths("tapload") == gate_widths("tapgate")
