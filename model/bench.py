"""Model bench: block simulations, the real-number model with the RTL, calibration and scoring."""

import math
import os
import subprocess
import sys

import numpy as np

from calibration.solver import SolverError, solve
from measure.waveform import MeasureError, report
from model import blocks
from model.score import ScoreError, code_density, sndr_db
from model.stress import UNIT_SIGMA, stressed_array

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "sar_model")

VCM = 0.75
FULL_SCALE = 1.5
LSB = 2 * FULL_SCALE / 1024

# scoring record: -1 dBFS, 2047 cycles in 4096 samples, just below Nyquist
SCORE_LENGTH = 4096
SCORE_CYCLES = 2047
SCORE_LEVEL = FULL_SCALE * 10 ** (-1 / 20)

# code-density record: 2^17 samples of a sine 30 mV beyond full scale
DENSITY_LENGTH = 1 << 17
DENSITY_CYCLES = 40503
DENSITY_LEVEL = FULL_SCALE + 0.03

# calibration records at the tester's frequency and level
CALIBRATION_LENGTHS = (4096, 128, 70)
CALIBRATION_FREQUENCY = 29 / 128
CALIBRATION_LEVEL = FULL_SCALE * 10 ** (-1 / 20)
CALIBRATION_PHASES = (0.3, 1.9, 4.1)
SCORE_PHASE = 0.7
DENSITY_PHASE = 0.2

# the stressed array is calibrated from the two longer records only
STRESS_LENGTHS = CALIBRATION_LENGTHS[:2]


class BenchError(MeasureError):
    pass


def sine(length, cycles_per_sample, level, phase):
    """Differential input of each conversion, p and n about the common mode."""
    difference = level * np.sin(2 * math.pi * cycles_per_sample * np.arange(length) + phase)
    return VCM + difference / 2, VCM - difference / 2


def convert_lines(positive, negative):
    """Commands for one record, one conversion a line."""
    return [f"convert {p:.9f} {n:.9f}" for p, n in zip(positive, negative)]


