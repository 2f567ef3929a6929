"""Decision time, kickback and energy of the comparator from its testbench waveforms."""

import numpy as np

from measure.waveform import MeasureError, crossings, read_wrdata, report, run_main, signoff_path

COLUMNS = ["v(clkc)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(vddc)", "i(vcomparator)"]

# smallest input difference that still names a sign
MIN_DIFFERENCE = 0.1e-3


def evaluation_windows(time, clock, half):
    """Pairs of clock rising and following falling crossings."""
    rises = crossings(time, clock, half, rising=True)
    falls = crossings(time, clock, half, rising=False)
    windows = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            windows.append((start, later[0]))
    return windows


def decisions(columns):
    """One record per evaluation phase: sign, decision time in ns or None, and verdict.

    The verdict is "right", or "wrong" where the output that must go high does not end the
    phase high, goes the wrong way first, or never crosses. An input difference too small to
    give a sign is a fault of the bench and raises MeasureError.
    """
    time = columns["time"]
    half = 0.5 * float(np.median(columns["v(vddc)"]))
    windows = evaluation_windows(time, columns["v(clkc)"], half)
    if not windows:
        raise MeasureError("no complete evaluation phase in the record")

    results = []
    for start, end in windows:
        difference = np.interp(start, time, columns["v(inp)"] - columns["v(inn)"])
        if abs(difference) < MIN_DIFFERENCE:
            raise MeasureError(f"input difference {difference * 1e3:.3f} mV at {start * 1e9:.1f} ns has no sign")
        sign = 1 if difference > 0 else -1
        winner = columns["v(outp)"] if sign > 0 else columns["v(outn)"]
        loser = columns["v(outn)"] if sign > 0 else columns["v(outp)"]

        # settled state at the end of the phase
        if np.interp(end, time, winner) <= half or np.interp(end, time, loser) >= half:
            results.append((sign, None, "wrong"))
            continue

        inside = (time >= start) & (time <= end)
        if np.any(loser[inside] > half) and np.interp(start, time, loser) <= half:
            results.append((sign, None, "wrong"))
            continue

        if np.interp(start, time, winner) > half:
            results.append((sign, None, "right"))
            continue
        found = crossings(time, winner, half, rising=True)
        found = found[(found > start) & (found <= end)]
        if not found.size:
            results.append((sign, None, "wrong"))
            continue
        results.append((sign, (found[0] - start) * 1e9, "right"))
    return results


def wrong_decisions(results):
    return sum(1 for _, _, verdict in results if verdict != "right")


def worst_decision(results):
    """Largest decision time over both signs, each sign timed at least twice, all decisions right."""
    if wrong_decisions(results):
        raise MeasureError(f"{wrong_decisions(results)} decisions are wrong or unresolved, so none is timed")
    for sign in (1, -1):
        timed = [value for each, value, _ in results if each == sign and value is not None]
        if len(timed) < 2:
            raise MeasureError(f"fewer than two timed decisions with sign {sign:+d}")
    return max(value for _, value, _ in results if value is not None)


def kickback(columns):
    """Largest input excursions from their values at the clock edge within evaluation, in mV.

    Returns the larger single-input step and the differential step.
    """
    time = columns["time"]
    half = 0.5 * float(np.median(columns["v(vddc)"]))
    difference = columns["v(inp)"] - columns["v(inn)"]
    single = 0.0
    differential = 0.0
    for start, end in evaluation_windows(time, columns["v(clkc)"], half):
        inside = (time >= start) & (time <= end)
        for values in (columns["v(inp)"], columns["v(inn)"]):
            single = max(single, np.max(np.abs(values[inside] - np.interp(start, time, values))))
        step = np.abs(difference[inside] - np.interp(start, time, difference))
        differential = max(differential, np.max(step))
    return single * 1e3, differential * 1e3


def energy_per_decision(columns):
    """Supply energy of the comparator over whole clock periods, per decision, in fJ."""
    time = columns["time"]
    half = 0.5 * float(np.median(columns["v(vddc)"]))
    rises = crossings(time, columns["v(clkc)"], half, rising=True)
    if rises.size < 2:
        raise MeasureError("fewer than two clock periods for the energy")
    power = -columns["v(vddc)"] * columns["i(vcomparator)"]
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(time))))
    total = np.interp(rises[-1], time, cumulative) - np.interp(rises[0], time, cumulative)
    return total / (rises.size - 1) * 1e15


def main():
    columns = read_wrdata(signoff_path("comparator.txt"), COLUMNS)
    results = decisions(columns)
    single, differential = kickback(columns)
    figures = {
        "wrong_decisions": wrong_decisions(results),
        "kickback_mv": single,
        "kickback_diff_mv": differential,
        "energy_fj": energy_per_decision(columns),
    }

    # A wrong decision has no decision time, so the timing row is left without a value and fails.
    if figures["wrong_decisions"] == 0:
        figures["decision_ns"] = worst_decision(results)
    report(figures)


if __name__ == "__main__":
    run_main(main)
