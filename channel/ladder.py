import functools
import math
from dataclasses import dataclass, replace

import numpy as np
import skrf
from scipy import linalg, optimize

# TARGETS
# Loss is the victim's |S21| and FEXT is |S(vf, an)|, both between 50 ohm ports on the bare
# line with every other port in 50 ohm. The pads at both ends belong to the lane, not here.
FIT_FREQUENCY = 500e6
LOSS_TARGET_DB = 6.0
FEXT_TARGET_DB = -22.0
PORT_OHMS = 50.0

# SECTION CORNERS
# The top skin corner sits far above the band so that R keeps rising through 5 GHz.
SKIN_CORNERS = np.logspace(np.log10(3e6), np.log10(3e10), 5)
DIELECTRIC_CORNERS = np.logspace(8, 10, 3)

MAX_SEGMENT_DELAY = 7.5e-12  # phase delay of one segment at 500 MHz


class ModelError(Exception):
    pass


# SECTION FITS

def section_response(f, corners):
    ratio = 1j * np.asarray(f, dtype=float)[:, None] / corners
    return ratio / (1 + ratio)


@functools.lru_cache
def skin_weights(onset):
    # R-L sections whose real parts follow Re sqrt(1 + j f/onset) - 1, relative error weighted
    f = np.logspace(5, 11, 400)
    target = np.sqrt(1 + 1j * f / onset)
    shape = section_response(f, SKIN_CORNERS).real / np.abs(target)[:, None]
    weights, _ = optimize.nnls(shape, (target.real - 1) / np.abs(target))
    return weights


@functools.lru_cache
def dielectric_weights():
    # R-C sections whose conductance rises in proportion to f
    f = np.logspace(7.5, 10.3, 300)
    shape = section_response(f, DIELECTRIC_CORNERS).real / f[:, None]
    weights, _ = optimize.nnls(shape, np.ones_like(f))
    return weights


# PER-UNIT-LENGTH MODEL

@dataclass(frozen=True)
class Channel:
    length: float = 0.08                 # m
    impedance: float = 37.0              # ohm, lossless, so that |Zc| is 50 ohm at 1 GHz
    delay: float = 500e-12               # s, lossless delay of the same L and C
    dc_resistance: float = 2.0           # ohm, whole line
    skin_onset: float = 1e6              # Hz
    skin_resistance: float = 2.0         # ohm, scale of the sqrt(f) part, fitted
    loss_tangent: float = 0.02
    inductive_coupling: float = 0.3      # Lm / L to each neighbour, fitted
    coupling_ratio: float = 0.1          # capacitive over inductive coupling
    segments: int = 100

    @property
    def inductance(self):
        return self.impedance * self.delay / self.length

    @property
    def capacitance(self):
        return self.delay / (self.impedance * self.length)

    @property
    def capacitive_coupling(self):
        return self.coupling_ratio * self.inductive_coupling

    @property
    def skin_sections(self):
        resistance = self.skin_resistance * skin_weights(self.skin_onset) / self.length
        return resistance, SKIN_CORNERS

    @property
    def dielectric_sections(self):
        slope = 2 * math.pi * self.capacitance * self.loss_tangent
        return slope * dielectric_weights(), DIELECTRIC_CORNERS

    def series(self, f):
        f = np.asarray(f, dtype=float)
        resistance, corners = self.skin_sections
        internal = self.dc_resistance / self.length + section_response(f, corners) @ resistance
        return internal + 2j * math.pi * f * self.inductance

    def shunt(self, f):
        f = np.asarray(f, dtype=float)
        conductance, corners = self.dielectric_sections
        return section_response(f, corners) @ conductance + 2j * math.pi * f * self.capacitance

    def impedance_matrix(self, f):
        f = np.asarray(f, dtype=float)
        neighbours = np.array([[0, 1, 0], [1, 0, 1], [0, 1, 0]])
        mutual = self.inductive_coupling * self.inductance * neighbours
        return (self.series(f)[:, None, None] * np.eye(3)
                + 2j * math.pi * f[:, None, None] * mutual)

    def admittance_matrix(self, f):
        f = np.asarray(f, dtype=float)
        neighbours = np.array([[0, 1, 0], [1, 0, 1], [0, 1, 0]])
        mutual = -self.capacitive_coupling * self.capacitance * neighbours
        return (self.shunt(f)[:, None, None] * np.eye(3)
                + 2j * math.pi * f[:, None, None] * mutual)


