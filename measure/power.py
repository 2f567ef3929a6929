"""Average power drawn from the supply and the reference, at 200 kS/s and in idle, plus the routed logic."""

import argparse
import os

import numpy as np

from measure import logic_power
from measure.waveform import (MeasureError, crossings, printed_values, read_declared, read_wrdata, report,
                              run_main, settled_level, signoff_path)

SKIPPED = 1
CLOCK_S = 250e-9
FULL_RATE = 200e3

# points of the computed line, in S/s, and the names they print under
RATES = {100: "rate_100_uw", 1e3: "rate_1k_uw", 10e3: "rate_10k_uw", 100e3: "rate_100k_uw", 200e3: "rate_200k_uw"}

# targets of the power work: figure, bound in uW, words
TARGETS = [
    ("logic_uw", 15.0, "routed logic at 200 kS/s"),
    ("idle_uw", 2.0, "idle power"),
    ("rate_1k_uw", 2.5, "power at 1 kS/s (computed)"),
]

ANALOG = ["v(vdd)", "v(vref)", "i(vmeter_vdd)", "i(vmeter_vref)", "v(xadc.smp)"]
IDLE_STATE = ["v(xadc.smp)", "v(xadc.clkc)", "v(dv)"]


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current between two instants; current flows into the circuit.

    The product is integrated over the simulator's own time points, because a fixed grid steps over
    current spikes narrower than its spacing and reads the average wrong by tens of percent.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the record")
    power = voltage * current
    inside = (time > start) & (time < stop)
    instants = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]])
    return float(np.trapezoid(values, instants) / (stop - start))


def window_power(columns, start, stop, prefix=""):
    """Supply, reference and analog power in uW between two instants."""
    # ngspice counts a source's current from its + node through the source to its - node. The
    # ammeters' + node is the bench side, so current into the converter reads positive.
    time = columns["time"]
    supply = average_power(time, columns["v(vdd)"], columns["i(vmeter_vdd)"], start, stop)
    reference = average_power(time, columns["v(vref)"], columns["i(vmeter_vref)"], start, stop)
    return {
        f"{prefix}vdd_uw": supply * 1e6,
        f"{prefix}vref_uw": reference * 1e6,
        f"{prefix}analog_uw": (supply + reference) * 1e6,
    }


def evaluate(columns, conversions, period_clocks=None):
    """Figures over exactly `conversions` conversions after the skipped first one.

    With period_clocks, every conversion in the window must start that many clocks after the one
    before, as one cnv pulse a period gives.
    """
    time = columns["time"]
    vdd = settled_level(columns["v(vdd)"])
    edges = crossings(time, columns["v(xadc.smp)"], vdd / 2, rising=False)
    if len(edges) < SKIPPED + conversions + 1:
        raise MeasureError(f"{len(edges)} sampling edges, need {SKIPPED + conversions + 1}")
    window = edges[SKIPPED:SKIPPED + conversions + 1]
    if period_clocks is not None:
        spacing = np.diff(window) / CLOCK_S
        if np.any(np.abs(spacing - period_clocks) > 0.02):
            raise MeasureError(f"conversions are {', '.join(f'{value:.3f}' for value in spacing)} clocks apart, "
                               f"expected {period_clocks}")
    start, stop = window[0], window[-1]
    figures = window_power(columns, start, stop)
    figures["rate_ksps"] = conversions / (stop - start) / 1e3
    return figures


def idle_window(columns, clocks):
    """Whole clocks of idle after the last conversion has published its code.

    The window opens at the first rising clock edge after dv falls behind the last conversion, and
    smp, the comparator clock and dv must stay low from that fall to the window's end.
    """
    time = columns["time"]
    vdd = settled_level(columns["v(vdd)"])
    samples = crossings(time, columns["v(xadc.smp)"], vdd / 2, rising=False)
    if len(samples) == 0:
        raise MeasureError("no conversion before the idle record")
    falls = crossings(time, columns["v(dv)"], vdd / 2, rising=False)
    falls = falls[falls > samples[-1]]
    if len(falls) == 0:
        raise MeasureError("the last conversion published no code")
    published = falls[0]
    edges = crossings(time, columns["v(clk)"], vdd / 2, rising=True)
    edges = edges[edges > published]
    if len(edges) < clocks + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole clocks of idle in the record, need {clocks}")
    start, stop = edges[0], edges[clocks]

    # the idle state: no sampling, no comparator clock, no new code
    inside = (time > published) & (time <= stop)
    for name in IDLE_STATE:
        if np.any(columns[name][inside] > vdd / 2):
            raise MeasureError(f"{name} is high in idle")
    return start, stop


