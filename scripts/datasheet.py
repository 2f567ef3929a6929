#!/usr/bin/env python3
"""Writes doc/datasheet.md from finished sign-off runs of the converter and of each drawn block."""

import argparse
import csv
import dataclasses
import itertools
import json
import math
import os
import re
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ADC_CONFIG = "signoff/sar_adc.toml"
ADC_RUN = "build/signoff/sar_adc"
OUTPUT = "doc/datasheet.md"

# the blocks of the core, each drawn and signed off by signoff/NAME.toml into build/signoff/NAME
BLOCKS = ("sar_cdac", "sar_comparator", "sar_bootstrap", "sar_dac_driver", "sar_range_driver")
CDAC_CONFIG = "signoff/sar_cdac.toml"

FINISHED = ("PASS", "OPEN", "FAIL")
LOGS = ("post.log", "command.log", "run.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(r"(?P<corner>\w[\w.+-]*)(?P<conditions>(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+))?")

# what a command bench simulates; a deck bench is judged by the cells it held
COMMAND_SOURCES = {
    "model": "model",
    "agreement": "transistors against the model",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "logic_flow": "routed logic",
}

# parameter and conditions of each row, in the datasheet's words
LABELS = {
    "model_sndr": ("SNDR after calibration", "-1 dBFS near Nyquist, 3 mismatch draws a corner"),
    "model_inl": ("INL after calibration, largest magnitude", "code density, 2^17 samples"),
    "model_short_record": ("SNDR change, 128-sample weights", "against 4096-sample weights, both scored on a separate record"),
    "model_offset": ("Offset before calibration", "3 mismatch draws a corner"),
    "model_sndr_stretch": ("SNDR after calibration (stretch)", "-1 dBFS near Nyquist"),
    "model_short_record_70": ("SNDR change, 70-sample weights (stretch)", "against 4096-sample weights"),
    "switch_sfdr": ("Sampling-switch SFDR into the array", "near-Nyquist input, held value at the last decision"),
    "comparator_decision": ("Comparator decision time", "0.5 mV overdrive, vcm 0 to 0.8 V"),
    "comparator_noise": ("Comparator input noise, rms (.noise estimate)", "vcm 0 to 0.8 V"),
    "power": ("Total power", "200 kS/s, reference charge and routed logic included"),
    "levels_tt": ("DC code error, reset weights", "eight levels across ±0.98 FS, whole converter"),
    "levels": ("DC code error, reset weights, every corner", "eight levels across ±0.98 FS, whole converter"),
    "model_agreement": ("Code difference, transistors against the model", "eight levels, that corner's calibrated weights"),
    "logic_bench": ("Logic bench, failed checks", "self-checking bench around the model"),
    "logic_reset": ("Unknown outputs after reset", "Icarus"),
    "logic_route": ("Routing and antenna violations", "stock OpenROAD flow"),
    "logic_setup": ("Setup slack", "slow and fast Liberty, 5% derate"),
    "logic_hold": ("Hold slack", "slow and fast Liberty, 5% derate"),
    "stress_calibration": ("SNDR after calibration, stressed array",
                           "bridge parasitic +20% of the LSB array, 1% unit sigma, 3 draws a corner"),
    "comparator_sign": ("Wrong or unresolved comparator decisions", "0.5 mV overdrive, vcm 0 to 0.8 V"),
    "first_conversion_flagged": ("dv on the first conversion after reset", ""),
    "bridge_node_low": ("Bridge node in hold, lowest", "over the eight levels"),
    "bridge_node_high": ("Bridge node in hold, highest", "over the eight levels"),
    "bridge_node_headroom": ("Bridge node below vdd", "whole record, reset included"),
    "reference_droop": ("Reference error at a decision", "through the package model"),
    "power_1ksps": ("Power at 1 kS/s, computed", "idle power + 1 kS/s x energy a conversion"),
    "topplate_distortion": ("Top-plate charge error, rms", "-1 dBFS held signal, -20 and 85 C"),
    "weight_sum": ("Sum of the twelve weights, worse side", "loaded array, 3 mismatch draws a corner"),
    "topplate_share": ("Fixed top-plate capacitance over CT", "worse side, 3 mismatch draws a corner"),
    "held_offset": ("Held offset before the first decision", "switches, range drivers and arrays, 3 draws a corner"),
    "topplate_distortion_samples": ("Top-plate charge error, rms, mismatch", "-20 and 85 C, 3 draws a corner"),
    "comparator_offset_change": ("Comparator offset change, vcm 0 against 0.05 V", "3 mismatch draws a corner"),
    "comparator_offset": ("Comparator offset at vcm 0.75 V", "3 mismatch draws a corner"),
    "comparator_offset_fine": ("Comparator offset at vcm 0", "3 mismatch draws a corner"),
    "switch_sfdr_extracted": ("Sampling-switch SFDR, array configuration", "near-Nyquist input, held value at the last decision"),
    "comparator_decision_drawn": ("Comparator decision time, drawn comparator", "0.5 mV overdrive, vcm 0 to 0.8 V"),
    "switch_sfdr_drawn": ("Sampling-switch SFDR, drawn switch", "near-Nyquist input, held value at the last decision"),
    "dac_settle_drawn": ("Bottom-plate settling error, drawn driver", "C10 step, 125 ns after the driver input switches"),
    "range_gate_drawn": ("Range-driver input gate distortion, drawn driver",
                         "near-Nyquist input into C6, largest of harmonics 2 to 9"),
}

# opening sentence of each block's layout paragraph
DRAWN = {
    "sar_cdac": "The array is drawn common-centroid in Magic, and every bench that holds it simulates its extraction.",
    "sar_comparator": "The StrongARM core is mirrored about its centre line. The input pair sits in one row as "
                      "dummy, A, B, B, A, dummy with the tail on the axis, the latch pfets and the integrating "
                      "capacitors lie on both sides below it, and the SR latch and buffers sit outside the core.",
    "sar_bootstrap": "The bootstrapped switch is one row of devices with the 12 x 12 um boost capacitor at its end. "
                     "The main switch and its dummy are the same two-finger device, side by side, with their drains "
                     "on one short bar.",
    "sar_dac_driver": "The bottom-plate driver is one minimum inverter from the reference, with rails that abut when "
                      "the twenty copies are placed side by side.",
    "sar_range_driver": "The range driver is one row: the two late-clock inverters with their starving devices and "
                        "MIM loads, the input transmission gate and the tri-state inverter from the reference.",
}
CELL_LINE = re.compile(r"\*\s*(?P<name>\w+)(?P<extracted>, extracted by \w+)?")

# the curves that scripts/plots.py draws
CURVES = ("datasheet_spectrum.png", "datasheet_linearity.png", "datasheet_sndr_level.png",
          "datasheet_comparator.png", "datasheet_power.png")
RATE_CURVE = "datasheet_rate.png"

# what the power bench prints at tt for power against rate, and the points of its computed line
POWER_PARTS = ("vdd_uw", "vref_uw", "analog_uw", "logic_uw", "total_uw", "idle_vdd_uw", "idle_vref_uw",
               "idle_analog_uw", "idle_logic_uw", "idle_uw", "energy_pj",
               "logic_sequential_uw", "logic_combinational_uw", "logic_clock_uw",
               "idle_logic_sequential_uw", "idle_logic_combinational_uw", "idle_logic_clock_uw")
# The routed logic before clock gating, measure.logic_power at tt on the routed netlist of 654e758.
LOGIC_BEFORE = {"total": 39.77, "sequential": 13.90, "combinational": 16.55, "clock": 9.32}
LINE_POINTS = ((100, "100 S/s", "rate_100_uw"), (1e3, "1 kS/s", "rate_1k_uw"), (10e3, "10 kS/s", "rate_10k_uw"),
               (100e3, "100 kS/s", "rate_100k_uw"), (200e3, "200 kS/s", "rate_200k_uw"))
# what the intermediate-rate deck of `make power_rate` prints
RATE_PARTS = ("rate_ksps", "analog_uw", "logic_uw", "total_uw")


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    config: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = ()
    at: tuple = ()
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def bounded(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)

    def limit_text(self):
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}"
        if self.min is not None:
            return f"at least {number(self.min)}"
        if self.max is not None:
            return f"at most {number(self.max)}"
        return "reported"

    def combinations(self):
        """The row's conditions as (name, value) tuples, one for each point."""
        names = [name for name, _ in self.at]
        return [tuple(zip(names, values)) for values in itertools.product(*[values for _, values in self.at])]


