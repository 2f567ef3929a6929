#!/usr/bin/env python3
"""Draws the datasheet's curves from a finished sign-off run of signoff/sar_adc.toml."""

import dataclasses
import io
import os
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import datasheet  # noqa: E402
from datasheet import ADC_CONFIG, CDAC_CONFIG, ROOT, DatasheetError  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model.bench import (DENSITY_LENGTH, FULL_SCALE, SCORE_CYCLES, SCORE_LENGTH, SCORE_PHASE,  # noqa: E402
                         convert_lines, run_model, sine, split_records)
from model.score import ScoreError, code_density, sndr_db  # noqa: E402

OUTPUT = "doc"
WORK = "build/datasheet"
SAMPLE_RATE = 200e3
CODES = 1024
LOAD_BITS = 192
SCORE_RECORDS = 3
LEVELS_DBFS = (-60, -50, -40, -30, -20, -10, -6, -3, -1)
AGREEMENT_DB = 0.01
POWER_FIGURES = ("vdd_uw", "vref_uw", "logic_uw", "total_uw")
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}

SIZE = (8, 5)
DPI = 100
COLOURS = 64


# readers

def model_records(folder):
    """Codes of the first score record after the first load, and of the code-density record."""
    path = os.path.join(folder, "calibrated.results")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    loads = sum(line.strip() == "loaded" for line in lines)
    if loads != SCORE_RECORDS + 1:
        raise DatasheetError(f"{path}: {loads} loads, expected {SCORE_RECORDS + 1}")
    try:
        records, _ = split_records(lines, (SCORE_LENGTH,) * SCORE_RECORDS + (DENSITY_LENGTH,))
        score = sndr_db(records[0][1], SCORE_CYCLES)
    except (MeasureError, ScoreError) as error:
        raise DatasheetError(f"{path}: {error}") from None

    # a record rewritten after the bench printed its figures would put another run's curve here
    printed = datasheet.printed(folder, "sndr_db")
    if printed is None:
        raise DatasheetError(f"{folder}: the bench printed no sndr_db")
    if abs(printed - score) > AGREEMENT_DB:
        raise DatasheetError(f"{path} gives {score:.3f} dB, and the bench printed sndr_db = {printed:g} from another record")
    return records[0][1], records[-1][1]


def load_word(folder):
    """The 4096-sample weights as loaded: the first load line of the calibrated record."""
    path = os.path.join(folder, "calibrated.commands")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "load":
                if len(fields) != 2 or len(fields[1]) != LOAD_BITS or set(fields[1]) - {"0", "1"}:
                    raise DatasheetError(f"{path}: the load word is not {LOAD_BITS} characters of 0 and 1")
                return fields[1]
    raise DatasheetError(f"{path}: no load line")


def model_parameters(folder):
    path = os.path.join(folder, "calibrated.params")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise DatasheetError(f"{path}: empty")
    return text


