"""Behavioural model of Akarel, built from the parameters of its blocks.

The summing point is the pair of folding nodes. Gm1 drives them from the
bridge, Gm2 from the gain network, and the output stage turns what is left
into the output through its transimpedance Zt. Every current there uses one
convention, half the difference of the currents into foldp and foldn, so
Gm1, Gm2, Zt, the noise currents and the supply couplings combine directly.
"""

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHOPPER_FREQUENCY = 20e3

# the bench bridge: four equal arms on the supply
BRIDGE_ARM = 10e3

# gain - 1 of each branch of the gain network, code bits g0 to g3, and the base
BASE_WEIGHT = 19
BRANCH_WEIGHTS = (30, 80, 180, 10)


def design_gain(code):
    """1 + 2Rf/Rc as the code's branches add it up."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    return 1 + BASE_WEIGHT + sum(weight * on for weight, on in zip(BRANCH_WEIGHTS, bits))


def code_name(code):
    return format(code, "04b")


@dataclass
class NoiseSource:
    """A noise density white + flicker/f, and whether a chopper modulates it."""

    white: float
    flicker: float = 0.0
    chopped: bool = False

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white + self.flicker / frequency


@dataclass
class Blocks:
    """Parameters of the blocks at one corner, from their own simulations.

    gm1, gm2: transconductances at low frequency (S). transfer: the DC input sweep (V) and each
    transconductor's folding-node current over it (A). zt_frequency, zt: the
    output stage's transimpedance with its real load (ohm, complex).
    beta: feedback factor of the gain network for each code 0 to 15.
    fold_noise: current-noise densities at the folding nodes (A^2/Hz) by
    source. network_noise: voltage-noise density at fbp, fbn (V^2/Hz) for each
    code. hold_output, hold_current: the differential folding-node current
    that the output stage needs to hold each differential output, loaded by
    the gain network. supply_frequency: the frequencies of the supply sweep, at which
    sweep_gm1 and sweep_gm2 hold the transconductances and supply_input,
    supply_output and supply_network what a volt of supply ripple does:
    a folding-node current, a differential output of the stage alone, and a
    voltage at Gm2's gates. raw_offset_sigma and unchopped_offset_sigma: the
    input-referred 1 sigma of the transconductors' offset before chopping and
    of the part that chopping leaves, from the kit's threshold mismatch.
    """

    temperature: float
    gm1: float
    gm2: float
    transfer_input: np.ndarray
    transfer_gm1: np.ndarray
    transfer_gm2: np.ndarray
    zt_frequency: np.ndarray
    zt: np.ndarray
    beta: dict
    fold_noise: dict
    network_noise: dict
    hold_output: np.ndarray
    hold_current: np.ndarray
    supply_frequency: np.ndarray
    sweep_gm1: np.ndarray
    sweep_gm2: np.ndarray
    supply_input: np.ndarray
    supply_output: np.ndarray
    supply_network: np.ndarray
    raw_offset_sigma: float = 0.0
    unchopped_offset_sigma: float = 0.0
    extra: dict = field(default_factory=dict)

    def transimpedance(self, frequency):
        """Zt at any frequency, interpolated in magnitude and phase on the log axis."""
        log_f = np.log(self.zt_frequency)
        magnitude = np.exp(np.interp(np.log(frequency), log_f, np.log(np.abs(self.zt))))
        phase = np.interp(np.log(frequency), log_f, np.unwrap(np.angle(self.zt)))
        return magnitude * np.exp(1j * phase)


# parameter files

COMPLEX_FIELDS = ("zt", "supply_input", "supply_output", "supply_network", "sweep_gm1", "sweep_gm2")


def save_blocks(blocks, path):
    """Write the parameters as JSON, complex arrays as [real, imaginary] pairs."""
    data = {}
    for item in fields(blocks):
        value = getattr(blocks, item.name)
        if item.name in COMPLEX_FIELDS:
            value = [[float(x.real), float(x.imag)] for x in np.asarray(value, complex)]
        elif isinstance(value, np.ndarray):
            value = value.tolist()
        elif item.name == "fold_noise":
            value = {name: vars(source) for name, source in value.items()}
        data[item.name] = value
    Path(path).write_text(json.dumps(data, indent=1))


def load_blocks(path):
    data = json.loads(Path(path).read_text())
    for name in COMPLEX_FIELDS:
        data[name] = np.array([complex(*pair) for pair in data[name]])
    for name in ("transfer_input", "transfer_gm1", "transfer_gm2", "zt_frequency", "hold_output", "hold_current",
                 "supply_frequency"):
        data[name] = np.array(data[name])
    for name in ("beta", "network_noise"):
        data[name] = {int(code): value for code, value in data[name].items()}
    data["fold_noise"] = {name: NoiseSource(**source) for name, source in data["fold_noise"].items()}
    return Blocks(**data)


# gain

def loop_gain(blocks, code, frequency):
    """T = beta Gm2 Zt, the loop gain of the differential loop."""
    return blocks.beta[code] * blocks.gm2 * blocks.transimpedance(frequency)


def dc_transimpedance(blocks):
    """|Zt| at DC, from the two lowest points of the sweep through one pole."""
    (f1, f2), (m1, m2) = blocks.zt_frequency[:2], np.abs(blocks.zt[:2])
    inverse_square = (m1 ** 2 - m2 ** 2) / (m2 ** 2 * f2 ** 2 - m1 ** 2 * f1 ** 2)
    if not inverse_square > 0:
        return float(m1)
    return float(m1 * math.sqrt(1 + f1 ** 2 * inverse_square))


def dc_loop_gain(blocks, code):
    return blocks.beta[code] * blocks.gm2 * dc_transimpedance(blocks)


def gain(blocks, code):
    """(Gm1/Gm2)(1 + 2Rf/Rc) less the share that the finite loop gain leaves."""
    loop = dc_loop_gain(blocks, code)
    return (blocks.gm1 / blocks.gm2) / blocks.beta[code] * loop / (1 + loop)


def gain_error_pct(blocks, code):
    return (gain(blocks, code) / design_gain(code) - 1) * 100


def output_for_input(blocks, code, vin):
    """Differential output for a DC differential input, with both transconductors' compression.

    The loop sets Gm2's folding-node current equal to Gm1's, less the small
    current that the output stage needs to hold that output:
    I2(beta vout) + Ihold(vout) = I1(vin). Ihold grows fast where the output
    stage runs out of swing.
    """
    source = np.interp(vin, blocks.transfer_input, blocks.transfer_gm1)
    beta = blocks.beta[code]
    low = max(blocks.transfer_input[0] / beta, blocks.hold_output[0])
    high = min(blocks.transfer_input[-1] / beta, blocks.hold_output[-1])

    def balance(vout):
        held = np.interp(vout, blocks.hold_output, blocks.hold_current)
        return np.interp(beta * vout, blocks.transfer_input, blocks.transfer_gm2) + held - source

    if balance(low) * balance(high) > 0:
        raise ValueError(f"input {vin:g} V lies outside the swept range of the transconductors or the output stage")
    return brentq(balance, low, high, xtol=1e-12)


def linearity(blocks, code, full_scale_in, points=41):
    """Input sweep over +-full_scale_in: output, and its deviation from the
    straight line through both ends as a share of the full-scale output."""
    vin = np.linspace(-full_scale_in, full_scale_in, points)
    vout = np.array([output_for_input(blocks, code, value) for value in vin])
    line = vout[0] + (vout[-1] - vout[0]) * (vin - vin[0]) / (vin[-1] - vin[0])
    return vin, vout, (vout - line) / (0.5 * (vout[-1] - vout[0])) * 100


def full_scale_input(code):
    """+-10 mV up to gain 100, +-2 V differential output above it."""
    return 10e-3 if design_gain(code) <= 100 else 2.0 / design_gain(code)


# noise

def bridge_noise(blocks):
    """4kTR of the bridge seen differentially: two arms in parallel on each side."""
    return 4 * BOLTZMANN * blocks.temperature * 2 * (BRIDGE_ARM / 2)


def noise_budget(blocks, code, frequency):
    """Input-referred noise density (V^2/Hz) of each source, choppers held.

    A folding-node current counts against Gm1; the gain network's voltage at
    Gm2's gates counts against Gm1/Gm2.
    """
    budget = {"bridge": bridge_noise(blocks)}
    for name, source in blocks.fold_noise.items():
        budget[name] = source.density(frequency) / blocks.gm1 ** 2
    budget["gain network"] = blocks.network_noise[code] * (blocks.gm2 / blocks.gm1) ** 2
    return budget


def input_noise(blocks, code, frequency):
    """Total input-referred noise density (V/rtHz), choppers held."""
    return math.sqrt(sum(float(value) for value in noise_budget(blocks, code, frequency).values()))


def chopped_noise(blocks, code, frequency, harmonics=199):
    """Input-referred density (V/rtHz) with the choppers running.

    A chopped source is multiplied by a +-1 square wave, whose odd harmonics
    k carry 4/(pi k)^2 of the power each way, so white noise keeps its level
    and flicker moves to the chopper frequency and its odd harmonics.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    total = np.full(frequency.shape, bridge_noise(blocks) + blocks.network_noise[code] * (blocks.gm2 / blocks.gm1) ** 2)
    for source in blocks.fold_noise.values():
        if not source.chopped:
            total = total + source.density(frequency) / blocks.gm1 ** 2
            continue
        folded = np.zeros(frequency.shape)
        for k in range(1, harmonics + 1, 2):
            weight = 4 / (math.pi * k) ** 2
            below = np.maximum(np.abs(frequency - k * CHOPPER_FREQUENCY), 1.0)
            folded += weight * (source.density(below) + source.density(frequency + k * CHOPPER_FREQUENCY))
        total = total + folded / blocks.gm1 ** 2
    return np.sqrt(total)


