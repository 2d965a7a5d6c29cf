#!/usr/bin/env python3
"""Trio channel reference in scikit-rf and its fitted SPICE ladder."""

import os

# BLAS is held to one thread whatever the caller set. With two or more threads the ladder fit moves in the
# fifth digit, and the lane's timing with it.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_variable] = "1"

import argparse
import dataclasses
import functools
import json
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls
from skrf.media import DefinedGammaZ0, DistributedCircuit

SPEED_OF_LIGHT = 299792458.0
LOSS_FREQUENCY = 1.25e9
DIELECTRIC_REFERENCE = 1.0e9
SYSTEM_IMPEDANCE = 50.0
WIRES = ("a", "b", "c")

# Djordjevic-Sarkar band
DIELECTRIC_LOW = 1.0e3
DIELECTRIC_HIGH = 1.0e12

# Maxwell capacitance shape, near (A-B, B-C) and far (A-C) neighbours
COUPLING_NEAR = 0.05
COUPLING_FAR = 0.015

# skew lines in front of the coupled part
SKEW_BASE_DELAY = 150e-12
SKEW_LIMIT_PS = 140.0

# ladder size and fit band
LADDER_SECTIONS = 3
LADDER_DELAY = 8e-12
POLES_HZ = (1e7, 7e7, 4e8, 2e9, 8e9, 4e10)
FIT_FREQUENCY = np.concatenate([[1e6, 2e6, 5e6], np.arange(1, 601) * 2e7])
SMALLEST_WEIGHT = 1e-3

# pulse used for the time-domain checks
PULSE_WIDTH = 400e-12
PULSE_EDGE = 20e-12
PULSE_START = 100e-12
PULSE_GRID = np.arange(0, 2001) * 20e6
PULSE_STEP = 1e-12
BENCH_STOP = 8e-9
MATCH_WINDOW = (1e-9, 4e-9)  # before and after the reference peak


@dataclasses.dataclass(frozen=True)
class Section:
    name: str
    length: float  # m
    eps_r: float  # at DIELECTRIC_REFERENCE
    tan_delta: float  # at DIELECTRIC_REFERENCE
    r_dc: float  # ohm/m
    r_skin: float  # ohm/m/sqrt(Hz)


BOARD = Section("board", 0.10, 4.2, 0.020, 9.0, 1.7e-3)
FLEX_TRACE = dict(eps_r=3.4, tan_delta=0.006, r_dc=57.0)

# The 8 dB channel sets the flex skin loss; the 12 dB one lengthens that flex.
VARIANTS = {
    "trio_channel": dict(loss_db=8.0, flex_length=0.20),
    "trio_channel_flex12": dict(loss_db=12.0),
}


# dielectric and conductor