@dataclasses.dataclass
class Run:
    folder: str
    config: str
    label: str
    verdict: str
    values: dict
    statuses: dict
    figures: dict
    checks: dict

    def bench_folder(self, bench, where):
        return os.path.join(self.folder, "spec", bench, folder_name(where))


@dataclasses.dataclass
class Line:
    """One row of the characteristics table."""

    row: Row
    run: Run = None
    values: list = dataclasses.field(default_factory=list)
    status: str = ""
    typical: str = "–"
    source: str = "–"


def number(value, digits=5):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def span(low, high):
    """'low to high' with the digits that tell them apart, both to the same decimal place."""
    digits = 5
    while digits < 9 and low != high and number(low, digits) == number(high, digits):
        digits += 1
    texts = [number(value, digits) for value in (low, high)]
    if any("e" in text for text in texts):
        return " to ".join(texts)
    decimals = max(len(text.partition(".")[2]) for text in texts)
    return f"{low:.{decimals}f} to {high:.{decimals}f}"


def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def shown(path):
    """A folder as the datasheet names it, relative to the project where it lies inside."""
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return path if relative.startswith("..") else relative


# configuration

def read_config(path):
    """Rows and corners of a sign-off configuration and of the files that it includes."""
    full = os.path.join(ROOT, path)
    try:
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows, corners = [], []
    if "include" in data:
        rows, corners = read_config(data["include"])
        rows = [dataclasses.replace(row, config=path) for row in rows]
    corners += [corner["name"] for corner in data.get("corner", [])]
    for entry in data.get("spec", []):
        at = tuple((name.lower(), tuple(value if isinstance(value, list) else [value]))
                   for name, value in sorted(entry.get("at", {}).items()))
        rows.append(Row(name=entry["name"], figure=entry.get("figure", ""), config=path,
                        min=entry.get("min"), max=entry.get("max"), unit=entry.get("unit", ""),
                        about=entry.get("about", ""), stretch=entry.get("stretch", False),
                        corners=tuple(entry.get("corners", ())), at=at, samples=entry.get("samples", 0)))
    return rows, corners


def expected_points(row, corners):
    """Where each value of the row is taken, without its sample number."""
    chosen = list(dict.fromkeys(row.corners)) or (["tt"] if row.samples and "tt" in corners else list(corners))
    return [" ".join([corner, *(f"{name}={value}" for name, value in combination)])
            for corner in chosen for combination in row.combinations()]


# run folders

def parse_where(where):
    """(corner, conditions, sample) of a where such as 'ss vcm=0.15' or 'ff temp=85 sample 2'."""
    match = WHERE.fullmatch(where)
    if not match:
        raise DatasheetError(f"unreadable where {where!r}")
    conditions = tuple(tuple(pair.split("=", 1)) for pair in match["conditions"].split())
    return match["corner"], conditions, int(match["sample"]) if match["sample"] else None


