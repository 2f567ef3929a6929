"""Codes of the whole converter read from its output pins, against the sampled input."""

import numpy as np

from measure.waveform import MeasureError, crossings, read_declared, read_wrdata, report, run_main, sample_at, settled_level, signoff_path

BITS = 10
DECISIONS = 12
LSB_V = 3.0 / 2 ** BITS
DOUT = [f"v(dout{bit})" for bit in range(BITS - 1, -1, -1)]

CLOCK_S = 250e-9
STEPS = 20
IDLE_MIN_CLOCKS = 80
EDGE_TOLERANCE_S = 5e-9


def read_code(time, columns, instant, vdd):
    code = 0
    for name in DOUT:
        code = 2 * code + int(sample_at(time, columns[name], instant)[0] > vdd / 2)
    return code


def conversions(columns, smp="v(xadc.smp)"):
    """One entry a conversion: its sampling instant, held differential input and published code.

    The code is None where dv stayed low between this conversion's sampling edge and the next one.
    """
    time = columns["time"]
    vdd = settled_level(columns["v(vdd)"])
    sample_edges = crossings(time, columns[smp], vdd / 2, rising=False)
    if len(sample_edges) == 0:
        raise MeasureError("smp never fell: no conversion")
    dv_rises = crossings(time, columns["v(dv)"], vdd / 2, rising=True)
    dv_falls = crossings(time, columns["v(dv)"], vdd / 2, rising=False)

    result = []
    for index, edge in enumerate(sample_edges):
        end = sample_edges[index + 1] if index + 1 < len(sample_edges) else time[-1]
        rises = dv_rises[(dv_rises > edge) & (dv_rises < end)]
        differential = float(sample_at(time, columns["v(ip_src)"] - columns["v(in_src)"], edge)[0])
        # The on-chip reference rings for about 2 ns as Ce returns to it at this very edge, so
        # the ideal code takes the bench's source.
        vref = float(sample_at(time, columns["v(vref_src)"], edge)[0])
        if len(rises) > 1:
            raise MeasureError(f"two dv pulses after the sampling edge at {edge:.4g} s")
        code = None
        if len(rises) == 1:
            falls = dv_falls[dv_falls > rises[0]]
            if len(falls) == 0:
                raise MeasureError("dv rose and never fell")
            code = read_code(time, columns, 0.5 * (rises[0] + falls[0]), vdd)
        result.append({"instant": edge, "differential": differential, "vref": vref, "code": code})
    return result


def ideal_code(differential, vref):
    return 2 ** (BITS - 1) + differential / (2 * vref / 2 ** BITS)


def reference_droop(columns, found):
    """Worst reference error at each decision, D11 first: bench source less on-chip vref, in volts.

    A decision is taken at each rising edge of clkc between a conversion's sampling edge and the
    next one, and every conversion must have exactly twelve.
    """
    time = columns["time"]
    vdd = settled_level(columns["v(vdd)"])
    rises = crossings(time, columns["v(xadc.clkc)"], vdd / 2, rising=True)
    error = columns["v(vref_src)"] - columns["v(vref)"]
    worst = np.zeros(DECISIONS)
    for index, item in enumerate(found):
        end = found[index + 1]["instant"] if index + 1 < len(found) else time[-1]
        instants = rises[(rises > item["instant"]) & (rises < end)]
        if len(instants) != DECISIONS:
            raise MeasureError(f"{len(instants)} comparator clocks after the sampling edge at "
                               f"{item['instant']:.4g} s, expected {DECISIONS}")
        values = sample_at(time, error, instants)
        larger = np.abs(values) > np.abs(worst)
        worst[larger] = values[larger]
    return worst