def permittivity(section, frequency):
    """Complex relative permittivity (wideband Debye) and its high-frequency limit."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    omega_low = 2 * np.pi * DIELECTRIC_LOW
    omega_high = 2 * np.pi * DIELECTRIC_HIGH
    span = np.log(omega_high / omega_low)

    def shape(w):
        return np.log((omega_high + 1j * w) / (omega_low + 1j * w)) / span

    reference = shape(2 * np.pi * DIELECTRIC_REFERENCE)
    delta = -section.eps_r * section.tan_delta / reference.imag
    eps_inf = section.eps_r - delta * reference.real
    return eps_inf + delta * shape(omega), eps_inf


def skin_impedance(section, frequency):
    """Series impedance per metre without the external inductance."""
    frequency = np.asarray(frequency, dtype=float)
    return section.r_dc + section.r_skin * np.sqrt(frequency) * (1 + 1j)


# per-unit-length matrices

def capacitance_shape():
    shape = np.eye(3)
    shape[0, 1] = shape[1, 0] = shape[1, 2] = shape[2, 1] = -COUPLING_NEAR
    shape[0, 2] = shape[2, 0] = -COUPLING_FAR
    return shape


def line_matrices(section):
    """C and L per metre at the dielectric reference frequency, homogeneous medium."""
    velocity = SPEED_OF_LIGHT / np.sqrt(section.eps_r)
    shape = capacitance_shape()
    # outer wires get the system impedance as self impedance
    scale = np.linalg.inv(shape)[0, 0] / (SYSTEM_IMPEDANCE * velocity)
    capacitance = scale * shape
    inductance = np.linalg.inv(capacitance) / velocity**2
    return capacitance, inductance


def self_impedance(section):
    """Diagonal of the characteristic impedance matrix at the reference frequency."""
    _, inductance = line_matrices(section)
    velocity = SPEED_OF_LIGHT / np.sqrt(section.eps_r)
    return {wire: float(velocity * inductance[k, k]) for k, wire in enumerate(WIRES)}


def coupling_coefficients():
    capacitance, inductance = line_matrices(BOARD)

    def normalised(matrix, i, j):
        return float(abs(matrix[i, j]) / np.sqrt(matrix[i, i] * matrix[j, j]))

    return {"capacitive_near": normalised(capacitance, 0, 1),
            "capacitive_far": normalised(capacitance, 0, 2),
            "inductive_near": normalised(inductance, 0, 1),
            "inductive_far": normalised(inductance, 0, 2)}


def modes():
    """Orthonormal modal vectors (columns) of the capacitance shape."""
    values, vectors = np.linalg.eigh(capacitance_shape())
    vectors[np.abs(vectors) < 1e-12] = 0.0
    for column in range(3):
        if vectors[np.argmax(np.abs(vectors[:, column])), column] < 0:
            vectors[:, column] *= -1
    return vectors + 0.0, values


def _mode_lc(section, mode):
    capacitance, inductance = line_matrices(section)
    vector = modes()[0][:, mode]
    return vector @ capacitance @ vector, vector @ inductance @ vector


def mode_impedance(section, mode):
    """Lossless modal impedance at high frequency."""
    c_mode, l_mode = _mode_lc(section, mode)
    _, eps_inf = permittivity(section, 1.0)
    return float(np.sqrt(l_mode / (c_mode * eps_inf / section.eps_r)))


# reference networks

def _chain_to_s(chain):
    """6-port S from chain matrices, [V(l), I(l)] = chain [V(0), I(0)]."""
    count = chain.shape[0]
    eye = np.broadcast_to(np.eye(3), (count, 3, 3))
    zero = np.zeros((count, 3, 3))
    voltage = np.concatenate([np.concatenate([eye, zero], axis=2), chain[:, 0:3, :]], axis=1)
    current = np.concatenate([np.concatenate([zero, eye], axis=2), -chain[:, 3:6, :]], axis=1)
    root = 2 * np.sqrt(SYSTEM_IMPEDANCE)
    incident = (voltage + SYSTEM_IMPEDANCE * current) / root
    reflected = (voltage - SYSTEM_IMPEDANCE * current) / root
    return reflected @ np.linalg.inv(incident)


def _network(frequency, s, name=""):
    freq = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    return skrf.Network(frequency=freq, s=s, z0=SYSTEM_IMPEDANCE, name=name)


def coupled_section(section, frequency):
    """6-port of one coupled section, ports A, B, C near then far."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    capacitance, inductance = line_matrices(section)
    eps, _ = permittivity(section, frequency)
    impedance = (skin_impedance(section, frequency)[:, None, None] * np.eye(3)
                 + 1j * omega[:, None, None] * inductance)
    admittance = 1j * omega[:, None, None] * capacitance * (eps / section.eps_r)[:, None, None]
    system = np.zeros((len(frequency), 6, 6), dtype=complex)
    system[:, :3, 3:] = -impedance * section.length
    system[:, 3:, :3] = -admittance * section.length

    chain = np.empty_like(system)
    moving = frequency > 0
    values, vectors = np.linalg.eig(system[moving])
    chain[moving] = vectors @ (np.exp(values)[:, :, None] * np.linalg.inv(vectors))
    # the dc system matrix is nilpotent
    chain[~moving] = np.eye(6) + system[~moving]
    return _network(frequency, _chain_to_s(chain), section.name)


def check_offset(b_offset_ps):
    if not np.isfinite(b_offset_ps) or abs(b_offset_ps) > SKEW_LIMIT_PS:
        raise ValueError(f"b_offset_ps = {b_offset_ps} is outside +-{SKEW_LIMIT_PS:g} ps")


def skew_lines(frequency, b_offset_ps):
    check_offset(b_offset_ps)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    media = DefinedGammaZ0(skrf.Frequency.from_f(frequency, unit="Hz"),
                           z0_port=SYSTEM_IMPEDANCE, z0=SYSTEM_IMPEDANCE,
                           gamma=1j * omega / SPEED_OF_LIGHT)
    delays = {"a": SKEW_BASE_DELAY, "b": SKEW_BASE_DELAY + b_offset_ps * 1e-12,
              "c": SKEW_BASE_DELAY}
    lines = [media.line(SPEED_OF_LIGHT * delays[wire], "m") for wire in WIRES]
    return skrf.network.concat_ports(lines, port_order="second")