def spectrum_dbfs(codes):
    """Power of each bin up to fs/2 in dB relative to a full-scale sine, with no window."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (CODES / 2 * codes.size / 2) ** 2
    return 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale)


def series(line):
    """{corner: (vcm, value)} of a row run over vcm, in rising vcm."""
    if not line.values:
        raise DatasheetError(f"{line.row.name}: not in these runs")
    found = {}
    for value, where in line.values:
        corner, conditions, sample = datasheet.parse_where(where)
        vcm = dict(conditions).get("vcm")
        if vcm is None or sample is not None:
            raise DatasheetError(f"{line.row.name}: {where} is not a plain point of a vcm sweep")
        found.setdefault(corner, []).append((float(vcm), value))
    order = list(CORNER_COLOURS) + sorted(set(found) - set(CORNER_COLOURS))
    return {corner: sorted(found[corner]) for corner in order if corner in found}


# curves

def figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def save(plot, path):
    # A 64-colour palette keeps the dense traces well under 100 kB.
    buffer = io.BytesIO()
    plot.tight_layout()
    plot.savefig(buffer, format="png", dpi=DPI)
    plt.close(plot)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(COLOURS).save(path, optimize=True)


def draw_spectrum(codes, path):
    levels = spectrum_dbfs(codes)
    frequency = np.arange(1, levels.size + 1) * SAMPLE_RATE / codes.size / 1e3
    sndr = sndr_db(codes, SCORE_CYCLES)
    plot, axes = figure()
    axes.plot(frequency, levels, linewidth=0.6, color="tab:blue")
    axes.plot(frequency[SCORE_CYCLES - 1], levels[SCORE_CYCLES - 1], marker="o", color="tab:red")
    axes.set_xlim(0, SAMPLE_RATE / 2e3 * 1.01)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{codes.size}-sample record at -1 dBFS, SNDR {sndr:.2f} dB, "
                   f"ENOB {(sndr - 1.76) / 6.02:.2f} bits")
    axes.grid(alpha=0.3)
    save(plot, path)


def draw_linearity(codes, path):
    _, dnl, inl, _ = code_density(codes)
    plot, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.6, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{codes.size}-sample code density, largest |DNL| {np.abs(dnl).max():.2f} LSB, "
                    f"|INL| {np.abs(inl).max():.2f} LSB")
    lower.plot(np.arange(1, inl.size + 1), inl, linewidth=0.8, color="tab:red")
    for bar in (-1, 1):
        lower.axhline(bar, color="black", linestyle="--", linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, CODES)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(plot, path)


def sndr_against_level(folder, work):
    """SNDR of one score record a level, from the model with the run's parameters and weights."""
    commands = [f"load {load_word(folder)}"]
    for level in LEVELS_DBFS:
        commands += convert_lines(*sine(SCORE_LENGTH, SCORE_CYCLES / SCORE_LENGTH,
                                        FULL_SCALE * 10 ** (level / 20), SCORE_PHASE))
    os.makedirs(work, exist_ok=True)
    try:
        lines = run_model(work, "levels", model_parameters(folder), commands)
        records, _ = split_records(lines, (SCORE_LENGTH,) * len(LEVELS_DBFS))
    except MeasureError as error:
        raise DatasheetError(f"the model on {folder}: {error}") from None
    return [sndr_db(codes, SCORE_CYCLES) for _, codes in records]


def draw_sndr_level(sndr, limit, path):
    plot, axes = figure()
    axes.plot(LEVELS_DBFS, sndr, marker="o", color="tab:blue", label="model, 4096-sample weights")
    ideal = [6.02 * 10 + 1.76 + level for level in LEVELS_DBFS]
    axes.plot(LEVELS_DBFS, ideal, linestyle=":", color="grey", label="ideal 10-bit quantiser")
    if limit is not None:
        axes.plot([-1], [limit], marker="v", linestyle="none", color="black", label=f"specification, {limit:g} dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against level, {SCORE_LENGTH}-sample records near Nyquist")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    save(plot, path)


def draw_comparator(noise, decision, path):
    plot, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axes, line, unit, title in ((left, noise, "mV", "input noise, rms (.noise estimate)"),
                                    (right, decision, "ns", "decision time at 0.5 mV")):
        for corner, points in series(line).items():
            vcm, value = zip(*points)
            axes.plot(vcm, value, marker="o", color=CORNER_COLOURS.get(corner), label=corner)
        if line.row.max is not None:
            axes.axhline(line.row.max, color="black", linestyle="--", linewidth=0.8, label="limit")
        axes.set_xlabel("input common mode (V)")
        axes.set_ylabel(f"{title.split(',')[0].split(' at ')[0]} ({unit})")
        axes.set_title(title)
        axes.set_ylim(bottom=0)
        axes.legend()
        axes.grid(alpha=0.3)
    save(plot, path)


def draw_power(figures, limit, path):
    names = ["analog from vdd", "analog from vref", "routed logic", "total"]
    values = [figures[name] for name in POWER_FIGURES]
    plot, axes = figure()
    bars = axes.barh(names, values, height=0.6, color=["tab:blue", "tab:green", "tab:orange", "grey"])
    axes.bar_label(bars, labels=[f"{value:.2f} uW" for value in values], padding=4)
    if limit is not None:
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8, label=f"limit, {limit:g} uW")
        axes.legend(loc="lower right")
    axes.invert_yaxis()
    axes.set_xlabel("power (uW)")
    axes.set_title("power at 200 kS/s, tt")
    axes.set_xlim(0, max(values[-1], limit or 0) * 1.15)
    axes.grid(axis="x", alpha=0.3)
    save(plot, path)


