"""Bit weights, hold gain and fixed top-plate share from the weights testbench."""

import math

from measure.waveform import MeasureError, printed_values, report, run_main, signoff_path

LSB = 2 * 1.5 / 1024
CAPACITORS = 11
EVALUATIONS = CAPACITORS + 1
SIDES = ("p", "n")


class WeightError(MeasureError):
    pass


def parse_held(text):
    """Input differences and held differences of both conversions, each a list of EVALUATIONS volts."""
    try:
        input_above, input_below = printed_values(text, ["input_a", "input_b"])
        held = {conversion: printed_values(text, [f"held_{conversion}_{index}" for index in range(EVALUATIONS)])
                for conversion in "ab"}
    except MeasureError as error:
        raise WeightError(f"simulation output: {error}") from None
    return (input_above, input_below), held["a"], held["b"]


def parse_topplate(text):
    """AC frequency and, for each side, the coupled ratio and the injected impedance as complex numbers."""
    names = ["ac_frequency"]
    for side in SIDES:
        names += [f"coupled_{side}_re", f"coupled_{side}_im", f"inject_{side}_re", f"inject_{side}_im"]
    try:
        values = dict(zip(names, printed_values(text, names)))
    except MeasureError as error:
        raise WeightError(f"simulation output: {error}") from None
    sides = {side: (complex(values[f"coupled_{side}_re"], values[f"coupled_{side}_im"]),
                    complex(values[f"inject_{side}_re"], values[f"inject_{side}_im"]))
             for side in SIDES}
    return values["ac_frequency"], sides


def parse_wires(text):
    """Estimated wire capacitance on each top plate, in farads, as the bench prints it."""
    try:
        values = printed_values(text, [f"wire_top_{side}" for side in SIDES])
    except MeasureError as error:
        raise WeightError(f"simulation output: {error}") from None
    if not all(0 <= value < 1e-12 for value in values):
        raise WeightError("wire capacitance on a top plate is outside 0 to 1 pF")
    return dict(zip(SIDES, values))


def _check_held(held_above, held_below):
    for held in (held_above, held_below):
        if len(held) != EVALUATIONS:
            raise WeightError(f"expected {EVALUATIONS} held values, got {len(held)}")
        if not all(math.isfinite(value) for value in held):
            raise WeightError("held values must be finite")


def side_steps(held_above, held_below):
    """Steps of C10 down to C0 in volts on the p side and on the n side.

    The first conversion moves C10 on the p side and the others on the n side, and the
    second conversion the mirror, so each list holds exactly one move of every capacitor.
    """
    _check_held(held_above, held_below)
    steps = {"p": [], "n": []}
    for index in range(CAPACITORS):
        above = held_above[index] - held_above[index + 1]
        below = held_below[index] - held_below[index + 1]
        if index == 0:
            moves = {"p": above, "n": -below}
        else:
            moves = {"p": below, "n": -above}
        for side in SIDES:
            if moves[side] <= 0:
                raise WeightError(f"step of C{10 - index} on the {side} side has the wrong sign")
            steps[side].append(moves[side])
    return steps["p"], steps["n"]


def steps_from_held(held_above, held_below):
    """Step of C10 down to C0 in volts, the mean of its two sides."""
    steps_p, steps_n = side_steps(held_above, held_below)
    return [(first + second) / 2 for first, second in zip(steps_p, steps_n)]


def hold_gain(held_above, held_below, inputs):
    """Held difference over input difference, from the samples of both conversions."""
    spread = inputs[0] - inputs[1]
    if not (math.isfinite(spread) and spread > 0):
        raise WeightError("the first conversion must sample the higher input")
    gain = (held_above[0] - held_below[0]) / spread
    if not 0.5 < gain < 1.0:
        raise WeightError(f"hold gain {gain:.4f} is outside 0.5 to 1")
    return gain


def held_offset(held_above, held_below):
    """Held difference that the two samples share, in volts."""
    return (held_above[0] + held_below[0]) / 2


def weights_from_steps(steps, gain, lsb=LSB):
    """W11 down to W0 in LSB of the output, from the steps of C10 down to C0."""
    if len(steps) != CAPACITORS:
        raise WeightError(f"expected {CAPACITORS} steps, got {len(steps)}")
    if not all(math.isfinite(step) and step > 0 for step in steps):
        raise WeightError("every step must be positive and finite")
    if not (math.isfinite(gain) and gain > 0):
        raise WeightError("hold gain must be positive and finite")
    weights = [step / gain / lsb for step in steps]
    weights.append(weights[-1] / 2)
    return weights


def topplate_capacitance(frequency, coupled, injected):
    """Total top-plate capacitance and its share that the bottom plates do not couple.

    coupled is the top plate's AC voltage for one volt on every bottom plate, and injected
    its voltage for one ampere into it, both at frequency.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise WeightError("AC frequency must be positive")
    if injected == 0 or not all(math.isfinite(part) for part in (coupled.real, coupled.imag,
                                                                    injected.real, injected.imag)):
        raise WeightError("AC results must be finite and non-zero")
    omega = 2 * math.pi * frequency
    own = 1 / injected
    transfer = coupled * own
    total = own.imag / omega
    if total <= 0:
        raise WeightError("the top plate shows no positive capacitance")
    share = 1 - transfer.imag / omega / total
    if not 0 <= share < 1:
        raise WeightError(f"fixed share {share:.4f} of the top plate is outside 0 to 1")
    return total, share


def figures(text):
    """Every figure of the bench, from its run log."""
    inputs, held_above, held_below = parse_held(text)
    gain = hold_gain(held_above, held_below, inputs)
    steps_p, steps_n = side_steps(held_above, held_below)
    mean = [(first + second) / 2 for first, second in zip(steps_p, steps_n)]

    result = {}
    for index, weight in enumerate(weights_from_steps(mean, gain)):
        result[f"w{11 - index}_lsb"] = weight
    sums = {}
    for side, steps in (("p", steps_p), ("n", steps_n)):
        weights = weights_from_steps(steps, gain)
        for index, weight in enumerate(weights):
            result[f"w{11 - index}_{side}_lsb"] = weight
        sums[side] = sum(weights)
        result[f"weight_sum_{side}_lsb"] = sums[side]
    result["weight_sum_lsb"] = min(sums.values())
    result["hold_gain"] = gain
    result["held_offset_uv"] = held_offset(held_above, held_below) * 1e6

    frequency, sides = parse_topplate(text)
    shares = {}
    for side, (coupled, injected) in sides.items():
        total, share = topplate_capacitance(frequency, coupled, injected)
        shares[side] = share
        result[f"ct_{side}_ff"] = total * 1e15
        result[f"topplate_fixed_{side}_ff"] = total * share * 1e15
        result[f"topplate_share_{side}_pct"] = share * 100
    result["topplate_share_pct"] = max(shares.values()) * 100
    for side, wire in parse_wires(text).items():
        result[f"topplate_wire_{side}_ff"] = wire * 1e15
        result[f"topplate_wire_{side}_pct"] = 100 * wire * 1e15 / result[f"topplate_fixed_{side}_ff"]
    return result


def main():
    path = signoff_path("run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise MeasureError(f"{path}: no such file") from None
    report(figures(text))


if __name__ == "__main__":
    run_main(main)