def coupled_part(sections, frequency):
    network = coupled_section(sections[0], frequency)
    for section in sections[1:]:
        network = network ** coupled_section(section, frequency)
    return network


def reference_network(sections, frequency, b_offset_ps=100.0):
    """Skew lines, board and flex as one 6-port."""
    return skew_lines(frequency, b_offset_ps) ** coupled_part(sections, frequency)


def wire_loss_db(network, index=0):
    """Single-wire loss of each wire at one frequency point."""
    s = network.s[index]
    return {wire: float(-20 * np.log10(abs(s[3 + k, k]))) for k, wire in enumerate(WIRES)}


def through_loss_db(sections, frequency=LOSS_FREQUENCY):
    """Mean single-wire loss of the coupled part, other wires terminated."""
    return float(np.mean(list(wire_loss_db(coupled_part(sections, [frequency])).values())))


# channel variants

@functools.lru_cache(maxsize=None)
def variant_sections(name):
    if name not in VARIANTS:
        raise ValueError(f"unknown channel {name!r}, expected one of {', '.join(VARIANTS)}")
    variant = VARIANTS[name]
    if name == "trio_channel":
        def flex(r_skin):
            return Section("flex", variant["flex_length"], r_skin=r_skin, **FLEX_TRACE)

        r_skin = brentq(lambda r: through_loss_db((BOARD, flex(r))) - variant["loss_db"],
                        1e-4, 5e-2, xtol=1e-10)
        return (BOARD, flex(r_skin))

    base = variant_sections("trio_channel")[1]

    def flex(length):
        return dataclasses.replace(base, length=length)

    length = brentq(lambda x: through_loss_db((BOARD, flex(x))) - variant["loss_db"],
                    0.05, 2.0, xtol=1e-7)
    return (BOARD, flex(length))


# modal targets

