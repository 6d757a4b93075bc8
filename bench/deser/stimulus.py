#!/usr/bin/env python3
import pathlib

UI = 1000.0             # ps
TAP = 125.0             # ps
EDGE = 40.0             # ps
HIGH = 500.0            # ps
FIRST_EDGE = 3000.0     # ps, tap 9 edge 0
DATA_LEAD = 650.0       # ps, d changes this long before the sck edge that shifts it in
EDGE_LEAD = 500.0       # ps, the edge sample changes this much earlier than d
RESET_TAP = 9

# TAP PLAN
# Tap 9 through the release, up to 14, down to 0, one step every CK250 cycle.
FIRST_STEP = 32e3       # ps
STEP = 4e3              # ps
PLAN = [1] * 5 + [-1] * 14 + [0]
STOP = FIRST_STEP + len(PLAN) * STEP


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def tap_at(time):
    tap = RESET_TAP
    for index, move in enumerate(PLAN):
        if time >= FIRST_STEP + index * STEP:
            tap += move
    return tap


def rising_edges():
    edges = []
    index = 0
    while True:
        nominal = FIRST_EDGE + index * UI
        if nominal > STOP + UI:
            return edges
        edges.append(nominal + (tap_at(nominal) - RESET_TAP) * TAP)
        index += 1


def pwl(points):
    lines = []
    for position in range(0, len(points), 4):
        chunk = points[position:position + 4]
        lines.append("+ " + " ".join(f"{time:.0f}p {level}" for time, level in chunk))
    return "\n".join(lines)


def clock_source(edges):
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0), (edge + EDGE / 2, "{vdd}"),
                   (edge + HIGH - EDGE / 2, "{vdd}"), (edge + HIGH + EDGE / 2, 0)]
    return f"Vsck sck_src 0 PWL(\n{pwl(points)})"


def data_source(name, node, edges, bits, lead):
    points = [(0.0, 0)]
    level = 0
    for edge, bit in zip(edges, bits):
        change = edge - lead
        if bit != level and change - EDGE / 2 > points[-1][0]:
            new = "{vdd}" if bit else 0
            old = 0 if bit else "{vdd}"
            points += [(change - EDGE / 2, old), (change + EDGE / 2, new)]
            level = bit
    return f"V{name} {node} 0 PWL(\n{pwl(points)})"


def main():
    edges = rising_edges()
    bits = prbs7(len(edges))
    text = [
        "* written by bench/deser/stimulus.py",
        f".param stop_time={STOP * 1e-12:.6e} first_edge={FIRST_EDGE * 1e-12:.6e}",
        f".param first_step={FIRST_STEP * 1e-12:.6e}",
        clock_source(edges),
        data_source("d", "d_src", edges, bits, DATA_LEAD),
        data_source("e", "e_src", edges, bits, DATA_LEAD + EDGE_LEAD),
    ]
    path = pathlib.Path(__file__).with_name("stimulus.spice")
    path.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