# REFERENCE NETWORKS

def line_admittance(impedance, admittance, length):
    # chain matrix of the multiconductor line, then Y with near ends first and far ends next
    n = impedance.shape[0]
    zero = np.zeros((n, n))
    chain = linalg.expm(length * np.block([[zero, -impedance], [-admittance, zero]]))
    p11, p12, p21, p22 = chain[:n, :n], chain[:n, n:], chain[n:, :n], chain[n:, n:]
    p12_inv = np.linalg.inv(p12)
    return np.block([[-p12_inv @ p11, p12_inv],
                     [-p21 + p22 @ p12_inv @ p11, -p22 @ p12_inv]])


def coupled_network(channel, f):
    f = np.asarray(f, dtype=float)
    z = channel.impedance_matrix(f)
    y = channel.admittance_matrix(f)
    yp = np.array([line_admittance(z[i], y[i], channel.length) for i in range(len(f))])
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                        s=skrf.network.y2s(yp, z0=PORT_OHMS), z0=PORT_OHMS, name="chan3")


def single_network(channel, f):
    f = np.asarray(f, dtype=float)
    omega = 2 * math.pi * f
    z = channel.series(f)
    y = channel.shunt(f)
    media = skrf.media.DistributedCircuit(
        frequency=skrf.Frequency.from_f(f, unit="hz"), z0_port=PORT_OHMS,
        R=z.real, L=z.imag / omega, G=y.real, C=y.imag / omega)
    return media.line(channel.length, unit="m", name="chanck")


def db(value):
    return 20 * np.log10(np.abs(value))


def fit_figures(channel, f=FIT_FREQUENCY):
    s = coupled_network(channel, [f]).s[0]
    return -db(s[4, 1]), db(s[4, 0])