def read_values(path):
    """Values of each row from signoff's values.csv, as {row: [(value, where, unit)]}."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        value = as_number(f"{path}:{line_number}", name, text)
        parse_where(where)
        values.setdefault(name, []).append((value, where, unit))
    return values


def read_statuses(path):
    """Status of each row in signoff's table.md, keyed by the row's about text."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]

    def cells(line):
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: not a table of sign-off rows")
    statuses = {}
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        statuses[found[0]] = found[-1]
    return statuses


def open_run(folder, config, partial=False):
    """A run folder of one configuration, refused unless it holds a finished run or partial is set."""
    name = os.path.splitext(os.path.basename(config))[0]
    if partial and not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such folder for a run of {config}")
    report = os.path.join(folder, "report.json")
    verdict, figures, checks = "", {}, {}
    if os.path.isfile(report):
        try:
            with open(report) as handle:
                data = json.load(handle)
            verdict, figures, checks = data["verdict"], data["figures"], data["checks"]
            if data["name"] != name:
                raise DatasheetError(f"{report} is a run of {data['name']}, not of {config}")
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{report}: unreadable ({error})") from None
    finished = verdict in FINISHED
    if not finished and not partial:
        raise DatasheetError(f"{folder} holds no finished run of {config} "
                             f"({'verdict ' + verdict if verdict else 'no report.json'})")
    label = f"signoff run {config}" if finished else f"the partial run of {config} in {shown(folder)}"
    spec = os.path.join(folder, "spec")

    # A run stopped early or limited by --only has no tables yet, so its rows show as not in these runs.
    values_path, table_path = os.path.join(spec, "values.csv"), os.path.join(spec, "table.md")
    if not finished and not os.path.exists(values_path) and not os.path.exists(table_path):
        values, statuses = {}, {}
    else:
        values, statuses = read_values(values_path), read_statuses(table_path)
    if not isinstance(figures, dict) or not isinstance(checks, dict):
        raise DatasheetError(f"{report}: unreadable (figures or checks is not a table)")
    return Run(folder=folder, config=config, label=label, verdict=verdict, values=values,
               statuses=statuses, figures=figures, checks=checks)


def as_number(place, name, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place}: {name} is not finite: {text!r}")
    return value


def log_values(path):
    """Every 'name = value' line of a log, the last under each name winning."""
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match[1].lower()] = match[2]
    return found


def printed(folder, name):
    """The value printed under name in a bench run's logs, or None."""
    for log in LOGS:
        path = os.path.join(folder, log)
        if os.path.isfile(path) and name.lower() in (found := log_values(path)):
            return as_number(path, name, found[name.lower()])
    return None


def printed_figures(path, names):
    """Values printed in one log, every name required."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    found = log_values(path)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise DatasheetError(f"{path}: {', '.join(missing)} is not printed")
    return {name: as_number(path, name, found[name.lower()]) for name in names}


# figures of a row

def worst(row, values):
    """The value with the least margin to the row's limit; the first of equals."""
    return min(values, key=lambda pair: row.margin(pair[0]))


def least(values):
    return min(values, key=lambda pair: pair[0])


def greatest(values):
    return max(values, key=lambda pair: pair[0])


def cell(pair):
    return f"{number(pair[0])} ({pair[1]})"


def spread(row, values, words=""):
    """One figure for a bounded row (its worst), a range for a reported one."""
    if len(values) == 1 or row.bounded:
        return cell(worst(row, values) if row.bounded else values[0])
    return f"{span(least(values)[0], greatest(values)[0])} ({words or 'tt'})"


def base_of(where):
    corner, conditions, _ = parse_where(where)
    return " ".join([corner, *(f"{name}={value}" for name, value in conditions)])


def check_points(row, values, corners):
    """Problems with the set of wheres of a row, against its corners, conditions and samples."""
    expected = expected_points(row, corners)
    found = {}
    for _, where, _ in values:
        found.setdefault(base_of(where), []).append(parse_where(where)[2])
    problems = []
    for base in expected:
        samples = found.pop(base, [])
        if not samples:
            problems.append(f"{row.name}: no value at {base}")
        elif row.samples and (None in samples or len(set(samples)) != row.samples):
            problems.append(f"{row.name}: {len(set(samples) - {None})} of {row.samples} samples at {base}")
        elif not row.samples and samples != [None]:
            problems.append(f"{row.name}: {len(samples)} values at {base}, expected one")
    problems += [f"{row.name}: a value at {base}, which the row does not run" for base in found]
    return problems


def logged_points(run, row, corners):
    """The row's figure at these corners from its bench's logs, every condition required, or None."""
    found = []
    for corner in corners:
        for combination in row.combinations():
            where = " ".join([corner, *(f"{name}={value}" for name, value in combination)])
            value = printed(run.bench_folder(row.bench, where), row.quantity)
            if value is None:
                return None
            found.append((value, where))
    return found


def typical(row, run, values, figures):
    """The tt figure without mismatch: the row's own, the same figure in another row, or the bench's log."""
    nominal = [pair for pair in values if parse_where(pair[1])[0] == "tt" and parse_where(pair[1])[2] is None]
    if nominal:
        return spread(row, nominal)
    combinations = [tuple((name, str(value)) for name, value in combination) for combination in row.combinations()]
    for name, others in run.values.items():
        if name == row.name or figures.get(name) != row.figure:
            continue
        same = [(value, where) for value, where, _ in others
                if parse_where(where)[0] == "tt" and parse_where(where)[2] is None and parse_where(where)[1] in combinations]
        if same:
            return spread(row, same)
    logged = logged_points(run, row, ["tt"])
    if logged:
        return spread(row, logged)
    drawn = [pair for pair in values if parse_where(pair[1])[0] == "tt"]
    if drawn:
        return f"{span(least(drawn)[0], greatest(drawn)[0])} (tt samples)"
    return "–"


