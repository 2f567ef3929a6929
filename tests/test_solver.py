import json
import os
import subprocess
import sys

import numpy as np
import pytest

import calibration.solver as solver
from calibration.solver import SolverError, check_weights, load_word, nominal_weights, read_record, solve
from calibration.synthetic import LSB, Converter, binary_weights, output_codes, sine, sndr_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

LEVEL = 512 * 10 ** (-1 / 20)
FREQUENCY = 29 / 128
LONG_FREQUENCY = 927 / 4096
SCORE_FREQUENCY = 2039 / 4096

NOMINAL = {}
MISMATCH = {"unit_sigma": 0.01, "parasitic_share": 0.05, "noise_mv": 0.25}
HARSH = {"unit_sigma": 0.03, "parasitic_share": 0.2, "noise_mv": 0.25}
NOISY = {"unit_sigma": 0.03, "parasitic_share": 0.2, "noise_mv": 0.5}
ARRAYS = {"mismatch": MISMATCH, "harsh": HARSH, "noisy": NOISY}


def record(converter, length, frequency=FREQUENCY, level=LEVEL, phase=0.4):
    return converter.convert(sine(length, frequency, level, phase))


def score(converter, codes):
    """SNDR of dout on a separate 4096-sample -1 dBFS near-Nyquist record."""
    words = record(converter, 4096, SCORE_FREQUENCY, phase=1.3)
    return sndr_db(output_codes(words, codes), SCORE_FREQUENCY)


def packed(weights):
    return np.round(np.asarray(weights) * 64).astype(int)


def write_record(path, words):
    path.write_text("".join("".join(str(bit) for bit in word) + "\n" for word in words))
    return path


def drawn_converter(noise_mv=0.25):
    return Converter.from_weights(nominal_weights(), noise_mv=noise_mv, seed=11)


# synthetic converter

def test_true_weights_reproduce_the_input():
    converter = Converter()
    volts = sine(4096, LONG_FREQUENCY, LEVEL, 0.3)
    error = (2 * converter.convert(volts) - 1) @ converter.weights - volts / LSB
    assert np.max(np.abs(error)) <= converter.weights[-1] + 1e-9


def test_comparator_offset_moves_the_codes_up():
    converter = Converter(offset_mv=1.0)
    volts = sine(4096, LONG_FREQUENCY, LEVEL, 0.3)
    error = (2 * converter.convert(volts) - 1) @ converter.weights - volts / LSB
    assert np.mean(error) == pytest.approx(1e-3 / LSB / converter.gain, abs=0.01)


def test_synthetic_array_is_near_the_drawn_one():
    weights = Converter().weights
    assert weights[:6] == pytest.approx(nominal_weights()[:6], rel=0.01)
    assert weights[6:] == pytest.approx(nominal_weights()[6:], rel=0.06)


def test_output_codes_saturate_round_and_clip():
    largest = [65535] * 12
    assert output_codes(np.ones((1, 12), dtype=int), largest)[0] == 1023
    assert output_codes(np.zeros((1, 12), dtype=int), largest)[0] == 0
    half = [32] + [0] * 11
    assert output_codes(np.ones((1, 12), dtype=int), half)[0] == 513
    assert output_codes(np.zeros((1, 12), dtype=int), half)[0] == 512
    word = np.array([[1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]])
    assert output_codes(word, packed(binary_weights()))[0] == round(512 + 384 - 127.75 + 0.125)


# calibration of whole arrays

def test_nominal_array_recovers_its_weights():
    converter = Converter(**NOMINAL)
    result = solve(record(converter, 128), FREQUENCY, LEVEL)
    assert result.weights == pytest.approx(converter.weights, abs=0.15)
    assert abs(result.offset_lsb) < 0.1
    assert result.residual_lsb < 0.2
    assert score(converter, result.codes) > 59


