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


def mux_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_live_mux_with_every_tap_is_the_whole_mux():
    whole = mux_lines((ROOT / "netlist/mux15.spice").read_text())
    assert mux_lines(decks.live_mux(range(15))) == whole


def test_live_mux_keeps_only_the_live_gates():
    whole = mux_lines((ROOT / "netlist/mux15.spice").read_text())
    live = mux_lines(decks.live_mux({5, 9}))
    assert len(live) == len(whole)
    gates = [line for line in live if line.startswith("Xg")]
    assert [line for line in gates if line.endswith("tapgate")] == ["Xg5 t5 e5 g5 vdd vss tapgate",
                                                                      "Xg9 t9 e9 g9 vdd vss tapgate"]
    assert sum(line.endswith(" tapload") for line in gates) == 13
    assert "Xg0 t0 vdd vss tapload" in gates
    # the tree is the whole mux's, with each load gate's output at vdd
    tree = [(old, new) for old, new in zip(whole, live) if not old.startswith("Xg") and old != new]
    assert ("Xa2 g4 g5 a2 vdd vss nand2", "Xa2 vdd g5 a2 vdd vss nand2") in tree
    assert ("Xa7 g14 vdd a7 vdd vss nand2", "Xa7 vdd vdd a7 vdd vss nand2") in tree
    assert all(new.startswith("Xa") for _, new in tree)
    assert not any(f"g{tap}" in line.split() for line in live for tap in set(range(15)) - {5, 9})


def test_a_disabled_gate_holds_its_output_high():
    """live_mux ties a load gate's output to vdd: in the tap gate a pMOS from vdd to gclk_b is driven by
    the enable, which a disabled gate holds low."""
    text = (ROOT / "cells/tapgate.sch").read_text()
    pmos = re.findall(r"C \{sky130_fd_pr/pfet_01v8\.sym\} [^{]*\{name=(\w+) ", text)
    pins = {(name, int(pin)): label for name, pin, label in re.findall(r"name=l_(\w+)_(\d) lab=(\w+)", text)}
    assert any(pins[(name, 0)] == "enable" and {pins[(name, 1)], pins[(name, 2)]} == {"vdd", "gclk_b"}
               for name in pmos)
    assert ic_levels(decks.tapgate_start("x", False, 1.8))["enable"] == 0.0


def test_live_mux_refuses_a_mux_it_does_not_know(tmp_path):
    odd = tmp_path / "mux15.spice"
    odd.write_text((ROOT / "netlist/mux15.spice").read_text().replace("Xa0 g0 g1 a0", "Xa0 g0 g0 a0"))
    try:
        decks.live_mux({5}, odd)
    except decks.DeckError as error:
        assert "g0" in str(error) or "g1" in str(error)
    else:
        raise AssertionError("live_mux took a mux whose gate output has two loads")


def test_mux_start_of_a_live_mux_names_only_its_gates():
    lines = decks.mux_start("xmux_d", [9], "{vdd}", live={5, 9})
    assert [line.split(".")[2] for line in lines] == ["xg5", "xg9"]