def mode_line(section, mode, frequency):
    """One mode of one section as a scikit-rf distributed line."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("modal lines need frequencies above zero")
    omega = 2 * np.pi * frequency
    c_mode, l_mode = _mode_lc(section, mode)
    eps, _ = permittivity(section, frequency)
    series = skin_impedance(section, frequency)
    media = DistributedCircuit(
        skrf.Frequency.from_f(frequency, unit="Hz"), z0_port=SYSTEM_IMPEDANCE,
        R=series.real, L=l_mode + series.imag / omega,
        C=c_mode * eps.real / section.eps_r, G=-omega * c_mode * eps.imag / section.eps_r)
    return media.line(section.length, "m")


def mode_target(sections, mode, frequency):
    network = mode_line(sections[0], mode, frequency)
    for section in sections[1:]:
        network = network ** mode_line(section, mode, frequency)
    return network


def high_frequency_delay(sections):
    total = 0.0
    for section in sections:
        _, eps_inf = permittivity(section, 1.0)
        total += section.length * np.sqrt(eps_inf) / SPEED_OF_LIGHT
    return total


# ladder

def _abcd(a, b, c, d):
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def _line_abcd(impedance, delay, frequency):
    theta = 2 * np.pi * np.asarray(frequency, dtype=float) * delay
    return _abcd(np.cos(theta) + 0j, 1j * impedance * np.sin(theta),
                 1j * np.sin(theta) / impedance, np.cos(theta) + 0j)


def _s_of_abcd(chain, z0):
    a, b, c, d = chain[..., 0, 0], chain[..., 0, 1], chain[..., 1, 0], chain[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    return ((a + b / z0 - c * z0 - d) / denominator, 2 / denominator,
            (-a + b / z0 - c * z0 + d) / denominator)


@dataclasses.dataclass
class ModeLadder:
    """Symmetric T sections of one mode, then a lossless line."""

    mode: int
    impedance: float
    line_delay: float
    ladder_delay: float
    r_dc: float
    poles: np.ndarray  # rad/s
    series_weights: np.ndarray  # Np
    shunt_weights: np.ndarray  # Np
    sections: int = LADDER_SECTIONS

    def series_branches(self, share):
        """Parallel R-L pairs of a series element holding `share` of the ladder."""
        pairs = []
        for weight, pole in zip(self.series_weights, self.poles):
            if weight >= SMALLEST_WEIGHT:
                resistance = self.impedance * weight * share
                pairs.append((resistance, resistance / pole))
        return pairs

    def shunt_branches(self, share):
        """Series R-C pairs of a shunt element holding `share` of the ladder."""
        pairs = []
        for weight, pole in zip(self.shunt_weights, self.poles):
            if weight >= SMALLEST_WEIGHT:
                resistance = self.impedance / (weight * share)
                pairs.append((resistance, 1 / (pole * resistance)))
        return pairs

    def series_impedance(self, frequency, share):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = s * self.impedance * self.ladder_delay * share + self.r_dc * share
        for resistance, inductance in self.series_branches(share):
            total = total + resistance * s * inductance / (resistance + s * inductance)
        return total

    def shunt_admittance(self, frequency, share):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = s * self.ladder_delay / self.impedance * share
        for resistance, capacitance in self.shunt_branches(share):
            total = total + s * capacitance / (1 + s * resistance * capacitance)
        return total

    def abcd(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        one = np.ones(frequency.shape, dtype=complex)
        zero = np.zeros(frequency.shape, dtype=complex)
        share = 1 / self.sections
        half = _abcd(one, self.series_impedance(frequency, share / 2), zero, one)
        full = _abcd(one, self.series_impedance(frequency, share), zero, one)
        shunt = _abcd(one, zero, self.shunt_admittance(frequency, share), one)
        chain = half @ shunt
        for _ in range(self.sections - 1):
            chain = chain @ full @ shunt
        return chain @ half @ _line_abcd(self.impedance, self.line_delay, frequency)

    def summary(self):
        share = 1 / self.sections
        return {
            "vector": [float(v) for v in modes()[0][:, self.mode]],
            "impedance_ohm": self.impedance,
            "line_delay_ps": self.line_delay * 1e12,
            "ladder_delay_ps": self.ladder_delay * 1e12,
            "sections": self.sections,
            "r_dc_ohm": self.r_dc,
            "pole_hz": [float(p / (2 * np.pi)) for p in self.poles],
            "series_weight_np": [float(w) for w in self.series_weights],
            "shunt_weight_np": [float(w) for w in self.shunt_weights],
            "series_rl_per_section": [[r, l] for r, l in self.series_branches(share)],
            "shunt_rc_per_section": [[r, c] for r, c in self.shunt_branches(share)],
        }


def fit_mode(sections, mode, frequency=FIT_FREQUENCY):
    """Fit one mode's branch weights and line delay to its scikit-rf reference."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    lengths = [section.length for section in sections]
    impedance = float(np.average([mode_impedance(section, mode) for section in sections],
                                 weights=lengths))
    target = mode_target(sections, mode, frequency)
    target.renormalize(impedance)
    s11_target, s21_target, s22_target = target.s[:, 0, 0], target.s[:, 1, 0], target.s[:, 1, 1]
    r_dc = float(sum(section.r_dc * section.length for section in sections))
    poles = 2 * np.pi * np.array(POLES_HZ)
    weight = 1 / np.sqrt(frequency / 1e9 + 0.2)

    # start from the excess propagation beyond the high-frequency delay
    delay = high_frequency_delay(sections)
    phase = np.unwrap(np.angle(s21_target * np.exp(s * delay)))
    excess = -np.log(np.abs(s21_target)) - 1j * phase - r_dc / (2 * impedance)
    basis = s[:, None] / (s[:, None] + poles)
    stacked = np.concatenate([basis.real, basis.imag]) * np.tile(weight, 2)[:, None]
    start, _ = nnls(stacked, np.concatenate([excess.real, excess.imag]) * np.tile(weight, 2))
    start = np.log(np.maximum(start, SMALLEST_WEIGHT))

    count = len(poles)
    line_start = (delay - LADDER_DELAY) * 1e12

    def ladder(x):
        return ModeLadder(mode, impedance, x[0] * 1e-12, LADDER_DELAY, r_dc, poles,
                          np.exp(x[1:1 + count]), np.exp(x[1 + count:]))

    def residual(x):
        s11, s21, s22 = _s_of_abcd(ladder(x).abcd(frequency), impedance)
        parts = [(s21 - s21_target) * weight, 0.3 * (s11 - s11_target) * weight,
                 0.3 * (s22 - s22_target) * weight]
        return np.concatenate([np.concatenate([p.real, p.imag]) for p in parts])

    x0 = np.concatenate([[line_start], start, start])
    lower = np.concatenate([[line_start - 100], np.full(2 * count, np.log(1e-4))])
    upper = np.concatenate([[line_start + 100], np.full(2 * count, np.log(100.0))])
    solution = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac", max_nfev=400)
    if solution.status <= 0:
        raise RuntimeError(f"ladder fit of mode {mode} failed: {solution.message}")
    return ladder(solution.x)


@functools.lru_cache(maxsize=None)
def fit_channel(name):
    sections = variant_sections(name)
    return tuple(fit_mode(sections, mode) for mode in range(3))