def held_blocks(path):
    """{block: extracted} for every block of the core that a bench run's cells.spice names."""
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle]
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise DatasheetError(f"{path}: does not begin with '* The cells of bench'")
    subcircuits = {line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    held = {}
    for line in lines[1:]:
        words = line.lstrip("*").replace(",", " ").split()
        if not line.startswith("*") or not words or words[0] not in BLOCKS:
            continue
        match = CELL_LINE.fullmatch(line)
        if not match:
            raise DatasheetError(f"{path}: unreadable cell line {line!r}")
        if match["name"] in held:
            raise DatasheetError(f"{path}: {match['name']} is named twice")
        if match["name"] not in subcircuits:
            raise DatasheetError(f"{path}: names {match['name']} but holds no .subckt {match['name']}")
        held[match["name"]] = bool(match["extracted"])
    return held


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def reading(held):
    """The schematic and the extracted blocks of one bench run, 'core' where all of them are alike."""
    words = []
    for kind, extracted in (("schematic", False), ("extracted", True)):
        names = [block for block in BLOCKS if held.get(block) is extracted]
        if names:
            words.append(f"{kind} {'core' if len(names) == len(BLOCKS) else listed(names)}")
    return ", ".join(words)


def source_of(row, run, values):
    """Model, RTL or the schematic and extracted blocks, from the cells that each bench run held."""
    command = row.bench in COMMAND_SOURCES
    kinds = set()
    for _, where in values:
        path = os.path.join(run.bench_folder(row.bench, where), "cells.spice")
        if os.path.isfile(path):
            held = held_blocks(path)
        elif command:
            held = {}
        else:
            raise DatasheetError(f"{path}: no such file")
        if not held and not command:
            raise DatasheetError(f"{path}: holds no block of the core")
        words = [COMMAND_SOURCES[row.bench]] if command else []
        if held:
            words.append(reading(held))
        kinds.add(", ".join(words))

    # bench runs that held different cells are listed apart, since one reading already holds commas and "and"
    return "; ".join(sorted(kinds))


def collect(rows, corners, runs, partial=False):
    """A Line for every row, and what the runs lack. Raises on any lack unless partial is set."""
    figures = {(row.config, row.name): row.figure for row in rows}
    lines, problems = [], []
    for row in rows:
        line = Line(row)
        lines.append(line)
        mine = [run for run in runs if run.config == row.config]
        expected = expected_points(row, corners[row.config])
        holding = [(run, [entry for entry in run.values[row.name] if not partial or base_of(entry[1]) in expected])
                   for run in mine if row.name in run.values]
        holding = [(run, found) for run, found in holding if found]
        if not holding:
            label = row.about or row.name
            said = [run.statuses[label] for run in mine if label in run.statuses]
            if "not measured" + " (stretch)" * row.stretch in said:
                line.status = "not measured"
            else:
                line.status = "not in these runs"
                problems.append(f"{row.name}: no values in values.csv, and table.md "
                                + (f"says {said[0]!r}" if said else "does not list it"))
            continue
        line.run, found = holding[0]
        line.values = [(value, where) for value, where, _ in found]
        wrong_units = {unit for _, _, unit in found if unit != row.unit}
        if wrong_units:
            problems.append(f"{row.name}: unit {', '.join(sorted(wrong_units))} where {row.config} gives {row.unit!r}")
        lacking = check_points(row, found, corners[row.config])
        problems += lacking
        if row.bounded:
            met = row.margin(worst(row, line.values)[0]) >= 0
            line.status = ("met" if met else "not met") + " (stretch)" * row.stretch
        else:
            line.status = "reported"
        if lacking:
            line.status += " where these runs reach"
        mine_figures = {name: figure for (config, name), figure in figures.items() if config == row.config}
        try:
            line.typical = typical(row, line.run, line.values, mine_figures)
            line.source = source_of(row, line.run, line.values)
        except DatasheetError as error:
            problems.append(f"{row.name}: {error}")
    if problems and not partial:
        raise DatasheetError("figures are missing or unreadable:\n  " + "\n  ".join(problems))
    return lines, problems


# the document

def characteristics(lines):
    table = ["| row | parameter | conditions | min | typ | max | unit | limit | result | from | run |",
             "|---" * 11 + "|"]
    for line in lines:
        row = line.row
        parameter, conditions = LABELS.get(row.name, (row.about or row.name, ""))
        if line.values:
            low, high = cell(least(line.values)), cell(greatest(line.values))
            result = line.status
            if row.bounded:
                result += f", worst {cell(worst(row, line.values))}"
            run = f"{line.run.label}, bench {row.bench}"
        else:
            low = high = "–"
            result, run = line.status, "–"
        table.append(f"| {row.name} | {parameter} | {conditions} | {low} | {line.typical} | {high} | {row.unit} | "
                     f"{row.limit_text()} | {result} | {line.source} | {run} |")
    return "\n".join(table)


def corner_entries(config):
    with open(os.path.join(ROOT, config), "rb") as handle:
        include = tomllib.load(handle).get("include", config)
    with open(os.path.join(ROOT, include), "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def corner_table(configs):
    """The corners of the first configuration, which every other one must run as well."""
    corners = corner_entries(configs[0])
    for config in configs[1:]:
        if corner_entries(config) != corners:
            raise DatasheetError(f"{config} runs other corners than {configs[0]}")
    table = ["| corner | process | vdd (V) | temperature (C) | resistors, capacitors |", "|---" * 5 + "|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        table.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} | {number(corner['temp'])} | {passives} |")
    return "\n".join(table)


def find_bench(runs, bench, where):
    """The first run that holds a run folder of this bench at this where."""
    for run in runs:
        if os.path.isdir(run.bench_folder(bench, where)):
            return run
    return None


def curves(runs, lines, output_folder, partial):
    by_name = {line.row.name: line for line in lines}
    noise = by_name.get("comparator_noise")
    decision = by_name.get("comparator_decision")
    model = find_bench(runs, "model", "tt")
    power = find_bench(runs, "power", "tt")
    model_run = f"{model.label}, bench model, tt" if model else ""
    captions = {
        "datasheet_spectrum.png": f"Output spectrum of the -1 dBFS score record near Nyquist with the weights from "
                                  f"4096 samples. The record is the first after the load in {model_run}.",
        "datasheet_linearity.png": f"DNL and end-point INL after calibration, from the code-density record of "
                                   f"{model_run} (the same weights).",
        "datasheet_sndr_level.png": f"SNDR against input level. scripts/plots.py runs the model (build/model/sar_model) "
                                    f"on the parameters of {model_run} with its 4096-sample weights loaded, one "
                                    f"4096-sample score record a level.",
        "datasheet_comparator.png": "Comparator input noise (a .noise estimate) and decision time at 0.5 mV overdrive "
                                    "against input common mode. The noise is the row comparator_noise"
                                    + (f" ({noise.run.label})" if noise and noise.run else "")
                                    + ", and the decision time is the row comparator_decision at ss"
                                    + (f" ({decision.run.label})" if decision and decision.run else "")
                                    + " with the same bench's printed decision_ns at the other corners.",
        "datasheet_power.png": "Power split at 200 kS/s: analog from vdd, analog from vref and the routed logic, as "
                               + (f"{power.label}, bench power, tt prints them." if power else "the power bench prints them."),
    }
    text, missing = [], []
    for name in CURVES:
        if not os.path.isfile(os.path.join(output_folder, name)):
            missing.append(name)
            continue
        text += [f"![{name}]({name})", "", captions[name], ""]
    if missing and not partial:
        raise DatasheetError(f"curves missing in {shown(output_folder)}: {', '.join(missing)}; run scripts/plots.py first")
    if missing:
        text += [f"These runs hold too little for {', '.join(missing)}.", ""]
    return "\n".join(text).rstrip()


def area_text(area):
    """A bounding box in um2 and in mm2, three significant digits at least."""
    square_um = number(round(area)) if area >= 100 else f"{area:.3g}"
    decimals = max(4, 2 - math.floor(math.log10(area / 1e6)))
    return f"{square_um} um2, {area / 1e6:.{decimals}f} mm2"


def layout_figures(block, run):
    """Area, drc text and lvs text of a block from its own run, or None where the run lacks one of them."""
    name = f"{block}.area_um2"
    area = run.figures.get(name)
    texts = {}
    try:
        for check in ("drc", "lvs"):
            items = [item for item in run.checks.get(check, {}).get("items", []) if item["name"] == block]
            texts[check] = items[0]["text"] if items else None
    except (AttributeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(run.folder)}/report.json: unreadable check items ({error})") from None
    if area is None or None in texts.values():
        return None
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise DatasheetError(f"{shown(run.folder)}/report.json: {name} is not an area: {area!r}")
    if not all(isinstance(found, str) and found.strip() for found in texts.values()):
        raise DatasheetError(f"{shown(run.folder)}/report.json: the drc or lvs text of {block} is empty")
    return area, texts["drc"], texts["lvs"]


def layout_text(block, run):
    found = layout_figures(block, run)
    if found is None:
        return None
    area, drc, lvs = found
    return (f"{DRAWN[block]} Its bounding box is {area_text(area)} ({run.label}, figure {block}.area_um2). "
            f"The same run reports drc \"{drc}\" and lvs \"{lvs}\".")


def layout(blocks, output_folder, partial):
    """A paragraph and a picture for every drawn block, each from the block's own run."""
    lacking = [block for block, run in blocks.items() if layout_figures(block, run) is None]
    if lacking and not partial:
        raise DatasheetError("report.json lacks the area, drc or lvs of the drawn block in "
                             + ", ".join(shown(blocks[block].folder) for block in lacking))
    missing = [block for block in blocks if not os.path.isfile(os.path.join(output_folder, f"{block}_layout.png"))]
    if missing and not partial:
        raise DatasheetError(f"layout pictures missing in {shown(output_folder)}: "
                             f"{', '.join(f'{block}_layout.png' for block in missing)}; run make png first")
    text = ["Every block of the core is drawn in Magic and has its own sign-off configuration, "
            "signoff/NAME.toml, which runs DRC, LVS and extraction on it. The pictures come from `make png`. "
            "They show nwell (grey), diff (green), poly (red), li1 (violet), met1 (blue), met2 (pink), met3 "
            "(green), capm (yellow) and met4 (red).", ""]
    for block, run in blocks.items():
        text += [f"### {block}", "",
                 layout_text(block, run) or f"{DRAWN[block]} The run {shown(run.folder)} holds no layout figures yet.",
                 ""]
        if block in missing:
            text += [f"There is no picture yet, because {block}_layout.png is missing.", ""]
        else:
            text += [f"![{block} layout]({block}_layout.png)", ""]
    return "\n".join(text).rstrip()


def post_date(path):
    """The day a run's post log was written, as the run's date."""
    return time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(path)))


