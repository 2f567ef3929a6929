"""Least-squares bit weights of the converter from a sine record of raw words."""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOMINAL_RECORD = os.path.join(ROOT, "rtl", "sar_weights_pkg.json")

DECISIONS = 12
FRACTION_BITS = 6
CODE_LIMIT = 1 << 16
NAMES = tuple(f"W{11 - column}" for column in range(DECISIONS))

# A round count just below the 70-sample stretch record. It leaves about four rows for each of
# the fit's fifteen unknowns, and anything shorter is a read-out fault rather than a choice.
MINIMUM_SAMPLES = 64

# A word of all ones or all zeros lies at an end of the range. A crest that just touches the
# end gives one or two such words, still close to their true value, while a sine only 2 LSB
# beyond the range already gives six in 128 samples of the harsh synthetic array.
MAXIMUM_END_WORDS = 2

# W5 = 2 W4 holds whatever the bridge and CPL are, because both capacitors are in the LSB array.
# It decides W5 and W4 alone when D4 is the complement of D5 in every word, which the redundant
# bridge makes the usual case. With a weight of 1 against rows in LSB it moves the 70- and
# 128-sample fits of the synthetic arrays, which need no prior, by 0.014 LSB at most.
PRIOR_WEIGHT = 1.0
PRIOR_COLUMNS = (NAMES.index("W5"), NAMES.index("W4"))

# Condition number of the system with every column scaled to unit length. Good records of the
# synthetic arrays give 3 to 150. A sine within 0.001 cycles a sample of half the sample rate
# gives 2500 on 70 or 128 samples, and D4 the complement of D5 without the prior gives 1e13.
MAXIMUM_CONDITION = 1e3

# rms residual of the fit. The raw step of W0 alone leaves 0.14 LSB and 0.5 mV of comparator
# noise another 0.17 LSB. A wrong frequency or a record out of sequence leaves several LSB.
MAXIMUM_RESIDUAL_LSB = 0.5

# Band of each weight as a ratio to the drawn array's nominal, W11 first. W11 and W10 take
# 3% unit mismatch (2% at most) and the gain of the corners (1.5%). W9 to W6 hold fewer units,
# so mismatch reaches 6% on the single unit of W6. W5 to W1 sit behind the bridge: a CPL of
# 20% lowers them by 16%, mismatch moves them by a further 10%, and the fit scatters W1 by
# 0.05 LSB on 70 samples. D0 moves no capacitor, so W0 is only the fit's estimate of half the
# last step and scatters by 0.1 LSB. A level 5% off fails the band of W11 and W10.
BAND = ((0.95, 1.05),) * 2 + ((0.90, 1.10),) * 4 + ((0.55, 1.30),) * 5 + ((0.25, 1.75),)


class SolverError(Exception):
    pass


@dataclass
class Calibration:
    weights: np.ndarray
    codes: list
    load_word: str
    offset_lsb: float
    residual_lsb: float
    condition: float


def nominal_weights(path=NOMINAL_RECORD):
    """The drawn array's weights, W11 first, from the reset-weight record."""
    try:
        with open(path) as handle:
            record = json.load(handle)["weights"]
        return np.array([float(record[name]) for name in NAMES])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SolverError(f"cannot read the nominal weights from {path}: {error}") from None