def evaluate_idle(columns, clocks):
    """Analog power over `clocks` whole clocks of idle, and the same over each half of them."""
    start, stop = idle_window(columns, clocks)
    figures = window_power(columns, start, stop, "idle_")
    middle = start + (clocks // 2) * (stop - start) / clocks
    figures["idle_analog_first_half_uw"] = window_power(columns, start, middle)["analog_uw"]
    figures["idle_analog_second_half_uw"] = window_power(columns, middle, stop)["analog_uw"]
    return figures


def energy_pj(active_uw, idle_uw, rate=FULL_RATE):
    """Energy a conversion: power at the full rate less the idle floor, over the rate."""
    if rate <= 0:
        raise MeasureError("the full rate must be positive")
    return (active_uw - idle_uw) * 1e-6 / rate * 1e12


def power_at(rate, idle_uw, energy):
    """Computed power at a conversion rate in S/s: idle power plus the rate times the energy."""
    if rate < 0:
        raise MeasureError("a rate cannot be negative")
    return idle_uw + rate * energy * 1e-12 * 1e6


def combine(analog, logic, idle=None, idle_logic=None):
    """The transistor figures and the logic's report with their sums; with idle figures, the
    energy a conversion and the computed line too."""
    figures = dict(analog)
    figures.update(logic)
    figures["total_uw"] = analog["analog_uw"] + logic["logic_uw"]
    if idle is None and idle_logic is None:
        return figures
    if idle is None or idle_logic is None:
        raise MeasureError("idle power needs both its analog and its logic part")
    figures.update(idle)
    for name in ["logic_uw", "logic_clock_uw", "logic_sequential_uw", "logic_combinational_uw", "clocked_flops"]:
        figures[f"idle_{name}"] = idle_logic[name]
    figures["idle_uw"] = idle["idle_analog_uw"] + idle_logic["logic_uw"]
    figures["energy_pj"] = energy_pj(figures["total_uw"], figures["idle_uw"])
    for rate, name in RATES.items():
        figures[name] = power_at(rate, figures["idle_uw"], figures["energy_pj"])
    return figures


def target_lines(figures):
    """One line for each target of the power work, against its figure."""
    lines = []
    for name, bound, words in TARGETS:
        if name not in figures:
            raise MeasureError(f"no figure {name} for its target")
        value = figures[name]
        verdict = "met" if value <= bound else "missed"
        lines.append(f"target: {words}, {name} {value:.4g} uW against at most {bound:g} uW, {verdict}")
    return lines


def line_lines(power_figures, rate_figures):
    """The measured intermediate rate against the computed line at that rate."""
    rate = rate_figures["rate_ksps"] * 1e3
    computed = power_at(rate, power_figures["idle_uw"], power_figures["energy_pj"])
    measured = rate_figures["total_uw"]
    return [
        f"measured at {rate / 1e3:.4g} kS/s: {measured:.4g} uW (analog {rate_figures['analog_uw']:.4g}, "
        f"logic {rate_figures['logic_uw']:.4g})",
        f"computed at {rate / 1e3:.4g} kS/s: {computed:.4g} uW (idle {power_figures['idle_uw']:.4g} uW, "
        f"{power_figures['energy_pj']:.4g} pJ a conversion)",
        f"measured less computed: {measured - computed:+.3g} uW ({100 * (measured - computed) / computed:+.2g}%)",
    ]


def logic_figures(folder, corner, cnv_period):
    os.makedirs(folder, exist_ok=True)
    return logic_power.measure(folder, corner, cnv_period=cnv_period)


def corner_name():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return corner


def full_rate_and_idle():
    conversions = read_declared(signoff_path("power.count"), "conversions")
    clocks = read_declared(signoff_path("power.idle"), "idle_clocks")
    names = ANALOG + ["v(xadc.clkc)", "v(dv)", "v(clk)"]
    columns = read_wrdata(signoff_path("power.txt"), names)
    analog = evaluate(columns, conversions)
    idle = evaluate_idle(columns, clocks)

    corner = corner_name()
    folder = os.path.dirname(signoff_path("power.txt"))
    logic = logic_figures(folder, corner, None)
    idle_logic = logic_figures(os.path.join(folder, "idle"), corner, 0)
    figures = combine(analog, logic, idle, idle_logic)
    report(figures)
    print("rate_*_uw are computed: idle_uw plus the rate times energy_pj")
    for line in target_lines(figures):
        print(line)


def intermediate_rate():
    conversions = read_declared(signoff_path("power_rate.count"), "conversions")
    period = read_declared(signoff_path("power_rate.cnv"), "cnv_period")
    columns = read_wrdata(signoff_path("power_rate.txt"), ANALOG)
    analog = evaluate(columns, conversions, period)
    logic = logic_figures(os.path.dirname(signoff_path("power_rate.txt")), corner_name(), period)
    report(combine(analog, logic))


def printed_figures(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        return dict(zip(names, printed_values(handle.read(), names)))


def compare(power_log, rate_log):
    power_figures = printed_figures(power_log, ["idle_uw", "energy_pj", "total_uw"])
    rate_figures = printed_figures(rate_log, ["rate_ksps", "analog_uw", "logic_uw", "total_uw"])
    for line in line_lines(power_figures, rate_figures):
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", nargs="?", choices=["rate", "line"],
                        help="rate: the post of the intermediate-rate deck; line: its total against the computed "
                             "line, from the post logs of the power bench and of the rate deck")
    parser.add_argument("logs", nargs="*", metavar="POST_LOG")
    options = parser.parse_args(argv)
    if options.what == "line":
        if len(options.logs) != 2:
            parser.error("line takes the power bench's post log and the rate deck's post log")
        compare(*options.logs)
    elif options.logs:
        parser.error("only line takes post logs")
    elif options.what == "rate":
        intermediate_rate()
    else:
        full_rate_and_idle()


if __name__ == "__main__":
    run_main(main)