# offset and ripple

def closed_loop_bandwidth(blocks, code):
    """Frequency at which the loop gain falls to one."""
    frequency = blocks.zt_frequency
    magnitude = np.abs(loop_gain(blocks, code, frequency))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross one inside the transimpedance sweep")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))


def ripple_amplitude(blocks, code, raw_offset):
    """Peak of the output ripple: the square wave +-G Vos_raw through the closed loop's pole.

    A square wave of half-period T/2 through a pole of time constant tau
    settles to a triangle-like wave whose peak is G Vos tanh(T/(4 tau)).
    """
    tau = 1 / (2 * math.pi * closed_loop_bandwidth(blocks, code))
    half_period = 0.5 / CHOPPER_FREQUENCY
    return gain(blocks, code) * abs(raw_offset) * math.tanh(half_period / (2 * tau))


def residual_offset(unchopped, raw_offset=0.0, duty_error=0.0, injection=0.0):
    """Input offset left after chopping (V).

    The part made after CH3 and CH4 is not modulated and stays whole. The raw
    offset averages out except for the clock's duty error (high time less low
    time over the period), and the charge that CH1 injects at each edge
    drives a mean current through the bridge's source resistance.
    """
    return unchopped + duty_error * raw_offset + injection


def injection_offset(charge_mismatch, source_resistance=BRIDGE_ARM / 2):
    """Offset from CH1's charge mismatch: two edges a period into the bridge arms."""
    return 2 * CHOPPER_FREQUENCY * charge_mismatch * 2 * source_resistance


