import numpy as np
import pytest

from measure.range_tg import FREQUENCY, worst_harmonic_dbc
from measure.waveform import MeasureError, read_wrdata


def record(second_dbc=None, third_dbc=None, periods=1.2, step=3e-9):
    time = np.arange(0, periods / FREQUENCY, step)
    phase = 2 * np.pi * FREQUENCY * time
    values = 0.75 + 0.67 * np.sin(phase)
    if second_dbc is not None:
        values += 0.67 * 10 ** (second_dbc / 20) * np.sin(2 * phase + 0.3)
    if third_dbc is not None:
        values += 0.67 * 10 ** (third_dbc / 20) * np.sin(3 * phase + 1.1)
    return time, values


def test_known_third_harmonic():
    assert worst_harmonic_dbc(*record(third_dbc=-80)) == pytest.approx(-80, abs=0.2)


@pytest.mark.parametrize("second, third", [(-70, -85), (-85, -70)])
def test_worst_of_two_in_either_order(second, third):
    assert worst_harmonic_dbc(*record(second, third)) == pytest.approx(-70, abs=0.2)


def test_clean_sine_reads_very_low():
    assert worst_harmonic_dbc(*record()) < -120


def test_short_or_flat_record_fails():
    with pytest.raises(MeasureError):
        worst_harmonic_dbc(*record(periods=0.8))
    time, _ = record()
    with pytest.raises(MeasureError):
        worst_harmonic_dbc(time, np.full_like(time, 0.75))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "range_tg.txt"
    path.write_text(" time v(out)\n 0 0.75\n 1e-9 abc\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path), ["v(out)"])
    path.write_text(" time v(vin)\n 0 0.75\n 1e-9 0.76\n 2e-9 0.77\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path), ["v(out)"])