@pytest.mark.parametrize("seed", [0, 1, 2])
def test_mismatch_array_recovers_its_weights(seed):
    converter = Converter(**MISMATCH, seed=seed)
    result = solve(record(converter, 128), FREQUENCY, LEVEL)
    assert result.weights == pytest.approx(converter.weights, abs=0.15)
    assert score(converter, result.codes) > 59


@pytest.mark.parametrize("seed", [0, 1, 2, 3])
def test_harsh_array_gains_over_binary_weights(seed):
    converter = Converter(**HARSH, seed=seed)
    result = solve(record(converter, 128), FREQUENCY, LEVEL)
    words = record(converter, 4096, SCORE_FREQUENCY, phase=1.3)
    calibrated = sndr_db(output_codes(words, result.codes), SCORE_FREQUENCY)
    binary = sndr_db(output_codes(words, packed(binary_weights())), SCORE_FREQUENCY)
    assert calibrated > 59
    assert calibrated - binary > 12

    # the weighted sum before the 10-bit rounding, which caps dout near 60 dB
    signs = 2 * words - 1
    lift = sndr_db(signs @ result.weights, SCORE_FREQUENCY) - sndr_db(signs @ binary_weights(), SCORE_FREQUENCY)
    assert lift > 20


def test_offset_is_reported_not_removed():
    converter = Converter(**MISMATCH, offset_mv=3.0, seed=4)
    volts = sine(4096, LONG_FREQUENCY, LEVEL, 0.3)
    words = converter.convert(volts)
    result = solve(words, LONG_FREQUENCY, LEVEL)
    codes = output_codes(words, result.codes)
    assert result.offset_lsb == pytest.approx(np.mean(codes) - 512, abs=0.05)
    assert result.offset_lsb > 0.9


# short records against 4096-sample weights, both scored on a separate record
# 128 samples must hold 1 dB, and 70 samples is the stretch record

SHORT_CASES = [(array, seed, phase) for array in ARRAYS for seed in (0, 1, 2, 3) for phase in (0.4, 2.1, 4.0)]


@pytest.mark.parametrize("length", [128, 70])
@pytest.mark.parametrize("array,seed,phase", SHORT_CASES)
def test_short_record_within_1_db_of_long_record(array, seed, phase, length):
    converter = Converter(**ARRAYS[array], seed=seed)
    long_weights = solve(record(converter, 4096, LONG_FREQUENCY, phase=phase), LONG_FREQUENCY, LEVEL)
    short_weights = solve(record(converter, length, phase=phase), FREQUENCY, LEVEL)
    words = record(converter, 4096, SCORE_FREQUENCY, phase=1.3)
    long_sndr = sndr_db(output_codes(words, long_weights.codes), SCORE_FREQUENCY)
    short_sndr = sndr_db(output_codes(words, short_weights.codes), SCORE_FREQUENCY)
    assert long_sndr - short_sndr <= 1.0


def test_w5_just_above_w6_is_accepted():
    nominal = nominal_weights()
    assert nominal[6] > nominal[5]
    result = solve(record(drawn_converter(), 128), FREQUENCY, LEVEL)
    assert result.weights[6] > result.weights[5]
    assert result.weights == pytest.approx(nominal, abs=0.1)


def test_d4_exact_complement_of_d5_calibrates(monkeypatch):
    weights = nominal_weights(os.path.join(CASES, "weights_d4_complements_d5.json"))
    words = record(Converter.from_weights(weights, noise_mv=0.25, seed=11), 128)
    assert np.all(words[:, 7] == 1 - words[:, 6])
    result = solve(words, FREQUENCY, LEVEL)
    assert result.weights[6] == pytest.approx(2 * result.weights[7], rel=0.01)
    assert result.condition < 100

    monkeypatch.setattr(solver, "PRIOR_WEIGHT", 0.0)
    with pytest.raises(SolverError, match="ill-conditioned"):
        solve(words, FREQUENCY, LEVEL)