def read_record(path):
    """Raw words of a record file, one a line, D11 first; blank lines are skipped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SolverError(f"cannot read {path}: {error.strerror}") from None
    words = []
    for number, line in enumerate(lines, start=1):
        word = line.strip()
        if not word:
            continue
        if len(word) != DECISIONS or set(word) - {"0", "1"}:
            raise SolverError(f"{path}, line {number}: {word!r} is not a raw word of exactly "
                              f"{DECISIONS} characters of 0 and 1")
        words.append([int(character) for character in word])
    return np.array(words, dtype=np.int8).reshape(-1, DECISIONS)


def check_words(words):
    try:
        bits = np.asarray(words)
    except (TypeError, ValueError):
        raise SolverError("raw words must be an array of 0 and 1") from None
    if bits.ndim != 2 or bits.shape[1] != DECISIONS:
        raise SolverError(f"raw words must be {DECISIONS} bits each, got an array of shape {bits.shape}")
    if bits.dtype == bool:
        bits = bits.astype(np.int8)
    if not np.issubdtype(bits.dtype, np.number) or not np.isin(bits, (0, 1)).all():
        raise SolverError("raw words hold a bit other than 0 or 1")
    bits = bits.astype(np.int8)

    if len(bits) < MINIMUM_SAMPLES:
        raise SolverError(f"record of {len(bits)} words is shorter than the minimum of {MINIMUM_SAMPLES}")

    stuck = [NAMES[column].replace("W", "D") for column in range(DECISIONS) if np.ptp(bits[:, column]) == 0]
    if stuck:
        raise SolverError(f"bit {', '.join(stuck)} never toggles in the record")

    ends = int(np.sum(bits.all(axis=1)) + np.sum((bits == 0).all(axis=1)))
    if ends > MAXIMUM_END_WORDS:
        raise SolverError(f"{ends} words are all ones or all zeros, more than {MAXIMUM_END_WORDS}: "
                          "the input clips")
    return bits


def check_weights(weights, nominal=None):
    """Refuse weights that do not fit 16 bits, leave their band or fall out of order."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (DECISIONS,) or not np.isfinite(weights).all():
        raise SolverError(f"expected {DECISIONS} finite weights")
    nominal = nominal_weights() if nominal is None else np.asarray(nominal, dtype=float)

    codes = np.round(weights * (1 << FRACTION_BITS))
    for name, weight, code in zip(NAMES, weights, codes):
        if code <= 0:
            raise SolverError(f"{name} = {weight:.3f} LSB is not positive")
        if code >= CODE_LIMIT:
            raise SolverError(f"{name} = {weight:.3f} LSB does not fit 16 bits with {FRACTION_BITS} fractional bits")

    for name, weight, centre, (low, high) in zip(NAMES, weights, nominal, BAND):
        if not low * centre <= weight <= high * centre:
            raise SolverError(f"{name} = {weight:.3f} LSB is outside its band of {low * centre:.3f} "
                              f"to {high * centre:.3f} LSB")

    # W6 and W5 are nominally equal, so either may be the larger
    for column in range(DECISIONS - 1):
        if NAMES[column] == "W6":
            continue
        if weights[column + 1] >= weights[column]:
            raise SolverError(f"{NAMES[column + 1]} = {weights[column + 1]:.3f} LSB is not below "
                              f"{NAMES[column]} = {weights[column]:.3f} LSB: the weights are out of order")
    return [int(code) for code in codes]


def load_word(codes):
    """The 192-bit load word, W11 first and each weight MSB first."""
    return "".join(format(code, "016b") for code in codes)


