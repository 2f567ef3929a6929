"""Behavioural differential split-CDAC SAR converter that gives raw words and its true weights."""

import math

import numpy as np

LSB = 3.0 / 1024
VREF = 1.5
VCM = 0.75
DECISIONS = 12

# units of C10 down to C5 (C6 is the range capacitor) and of C4 down to C0
MSB_UNITS = (32, 16, 8, 4, 2, 1)
LSB_UNITS = (32, 16, 8, 4, 2)
TERMINATION_UNITS = 1
BRIDGE_UNITS = 2
RANGE_CAPACITOR = 6


def side_array(random, unit_sigma, parasitic_share, topplate_share):
    """Steps of C10 down to C0 for one side, in volts, and the hold gain.

    Every unit is its own draw. CPL is a share of the LSB array's nominal units and sits on
    the bridge node, and the top-plate parasitic is a share of the top node's own capacitance.
    """
    def capacitor(units):
        return float(np.sum(1.0 + unit_sigma * random.standard_normal(units)))

    msb = [capacitor(units) for units in MSB_UNITS]
    lsb = [capacitor(units) for units in LSB_UNITS]
    termination = capacitor(TERMINATION_UNITS)
    bridge = capacitor(BRIDGE_UNITS)

    # nodal charge balance of the top node and the bridge node
    top_own = sum(msb) + bridge
    top_total = top_own / (1.0 - topplate_share)
    middle_total = sum(lsb) + termination + bridge + parasitic_share * (sum(LSB_UNITS) + TERMINATION_UNITS)
    determinant = top_total * middle_total - bridge ** 2

    steps = [VREF * value * middle_total / determinant for value in msb]
    steps += [VREF * value * bridge / determinant for value in lsb]
    gain = 1.0 - msb[MSB_UNITS.index(2)] * middle_total / determinant
    return np.array(steps), gain


class Converter:
    """A differential SAR whose decision D(k) moves C(k-1) on the side that was higher.

    Steps are in volts at the comparator. Weights are in LSB of the output, W11 first, and
    make 512 + sum (2 Dk - 1) Wk the input plus a constant offset.
    """

    def __init__(self, unit_sigma=0.0, parasitic_share=0.0, topplate_share=0.0134, noise_mv=0.0,
                 offset_mv=0.0, seed=0):
        self.random = np.random.default_rng(seed)
        self.steps_p, gain_p = side_array(self.random, unit_sigma, parasitic_share, topplate_share)
        self.steps_n, gain_n = side_array(self.random, unit_sigma, parasitic_share, topplate_share)
        self.gain_p, self.gain_n = gain_p, gain_n
        self.noise = noise_mv * 1e-3
        self.offset = offset_mv * 1e-3

    @classmethod
    def from_weights(cls, weights, noise_mv=0.0, seed=0):
        """Both sides with the steps of the given weights (W11 first) and unit hold gain."""
        converter = cls(noise_mv=noise_mv, seed=seed)
        steps = np.asarray(weights[:DECISIONS - 1], dtype=float) * LSB
        converter.steps_p, converter.steps_n = steps.copy(), steps.copy()
        converter.gain_p = converter.gain_n = 1.0
        return converter

    @property
    def gain(self):
        return 0.5 * (self.gain_p + self.gain_n)

    @property
    def weights(self):
        steps = 0.5 * (self.steps_p + self.steps_n) / (self.gain * LSB)
        return np.append(steps, steps[-1] / 2)

    def held(self, volts):
        """Held differential at the comparator; Ce returns from the input to vref on each side."""
        volts = np.asarray(volts, dtype=float)
        top_p = self.gain_p * (VCM + volts / 2) + (1.0 - self.gain_p) * VREF
        top_n = self.gain_n * (VCM - volts / 2) + (1.0 - self.gain_n) * VREF
        return top_p - top_n

    def convert(self, volts):
        """Raw words as an (M, 12) array of 0 and 1, D11 in column 0."""
        residue = self.held(volts)
        words = np.zeros((residue.size, DECISIONS), dtype=np.int8)
        for column in range(DECISIONS):
            noise = self.noise * self.random.standard_normal(residue.size)
            decision = residue + self.offset + noise > 0
            words[:, column] = decision
            if column < DECISIONS - 1:
                residue = residue - np.where(decision, self.steps_p[column], -self.steps_n[column])
        return words


def sine(length, frequency, level, phase=0.0):
    """Differential input in volts: level in LSB peak, frequency in cycles a sample."""
    return level * LSB * np.sin(2 * math.pi * frequency * np.arange(length) + phase)


def binary_weights():
    """Weights the array would have with an ideal bridge, W11 = 256 down to W0 = 0.125."""
    return 2.0 ** (np.arange(DECISIONS - 1, -1, -1) - 3)


def output_codes(words, codes):
    """dout as the logic forms it: 16-bit weights with 6 fractional bits, saturated, rounded, clipped."""
    signs = 2 * np.asarray(words, dtype=np.int64) - 1
    total = 512 * 64 + signs @ np.asarray(codes, dtype=np.int64)
    total = np.clip(total, -(1 << 19), (1 << 19) - 1)
    return np.clip((total + 32) >> 6, 0, 1023)


def sndr_db(codes, frequency):
    """SNDR of a record against its best sine at the known frequency, offset removed."""
    codes = np.asarray(codes, dtype=float)
    phase = 2 * math.pi * frequency * np.arange(codes.size)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    error = codes - basis @ fit
    signal = 0.5 * (fit[0] ** 2 + fit[1] ** 2)
    return 10 * math.log10(signal / np.mean(error ** 2))