def rate_point(rate_folder, figures):
    """The measured intermediate rate and the computed line there, from the rate run's post log."""
    path = os.path.join(rate_folder, "post.log")
    measured = printed_figures(path, RATE_PARTS)
    rate = measured["rate_ksps"] * 1e3
    if not 0 < rate < LINE_POINTS[-1][0]:
        raise DatasheetError(f"{path}: rate_ksps = {measured['rate_ksps']:g} is not an intermediate rate")
    measured["computed_uw"] = figures["idle_uw"] + rate * figures["energy_pj"] * 1e-6
    measured["date"] = post_date(path)
    return measured


def power_figures(runs):
    """The power run at tt and what its post log prints, or (None, None)."""
    power = find_bench(runs, "power", "tt")
    if not power:
        return None, None
    path = os.path.join(power.bench_folder("power", "tt"), "post.log")
    return power, printed_figures(path, POWER_PARTS + tuple(name for _, _, name in LINE_POINTS))


def rate_text(power, figures, rate_folder, output_folder, partial):
    """Power at 200 kS/s and in idle with their parts, the computed line and the measured rate."""
    parts = [
        "Every register of the logic sees the clock only in the steps in which it changes. In idle the clock "
        "reaches only the reset synchroniser, the cnv flop, dv until it has fallen and the capture flops of tm "
        f"and sdi, so power falls with the rate. The figures are those that {power.label}, bench power, prints "
        "at tt. The analog part is the supply and reference power of the transistors, taken over eight "
        "conversions at 200 kS/s "
        "and over 16 whole clocks of idle that begin after the last conversion has published its code. The "
        "logic part is the routed logic's report_power with the activity of a gate-level simulation of the "
        "same operation.",
        "",
        "| operation | analog (uW) | analog from vdd (uW) | analog from vref (uW) | routed logic (uW) | total (uW) |",
        "|---" * 6 + "|",
        f"| 200 kS/s | {figures['analog_uw']:.3g} | {figures['vdd_uw']:.3g} | {figures['vref_uw']:.3g} | "
        f"{figures['logic_uw']:.3g} | {figures['total_uw']:.3g} |",
        f"| idle, clock running | {figures['idle_analog_uw']:.3g} | {figures['idle_vdd_uw']:.3g} | "
        f"{figures['idle_vref_uw']:.3g} | {figures['idle_logic_uw']:.3g} | {figures['idle_uw']:.3g} |",
        "",
        "The routed logic's parts, before clock gating (the routed netlist of 654e758, measured by "
        "measure.logic_power at tt) and now:",
        "",
        "| routed logic | total (uW) | sequential (uW) | combinational (uW) | clock (uW) |",
        "|---" * 5 + "|",
        f"| 200 kS/s, before gating | {LOGIC_BEFORE['total']:.4g} | {LOGIC_BEFORE['sequential']:.4g} | "
        f"{LOGIC_BEFORE['combinational']:.4g} | {LOGIC_BEFORE['clock']:.3g} |",
        f"| 200 kS/s | {figures['logic_uw']:.3g} | {figures['logic_sequential_uw']:.3g} | "
        f"{figures['logic_combinational_uw']:.3g} | {figures['logic_clock_uw']:.3g} |",
        f"| idle | {figures['idle_logic_uw']:.3g} | {figures['idle_logic_sequential_uw']:.3g} | "
        f"{figures['idle_logic_combinational_uw']:.3g} | {figures['idle_logic_clock_uw']:.3g} |",
        "",
        f"The energy a conversion is (power at 200 kS/s - idle power) / 200 kS/s, {figures['energy_pj']:.3g} pJ. "
        "Power at a rate R is computed as idle power + R x energy a conversion, which meets the power at "
        "200 kS/s at that rate.",
        "",
        "| rate | power (uW), computed |",
        "|---|---|",
    ]
    parts += [f"| {words} | {figures[name]:.3g} |" for _, words, name in LINE_POINTS]
    parts.append("")

    if rate_folder:
        point = rate_point(rate_folder, figures)
        difference = point["total_uw"] - point["computed_uw"]
        parts += [
            f"One intermediate rate was measured on transistors at tt with cnv pulsed for one clock in every 40 "
            f"(`make power_rate`, run folder {shown(rate_folder)}, {point['date']}). It drew "
            f"{point['total_uw']:.3g} uW at {point['rate_ksps']:.4g} kS/s (analog {point['analog_uw']:.3g}, "
            f"routed logic {point['logic_uw']:.3g}) against {point['computed_uw']:.3g} uW computed, "
            f"{difference:+.2g} uW or {100 * difference / point['computed_uw']:+.2g}%.",
            "",
        ]
        caption = (f"Power against rate at tt: the line computed from {power.label}, bench power, and the point "
                   f"measured by `make power_rate` ({shown(rate_folder)}).")
    else:
        parts += ["No intermediate-rate run was given to this generator, so no measured point is shown.", ""]
        caption = f"Power against rate at tt, computed from {power.label}, bench power."

    if os.path.isfile(os.path.join(output_folder, RATE_CURVE)):
        parts += [f"![{RATE_CURVE}]({RATE_CURVE})", "", caption]
    elif partial:
        parts.append(f"These runs hold too little for {RATE_CURVE}.")
    else:
        raise DatasheetError(f"{RATE_CURVE} is missing in {shown(output_folder)}; run scripts/plots.py first")
    return "\n".join(parts)


