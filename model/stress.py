"""Stressed split array: more capacitance on the bridge node and unit mismatch, applied to the model's parameters."""

import math

import numpy as np

from measure.waveform import MeasureError

SIDES = ("p", "n")

# units of C0 to C10 in the model's order, C0 to C4 behind the bridge
UNITS = (2, 4, 8, 16, 32, 1, 2, 4, 8, 16, 32)
BEHIND_BRIDGE = 5
BRIDGE_UNITS = 2
TERMINATION_UNITS = 1
LSB_ARRAY_UNITS = sum(UNITS[:BEHIND_BRIDGE]) + TERMINATION_UNITS
MSB_ARRAY_UNITS = sum(UNITS[BEHIND_BRIDGE:])

PARASITIC_SHARE = 0.20
UNIT_SIGMA = 0.01
SEED_STREAM = 403


class StressError(MeasureError):
    pass


def series(first, second):
    return first * second / (first + second)


def draw(seed, side, sigma=UNIT_SIGMA):
    """Relative error of C0 to C10, the bridge and the termination of one side.

    A capacitor of n units has a sigma of sigma / sqrt(n). Every corner of a sample draws the
    same array, because only the run's seed and the side choose it.
    """
    if side not in SIDES:
        raise StressError(f"unknown side {side!r}")
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise StressError(f"the seed must be a whole number of at least 0, got {seed!r}")
    if not (math.isfinite(sigma) and 0 <= sigma < 0.1):
        raise StressError(f"unit sigma {sigma} is not between 0 and 0.1")
    units = np.array(UNITS + (BRIDGE_UNITS, TERMINATION_UNITS), dtype=float)
    generator = np.random.default_rng([SEED_STREAM, int(seed), SIDES.index(side)])
    return sigma / np.sqrt(units) * generator.standard_normal(len(units))


def stressed_side(total, coupling, share, errors):
    """CT and the eleven couplings of one side, and the parasitic added to its bridge node, in farads.

    The network is read back from the measured couplings: the unit from the MSB array, a bridge of
    two units, and the bridge node's own capacitance from the share of each LSB capacitor that
    reaches the top plate, bridge / (bridge + node). The parasitic is share times the LSB array.
    """
    try:
        total, share = float(total), float(share)
        coupling = np.asarray(coupling, dtype=float)
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise StressError(f"unreadable array: {error}") from None
    if coupling.shape != (len(UNITS),) or not np.isfinite(coupling).all() or (coupling <= 0).any():
        raise StressError(f"expected {len(UNITS)} positive couplings, got {coupling.tolist()}")
    if errors.shape != (len(UNITS) + 2,) or not (np.abs(errors) < 0.5).all():
        raise StressError(f"expected {len(UNITS) + 2} relative errors below 0.5, got {errors.tolist()}")
    if not (math.isfinite(total) and total > 0):
        raise StressError(f"CT of {total!r} F is not a positive capacitance")
    if not (math.isfinite(share) and 0 <= share <= 1):
        raise StressError(f"parasitic share {share} is not between 0 and 1")
    lsb_coupling, msb = coupling[:BEHIND_BRIDGE], coupling[BEHIND_BRIDGE:]

    # network behind the measured couplings
    unit = msb.sum() / MSB_ARRAY_UNITS
    bridge = BRIDGE_UNITS * unit
    ratio = lsb_coupling.sum() / (unit * sum(UNITS[:BEHIND_BRIDGE]))
    if not 0 < ratio < 1:
        raise StressError(f"the LSB capacitors reach the top plate at {ratio:.3g} of their size")
    node = bridge / ratio - bridge
    plate = total - series(bridge, node)
    if plate < msb.sum():
        raise StressError(f"CT of {total:.4g} F is less than the array it holds")
    lsb = lsb_coupling / ratio

    # stressed network
    parasitic = share * LSB_ARRAY_UNITS * unit
    lsb_errors, msb_errors = errors[:BEHIND_BRIDGE], errors[BEHIND_BRIDGE:len(UNITS)]
    bridge_error, termination_error = errors[len(UNITS):]
    new_bridge = bridge * (1 + bridge_error)
    new_node = node + (lsb * lsb_errors).sum() + TERMINATION_UNITS * unit * termination_error + parasitic
    new_plate = plate + (msb * msb_errors).sum()
    new_ratio = new_bridge / (new_bridge + new_node)

    new_coupling = np.concatenate([lsb * (1 + lsb_errors) * new_ratio, msb * (1 + msb_errors)])
    return new_plate + series(new_bridge, new_node), list(new_coupling), parasitic


def stressed_array(cdac, seed, share=PARASITIC_SHARE, sigma=UNIT_SIGMA):
    """The weights bench's array with both sides stressed, and the parasitic added to each side."""
    try:
        array = dict(cdac)
        parasitics = {}
        for side in SIDES:
            values = dict(cdac[side])
            values["total"], values["coupling"], parasitics[side] = stressed_side(
                values["total"], values["coupling"], share, draw(seed, side, sigma))
            array[side] = values
    except (KeyError, TypeError) as error:
        raise StressError(f"unreadable array result: {error!r}") from None
    return array, parasitics