def phase_delay(channel, f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    gamma = np.sqrt(channel.series(f) * channel.shunt(f))
    return gamma.imag * channel.length / (2 * math.pi * f)


# FIT

def fit_channel(base=None):
    base = base or Channel()

    def error(x):
        trial = replace(base, skin_resistance=x[0], inductive_coupling=x[1])
        loss, fext = fit_figures(trial)
        return [loss - LOSS_TARGET_DB, fext - FEXT_TARGET_DB]

    start = [base.skin_resistance, base.inductive_coupling]
    solution, info, status, message = optimize.fsolve(error, start, full_output=True, xtol=1e-10)
    if status != 1 or np.max(np.abs(info["fvec"])) > 1e-6:
        raise ModelError(f"the channel fit did not converge: {message}")
    fitted = replace(base, skin_resistance=float(solution[0]),
                     inductive_coupling=float(solution[1]))

    # The inductance matrix of three lines stays positive only for kL under 0.707.
    if not 0 < fitted.inductive_coupling < 0.5 or fitted.skin_resistance <= 0:
        raise ModelError(f"the fit left the physical range: {fitted}")

    segments = math.ceil(phase_delay(fitted, FIT_FREQUENCY)[0] / MAX_SEGMENT_DELAY)
    return replace(fitted, segments=segments)


# SPICE LADDER

def number(value):
    return f"{value:.6g}"


class Ladder:
    def __init__(self, channel):
        self.channel = channel
        step = channel.length / channel.segments
        self.resistance = channel.dc_resistance / channel.segments
        self.inductance = channel.inductance * step
        self.capacitance = channel.capacitance * step
        self.mutual = channel.capacitive_coupling * self.capacitance
        skin, skin_corners = channel.skin_sections
        self.skin = [(r * step, r * step / (2 * math.pi * corner))
                     for r, corner in zip(skin, skin_corners) if r > 0]
        conductance, dielectric_corners = channel.dielectric_sections
        self.dielectric = [(1 / (g * step), g * step / (2 * math.pi * corner))
                           for g, corner in zip(conductance, dielectric_corners) if g > 0]

    def arm(self, name, start, end, scale):
        nodes = [start] + [f"{name}_{i}" for i in range(len(self.skin) + 1)] + [end]
        lines = [f"R{name} {nodes[0]} {nodes[1]} {number(self.resistance * scale)}",
                 f"L{name} {nodes[1]} {nodes[2]} {number(self.inductance * scale)}"]
        for i, (r, l) in enumerate(self.skin):
            lines.append(f"R{name}k{i} {nodes[i + 2]} {nodes[i + 3]} {number(r * scale)}")
            lines.append(f"L{name}k{i} {nodes[i + 2]} {nodes[i + 3]} {number(l * scale)}")
        return lines

    def shunt(self, name, node, ground):
        lines = [f"C{name} {node} ref {number(ground)}"]
        for i, (r, c) in enumerate(self.dielectric):
            lines.append(f"R{name}d{i} {node} {name}_d{i} {number(r)}")
            lines.append(f"C{name}d{i} {name}_d{i} ref {number(c)}")
        return lines

    def lines(self, names, near, far, coupled):
        # Symmetric T sections: half arms at the ports, full arms between the shunt nodes.
        count = self.channel.segments
        out = []

        # series arms
        for name, start, end in zip(names, near, far):
            for k in range(count + 1):
                left = start if k == 0 else f"{name}{k}"
                right = end if k == count else f"{name}{k + 1}"
                scale = 0.5 if k in (0, count) else 1.0
                out += self.arm(f"{name}{k}s", left, right, scale)

        # shunt nodes
        for k in range(1, count + 1):
            for index, name in enumerate(names):
                neighbours = (2 if index == 1 else 1) if coupled else 0
                out += self.shunt(f"{name}{k}g", f"{name}{k}",
                                  self.capacitance - neighbours * self.mutual)
            if coupled:
                out.append(f"C{names[0]}{k}m {names[0]}{k} {names[1]}{k} {number(self.mutual)}")
                out.append(f"C{names[2]}{k}m {names[2]}{k} {names[1]}{k} {number(self.mutual)}")

        # mutual inductance, victim to each aggressor only
        if coupled:
            coupling = number(self.channel.inductive_coupling)
            for k in range(count + 1):
                out.append(f"K{names[0]}{k} L{names[0]}{k}s L{names[1]}{k}s {coupling}")
                out.append(f"K{names[2]}{k} L{names[2]}{k}s L{names[1]}{k}s {coupling}")
        return out


def spice_text(channel, generator):
    ladder = Ladder(channel)
    head = [
        f"* generated by {generator}, do not edit",
        f"* {channel.segments} segments, {channel.impedance:.0f} ohm and "
        f"{channel.delay * 1e12:.0f} ps without the skin and dielectric sections, "
        f"kL {channel.inductive_coupling:.4f}, kC {channel.capacitive_coupling:.4f}",
        f"* fitted to {LOSS_TARGET_DB:g} dB victim loss and {FEXT_TARGET_DB:g} dB FEXT from one "
        f"aggressor at {FIT_FREQUENCY / 1e6:.0f} MHz, 50 ohm ports on the bare line",
        "",
        ".subckt chan3 an vn bn af vf bf ref",
        *ladder.lines(["a", "v", "b"], ["an", "vn", "bn"], ["af", "vf", "bf"], coupled=True),
        ".ends chan3",
        "",
        ".subckt chanck tn cn tf cf ref",
        *ladder.lines(["t", "c"], ["tn", "cn"], ["tf", "cf"], coupled=False),
        ".ends chanck",
        "",
    ]
    return "\n".join(head)
