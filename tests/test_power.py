import numpy as np
import pytest

from measure.power import average_power, combine, evaluate
from measure.waveform import MeasureError

PERIOD = 5e-6


def record(conversions, supply_current, reference_current, vdd=1.8, vref=1.5):
    time = np.arange(0, PERIOD * conversions + 1e-6, 1e-9)
    smp = np.where((time % PERIOD) < 1.75e-6, vdd, 0.0)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, vdd),
        "v(vref)": np.full_like(time, vref),
        # the bench's ammeters read current into the converter as positive
        "i(vmeter_vdd)": supply_current(time),
        "i(vmeter_vref)": reference_current(time),
        "v(xadc.smp)": smp,
    }


def test_constant_currents():
    columns = record(12, lambda t: np.full_like(t, 10e-6), lambda t: np.full_like(t, 2e-6))
    figures = evaluate(columns, 8)
    assert figures["vdd_uw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["vref_uw"] == pytest.approx(3.0, rel=1e-3)
    assert figures["analog_uw"] == pytest.approx(21.0, rel=1e-3)
    assert figures["rate_ksps"] == pytest.approx(200.0, rel=1e-3)


def test_window_excludes_first_conversion():
    # a large start-up current in the first conversion must not count
    columns = record(12, lambda t: np.where(t < PERIOD, 1e-3, 5e-6), lambda t: np.zeros_like(t))
    assert evaluate(columns, 8)["vdd_uw"] == pytest.approx(9.0, rel=1e-3)


def test_pulsed_current_average():
    # 100 uA for a tenth of each conversion averages to 10 uA
    pulse = lambda t: np.where((t % PERIOD) < PERIOD / 10, 100e-6, 0.0)
    figures = evaluate(record(12, pulse, lambda t: np.zeros_like(t)), 8)
    assert figures["vdd_uw"] == pytest.approx(18.0, rel=0.01)


def test_too_few_conversions_fails():
    columns = record(4, lambda t: np.full_like(t, 1e-6), lambda t: np.full_like(t, 1e-6))
    with pytest.raises(MeasureError):
        evaluate(columns, 8)


def test_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        average_power(time, time, time, 0.5, 1.5)


def test_current_out_of_the_converter_reads_negative():
    columns = record(12, lambda t: np.full_like(t, -10e-6), lambda t: np.zeros_like(t))
    assert evaluate(columns, 8)["vdd_uw"] == pytest.approx(-18.0, rel=1e-3)


def test_total_adds_the_logic():
    analog = {"vdd_uw": 3.3, "vref_uw": 0.87, "analog_uw": 4.17, "rate_ksps": 200.0}
    figures = combine(analog, {"logic_uw": 28.5, "annotated_pct": 100.0})
    assert figures["total_uw"] == pytest.approx(32.67)
    assert figures["analog_uw"] == pytest.approx(4.17)
    assert figures["logic_uw"] == pytest.approx(28.5)