@pytest.mark.parametrize("seed", [0, 1, 2])
def test_prior_barely_moves_a_fit_that_needs_none(seed, monkeypatch):
    words = record(Converter(**HARSH, seed=seed), 70)
    with_prior = solve(words, FREQUENCY, LEVEL)
    monkeypatch.setattr(solver, "PRIOR_WEIGHT", 1e-9)
    without_prior = solve(words, FREQUENCY, LEVEL)
    assert with_prior.weights == pytest.approx(without_prior.weights, abs=0.03)


@pytest.mark.parametrize("length", [64, 70])
def test_shortest_records_are_accepted(length):
    solve(record(Converter(**HARSH, seed=1), length), FREQUENCY, LEVEL)


# refusals of the record

def test_short_record_is_refused():
    with pytest.raises(SolverError, match="63 words is shorter than the minimum of 64"):
        solve(record(Converter(**HARSH), 63), FREQUENCY, LEVEL)


def test_word_with_a_2_is_refused(tmp_path):
    words = record(Converter(**HARSH), 128)
    path = write_record(tmp_path / "record.txt", words)
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:3] + "2" + lines[5][4:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SolverError, match="line 6: '...2.{8}' is not a raw word of exactly 12"):
        read_record(path)

    words[5, 3] = 2
    with pytest.raises(SolverError, match="bit other than 0 or 1"):
        solve(words, FREQUENCY, LEVEL)


def test_word_of_11_characters_is_refused(tmp_path):
    path = write_record(tmp_path / "record.txt", record(Converter(**HARSH), 128))
    lines = path.read_text().splitlines()
    lines[9] = lines[9][:11]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SolverError, match="line 10: .* exactly 12 characters"):
        read_record(path)

    with pytest.raises(SolverError, match="12 bits each"):
        solve(np.zeros((128, 11), dtype=int), FREQUENCY, LEVEL)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(SolverError, match="cannot read"):
        read_record(tmp_path / "absent.txt")


def test_bit_that_never_toggles_is_refused():
    words = record(Converter(**HARSH), 128)
    words[:, 8] = 1
    with pytest.raises(SolverError, match="bit D3 never toggles"):
        solve(words, FREQUENCY, LEVEL)


def test_clipped_record_is_refused():
    words = record(Converter(**HARSH), 128, level=520)
    with pytest.raises(SolverError, match="all ones or all zeros, more than 2: the input clips"):
        solve(words, FREQUENCY, 520)


def test_crest_touching_the_end_is_accepted():
    words = record(Converter(**HARSH), 128, level=518)
    assert np.sum(words.all(axis=1) | (words == 0).all(axis=1)) == 1
    solve(words, FREQUENCY, 518)


def test_reversed_bit_order_is_refused():
    words = record(Converter(**HARSH), 128)
    with pytest.raises(SolverError, match="rms residual of .* LSB is beyond 0.5 LSB"):
        solve(words[:, ::-1], FREQUENCY, LEVEL)


def test_swapped_columns_are_refused():
    words = record(Converter(**HARSH), 128)
    words[:, [2, 3]] = words[:, [3, 2]]
    with pytest.raises(SolverError, match="W9 = .* outside its band"):
        solve(words, FREQUENCY, LEVEL)


def test_sine_near_half_the_sample_rate_is_ill_conditioned():
    words = record(Converter(**HARSH), 70, frequency=0.499)
    with pytest.raises(SolverError, match="ill-conditioned"):
        solve(words, 0.499, LEVEL)


def test_repeating_sine_is_refused():
    words = record(Converter(**HARSH), 128, frequency=0.05)
    with pytest.raises(SolverError, match="only 20 distinct phases"):
        solve(words, 0.05, LEVEL)


@pytest.mark.parametrize("error", [1e-4, 1e-2])
def test_wrong_frequency_leaves_a_residual_beyond_its_bound(error):
    words = record(Converter(**HARSH), 128)
    solve(words, FREQUENCY * (1 + 3e-6), LEVEL)
    with pytest.raises(SolverError, match="rms residual"):
        solve(words, FREQUENCY * (1 + error), LEVEL)