def idle_gap(found):
    """The conversion that follows the record's one idle gap, and the gap in seconds.

    Consecutive sampling edges are one conversion apart, except across the gap, where cnv held the
    converter idle for at least IDLE_MIN_CLOCKS. Any other spacing is a garbled record.
    """
    instants = np.array([item["instant"] for item in found])
    clocks = np.diff(instants) / CLOCK_S
    if np.any(np.abs(clocks - np.round(clocks)) * CLOCK_S > EDGE_TOLERANCE_S):
        raise MeasureError("sampling edges are not whole clocks apart")
    extra = np.round(clocks).astype(int) - STEPS
    if np.any(extra < 0):
        raise MeasureError(f"two sampling edges less than {STEPS} clocks apart")
    gaps = np.flatnonzero(extra > 0)
    short = [index for index in gaps if extra[index] < IDLE_MIN_CLOCKS]
    if short:
        raise MeasureError(f"an idle gap of {extra[short[0]]} clocks, shorter than {IDLE_MIN_CLOCKS}, "
                           f"after the sampling edge at {instants[short[0]]:.4g} s")
    if len(gaps) != 1:
        raise MeasureError(f"{len(gaps)} idle gaps in the record, expected one")
    return int(gaps[0]) + 1, float(extra[gaps[0]] * CLOCK_S)


def evaluate(columns, levels):
    """Figures of a run of the converter bench with its declared count of levels."""
    found = conversions(columns)
    if len(found) != levels + 1:
        raise MeasureError(f"{len(found)} conversions, expected {levels + 1} (one after reset)")
    first, converted = found[0], found[1:]
    missing = [index + 1 for index, item in enumerate(converted) if item["code"] is None]
    if missing:
        raise MeasureError(f"no code published for conversions {missing}")
    after_idle, gap = idle_gap(found)

    figures = {"first_dv": 0 if first["code"] is None else 1}
    errors = []
    for number, item in enumerate(converted, start=1):
        error = item["code"] - ideal_code(item["differential"], item["vref"])
        errors.append(error)
        figures[f"code_{number}"] = item["code"]
        figures[f"error_{number}_lsb"] = error
    figures["max_error_lsb"] = max(abs(error) for error in errors)
    figures["idle_level"] = after_idle
    figures["idle_gap_us"] = gap * 1e6
    figures["idle_error_lsb"] = errors[after_idle - 1]

    # hold phases, from each sampling edge to the next rise of smp
    time = columns["time"]
    vdd = settled_level(columns["v(vdd)"])
    rises = crossings(time, columns["v(xadc.smp)"], vdd / 2, rising=True)
    hold = np.zeros(len(time), dtype=bool)
    for item in found:
        later = rises[rises > item["instant"]]
        end = later[0] if len(later) else time[-1]
        hold |= (time > item["instant"]) & (time < end)
    mids = np.stack([columns["v(xadc.mid_p)"], columns["v(xadc.mid_n)"]])
    figures["mid_min_v"] = float(mids[:, hold].min())
    figures["mid_max_v"] = float(mids[:, hold].max())

    # The reset device's drain sits in an nwell at vdd, so the whole record must stay below vdd.
    after = time > found[0]["instant"]
    figures["mid_headroom_v"] = float((columns["v(vdd)"][after] - mids[:, after]).min())

    droop = reference_droop(columns, found)
    for decision, value in zip(range(DECISIONS - 1, -1, -1), droop):
        figures[f"vref_droop_d{decision}_mv"] = value * 1e3
    figures["vref_droop_lsb"] = float(np.abs(droop).max()) / LSB_V
    return figures


def main():
    levels = read_declared(signoff_path("converter.count"), "levels")
    names = ["v(ip_src)", "v(in_src)", "v(vref)", "v(vref_src)", "v(vdd)", "v(dv)", "v(xadc.smp)",
             "v(xadc.clkc)", "v(xadc.mid_p)", "v(xadc.mid_n)"] + DOUT
    columns = read_wrdata(signoff_path("converter.txt"), names)
    report(evaluate(columns, levels))


if __name__ == "__main__":
    run_main(main)