def run_model(folder, name, parameters, commands):
    """Run the model once and return its result lines."""
    parameter_path = os.path.join(folder, f"{name}.params")
    command_path = os.path.join(folder, f"{name}.commands")
    result_path = os.path.join(folder, f"{name}.results")
    with open(parameter_path, "w") as handle:
        handle.write(parameters)
    with open(command_path, "w") as handle:
        handle.write("\n".join(commands) + "\n")
    if not os.path.isfile(MODEL):
        raise BenchError(f"{MODEL} is missing; run make model")
    result = subprocess.run([MODEL, f"+model_params={parameter_path}", f"+commands={command_path}",
                             f"+results={result_path}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model exited with {result.returncode}: {(result.stdout + result.stderr)[-400:]}")
    with open(result_path) as handle:
        return handle.read().splitlines()


def split_records(lines, lengths):
    """Words and codes of each record, in command order."""
    conversions = []
    noise = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "noise":
            noise.append((int(fields[1]), float(fields[2]), float(fields[3])))
        elif fields and fields[0] == "loaded":
            continue
        elif len(fields) == 3 and len(fields[0]) == 12:
            conversions.append(([int(bit) for bit in fields[0]], int(fields[1]), int(fields[2])))
        else:
            raise BenchError(f"unreadable model result {line!r}")
    if len(conversions) != sum(lengths):
        raise BenchError(f"expected {sum(lengths)} conversions, got {len(conversions)}")
    records = []
    start = 0
    for length in lengths:
        chunk = conversions[start:start + length]
        if not all(valid for _, _, valid in chunk):
            raise BenchError("a conversion in a record was flagged invalid")
        records.append((np.array([word for word, _, _ in chunk]), np.array([code for _, code, _ in chunk])))
        start += length
    return records, noise


def calibrate(words):
    try:
        return solve(words, CALIBRATION_FREQUENCY, CALIBRATION_LEVEL / LSB)
    except SolverError as error:
        raise BenchError(f"the solver refused a {len(words)}-sample record: {error}") from None


def raw_and_fits(folder, name, parameters, score_commands, lengths):
    """Codes of the score record with the reset weights, a fit of each calibration record, and the noise lines."""
    commands = list(score_commands)
    for length, phase in zip(lengths, CALIBRATION_PHASES):
        commands += convert_lines(*sine(length, CALIBRATION_FREQUENCY, CALIBRATION_LEVEL, phase))
    lines = run_model(folder, name, parameters, commands)
    records, noise = split_records(lines, (SCORE_LENGTH,) + tuple(lengths))
    return records[0][1], [calibrate(words) for words, _ in records[1:]], noise


def loaded_scores(fits, score_commands):
    """Commands that load each set of weights and convert the score record with it."""
    commands = []
    for fit in fits:
        commands += [f"load {fit.load_word}"] + score_commands
    return commands


def stress_figures(folder, parameter_text, score_commands):
    """SNDR of the stressed array with the reset weights and with weights fitted to its own records."""
    reset_codes, fits, _ = raw_and_fits(folder, "stress_raw", parameter_text(3), score_commands, STRESS_LENGTHS)
    lines = run_model(folder, "stress_calibrated", parameter_text(4), loaded_scores(fits, score_commands))
    scored, _ = split_records(lines, (SCORE_LENGTH,) * len(fits))
    sndr = [sndr_db(codes, SCORE_CYCLES) for _, codes in scored]
    figures = {
        "stress_sndr_db": min(sndr),
        "stress_sndr_reset_weights_db": sndr_db(reset_codes, SCORE_CYCLES),
    }
    for length, value in zip(STRESS_LENGTHS, sndr):
        figures[f"stress_sndr_{length}_db"] = value
    return figures, fits


def run_environment():
    """The run folder, header text, netlist, vref, temperature and seed that signoff gives a run."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} must be set")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    try:
        vref = float(os.environ.get("SIGNOFF_VREF", "1.5"))
        temperature = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except ValueError as error:
        raise BenchError(f"unreadable run setting: {error}") from None
    return os.environ["SIGNOFF_DIR"], header, os.environ["SIGNOFF_NETLIST"], vref, temperature, seed


def main():
    folder, header, netlist, vref, temperature, seed = run_environment()

    # block simulations
    parameters = blocks.run_all(folder, header, netlist, vref)

    def parameter_text(run, found=parameters, noise=True):
        return blocks.parameter_lines(found, vref, temperature, 1000 * seed + run + 1, noise)

    # raw records with the reset weights
    score_commands = convert_lines(*sine(SCORE_LENGTH, SCORE_CYCLES / SCORE_LENGTH, SCORE_LEVEL, SCORE_PHASE))
    reset_codes, fits, noise = raw_and_fits(folder, "raw", parameter_text(0), score_commands, CALIBRATION_LENGTHS)

    # each set of weights loaded and scored, then the code-density record
    commands = loaded_scores(fits, score_commands)
    density_p, density_n = sine(DENSITY_LENGTH, DENSITY_CYCLES / DENSITY_LENGTH, DENSITY_LEVEL, DENSITY_PHASE)
    commands += [f"load {fits[0].load_word}"] + convert_lines(density_p, density_n)
    lines = run_model(folder, "calibrated", parameter_text(1), commands)
    scored, _ = split_records(lines, (SCORE_LENGTH,) * len(fits) + (DENSITY_LENGTH,))

    # the same weights with every noise source off
    lines = run_model(folder, "noiseless", parameter_text(2, noise=False), loaded_scores(fits[:1], score_commands))
    noiseless, _ = split_records(lines, (SCORE_LENGTH,))

    # stressed array
    array, parasitics = stressed_array(parameters["cdac"], seed)
    stressed = dict(parameters, cdac=array)

    try:
        sndr = [sndr_db(codes, SCORE_CYCLES) for _, codes in scored[:len(fits)]]
        density = scored[-1][1]
        _, dnl, inl, histogram = code_density(density)
        figures = {
            "sndr_db": sndr[0],
            "sndr_128_db": sndr[1],
            "sndr_70_db": sndr[2],
            "sndr_gap_128_db": abs(sndr[0] - sndr[1]),
            "sndr_gap_70_db": abs(sndr[0] - sndr[2]),
            "sndr_noiseless_db": sndr_db(noiseless[0][1], SCORE_CYCLES),
            "sndr_reset_weights_db": sndr_db(reset_codes, SCORE_CYCLES),
            "inl_lsb": float(np.abs(inl).max()),
            "dnl_lsb": float(np.abs(dnl).max()),
            "offset_lsb": fits[0].offset_lsb,
        }
        stress, stress_fits = stress_figures(folder, lambda run: parameter_text(run, stressed), score_commands)
    except ScoreError as error:
        raise BenchError(str(error)) from None
    figures.update({
        "density_length": DENSITY_LENGTH,
        "density_code_0_hits": int(histogram[0]),
        "density_code_1023_hits": int(histogram[-1]),
        "density_lowest_code": int(density.min()),
        "density_highest_code": int(density.max()),
        "score_length": SCORE_LENGTH,
        "topplate_share_pct": 100 * max(parameters["cdac"][side]["share"] for side in "pn"),
        "hold_gain": parameters["cdac"]["gain"],
    })
    figures.update(stress)
    figures.update({f"stress_parasitic_{side}_ff": 1e15 * value for side, value in parasitics.items()})
    figures["stress_unit_sigma_pct"] = 100 * UNIT_SIGMA
    for number, (length, fit) in enumerate(zip(CALIBRATION_LENGTHS, fits), start=1):
        figures[f"calibration_{number}_length"] = length
        figures[f"calibration_{length}_residual_lsb"] = fit.residual_lsb
    for decision, sigma, common in sorted(noise, reverse=True):
        figures[f"noise_d{decision}_mv"] = sigma * 1e3
        figures[f"common_d{decision}_v"] = common
    report(figures)
    for length, fit in zip(CALIBRATION_LENGTHS, fits):
        print(f"weights from {length} samples: " + " ".join(f"{weight:.4f}" for weight in fit.weights))
    for length, fit in zip(STRESS_LENGTHS, stress_fits):
        print(f"stressed array's weights from {length} samples: " + " ".join(f"{weight:.4f}" for weight in fit.weights))
    print("noise at each decision is the comparator's .noise estimate at that decision's common mode, "
          "not a periodic noise analysis")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