@pytest.mark.parametrize("frequency,level", [(0.0, LEVEL), (0.5, LEVEL), (FREQUENCY, 0.0), (FREQUENCY, float("nan"))])
def test_bad_arguments_are_refused(frequency, level):
    with pytest.raises(SolverError):
        solve(record(Converter(**HARSH), 128), frequency, level)


# refusals of the weights

@pytest.mark.parametrize("factor", [1.06, 0.94])
def test_level_beyond_the_band_is_refused(factor):
    words = record(Converter(**HARSH, seed=2), 128)
    with pytest.raises(SolverError, match="W11 = .* outside its band"):
        solve(words, FREQUENCY, LEVEL * factor)


def test_level_inside_the_band_is_accepted():
    words = record(Converter(**HARSH, seed=2), 128)
    low = solve(words, FREQUENCY, LEVEL)
    high = solve(words, FREQUENCY, LEVEL * 1.03)
    assert high.weights == pytest.approx(low.weights * 1.03, rel=1e-9)


def test_negative_weight_is_refused():
    weights = nominal_weights()
    weights[9] = -0.3
    with pytest.raises(SolverError, match="W2 = -0.300 LSB is not positive"):
        check_weights(weights)


def test_weight_beyond_16_bits_is_refused():
    weights = nominal_weights()
    weights[0] = 1100.0
    with pytest.raises(SolverError, match="W11 = 1100.000 LSB does not fit 16 bits"):
        check_weights(weights)


@pytest.mark.parametrize("column,factor", [(3, 1.12), (3, 0.88), (8, 1.35), (8, 0.5)])
def test_weight_outside_its_band_is_refused(column, factor):
    weights = nominal_weights()
    weights[column] *= factor
    with pytest.raises(SolverError, match=f"W{11 - column} = .* outside its band"):
        check_weights(weights)


def test_weights_out_of_order_are_refused():
    weights = nominal_weights()
    weights[10], weights[11] = 0.30, 0.35
    with pytest.raises(SolverError, match="W0 = 0.350 LSB is not below W1 = 0.300 LSB"):
        check_weights(weights)


def test_w6_and_w5_are_not_compared():
    weights = nominal_weights()
    weights[6] = weights[5] * 1.05
    check_weights(weights)
    weights[6] = weights[5] * 0.95
    check_weights(weights)


# load word and command line

def test_load_word_is_w11_first_msb_first():
    codes = [0x8001] + [0] * 10 + [0x0003]
    word = load_word(codes)
    assert len(word) == 192
    assert word[:16] == "1000000000000001"
    assert word[-16:] == "0000000000000011"
    assert set(word[16:176]) == {"0"}


def test_command_line_writes_weights_and_load_word(tmp_path):
    path = write_record(tmp_path / "record.txt", record(Converter(**HARSH, seed=3), 128))
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "calibration.solver", str(path), "--frequency", str(FREQUENCY),
                             "--level", str(LEVEL), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "W11" in result.stdout and "condition" in result.stdout

    saved = json.loads((out / "weights.json").read_text())
    expected = solve(read_record(path), FREQUENCY, LEVEL)
    assert list(saved["codes"].values()) == expected.codes
    assert (out / "load_word.txt").read_text().strip() == expected.load_word


def test_command_line_refusal_exits_1(tmp_path):
    path = write_record(tmp_path / "record.txt", record(Converter(**HARSH), 50))
    result = subprocess.run([sys.executable, "-m", "calibration.solver", str(path), "--frequency", str(FREQUENCY),
                             "--level", str(LEVEL), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "shorter than the minimum" in result.stderr
    assert not (tmp_path / "out").exists()


def test_command_line_error_exits_1(tmp_path):
    path = write_record(tmp_path / "record.txt", record(Converter(**HARSH), 128))
    result = subprocess.run([sys.executable, "-m", "calibration.solver", str(path), "--frequency", "fast"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "solver:" in result.stderr