def ladder_network(ladders, frequency, b_offset_ps=100.0):
    """6-port of the SPICE model as written: skew lines, modal split, ladders."""
    frequency = np.asarray(frequency, dtype=float)
    vectors, _ = modes()
    modal = np.zeros((len(frequency), 6, 6), dtype=complex)
    for ladder in ladders:
        chain = ladder.abcd(frequency)
        k = ladder.mode
        modal[:, k, k] = chain[:, 0, 0]
        modal[:, k, 3 + k] = chain[:, 0, 1]
        modal[:, 3 + k, k] = chain[:, 1, 0]
        modal[:, 3 + k, 3 + k] = chain[:, 1, 1]
    # ABCD maps the far end to the near end, the chain matrix the other way
    transform = np.zeros((6, 6))
    transform[:3, :3] = vectors
    transform[3:, 3:] = vectors
    chain = np.linalg.inv(transform @ modal @ transform.T)
    return skew_lines(frequency, b_offset_ps) ** _network(frequency, _chain_to_s(chain))


# time domain

def pulse_spectrum(frequency, start=PULSE_START):
    """Spectrum of a 1 V pulse, 400 ps wide at half height with 20 ps edges."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return (PULSE_WIDTH * np.sinc(frequency * PULSE_WIDTH) * np.sinc(frequency * PULSE_EDGE)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_response(transfer, frequency, times, start=PULSE_START):
    """Load voltage behind a 50 ohm source driving the pulse, from S21 on a grid from dc."""
    frequency = np.asarray(frequency, dtype=float)
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), step):
        raise ValueError("pulse_response needs a uniform frequency grid starting at dc")
    points = int(round(1 / (step * PULSE_STEP)))
    # the incident wave is half the open-circuit source voltage
    spectrum = np.asarray(transfer) * pulse_spectrum(frequency, start) / 2
    wave = np.fft.irfft(spectrum, n=points) / PULSE_STEP
    grid = np.arange(points) * PULSE_STEP
    return np.interp(times, grid, wave)


def peak_time(times, values):
    """Time of the largest sample, refined by a parabola through its neighbours."""
    k = int(np.clip(np.argmax(values), 1, len(values) - 2))
    left, middle, right = values[k - 1], values[k], values[k + 1]
    curvature = left - 2 * middle + right
    shift = 0.0 if curvature == 0 else 0.5 * (left - right) / curvature
    return float(times[k] + shift * (times[k + 1] - times[k]))


def pulse_delays(network):
    """Peak delay of each wire's own pulse response, from the pulse centre."""
    times = np.arange(0, 8e-9, PULSE_STEP)
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    result = {}
    for k, wire in enumerate(WIRES):
        wave = pulse_response(network.s[:, 3 + k, k], network.f, times)
        result[wire] = {"delay_ps": (peak_time(times, wave) - centre) * 1e12,
                        "peak_v": float(wave.max())}
    return result


# netlist

def _value(number):
    return f"{number:.6g}"


def _series_lines(ladder, prefix, start, end, share):
    parts = [("L", ladder.impedance * ladder.ladder_delay * share), ("R", ladder.r_dc * share)]
    branches = ladder.series_branches(share)
    nodes = [start] + [f"{prefix}_{k}" for k in range(len(parts) + len(branches) - 1)] + [end]
    lines = []
    for k, (kind, value) in enumerate(parts):
        lines.append(f"{kind}{prefix}_{kind.lower()} {nodes[k]} {nodes[k + 1]} {_value(value)}")
    for k, (resistance, inductance) in enumerate(branches):
        a, b = nodes[len(parts) + k], nodes[len(parts) + k + 1]
        lines.append(f"R{prefix}_s{k} {a} {b} {_value(resistance)}")
        lines.append(f"L{prefix}_s{k} {a} {b} {_value(inductance)}")
    return lines


def _shunt_lines(ladder, prefix, node, share):
    lines = [f"C{prefix} {node} 0 {_value(ladder.ladder_delay / ladder.impedance * share)}"]
    for k, (resistance, capacitance) in enumerate(ladder.shunt_branches(share)):
        lines.append(f"R{prefix}_d{k} {node} {prefix}_d{k} {_value(resistance)}")
        lines.append(f"C{prefix}_d{k} {prefix}_d{k} 0 {_value(capacitance)}")
    return lines