def draw_rate(figures, measured, path):
    """The computed line from 100 S/s to 200 kS/s on log axes, its parts, and any measured point."""
    rates = np.logspace(2, np.log10(datasheet.LINE_POINTS[-1][0]), 200)
    line = figures["idle_uw"] + rates * figures["energy_pj"] * 1e-6
    plot, axes = figure()
    axes.loglog(rates, line, color="tab:blue", label=f"computed: {figures['idle_uw']:.3g} uW idle + "
                                                      f"{figures['energy_pj']:.3g} pJ a conversion")
    axes.axhline(figures["idle_uw"], color="grey", linestyle=":", linewidth=0.8, label="idle power")
    axes.plot([datasheet.LINE_POINTS[-1][0]], [figures["total_uw"]], marker="s", linestyle="none",
              color="tab:green", label=f"power bench at 200 kS/s, {figures['total_uw']:.3g} uW")
    if measured is not None:
        axes.plot([measured["rate_ksps"] * 1e3], [measured["total_uw"]], marker="o", linestyle="none",
                  color="tab:red", label=f"measured at {measured['rate_ksps']:.4g} kS/s, {measured['total_uw']:.3g} uW")
    axes.set_ylim(figures["idle_uw"] * 0.8, figures["total_uw"] * 1.3)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("conversion rate (S/s)")
    axes.set_ylabel("power (uW)")
    axes.set_title("power against rate, tt")
    axes.legend(loc="upper left")
    axes.grid(which="both", alpha=0.3)
    save(plot, path)


def draw(adc_folders, output, work, partial=False, rate=None):
    """Every curve; with partial set, the ones the runs hold, and the reasons for the rest."""
    runs = [datasheet.open_run(folder, ADC_CONFIG, partial) for folder in adc_folders]
    rows, corners = datasheet.read_config(ADC_CONFIG)
    lines, _ = datasheet.collect(rows, {ADC_CONFIG: corners, CDAC_CONFIG: []}, runs, partial)
    by_name = {line.row.name: line for line in lines}
    model = datasheet.find_bench(runs, "model", "tt")
    power = datasheet.find_bench(runs, "power", "tt")
    model_folder = model.bench_folder("model", "tt") if model else None

    def model_curves():
        if not model:
            raise DatasheetError("no run holds the model bench at tt")
        score, density = model_records(model_folder)
        draw_spectrum(score, os.path.join(output, "datasheet_spectrum.png"))
        draw_linearity(density, os.path.join(output, "datasheet_linearity.png"))
        sndr = sndr_against_level(model_folder, work)
        draw_sndr_level(sndr, by_name["model_sndr"].row.min, os.path.join(output, "datasheet_sndr_level.png"))

    def comparator_curve():
        decision = by_name["comparator_decision"]
        if not decision.run:
            raise DatasheetError("comparator_decision: not in these runs")
        others = [corner for corner in corners if corner not in decision.row.corners]
        logged = datasheet.logged_points(decision.run, decision.row, others)
        if logged is None:
            raise DatasheetError(f"the comparator bench's logs lack {decision.row.quantity} at {', '.join(others)}")
        widened = dataclasses.replace(decision, values=decision.values + logged)
        draw_comparator(by_name["comparator_noise"], widened, os.path.join(output, "datasheet_comparator.png"))

    def power_curve():
        if not power:
            raise DatasheetError("no run holds the power bench at tt")
        figures = datasheet.printed_figures(os.path.join(power.bench_folder("power", "tt"), "post.log"), POWER_FIGURES)
        draw_power(figures, by_name["power"].row.max, os.path.join(output, "datasheet_power.png"))

    def rate_curve():
        _, figures = datasheet.power_figures(runs)
        if figures is None:
            raise DatasheetError("no run holds the power bench at tt")
        measured = datasheet.rate_point(rate, figures) if rate else None
        draw_rate(figures, measured, os.path.join(output, datasheet.RATE_CURVE))

    # a curve that these runs cannot give is removed, so that no older picture stands in for it
    skipped = []
    for curve, names in ((model_curves, datasheet.CURVES[:3]), (comparator_curve, datasheet.CURVES[3:4]),
                         (power_curve, datasheet.CURVES[4:]), (rate_curve, (datasheet.RATE_CURVE,))):
        try:
            curve()
        except (DatasheetError, ScoreError) as error:
            if not partial:
                raise DatasheetError(str(error)) from None
            skipped.append(f"{', '.join(names)}: {error}")
            for name in names:
                if os.path.isfile(os.path.join(output, name)):
                    os.remove(os.path.join(output, name))
    return skipped


def main(argv=None):
    options, _ = datasheet.arguments(argv, "Draw the datasheet's curves from a finished sign-off run.")
    try:
        skipped = draw(options.adc, os.path.join(ROOT, OUTPUT), os.path.join(ROOT, WORK), options.partial, options.rate)
    except (DatasheetError, ScoreError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for reason in skipped:
        print(f"plots: not drawn, {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
