"""SFDR of the held differential from the switch testbench."""

import math

import numpy as np

from measure.waveform import MeasureError, read_wrdata, report, run_main, sample_at, signoff_path

RECORD_KEYS = ("conversions", "cycles", "period", "first")


def read_record(path):
    """The record that the deck declares: conversions, input cycles, period and first instant."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError:
        raise MeasureError(f"{path}: no such file") from None
    record = {}
    for fields in lines:
        if len(fields) != 2 or fields[0] not in RECORD_KEYS or fields[0] in record:
            raise MeasureError(f"{path}: unexpected line {' '.join(fields)!r}")
        try:
            record[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: {fields[0]} is not a number") from None
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    for key in ("conversions", "cycles"):
        if record[key] != int(record[key]):
            raise MeasureError(f"{path}: {key} is not a whole number")
        record[key] = int(record[key])
    if record["period"] <= 0 or record["first"] < 0:
        raise MeasureError(f"{path}: period or first instant out of range")
    return record


def held_samples(time, values, record):
    """Values at every sampling instant that the waveform covers; the count must match."""
    period, first = record["period"], record["first"]
    count = int(math.floor((time[-1] - first) / period * (1 + 1e-9))) + 1 if time[-1] >= first else 0
    if count != record["conversions"]:
        raise MeasureError(f"record holds {count} conversions, the deck declares {record['conversions']}")
    return sample_at(time, values, first + period * np.arange(count))


def folded_bin(frequency_bin, length):
    """Bin of a component after folding into the first Nyquist zone."""
    folded = frequency_bin % length
    return min(folded, length - folded)


def sfdr_db(samples, cycles):
    """Fundamental over the largest other bin, no window, coherent record.

    With the cycle count prime to the length, every bin is a folded harmonic, so the
    largest spur is also the worst harmonic. Returns (sfdr in dB, order of that harmonic).
    """
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if length < 8 or length % 2:
        raise MeasureError(f"record of {length} samples: need an even count of at least 8")
    if not 0 < cycles < length // 2 or math.gcd(cycles, length) != 1:
        raise MeasureError(f"{cycles} cycles in {length} samples is not coherent")

    power = np.abs(np.fft.rfft(samples)) ** 2
    power[0] = 0.0
    largest = int(np.argmax(power))
    if largest != cycles:
        raise MeasureError(f"largest bin is {largest}, the deck declares the fundamental in bin {cycles}")

    spurs = power.copy()
    spurs[cycles] = 0.0
    spur_bin = int(np.argmax(spurs))
    spur = max(spurs[spur_bin], power[cycles] * 1e-30)
    order = next(h for h in range(2, length + 1) if folded_bin(h * cycles, length) == spur_bin)
    return 10 * math.log10(power[cycles] / spur), order


def main():
    record = read_record(signoff_path("record.txt"))
    columns = read_wrdata(signoff_path("switch.txt"), ["v(top_p)", "v(top_n)"])
    differential = columns["v(top_p)"] - columns["v(top_n)"]
    samples = held_samples(columns["time"], differential, record)
    sfdr, order = sfdr_db(samples, record["cycles"])
    amplitude = 2 * np.abs(np.fft.rfft(samples)[record["cycles"]]) / samples.size
    report({"sfdr_db": sfdr, "spur_harmonic": order, "held_amplitude_v": amplitude})


if __name__ == "__main__":
    run_main(main)
