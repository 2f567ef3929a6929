"""Distortion from the nonlinear top-plate charge when both plates walk to the last decision.

Each plate is sampled at its own input and ends the conversion near ground, so the charge that its
nonlinear capacitance held at the input is left as an error. We take that error from one side's
measured charge curve Q(V), apply it to a -1 dBFS differential sine, and report its third harmonic
and the rms of everything but the fundamental.
"""

import numpy as np

from measure.waveform import MeasureError, read_wrdata, report, run_main, signoff_path

VCM = 0.75
VREF = 1.5
LEVEL_DBFS = -1.0
END_VOLTAGE = 0.02
POINTS = 512


def sweep(voltage, charge):
    """The rising part of the sweep, as strictly increasing voltage with its charge."""
    keep = np.concatenate(([True], np.diff(voltage) > 0))
    voltage, charge = voltage[keep], charge[keep]
    order = np.argsort(voltage)
    voltage, charge = voltage[order], charge[order]
    unique = np.concatenate(([True], np.diff(voltage) > 0))
    return voltage[unique], charge[unique]


def distortion(voltage, charge, vcm=VCM, amplitude=None, end=END_VOLTAGE):
    """Third harmonic (dBc) and non-fundamental rms error (V) of the differential held signal."""
    if amplitude is None:
        amplitude = VREF * 10 ** (LEVEL_DBFS / 20)
    voltage, charge = sweep(np.asarray(voltage, float), np.asarray(charge, float))
    low, high = vcm - amplitude / 2, vcm + amplitude / 2
    if voltage.size < 20 or voltage[0] > min(low, end) or voltage[-1] < high:
        raise MeasureError(f"the sweep does not cover {min(low, end):.3f} to {high:.3f} V")

    # charge off its straight line over the signal range
    inside = (voltage >= low) & (voltage <= high)
    slope, offset = np.polyfit(voltage[inside], charge[inside], 1)
    bow = charge - (slope * voltage + offset)

    # capacitance where both plates end
    step = 0.01
    capacitance = (np.interp(end + step, voltage, charge) - np.interp(max(end - step, voltage[0]), voltage, charge))
    capacitance /= end + step - max(end - step, voltage[0])
    if capacitance <= 0:
        raise MeasureError("no positive capacitance at the end voltage")

    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    differential = amplitude * np.sin(phase)
    error = (np.interp(vcm + differential / 2, voltage, bow) - np.interp(vcm - differential / 2, voltage, bow))
    error /= capacitance

    spectrum = np.fft.rfft(error) / (POINTS / 2)
    third = abs(spectrum[3])
    residue = error - error.mean() - np.real(spectrum[1] * np.exp(1j * phase))
    hd3 = 20 * np.log10(max(third, 1e-30) / amplitude)
    return hd3, float(np.sqrt(np.mean(residue ** 2))), capacitance


def main():
    columns = read_wrdata(signoff_path("topplate_charge.txt"), ["v(top_p)", "charge"])
    hd3, rms, capacitance = distortion(columns["v(top_p)"], columns["charge"])
    report({"topplate_hd3_dbc": hd3, "topplate_error_mv": rms * 1e3, "topplate_end_cap_ff": capacitance * 1e15})


if __name__ == "__main__":
    run_main(main)
