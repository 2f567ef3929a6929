"""Distortion of the sar_range_driver input gate from one period of its output."""

import numpy as np

from measure.waveform import MeasureError, read_wrdata, report, run_main, signoff_path

FREQUENCY = 97.65625e3
POINTS = 1024
HARMONICS = range(2, 10)


def worst_harmonic_dbc(time, values, frequency=FREQUENCY, points=POINTS):
    """Largest of harmonics 2 to 9 against the fundamental, in dBc, over the first period."""
    period = 1 / frequency
    if time[-1] - time[0] < period:
        raise MeasureError("record is shorter than one period of the input")
    instants = time[0] + np.arange(points) * period / points
    samples = np.interp(instants, time, values)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[1]
    if not fundamental > 1e-6 * points:
        raise MeasureError("no fundamental in the record")
    harmonic = max(spectrum[order] for order in HARMONICS)
    return 20 * np.log10(max(harmonic, 1e-12 * fundamental) / fundamental)


def main():
    columns = read_wrdata(signoff_path("range_tg.txt"), ["v(out)"])
    report({"distortion_dbc": worst_harmonic_dbc(columns["time"], columns["v(out)"])})


if __name__ == "__main__":
    run_main(main)