# supply rejection

def psrr_held_db(blocks):
    """Input-referred rejection over the supply sweep with the choppers held.

    Every path ends as a current at the folding nodes: the input stage's
    directly, the output stage's through its transimpedance, the gain
    network's through Gm2. Signal and ripple then see the same loop.
    """
    zt = blocks.transimpedance(blocks.supply_frequency)
    current = blocks.supply_input + blocks.supply_output / zt - blocks.sweep_gm2 * blocks.supply_network
    return 20 * np.log10(np.abs(blocks.sweep_gm1) / np.abs(current))


def psrr_chopped_db(blocks, duty_error=0.0):
    """Input-referred rejection over the supply sweep with the choppers running.

    The input stage's and the network's ripple currents are chopped away but
    for the clock's duty error, and the output stage's are not chopped.
    """
    zt = blocks.transimpedance(blocks.supply_frequency)
    chopped = blocks.supply_input - blocks.sweep_gm2 * blocks.supply_network
    current = np.abs(blocks.supply_output / zt) + duty_error * np.abs(chopped)
    return 20 * np.log10(np.abs(blocks.sweep_gm1) / current)


# long records

def noise_record(blocks, code, seconds, rate, seed=1):
    """Input-referred noise record (V) with the chopped spectrum, from seeded white noise."""
    count = int(round(seconds * rate))
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros(frequency.shape)
    shape[1:] = chopped_noise(blocks, code, frequency[1:])
    # unit white noise has a one-sided density of 2/rate
    return np.fft.irfft(spectrum * shape * math.sqrt(rate / 2), count)


def ripple_record(blocks, code, raw_offset, seconds, rate):
    """Output ripple (V): the square wave G Vos_raw through the closed loop's pole."""
    period = rate / CHOPPER_FREQUENCY
    if abs(period - round(period)) > 1e-9 or round(period) % 2:
        raise ValueError("the rate must hold an even number of samples a chopper period")
    count = int(round(seconds * rate))
    # whole-sample phases, so that rounding never moves an edge
    square = np.where(np.arange(count) % round(period) < round(period) // 2, 1.0, -1.0)
    frequency = np.fft.rfftfreq(count, 1 / rate)
    pole = 1 / (1 + 1j * frequency / closed_loop_bandwidth(blocks, code))
    return gain(blocks, code) * raw_offset * np.fft.irfft(np.fft.rfft(square) * pole, count)


def welch_density(record, rate, segment):
    """One-sided density (unit/rtHz) by Welch's method with Hann windows, half overlapped."""
    window = np.hanning(segment)
    step = segment // 2
    starts = range(0, len(record) - segment + 1, step)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = record[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= 2 / (rate * np.sum(window ** 2) * len(starts))
    return np.fft.rfftfreq(segment, 1 / rate), np.sqrt(power)
