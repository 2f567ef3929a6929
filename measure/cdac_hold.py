"""Straight-line fit of the held difference over the cdac_hold levels."""

import numpy as np

from measure.waveform import MeasureError, printed_values, report, run_main, signoff_path

LEVELS = (-1.3, -0.9, -0.45, -0.05, 0.05, 0.45, 0.9, 1.3)


def parse_held(text, count=len(LEVELS)):
    """held_0 to held_(count-1) from the run log; the last value printed under each name wins."""
    return printed_values(text, [f"held_{index}" for index in range(count)])


def hold_figures(levels, held):
    """Largest departure from the fitted line (mV), its slope, and the slope at the two middle levels."""
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.size != held.size or levels.size < 4:
        raise MeasureError("need at least four levels with one held value each")
    slope, offset = np.polyfit(levels, held, 1)
    bend = np.max(np.abs(held - (slope * levels + offset)))
    middle = np.argsort(np.abs(levels))[:2]
    low, high = sorted(middle, key=lambda index: levels[index])
    if levels[high] - levels[low] <= 0:
        raise MeasureError("the two middle levels must differ")
    small = (held[high] - held[low]) / (levels[high] - levels[low])
    return {"bend_mv": 1000 * bend, "gain_large": slope, "gain_small": small}


def main():
    path = signoff_path("run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    report(hold_figures(LEVELS, parse_held(text)))


if __name__ == "__main__":
    run_main(main)