def stress_section(runs, partial):
    """The stressed array's SNDR with the reset weights and calibrated, over every model run."""
    run = next((run for run in runs if os.path.isdir(os.path.join(run.folder, "spec", "model"))), None)
    if run is None:
        if not partial:
            raise DatasheetError("no run holds the model bench")
        return "These runs hold no model bench."
    base = os.path.join(run.folder, "spec", "model")
    names = ("stress_sndr_reset_weights_db", "stress_sndr_4096_db", "stress_sndr_128_db", "stress_sndr_db")
    figures = {name: [] for name in names}
    for where in sorted(os.listdir(base)):
        for name in names:
            value = printed(os.path.join(base, where), name)
            if value is None:
                raise DatasheetError(f"{shown(os.path.join(base, where))}: {name} is not printed")
            figures[name].append(value)
    if not figures[names[0]]:
        raise DatasheetError(f"{shown(base)} holds no model run")
    count = len(figures[names[0]])
    return "\n".join([
        "Each run of the model bench also converts a stressed copy of its array: the bridge node carries 20% "
        "of the LSB array more capacitance to ground and every capacitor a unit mismatch of 1% (fixed seeds), "
        "applied to the model's parameters only (Real-number model, section Stressed array). The reset weights "
        "do not know this error, and the weights that the solver fits to the stressed array's own records "
        f"recover it. Over the {count} model runs of {run.label}:",
        "",
        "| weights | SNDR, min (dB) | SNDR, max (dB) |",
        "|---|---|---|",
        f"| reset weights | {min(figures[names[0]]):.2f} | {max(figures[names[0]]):.2f} |",
        f"| fitted to 4096 samples | {min(figures[names[1]]):.2f} | {max(figures[names[1]]):.2f} |",
        f"| fitted to 128 samples | {min(figures[names[2]]):.2f} | {max(figures[names[2]]):.2f} |",
    ])