def _converter_lines(vectors, end):
    """Wire voltages from mode voltages, mode currents from wire currents.

    Plain E and F elements are used because POLY sources become XSPICE devices,
    which lower trtol for the whole simulation.
    """
    lines = []
    for index, wire in enumerate(WIRES):
        terms = [k for k in range(3) if vectors[index, k] != 0]
        nodes = [f"{wire}_{end}_e{n}" for n in range(len(terms))] + ["0"]
        if end == "near":
            lines.append(f"V{wire}_{end} {wire}_{end} {nodes[0]} 0")
        else:
            lines.append(f"V{wire}_{end} {nodes[0]} {wire}_out 0")
        for n, k in enumerate(terms):
            lines.append(f"E{wire}_{end}{k + 1} {nodes[n]} {nodes[n + 1]} m{k + 1}_{end} 0 "
                         f"{_value(vectors[index, k])}")
    for k in range(3):
        for index, wire in enumerate(WIRES):
            if vectors[index, k] == 0:
                continue
            # the near end feeds the mode line, the far end draws from it
            pins = f"0 m{k + 1}_{end}" if end == "near" else f"m{k + 1}_{end} 0"
            lines.append(f"F{wire}_m{k + 1}_{end} {pins} V{wire}_{end} "
                         f"{_value(vectors[index, k])}")
    return lines


def subcircuit(name, ladders):
    vectors, _ = modes()
    base = SKEW_BASE_DELAY * 1e12
    lines = [f".subckt {name} a_in b_in c_in a_out b_out c_out params: b_offset_ps=100"]

    lines.append("* skew lines")
    for wire in WIRES:
        delay = f"{{({_value(base)}+b_offset_ps)*1e-12}}" if wire == "b" else f"{_value(base)}p"
        lines.append(f"T{wire}_skew {wire}_in 0 {wire}_near 0 z0={_value(SYSTEM_IMPEDANCE)} "
                     f"td={delay} rel=10")
    lines.append(f"* An offset beyond +-{SKEW_LIMIT_PS:g} ps turns this resistor into nan, "
                 "so ngspice stops instead of running a negative delay.")
    guard = f"{{1e15/sqrt({_value(SKEW_LIMIT_PS)}-abs(b_offset_ps))}}"
    lines.append(f"Rb_offset_range b_near 0 {guard}")

    lines.append("* wires to modes")
    lines += _converter_lines(vectors, "near")

    for ladder in ladders:
        mode = f"m{ladder.mode + 1}"
        count = ladder.sections
        share = 1 / count
        lines.append(f"* mode {ladder.mode + 1} ladder, {ladder.impedance:.2f} ohm")
        nodes = [f"{mode}_near"] + [f"{mode}_{k}" for k in range(1, count + 1)] + [f"{mode}_lad"]
        lines += _series_lines(ladder, f"{mode}_z0", nodes[0], nodes[1], share / 2)
        for k in range(1, count + 1):
            lines += _shunt_lines(ladder, f"{mode}_y{k}", nodes[k], share)
            lines += _series_lines(ladder, f"{mode}_z{k}", nodes[k], nodes[k + 1],
                                   share / 2 if k == count else share)
        lines.append(f"T{mode} {mode}_lad 0 {mode}_far 0 z0={_value(ladder.impedance)} "
                     f"td={_value(ladder.line_delay * 1e12)}p rel=10")

    lines.append("* modes to wires")
    lines += _converter_lines(vectors, "far")
    lines.append(f".ends {name}")
    return lines


def netlist_text():
    lines = ["* Generated by channel/build.py, do not edit.",
             "* Regenerate with: python3 channel/build.py --out build/channel",
             ""]
    for name in VARIANTS:
        sections = variant_sections(name)
        lines.append(f"* {VARIANTS[name]['loss_db']:g} dB at {LOSS_FREQUENCY / 1e9:g} GHz, "
                     + ", ".join(f"{s.name} {s.length * 100:.1f} cm" for s in sections))
        lines += subcircuit(name, fit_channel(name))
        lines.append("")
    return "\n".join(lines)


# summary

def pulse_match(times, reference, wave):
    """Peak, RMS and peak-time error of a pulse response against its reference."""
    peak = reference.max()
    reference_time = peak_time(times, reference)
    window = ((times > reference_time - MATCH_WINDOW[0])
              & (times < reference_time + MATCH_WINDOW[1]))
    rms = np.sqrt(np.mean((wave[window] - reference[window]) ** 2))
    return {"peak_error": float((wave.max() - peak) / peak),
            "rms_error": float(rms / peak),
            "peak_time_error_ps": (peak_time(times, wave) - reference_time) * 1e12}


