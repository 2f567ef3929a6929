import numpy as np
import pytest

from measure.topplate import distortion
from measure.waveform import MeasureError

CAPACITANCE = 1e-12
AMPLITUDE = 1.5 * 10 ** (-1 / 20)


def curve(cubic, quadratic=0.0):
    voltage = np.linspace(0.0, 1.5, 3001)
    deviation = voltage - 0.75
    return voltage, CAPACITANCE * voltage + quadratic * deviation ** 2 + cubic * deviation ** 3


def test_linear_charge_gives_no_distortion():
    voltage, charge = curve(0.0)
    hd3, rms, capacitance = distortion(voltage, charge)
    assert rms < 1e-12
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-6)


@pytest.mark.parametrize("cubic", [2e-15, -2e-15])
def test_cubic_charge_known_third_harmonic(cubic):
    # e = a x^3 / (4 C), and sin^3 has a third harmonic of 1/4: |E3| = a A^3 / (16 C)
    voltage, charge = curve(cubic)
    hd3, rms, _ = distortion(voltage, charge)
    third = abs(cubic) * AMPLITUDE ** 3 / (16 * CAPACITANCE)
    assert hd3 == pytest.approx(20 * np.log10(third / AMPLITUDE), abs=0.05)
    assert rms == pytest.approx(third / np.sqrt(2), rel=0.01)


def test_even_order_cancels_between_the_sides():
    voltage, charge = curve(0.0, quadratic=5e-15)
    _, rms, _ = distortion(voltage, charge)
    assert rms < 1e-9


def test_double_nonlinearity_doubles_the_error():
    _, single, _ = distortion(*curve(1e-15))
    _, double, _ = distortion(*curve(2e-15))
    # the end capacitance moves a little with the cubic term too
    assert double == pytest.approx(2 * single, rel=0.01)


def test_sweep_that_misses_the_range_fails():
    voltage, charge = curve(1e-15)
    keep = voltage < 1.2
    with pytest.raises(MeasureError):
        distortion(voltage[keep], charge[keep])


def test_sweep_with_a_return_keeps_the_rising_part():
    voltage, charge = curve(1e-15)
    back = np.concatenate((voltage, voltage[::-1] * 0.5))
    charges = np.concatenate((charge, charge[::-1] * 0.5))
    assert distortion(back, charges)[1] == pytest.approx(distortion(voltage, charge)[1], rel=1e-3)
