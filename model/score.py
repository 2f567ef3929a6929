"""SNDR of a coherent sine record and INL and DNL from a code-density record."""

import math

import numpy as np

CODES = 1024


class ScoreError(Exception):
    pass


def _codes(codes, least):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < least:
        raise ScoreError(f"a record of at least {least} codes is needed, got {codes.size}")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ScoreError("codes must be integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ScoreError(f"codes must lie in 0 to {CODES - 1}")
    return codes.astype(float)


def sndr_db(codes, cycles):
    """SNDR of a coherent record holding exactly `cycles` periods, with no window.

    Every bin but DC and the signal's counts as noise and distortion.
    """
    codes = _codes(codes, 64)
    length = codes.size
    if not (isinstance(cycles, int) and 0 < cycles < length / 2 and math.gcd(cycles, length) == 1):
        raise ScoreError(f"{cycles} cycles in {length} samples is not a coherent record")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ScoreError("the record holds no signal")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def code_density(codes):
    """Transition levels, DNL and INL in LSB from a sine that overdrives both ends.

    The sine's cumulative histogram gives each transition as -cos(pi * share below it),
    so amplitude and offset drop out. Widths are scaled to their mean over codes 1 to 1022
    and INL is the running sum of DNL, which makes it an end-point INL. The sine is meant to
    overdrive the converter, so a code that never occurs, at the ends too, is a code of zero
    width.
    """
    codes = _codes(codes, 16 * CODES)
    histogram = np.bincount(codes.astype(int), minlength=CODES)
    below = np.cumsum(histogram)[:-1] / codes.size
    transitions = -np.cos(math.pi * below)
    widths = np.diff(transitions)
    dnl = widths / widths.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return transitions, dnl, inl, histogram
