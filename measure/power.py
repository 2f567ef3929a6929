"""Average power drawn from the supply and the reference over whole conversions, plus the routed logic."""

import os

import numpy as np

from measure import logic_power
from measure.waveform import MeasureError, crossings, read_declared, read_wrdata, report, run_main, settled_level, signoff_path

SKIPPED = 1


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current between two instants; current flows into the circuit."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the record")
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def evaluate(columns, conversions):
    """Figures over exactly `conversions` conversions after the skipped first one."""
    time = columns["time"]
    vdd = settled_level(columns["v(vdd)"])
    edges = crossings(time, columns["v(xadc.smp)"], vdd / 2, rising=False)
    if len(edges) < SKIPPED + conversions + 1:
        raise MeasureError(f"{len(edges)} sampling edges, need {SKIPPED + conversions + 1}")
    start, stop = edges[SKIPPED], edges[SKIPPED + conversions]

    # ngspice counts a source's current from its + node through the source to its - node. The
    # ammeters' + node is the bench side, so current into the converter reads positive.
    supply = average_power(time, columns["v(vdd)"], columns["i(vmeter_vdd)"], start, stop)
    reference = average_power(time, columns["v(vref)"], columns["i(vmeter_vref)"], start, stop)
    return {
        "vdd_uw": supply * 1e6,
        "vref_uw": reference * 1e6,
        "analog_uw": (supply + reference) * 1e6,
        "rate_ksps": conversions / (stop - start) / 1e3,
    }


def combine(analog, logic):
    """The transistor figures, the logic's report and their sum."""
    figures = dict(analog)
    figures.update(logic)
    figures["total_uw"] = analog["analog_uw"] + logic["logic_uw"]
    return figures


def main():
    conversions = read_declared(signoff_path("power.count"), "conversions")
    names = ["v(vdd)", "v(vref)", "i(vmeter_vdd)", "i(vmeter_vref)", "v(xadc.smp)"]
    columns = read_wrdata(signoff_path("power.txt"), names)
    analog = evaluate(columns, conversions)

    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    logic = logic_power.measure(os.path.dirname(signoff_path("power.txt")), corner)
    report(combine(analog, logic))


if __name__ == "__main__":
    run_main(main)