def power_section(runs, rate_folder, output_folder, partial):
    power, figures = power_figures(runs)
    if power is None:
        if not partial:
            raise DatasheetError("no run holds the power bench at tt")
        return "These runs hold no power bench at tt."
    return rate_text(power, figures, rate_folder, output_folder, partial)


def first_line(runs):
    def named(run):
        if run.verdict in FINISHED:
            return f"`{run.label}` ({shown(run.folder)}, SIGNOFF {run.verdict})"
        return f"{run.config} in {shown(run.folder)} ({'SIGNOFF ' + run.verdict if run.verdict else 'no report.json'})"

    names = listed([named(run) for run in runs])
    if all(run.verdict in FINISHED for run in runs):
        return f"Generated by scripts/datasheet.py from {names}."
    return f"Generated by scripts/datasheet.py from partial runs, so it is no sign-off: {names}."


PINS = """| pin | direction | function |
|---|---|---|
| vip, vin | analog input | differential input, sampled on the top plates of the array |
| vref | reference input | 1.5 V reference, switched onto the bottom plates by the DAC drivers |
| clk | input | 4 MHz clock, 20 clocks a conversion; the logic works on the falling edge |
| rst_n | input | reset, active low |
| tm1, tm0 | input | test mode (below) |
| sdi | input | serial weight load in test mode 10 |
| cnv | input | conversion start, sampled on the falling edge; held high, the converter runs at 200 kS/s |
| dout9 to dout0 | output | output code, dout9 the MSB, 512 at zero input |
| dv | output | high for one clock when dout takes a new code |
| sdo | output | raw decisions in test mode 01 |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |"""

CONDITIONS = """| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -20 | 27 | 85 | C |
| clock | | 4 | | MHz |
| clocks a conversion | | 20 | | |
| sample rate | | 200 | | kS/s |
| reference vref | | 1.5 | | V |
| input common mode | | 0.75 | | V |
| differential input | -1.5 | | 1.5 | V |
| LSB | | 2.93 | | mV |"""

START = """| quantity | value |
|---|---|
| cnv driven | on the rising clock edge, like tm and sdi |
| cnv sampled | on every falling clock edge |
| start | sampling begins (smp rises) at the falling edge after the one that found cnv high, if the counter is then at step 19 |
| pulse width | one clock; cnv still high at the next step 19 starts another conversion |
| pulse period | 20 clocks at least, one conversion a pulse |
| code | on dout with dv high for one clock at the end of step 19, once a conversion |"""

IDLE = """| output | idle state |
|---|---|
| smp | low, sampling switches off, boost capacitors charged |
| clkc | low, comparator in reset with no static current |
| driver inputs | the last conversion's decisions, held until the edge that starts sampling returns every bottom plate to vref |
| dout9 to dout0 | the last code |
| dv | low after its one clock |
| sdo | low |"""

MODES = """| tm1 tm0 | mode | operation |
|---|---|---|
| 00 | convert | dout and dv as described above |
| 01 | raw read-out | each conversion's twelve raw decisions leave on sdo during the next conversion, D11 first |
| 10 | weight load | sdi shifts into a 192-bit staging register, W11 first and each 16-bit weight MSB first |"""


