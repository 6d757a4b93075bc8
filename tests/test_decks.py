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


# PORTS OF THE LEVELS AND LEAVES

def bus_names(name):
    found = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not found:
        return [name]
    base, first, last = found.group(1), int(found.group(2)), int(found.group(3))
    step = -1 if first > last else 1
    return [f"{base}[{index}]" for index in range(first, last + step, step)]


def leaf_ports():
    """Ports of every leaf cell in the order of its symbol's pins, buses taken apart."""
    ports = {}
    for symbol in (ROOT / "cells").glob("*.sym"):
        pins = re.findall(r"^B 5 [^{]*\{name=(\S+) dir=\w+\}", symbol.read_text(), re.M)
        ports[symbol.stem] = [part for pin in pins for part in bus_names(pin)]
    return ports


def spice_statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0])
    return [line.split() for line in lines]


def level_ports():
    ports = {}
    for path in (ROOT / "netlist").glob("*.spice"):
        for words in spice_statements(path.read_text()):
            if words[0].lower() == ".subckt":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def test_every_instance_of_the_vref_and_receive_levels_has_their_ports():
    ports = leaf_ports() | level_ports()
    checked = {"vrefladder", "vrefdec", "vreffilt", "fradq_vref", "fradq_vref_pair", "fradq_dq", "fradq_read",
               "fradq_write"}
    decks_read = list((ROOT / "netlist").glob("*.spice")) + list((ROOT / "bench").rglob("*.sp"))
    seen = set()
    for path in decks_read:
        for words in spice_statements(path.read_text()):
            if words[0][0] in "xX" and words[-1] in checked:
                nodes = [word for word in words[1:-1] if "=" not in word]
                assert len(nodes) == len(ports[words[-1]]), f"{path.name}: {words[0]} of {words[-1]}"
                seen.add(words[-1])
    assert seen == checked


def test_the_vref_pair_shares_one_ladder():
    statements = {}
    text = (ROOT / "netlist/vref.spice").read_text()
    name = None
    for words in spice_statements(text):
        if words[0] == ".subckt":
            name = words[1]
            statements[name] = []
        elif name and words[0][0] == "x":
            statements[name].append(words)
    pair = statements["fradq_vref_pair"]
    taps = bus_names("k[63:0]")
    assert [words[-1] for words in pair] == ["vrefladder", "vrefdec", "vrefdec"]
    assert pair[0][1:65] == taps
    assert pair[1][7:71] == taps and pair[2][7:71] == taps
    assert pair[1][71] == "vref" and pair[2][71] == "vref_e"


# READ DECK START VALUES

def lane_module():
    sys.path.insert(0, str(ROOT / "model"))
    import lane
    return lane


def section(text, title):
    """Statements from the comment line title to the next capitalised comment or the end of the subcircuit."""
    lines = text.splitlines()
    start = lines.index(f"* {title}") + 1
    body = []
    for line in lines[start:]:
        if re.fullmatch(r"\* [A-Z ]+", line) or line.startswith(".ends") or line.startswith(".control"):
            break
        body.append(line)
    return [words for words in spice_statements("\n".join(body))]


def test_vref_start_deck_holds_the_vref_network_of_fradq_dq():
    dq = (ROOT / "netlist/lane.spice").read_text()
    dq = dq[dq.index(".subckt fradq_dq"):]
    network = section(dq, "VREF")
    assert [words[0] for words in network] == ["xvref", "cw_vref", "cw_vref_e", "xfilter", "xfilter_e"]
    assert network == section((ROOT / "bench/lane_vref.sp").read_text(), "VREF")


def fake_setup(tmp_path, lane):
    return lane.Setup(tmp_path, 1.8, ["* includes"], "tt", tmp_path / "header", tmp_path / "cells", tmp_path / "ch")


def test_vref_start_sets_every_node_of_the_network(tmp_path, monkeypatch):
    lane = lane_module()
    printed = [f"xvref.k[{tap}] = {0.99 + 0.0086 * tap:.6e}" for tap in range(64)]
    printed += ["vref = 1.264e+00", "vref_b = 1.2642e+00", "vref_e = 1.221e+00", "vref_e_b = 1.2213e+00",
                "xvref.xdecoder.g[3] = 1.264e+00", "xvref.xdecoder_e.s[7] = 1.8e+00", "vref_code5 = 1.8e+00",
                "vrx#branch = -9.8e-05"]
    decks_seen = []

    def simulate(setup, name, template, fields, includes=None):
        decks_seen.append((template, fields["CODES"]))
        (setup.folder / fields["TABLE"]).write_text("\n".join(printed) + "\n")
        return ""

    monkeypatch.setattr(lane, "simulate", simulate)
    start, vref_b, vref_e_b = lane.vref_start(fake_setup(tmp_path, lane), 32, 27)
    assert (vref_b, vref_e_b) == (1.2642, 1.2213)
    assert decks_seen[0][0] == "lane_vref.sp"
    assert "v_vref_code5 vref_code5 0 1.8" in decks_seen[0][1] and "v_vref_edge_code0 vref_edge_code0 0 1.8" in decks_seen[0][1]
    assert "v_vref_edge_code2 vref_edge_code2 0 0" in decks_seen[0][1]
    lines = start.splitlines()
    assert ".ic v(xlane.xdq.xvref.k[63])=1.531800" in lines
    assert ".ic v(xlane.xdq.vref_e_b)=1.221300" in lines and ".ic v(xlane.xdq.xvref.xdecoder.g[3])=1.264000" in lines
    assert not any("vref_code5" in line or "branch" in line for line in lines)
    assert len(lines) == 64 + 6

    others = ["INCLUDES", "STIMULUS", "STOP", "VDD", "VCTRL", "VBP", "CHANNEL_START", "MUX_START", "SAVES",
              "CHARGES", "VECTORS", "WAVES"]
    text = decks.fill(ROOT / "bench/lane_read.sp", {"VREF_START": start} | {name: "x" for name in others})
    assert "ve5 ve4 ve3 ve2 ve1 ve0" in text and ".ic v(xlane.xdq.vref_b)=1.264200" in text


def test_vref_start_without_the_edge_vref_fails(tmp_path, monkeypatch):
    lane = lane_module()

    def simulate(setup, name, template, fields, includes=None):
        taps = [f"xvref.k[{tap}] = 1.0" for tap in range(64)]
        (setup.folder / fields["TABLE"]).write_text("\n".join(taps + ["vref_b = 1.26"]) + "\n")
        return ""

    monkeypatch.setattr(lane, "simulate", simulate)
    try:
        lane.vref_start(fake_setup(tmp_path, lane), 32, 32)
    except lane.LaneError as error:
        assert "filtered VREFs" in str(error)
    else:
        raise AssertionError("a VREF start without the edge VREF was taken")


def test_lane_needs_the_models_edge_code():
    lane = lane_module()
    log = "\n".join(f"{name} = 9" for name in lane.MODEL_FIGURES) + "\n"
    assert lane.ch.printed_values(log, lane.MODEL_FIGURES, "log")["vref_edge_code"] == 9
    without = log.replace("vref_edge_code = 9\n", "")
    try:
        lane.ch.printed_values(without, lane.MODEL_FIGURES, "log")
    except lane.ch.CharacteriseError as error:
        assert "vref_edge_code" in str(error)
    else:
        raise AssertionError("the lane took a model log without the edge code")