def summary(netlist, folder):
    result = {"generator": "channel/build.py",
              "loss_frequency_hz": LOSS_FREQUENCY,
              "coupling": coupling_coefficients(),
              "skew_line_delay_ps": {"a": SKEW_BASE_DELAY * 1e12,
                                     "b": f"{SKEW_BASE_DELAY * 1e12:g} + b_offset_ps",
                                     "c": SKEW_BASE_DELAY * 1e12},
              "pulse": {"width_ps": PULSE_WIDTH * 1e12, "edge_ps": PULSE_EDGE * 1e12,
                        "b_offset_ps": 100.0,
                        "match_window_ps": [-MATCH_WINDOW[0] * 1e12, MATCH_WINDOW[1] * 1e12]},
              "variants": {}}
    cases = [BenchCase(f"{name}_{wire}", name, 100, wire) for name in VARIANTS for wire in WIRES]
    # S-parameter port of each victim of wire A
    victims = {"b_in": 1, "c_in": 2, "b_out": 4, "c_out": 5}
    probes = [(f"{name}_a", victim) for name in VARIANTS for victim in victims]
    times, waves, loss = run_bench(netlist, cases, folder, probes)
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2

    for name in VARIANTS:
        sections = variant_sections(name)
        ladders = fit_channel(name)
        reference = reference_network(sections, PULSE_GRID)
        simulated = {"loss_db": {}, "pulse_peak": {}, "pulse_match": {}}
        for k, wire in enumerate(WIRES):
            wave = waves[f"{name}_{wire}"]
            expected = pulse_response(reference.s[:, 3 + k, k], reference.f, times)
            simulated["loss_db"][wire] = loss[f"{name}_{wire}"]
            simulated["pulse_peak"][wire] = {"delay_ps": (peak_time(times, wave) - centre) * 1e12,
                                             "peak_v": float(wave.max())}
            simulated["pulse_match"][wire] = pulse_match(times, expected, wave)
        simulated["crosstalk_from_a_mv"] = {
            victim: {"reference": float(1e3 * np.max(np.abs(
                         pulse_response(reference.s[:, port, 0], reference.f, times)))),
                     "ngspice": float(1e3 * np.max(np.abs(waves[f"{name}_a_{victim}"])))}
            for victim, port in victims.items()}
        result["variants"][name] = {
            "sections": [dict(dataclasses.asdict(s), z_self_ohm=self_impedance(s))
                         for s in sections],
            "loss_db": {
                "reference": wire_loss_db(reference_network(sections, [LOSS_FREQUENCY])),
                "ladder": wire_loss_db(ladder_network(ladders, [LOSS_FREQUENCY]))},
            "pulse_peak": {"reference": pulse_delays(reference),
                           "ladder": pulse_delays(ladder_network(ladders, PULSE_GRID))},
            "ngspice": simulated,
            "modes": [ladder.summary() for ladder in ladders],
        }
    return result


# ngspice benches and plot

def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    path = pathlib.Path(folder) / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


@dataclasses.dataclass(frozen=True)
class BenchCase:
    """One channel instance with a 50 ohm source on one wire and 50 ohm everywhere else."""

    name: str
    channel: str
    b_offset_ps: float
    driven: str


def _instance_lines(case, source):
    lines = []
    for wire in WIRES:
        near = source if wire == case.driven else "0"
        lines.append(f"R{case.name}_{wire}_in {near} {case.name}_{wire}_in 50")
        lines.append(f"R{case.name}_{wire}_out {case.name}_{wire}_out 0 50")
    pins = " ".join([f"{case.name}_{wire}_in" for wire in WIRES]
                    + [f"{case.name}_{wire}_out" for wire in WIRES])
    lines.append(f"X{case.name} {pins} {case.channel} b_offset_ps={_value(case.b_offset_ps)}")
    return lines


