import math

import numpy as np
import pytest

from model.score import ScoreError, code_density, sndr_db


def quantise(volts, lsb=3.0 / 1024, widths=None):
    """Codes of an ideal converter, or of one whose code edges follow widths (in LSB)."""
    if widths is None:
        codes = np.floor(volts / lsb + 512)
    else:
        edges = np.cumsum(widths)[:-1] - widths.sum() / 2
        codes = np.searchsorted(edges * lsb, volts)
    return np.clip(codes, 0, 1023).astype(int)


def test_ideal_converter_gives_ten_bit_sndr():
    samples = np.arange(4096)
    volts = 1.5 * 10 ** (-1 / 20) * np.sin(2 * math.pi * 2047 * samples / 4096 + 0.7)
    assert sndr_db(quantise(volts), 2047) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.5)


def test_added_noise_sets_sndr():
    rng = np.random.default_rng(3)
    samples = np.arange(4096)
    amplitude = 400.0
    codes = 512 + amplitude * np.sin(2 * math.pi * 1021 * samples / 4096) + rng.normal(0, 4.0, 4096)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (4.0 ** 2 + 1 / 12))
    assert sndr_db(np.round(codes).astype(int), 1021) == pytest.approx(expected, abs=0.3)
    halved = 512 + amplitude / 2 * np.sin(2 * math.pi * 1021 * samples / 4096) + rng.normal(0, 4.0, 4096)
    assert sndr_db(np.round(halved).astype(int), 1021) == pytest.approx(expected - 6.02, abs=0.3)


@pytest.mark.parametrize("codes, cycles", [
    (np.full(4096, 512), 2048),
    (np.full(4096, 512), 1024),
    (np.full(32, 512), 7),
    (np.full(4096, 1024), 2047),
    (np.full(4096, 512.0), 2047),
])
def test_bad_records_are_refused(codes, cycles):
    with pytest.raises(ScoreError):
        sndr_db(codes, cycles)


def density_record(widths=None, length=1 << 17):
    samples = np.arange(length)
    volts = 1.53 * np.sin(2 * math.pi * 40503 * samples / length + 0.2)
    return quantise(volts, widths=widths)


def test_ideal_density_has_small_inl():
    _, dnl, inl, histogram = code_density(density_record())
    assert np.abs(inl).max() < 0.1
    assert np.abs(dnl).max() < 0.25
    assert histogram[0] > 0 and histogram[-1] > 0


def test_wide_code_shows_where_and_which_way():
    widths = np.ones(1024)
    widths[300] = 1.6
    widths[700] = 0.4
    _, dnl, inl, _ = code_density(density_record(widths))
    assert np.argmax(dnl) + 1 == 300
    assert dnl[299] == pytest.approx(0.6, abs=0.15)
    assert np.argmin(dnl) + 1 == 700
    assert dnl[699] == pytest.approx(-0.6, abs=0.15)
    # INL steps up after the wide code and back down after the narrow one
    assert inl[450] - inl[250] == pytest.approx(0.6, abs=0.2)
    assert inl[800] - inl[650] == pytest.approx(-0.6, abs=0.2)


def test_lost_end_codes_count_as_missing():
    short_range = np.clip(density_record(), 0, 1016)
    _, dnl, inl, histogram = code_density(short_range)
    assert histogram[1017:].sum() == 0
    assert dnl[1016:] == pytest.approx(-1.0)
    assert np.abs(inl).max() > 3
    low_range = np.clip(density_record(), 8, 1023)
    _, dnl, inl, _ = code_density(low_range)
    assert dnl[:7] == pytest.approx(-1.0)
    assert inl[7] < -3


def test_density_needs_a_long_record():
    with pytest.raises(ScoreError):
        code_density(density_record()[:1000])