def document(adc_runs, blocks, lines, output_folder, partial, rate_folder=None):
    drawn = layout(blocks, output_folder, partial)
    parts = [
        first_line(adc_runs + list(blocks.values())),
        "",
        "# eurus-bridge, 10-bit 200 kS/s SAR ADC",
        "",
        "eurus-bridge is a 10-bit, 200 kS/s differential SAR ADC on SKY130 for a wearable ECG and "
        "bio-impedance front end. Bootstrapped switches sample the input onto the top plates of a 6+6 split "
        "capacitor array whose bridge is twice its ideal value. A StrongARM comparator with a pfet input pair "
        "makes twelve decisions a conversion with monotonic switching, and the logic forms each code as a "
        "weighted sum of the twelve raw decisions. The weights are fitted once at production test from a short "
        "sine record, which removes the bridge error and the capacitor mismatch. The project overview "
        "(eurus-bridge, section Block diagram) shows the block diagram.",
        "",
        "## Pins",
        "",
        PINS,
        "",
        "## Operating conditions",
        "",
        CONDITIONS,
        "",
        "Every sign-off configuration runs its rows at these corners, unless the row names its own.",
        "",
        corner_table([ADC_CONFIG] + [blocks[block].config for block in blocks]),
        "",
        "## Operation",
        "",
        "A conversion takes 20 clocks. The input is sampled during clocks 0 to 6, and sampling ends on the "
        "falling edge in clock 6. Clocks 7 to 18 take the twelve decisions D11 to D0, one on each falling "
        "edge, and clock 19 puts the rounded weighted sum on dout with dv. The code is 512 + sum over k of "
        "(2 Dk - 1) Wk, clipped to 0 to 1023. Calibration sets the gain and the linearity, and offset is left "
        "as it is. The first conversion after reset keeps dv low.",
        "",
        "Until a part is calibrated it converts with reset weights, the nominal weights of the drawn array at "
        "tt. Production test reads raw words in mode 01, fits the twelve weights and shifts them in through "
        "mode 10 (Production calibration, sections Sequence and Solver).",
        "",
        MODES,
        "",
        "In mode 01 the first word after tm changes is discarded, because tm may change in the middle of a "
        "conversion. In mode 10 conversions go on with the old weights. The bank takes the staging register "
        "at the conversion boundary after tm leaves 10, and only if exactly 192 bits were shifted, so any "
        "other count leaves the old weights in place.",
        "",
        "## Conversion start and idle",
        "",
        "A flop takes cnv on every falling clock edge. When the sequence reaches step 19, the last step of a "
        "conversion, and that flop holds 1, the next falling edge begins sampling. cnv tied high therefore "
        "runs the converter at 200 kS/s, and a host that pulses cnv for one clock at a period of 20 clocks or "
        "more gets exactly one conversion a pulse, with one clock of latency.",
        "",
        START,
        "",
        "With the flop at 0 in step 19, the converter publishes the finished code once and then stays in step "
        "19 in hold until cnv is seen high again. The clock must keep running in idle, because cnv is sampled "
        "on it. A weight load in mode 10 also works in idle, and the bank takes the word at the first edge "
        "after tm leaves 10 that finds step 19. In mode 01 a conversion's raw bits leave on sdo during the "
        "next conversion, whenever it comes.",
        "",
        IDLE,
        "",
        "## Characteristics",
        "",
        "Each figure comes from the run and bench in the last column, with its corner, conditions and "
        "mismatch draw in parentheses. Min and max are taken over the corners and draws that the row runs, and "
        "typ is tt without mismatch. Where a row runs only mismatch draws, typ gives the range of the tt "
        "draws. A row that is not met shows its worst figure, and a row that could not run is shown as not "
        "measured.",
        "",
        "The column \"from\" is the datasheet's own reading of the cells.spice of each bench run. It names the "
        "blocks of the core that the bench simulated as schematics and those it simulated as their Magic "
        "extraction, with \"extracted core\" where all five were extracted, and a command bench keeps its own "
        "prefix (\"model, extracted core\"). Kit cells are left out. Signoff's netlist column is coarser, "
        "because it says \"schematic\" while any cell of a run is a schematic (the run's notes name those "
        "cells) and \"layout\" only once every block is drawn.",
        "",
        characteristics(lines),
        "",
        "## Power against rate",
        "",
        power_section(adc_runs, rate_folder, output_folder, partial),
        "",
        "## Calibration on a stressed array",
        "",
        stress_section(adc_runs, partial),
        "",
        "## Curves",
        "",
        curves(adc_runs, lines, output_folder, partial),
        "",
        "## Layout",
        "",
        drawn,
    ]
    return "\n".join(parts) + "\n"


def generate(adc_folders, block_folders, output, partial=False, rate_folder=None):
    adc_runs = [open_run(folder, ADC_CONFIG, partial) for folder in adc_folders]
    blocks = {block: open_run(block_folders[block], block_config(block), partial) for block in BLOCKS}
    rows, corners = [], {}
    for config in [ADC_CONFIG] + [block_config(block) for block in BLOCKS]:
        found, corners[config] = read_config(config)
        rows += found
    lines, problems = collect(rows, corners, adc_runs + list(blocks.values()), partial)
    text = document(adc_runs, blocks, lines, os.path.dirname(output), partial, rate_folder)
    with open(output, "w") as handle:
        handle.write(text)
    return problems


def block_config(block):
    return f"signoff/{block}.toml"


def option(block):
    return block.removeprefix("sar_")


def arguments(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--adc", action="append", metavar="FOLDER",
                        help=f"run folder of {ADC_CONFIG} (default {ADC_RUN}); repeat with --partial to merge")
    for block in BLOCKS:
        parser.add_argument(f"--{option(block).replace('_', '-')}", dest=option(block),
                            default=f"build/signoff/{block}", metavar="FOLDER",
                            help=f"run folder of {block_config(block)} (default %(default)s)")
    parser.add_argument("--rate", metavar="FOLDER",
                        help="run folder of the intermediate-rate deck from make power_rate, shown as a measured "
                             "point of power against rate")
    parser.add_argument("--partial", action="store_true",
                        help="accept unfinished runs and mark what they lack, for work before a full run")
    options = parser.parse_args(argv)
    options.adc = options.adc or [ADC_RUN]
    options.blocks = {block: getattr(options, option(block)) for block in BLOCKS}
    if len(options.adc) > 1 and not options.partial:
        parser.error("several --adc folders are only merged with --partial")
    return options, parser


def main(argv=None):
    options, parser = arguments(argv, "Write the datasheet from finished sign-off runs.")
    try:
        problems = generate(options.adc, options.blocks, os.path.join(ROOT, OUTPUT), options.partial, options.rate)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"datasheet: not in these runs: {problem}", file=sys.stderr)
    print(f"datasheet: wrote {OUTPUT}" + " from partial runs" * options.partial)
    return 0


if __name__ == "__main__":
    sys.exit(main())