def solve(words, frequency, level):
    """Fit W11 down to W0 and the sine from raw words (M, 12; D11 in column 0).

    frequency is the tester's sine in cycles a sample and level its peak in LSB of the output.
    """
    if not (math.isfinite(frequency) and 0 < frequency < 0.5):
        raise SolverError(f"frequency {frequency} is not between 0 and 0.5 cycles a sample")
    if not (math.isfinite(level) and level > 0):
        raise SolverError(f"level {level} is not a positive peak in LSB")
    bits = check_words(words)
    nominal = nominal_weights()
    samples = len(bits)

    # A frequency of J/N cycles a sample repeats every N samples, and N inputs cannot pin the weights.
    phases = np.unique(np.round((frequency * np.arange(samples)) % 1.0 * 2 ** 24) % 2 ** 24)
    if len(phases) < MINIMUM_SAMPLES:
        raise SolverError(f"the sine takes only {len(phases)} distinct phases in the record, fewer than {MINIMUM_SAMPLES}")

    # data rows: free weights W10..W0, then sine, cosine and offset; W11 fixed at its nominal
    signs = 2.0 * bits - 1.0
    phase = 2 * math.pi * frequency * np.arange(samples)
    data = np.column_stack([signs[:, 1:], -np.sin(phase), -np.cos(phase), -np.ones(samples)])
    target = -signs[:, 0] * nominal[0]

    # soft prior W5 = 2 W4
    prior = np.zeros(data.shape[1])
    prior[PRIOR_COLUMNS[0] - 1] = PRIOR_WEIGHT
    prior[PRIOR_COLUMNS[1] - 1] = -2 * PRIOR_WEIGHT
    system = np.vstack([data, prior])
    target = np.append(target, 0.0)

    scale = np.linalg.norm(system, axis=0)
    condition = float(np.linalg.cond(system / scale))
    if not condition <= MAXIMUM_CONDITION:
        raise SolverError(f"the system is ill-conditioned (condition number {condition:.3g}, "
                          f"at most {MAXIMUM_CONDITION:.0f})")
    solution = np.linalg.lstsq(system / scale, target, rcond=None)[0] / scale

    # gain from the tester's level
    weights = np.concatenate([[nominal[0]], solution[:DECISIONS - 1]])
    sine, cosine, offset = solution[DECISIONS - 1:]
    amplitude = math.hypot(sine, cosine)
    if amplitude == 0:
        raise SolverError("the fitted sine has no amplitude")
    gain = level / amplitude
    residual = (data @ solution - target[:-1]) * gain
    residual_lsb = float(np.sqrt(np.mean(residual ** 2)))
    if residual_lsb > MAXIMUM_RESIDUAL_LSB:
        raise SolverError(f"rms residual of {residual_lsb:.3f} LSB is beyond {MAXIMUM_RESIDUAL_LSB} LSB")

    weights = weights * gain
    codes = check_weights(weights, nominal)
    return Calibration(weights=weights, codes=codes, load_word=load_word(codes), offset_lsb=float(offset * gain),
                       residual_lsb=residual_lsb, condition=condition)


def write_results(result, folder, frequency, level, samples):
    os.makedirs(folder, exist_ok=True)
    record = {
        "samples": samples,
        "frequency": frequency,
        "level_lsb": level,
        "weights": {name: round(float(weight), 6) for name, weight in zip(NAMES, result.weights)},
        "codes": dict(zip(NAMES, result.codes)),
        "offset_lsb": round(result.offset_lsb, 6),
        "residual_lsb": round(result.residual_lsb, 6),
        "condition": round(result.condition, 3),
    }
    with open(os.path.join(folder, "weights.json"), "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")
    with open(os.path.join(folder, "load_word.txt"), "w") as handle:
        handle.write(result.load_word + "\n")


class Parser(argparse.ArgumentParser):
    """Exits with 1 on a bad command line, as on any refusal."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"solver: {message}", file=sys.stderr)
        sys.exit(1)


def main(arguments=None):
    parser = Parser(prog="python3 -m calibration.solver", description=__doc__)
    parser.add_argument("record", help="raw words, one a line, D11 first")
    parser.add_argument("--frequency", type=float, required=True, help="sine frequency in cycles a sample (fin/fs)")
    parser.add_argument("--level", type=float, required=True, help="sine peak in LSB of the output")
    parser.add_argument("--out", metavar="DIR", help="folder for weights.json and load_word.txt")
    options = parser.parse_args(arguments)

    try:
        words = read_record(options.record)
        result = solve(words, options.frequency, options.level)
        if options.out:
            write_results(result, options.out, options.frequency, options.level, len(words))
    except SolverError as error:
        print(f"solver: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"solver: cannot write the results: {error}", file=sys.stderr)
        return 1

    print("weight        LSB   code")
    for name, weight, code in zip(NAMES, result.weights, result.codes):
        print(f"{name:>6} {weight:10.4f} {code:6d}")
    print(f"offset {result.offset_lsb:.3f} LSB")
    print(f"residual {result.residual_lsb:.3f} LSB rms")
    print(f"condition {result.condition:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