def bench_deck(netlist, cases, tran_file, ac_file, victims=()):
    """Pulse and 1.25 GHz ac bench; victims are extra (case name, node suffix) probes."""
    edge = _value(PULSE_EDGE)
    lines = ["trio channel pulse and loss bench", f".include {netlist}",
             f"Vpulse src 0 dc 0 ac 1 pulse(0 1 {_value(PULSE_START)} {edge} {edge} "
             f"{_value(PULSE_WIDTH - PULSE_EDGE)} 1)"]
    for case in cases:
        lines += _instance_lines(case, "src")
    probes = [f"{case.name}_{case.driven}_out" for case in cases]
    probes += [f"{name}_{suffix}" for name, suffix in victims]
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"ac lin 1 {_value(LOSS_FREQUENCY)} {_value(LOSS_FREQUENCY)}",
              f"wrdata {ac_file} " + " ".join(f"db(2*v({node}))" for node in probes[:len(cases)]),
              f"tran 1p {_value(BENCH_STOP)} 0 2p",
              f"wrdata {tran_file} " + " ".join(f"v({node})" for node in probes),
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_bench(netlist, cases, folder, victims=()):
    """Waves on a 1 ps grid and 1.25 GHz loss of each case, from one ngspice run."""
    folder = pathlib.Path(folder)
    tran_file, ac_file = folder / "bench_tran.txt", folder / "bench_ac.txt"
    run_ngspice(bench_deck(pathlib.Path(netlist).resolve(), cases, tran_file, ac_file, victims),
                folder)
    tran = np.loadtxt(tran_file, ndmin=2)
    ac = np.loadtxt(ac_file, ndmin=2)
    keys = [case.name for case in cases] + [f"{name}_{suffix}" for name, suffix in victims]
    if tran.shape[1] != 1 + len(keys) or ac.shape[1] != 1 + len(cases):
        raise RuntimeError(f"unexpected ngspice output in {folder}")
    times = np.arange(0, BENCH_STOP, PULSE_STEP)
    waves = {key: np.interp(times, tran[:, 0], tran[:, 1 + k]) for k, key in enumerate(keys)}
    loss = {case.name: float(-ac[0, 1 + k]) for k, case in enumerate(cases)}
    return times, waves, loss


def sweep_deck(netlist, output, start=10e6, stop=5e9, points=500):
    lines = ["trio channel loss sweep", f".include {netlist}", "Vsweep src 0 dc 0 ac 1"]
    cases = [BenchCase(f"v{k}", name, 100, "a") for k, name in enumerate(VARIANTS)]
    for case in cases:
        lines += _instance_lines(case, "src")
    vectors = " ".join(f"db(2*v({case.name}_a_out))" for case in cases)
    lines += [".control", "set num_threads=1", f"ac lin {points} {start:g} {stop:g}",
              "set wr_singlescale", f"wrdata {output} {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def ladder_sweep(netlist):
    """Wire A loss of each variant from an ngspice ac run of the netlist."""
    with tempfile.TemporaryDirectory(prefix="trio_channel_") as folder:
        output = pathlib.Path(folder) / "sweep.txt"
        run_ngspice(sweep_deck(pathlib.Path(netlist).resolve(), output), folder)
        data = np.loadtxt(output)
    return data[:, 0], {name: -data[:, 1 + k] for k, name in enumerate(VARIANTS)}


def write_plot(path, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, ladder = ladder_sweep(netlist)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, colour in zip(VARIANTS, ("tab:blue", "tab:orange")):
        reference = coupled_part(variant_sections(name), frequency)
        loss = -20 * np.log10(np.abs(reference.s[:, 3, 0]))
        label = f"{VARIANTS[name]['loss_db']:g} dB channel"
        axes.plot(frequency / 1e9, -loss, color=colour, lw=1.6, label=f"{label}, reference")
        axes.plot(frequency / 1e9, -ladder[name], color="black", lw=0.9, ls="--",
                  label="ladder, ngspice ac" if name == "trio_channel" else None)
    axes.axvline(LOSS_FREQUENCY / 1e9, color="grey", lw=0.8, ls=":")
    axes.text(LOSS_FREQUENCY / 1e9 + 0.05, -2, "1.25 GHz", color="grey", fontsize=8)
    axes.set_xlim(0, frequency[-1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Wire A S21 (dB)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Write the trio channel netlist, its summary and its loss plot.")
    parser.add_argument("--out", type=pathlib.Path,
                        help="folder for trio_channel.spice and channel_summary.json")
    parser.add_argument("--plot", type=pathlib.Path, help="PNG file for the loss plot")
    arguments = parser.parse_args(argv)
    if arguments.out is None and arguments.plot is None:
        parser.error("nothing to do, give --out, --plot or both")
    if arguments.out is not None and arguments.out.exists() and not arguments.out.is_dir():
        parser.error(f"--out {arguments.out} exists and is not a folder")
    if arguments.plot is not None and arguments.plot.suffix.lower() != ".png":
        parser.error(f"--plot {arguments.plot} must name a .png file")
    return arguments


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    with tempfile.TemporaryDirectory(prefix="trio_channel_") as scratch:
        folder = arguments.out if arguments.out is not None else pathlib.Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "trio_channel.spice"
        netlist.write_text(netlist_text())
        if arguments.out is not None:
            report = summary(netlist, scratch)
            (folder / "channel_summary.json").write_text(json.dumps(report, indent=2) + "\n")
        if arguments.plot is not None:
            write_plot(arguments.plot, netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
