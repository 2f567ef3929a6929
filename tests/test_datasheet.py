import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import datasheet  # noqa: E402
import plots  # noqa: E402
from datasheet import DatasheetError, Row, collect, open_run, read_statuses, read_values, worst  # noqa: E402
from model.bench import DENSITY_LENGTH, SCORE_CYCLES, SCORE_LENGTH  # noqa: E402

CONFIG = "signoff/sar_adc.toml"
CORNERS = {CONFIG: ["tt", "ss", "ff"]}
TABLE_TOP = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
EXTRACTED = "* The cells of bench model\n* sar_cdac, extracted by Magic\n.subckt sar_cdac a b\n.ends\n"
SCHEMATIC = "* The cells of bench comparator\n* sar_comparator\n.subckt sar_comparator a b\n.ends\n"


def row(name, figure, **fields):
    return Row(name=name, figure=figure, config=CONFIG, **fields)


SNDR = row("model_sndr", "model.sndr_db", min=58, unit="dB", about="SNDR after calibration", samples=2,
           corners=("tt", "ss", "ff"))
SNDR_TT = row("model_sndr_stretch", "model.sndr_db", min=59.5, unit="dB", about="SNDR at typical", stretch=True,
              corners=("tt",))
INL = row("model_inl", "model.inl_lsb", max=1.0, unit="LSB", about="INL after calibration")
NOISE = row("comparator_noise", "comparator_noise.noise_mv", max=0.5, unit="mV", about="comparator noise",
            at=(("vcm", (0.0, 0.75)),))
DECISION = row("comparator_decision", "comparator.decision_ns", max=25, unit="ns", about="decision time",
               corners=("ss",), at=(("vcm", (0.0, 0.75)),))
POWER = row("power", "power.total_uw", max=60, unit="uW", about="total power", corners=("tt",))

VALUES = {
    "model_sndr": [("tt sample 1", 59.4), ("tt sample 2", 59.6), ("ss sample 1", 59.1), ("ss sample 2", 58.9),
                   ("ff sample 1", 57.7), ("ff sample 2", 58.3)],
    "model_sndr_stretch": [("tt", 59.52)],
    "model_inl": [("tt", 0.41), ("ss", 0.38), ("ff", 0.72)],
    "comparator_noise": [("tt vcm=0.0", 0.28), ("tt vcm=0.75", 0.21), ("ss vcm=0.0", 0.19), ("ss vcm=0.75", 0.16),
                         ("ff vcm=0.0", 0.47), ("ff vcm=0.75", 0.33)],
    "comparator_decision": [("ss vcm=0.0", 12.1), ("ss vcm=0.75", 18.3)],
}
UNITS = {"model_sndr": "dB", "model_sndr_stretch": "dB", "model_inl": "LSB", "comparator_noise": "mV",
         "comparator_decision": "ns"}
BENCHES = {"model_sndr": "model", "model_sndr_stretch": "model", "model_inl": "model",
           "comparator_noise": "comparator_noise", "comparator_decision": "comparator"}


def write_run(folder, values=VALUES, statuses=(), verdict="OPEN", name="sar_adc"):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    for key, points in values.items():
        lines += [f"{key},{where},{value},{UNITS.get(key, '')},schematic" for where, value in points]
        for where, _ in points:
            bench = spec / BENCHES.get(key, key) / datasheet.folder_name(where)
            bench.mkdir(parents=True, exist_ok=True)
            (bench / "cells.spice").write_text(EXTRACTED if BENCHES.get(key) == "model" else SCHEMATIC)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "table.md").write_text(TABLE_TOP + "".join(f"| {about} | at most 1 |  |  |  |  |  | {status} |\n"
                                                       for about, status in statuses))
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": verdict, "figures": {}, "checks": {}}))
    return str(folder)


def lines_of(folder, rows, partial=False):
    run = open_run(folder, CONFIG, partial)
    lines, problems = collect(rows, CORNERS, [run], partial)
    return {line.row.name: line for line in lines}, problems


# values.csv and table.md

def test_known_rows_give_min_typ_and_max(tmp_path):
    lines, problems = lines_of(write_run(tmp_path), [SNDR, SNDR_TT, INL, NOISE, DECISION])
    assert problems == []

    inl = lines["model_inl"]
    assert datasheet.least(inl.values) == (0.38, "ss")
    assert datasheet.greatest(inl.values) == (0.72, "ff")
    assert inl.typical == "0.41 (tt)"
    assert inl.status == "met"
    assert inl.source == "model, extracted sar_cdac"

    sndr = lines["model_sndr"]
    assert worst(SNDR, sndr.values) == (57.7, "ff sample 1")
    assert sndr.status == "not met"
    assert sndr.typical == "59.52 (tt)"

    noise = lines["comparator_noise"]
    assert noise.typical == "0.28 (tt vcm=0.0)"
    assert worst(NOISE, noise.values) == (0.47, "ff vcm=0.0")
    assert noise.source == "schematic sar_comparator"


def test_worst_is_picked_in_both_orders():
    high, low = (0.72, "ff"), (0.41, "tt")
    assert worst(INL, [high, low]) == high
    assert worst(INL, [low, high]) == high
    assert worst(SNDR, [(58.3, "tt"), (57.7, "ff")]) == (57.7, "ff")
    assert worst(SNDR, [(57.7, "ff"), (58.3, "tt")]) == (57.7, "ff")
    assert datasheet.least([high, low]) == low and datasheet.greatest([low, high]) == high


def test_typical_comes_from_the_bench_log_where_the_row_skips_tt(tmp_path):
    folder = write_run(tmp_path)
    for vcm, value in (("0.0", 9.5), ("0.75", 14.25)):
        bench = tmp_path / "spec" / "comparator" / f"tt_vcm_{vcm}"
        bench.mkdir(parents=True)
        (bench / "post.log").write_text(f"wrong_decisions = 0\ndecision_ns = {value}\n")
    lines, _ = lines_of(folder, [DECISION])
    assert lines["comparator_decision"].typical == "14.25 (tt vcm=0.75)"


def test_typical_of_a_row_run_only_over_draws_is_their_range(tmp_path):
    lines, _ = lines_of(write_run(tmp_path), [SNDR])
    assert lines["model_sndr"].typical == "59.4 to 59.6 (tt samples)"


def test_a_row_that_could_not_run_is_not_measured(tmp_path):
    folder = write_run(tmp_path, statuses=[("total power", "not measured")])
    lines, problems = lines_of(folder, [POWER, INL])
    assert lines["power"].status == "not measured"
    assert lines["power"].values == []
    assert problems == []


def test_a_missing_row_fails(tmp_path):
    with pytest.raises(DatasheetError, match="power"):
        lines_of(write_run(tmp_path), [POWER, INL])


def test_a_missing_corner_or_sample_fails(tmp_path):
    values = dict(VALUES)
    values["model_inl"] = [("tt", 0.41), ("ff", 0.72)]
    with pytest.raises(DatasheetError, match="model_inl: no value at ss"):
        lines_of(write_run(tmp_path / "corner", values), [INL])
    values = dict(VALUES)
    values["model_sndr"] = VALUES["model_sndr"][:-1]
    with pytest.raises(DatasheetError, match="1 of 2 samples at ff"):
        lines_of(write_run(tmp_path / "sample", values), [SNDR])


def test_partial_runs_mark_what_they_lack(tmp_path):
    values = {"model_inl": [("tt", 0.41)]}
    lines, problems = lines_of(write_run(tmp_path, values, verdict="PARTIAL"), [INL, POWER], partial=True)
    assert lines["model_inl"].status == "met where these runs reach"
    assert lines["power"].status == "not in these runs"
    assert len(problems) == 3


def test_an_unfinished_run_is_refused(tmp_path):
    with pytest.raises(DatasheetError, match="no finished run"):
        open_run(write_run(tmp_path, verdict="PARTIAL"), CONFIG)
    with pytest.raises(DatasheetError, match="not of"):
        open_run(write_run(tmp_path / "other", name="sar_cdac"), CONFIG)


@pytest.mark.parametrize("text, match", [
    ("row,where,value,unit\nmodel_inl,tt,0.4,LSB\n", "header"),
    ("row,where,value,unit,netlist\nmodel_inl,tt,0.4,LSB\n", "4 fields"),
    ("row,where,value,unit,netlist\nmodel_inl,tt,nan,LSB,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nmodel_inl,tt,0.4x,LSB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nmodel_inl,tt  sample,0.4,LSB,schematic\n", "unreadable where"),
])
def test_a_garbled_values_file_fails(tmp_path, text, match):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=match):
        read_values(str(path))


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_values(str(tmp_path / "values.csv"))


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(DatasheetError):
        read_statuses(str(path))
    path.write_text(TABLE_TOP + "| a \\| b | at most 1 | 2 |\n")
    with pytest.raises(DatasheetError, match="unreadable line"):
        read_statuses(str(path))


def test_table_keeps_escaped_bars_in_the_label(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE_TOP + "| a \\| b | at most 1 |  |  |  |  |  | not measured |\n")
    assert read_statuses(str(path)) == {"a | b": "not measured"}


def test_a_wrong_unit_fails(tmp_path):
    folder = write_run(tmp_path)
    text = (tmp_path / "spec" / "values.csv").read_text().replace(",0.41,LSB,", ",0.41,mLSB,")
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match="unit mLSB"):
        lines_of(folder, [INL])


def test_ranges_keep_the_digits_that_differ():
    assert datasheet.span(521.177, 521.204) == "521.18 to 521.20"
    assert datasheet.span(1.5110, 1.5114) == "1.5110 to 1.5114"
    assert datasheet.span(-24.775, 95.44) == "-24.775 to 95.440"
    assert datasheet.span(0, 2) == "0 to 2"


def test_where_is_read_with_conditions_and_sample():
    assert datasheet.parse_where("ff temp=85 sample 2") == ("ff", (("temp", "85"),), 2)
    assert datasheet.parse_where("ss vcm=0.15") == ("ss", (("vcm", "0.15"),), None)
    assert datasheet.folder_name("tt temp=-20 sample 1") == "tt_temp_-20_sample_1"


def test_printed_figures_need_every_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("vdd_uw = 3.3\nvref_uw = 0.87\nanalog_uw = 4.17\nlogic_uw = 30.1\ntotal_uw = 34.27\n")
    assert datasheet.printed_figures(str(path), plots.POWER_FIGURES) == {
        "vdd_uw": 3.3, "vref_uw": 0.87, "logic_uw": 30.1, "total_uw": 34.27}
    path.write_text("vdd_uw = 3.3\nvref_uw = 0.87\ntotal_uw = 4.17\n")
    with pytest.raises(DatasheetError, match="logic_uw is not printed"):
        datasheet.printed_figures(str(path), plots.POWER_FIGURES)
    path.write_text("vdd_uw = 3.3\nvref_uw = 0.87\nlogic_uw = n/a\ntotal_uw = 4.17\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.printed_figures(str(path), plots.POWER_FIGURES)


def test_every_row_of_the_configurations_has_a_label():
    for config in [datasheet.ADC_CONFIG] + [datasheet.block_config(block) for block in datasheet.BLOCKS]:
        rows, corners = datasheet.read_config(config)
        assert corners == ["tt", "ss", "ff"]
        assert {row.name for row in rows} <= set(datasheet.LABELS)


# the model's records

def model_folder(tmp_path, printed_sndr=None, loads=4):
    phase = np.arange(SCORE_LENGTH) * 2 * math.pi * SCORE_CYCLES / SCORE_LENGTH + 0.7
    score = np.clip(np.round(512 + 456 * np.sin(phase)), 0, 1023).astype(int)
    density_phase = np.arange(DENSITY_LENGTH) * 2 * math.pi * 40503 / DENSITY_LENGTH
    density = np.clip(np.round(511.5 + 530 * np.sin(density_phase)), 0, 1023).astype(int)
    lines = []
    for record in (score, score, score, density):
        if loads > 0:
            lines.append("loaded")
            loads -= 1
        lines += [f"{'0' * 12} {code} 1" for code in record]
    (tmp_path / "calibrated.results").write_text("\n".join(lines) + "\n")
    sndr = plots.sndr_db(score, SCORE_CYCLES) if printed_sndr is None else printed_sndr
    (tmp_path / "command.log").write_text(f"sndr_db = {sndr:.6g}\ninl_lsb = 0.5\n")
    (tmp_path / "calibrated.commands").write_text("load " + "01" * 96 + "\nconvert 0.8 0.7\n")
    return str(tmp_path), score, density


def test_model_records_are_split_in_order(tmp_path):
    folder, score, density = model_folder(tmp_path)
    found_score, found_density = plots.model_records(folder)
    assert np.array_equal(found_score, score)
    assert np.array_equal(found_density, density)
    assert plots.load_word(folder) == "01" * 96


def test_model_records_from_another_run_fail(tmp_path):
    folder, _, _ = model_folder(tmp_path, printed_sndr=30.889)
    with pytest.raises(DatasheetError, match="another record"):
        plots.model_records(folder)


def test_model_records_with_a_load_missing_fail(tmp_path):
    folder, _, _ = model_folder(tmp_path, loads=3)
    with pytest.raises(DatasheetError, match="3 loads"):
        plots.model_records(folder)


def test_short_model_records_fail(tmp_path):
    folder, _, _ = model_folder(tmp_path)
    path = tmp_path / "calibrated.results"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(DatasheetError, match="conversions"):
        plots.model_records(folder)


@pytest.mark.parametrize("text", ["convert 0.8 0.7\n", "load " + "01" * 95 + "\n", "load " + "02" * 96 + "\n"])
def test_a_bad_load_word_fails(tmp_path, text):
    (tmp_path / "calibrated.commands").write_text(text)
    with pytest.raises(DatasheetError):
        plots.load_word(str(tmp_path))


def test_spectrum_is_relative_to_full_scale():
    phase = np.arange(SCORE_LENGTH) * 2 * math.pi * SCORE_CYCLES / SCORE_LENGTH
    full = plots.spectrum_dbfs(512 + 512 * np.sin(phase))
    half = plots.spectrum_dbfs(512 + 256 * np.sin(phase))
    assert full[SCORE_CYCLES - 1] == pytest.approx(0, abs=0.01)
    assert half[SCORE_CYCLES - 1] == pytest.approx(-6.02, abs=0.01)


def test_vcm_series_are_sorted_by_corner(tmp_path):
    lines, _ = lines_of(write_run(tmp_path), [NOISE])
    line = lines["comparator_noise"]
    line.values = list(reversed(line.values))
    found = plots.series(line)
    assert found["ff"] == [(0.0, 0.47), (0.75, 0.33)]
    assert set(found) == {"tt", "ss", "ff"}


# the cells each bench run held

BLOCKS = datasheet.BLOCKS


def cells_text(bench, extracted=(), schematic=(), kit=("sky130_fd_sc_hd__inv_2",)):
    lines = [f"* The cells of bench {bench}"]
    for name in kit:
        lines += [f"* {name}", f".subckt {name} a y vdd vss", ".ends"]
    for name in extracted:
        lines += [f"* {name}, extracted by Magic", f".subckt {name} a b", ".ends"]
    for name in schematic:
        lines += [f"* {name}", f".subckt {name} a b", ".ends"]
    return "\n".join(lines) + "\n"


def source(tmp_path, bench, *texts):
    """The 'from' reading of a row whose bench ran at tt and ss, with these cells.spice texts (None: no file)."""
    run = datasheet.Run(folder=str(tmp_path), config=CONFIG, label="", verdict="PASS", values={}, statuses={},
                        figures={}, checks={})
    values = []
    for where, text in zip(("tt", "ss"), texts):
        folder = tmp_path / "spec" / bench / where
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / "cells.spice").write_text(text)
        values.append((1.0, where))
    return datasheet.source_of(row("any", f"{bench}.figure"), run, values)


def test_all_five_blocks_extracted_read_as_the_extracted_core(tmp_path):
    assert source(tmp_path, "converter", cells_text("converter", extracted=BLOCKS)) == "extracted core"
    assert source(tmp_path / "reversed", "converter",
                  cells_text("converter", extracted=BLOCKS[::-1], kit=())) == "extracted core"
    assert source(tmp_path / "one", "comparator",
                  cells_text("comparator", extracted=["sar_comparator"])) == "extracted sar_comparator"
    assert source(tmp_path / "schematic", "converter", cells_text("converter", schematic=BLOCKS)) == "schematic core"


def test_schematic_blocks_are_named(tmp_path):
    assert source(tmp_path, "switch", cells_text("switch", extracted=["sar_cdac"], schematic=["sar_comparator"])) \
        == "schematic sar_comparator, extracted sar_cdac"
    held = cells_text("converter", extracted=[block for block in BLOCKS if block != "sar_comparator"],
                      schematic=["sar_comparator"])
    assert source(tmp_path / "four", "converter", held) \
        == "schematic sar_comparator, extracted sar_cdac, sar_bootstrap, sar_dac_driver and sar_range_driver"


def test_a_command_bench_keeps_its_prefix(tmp_path):
    assert source(tmp_path, "model", cells_text("model", extracted=BLOCKS)) == "model, extracted core"
    assert source(tmp_path / "rtl", "logic_bench", None) == "RTL"
    held = cells_text("model", extracted=["sar_cdac"], schematic=BLOCKS[1:])
    assert source(tmp_path / "array", "model", held) \
        == "model, schematic sar_comparator, sar_bootstrap, sar_dac_driver and sar_range_driver, extracted sar_cdac"


def test_bench_runs_that_held_different_cells_are_both_named(tmp_path):
    extracted = cells_text("switch", extracted=["sar_cdac", "sar_bootstrap"])
    schematic = cells_text("switch", extracted=["sar_cdac"], schematic=["sar_bootstrap"])
    expected = "extracted sar_cdac and sar_bootstrap; schematic sar_bootstrap, extracted sar_cdac"
    assert source(tmp_path / "a", "switch", extracted, schematic) == expected
    assert source(tmp_path / "b", "switch", schematic, extracted) == expected


@pytest.mark.parametrize("text, match", [
    (None, "no such file"),
    ("* sar_cdac, extracted by Magic\n.subckt sar_cdac a b\n.ends\n", "does not begin"),
    ("* The cells of bench switch\n* sar_cdac extracted\n.subckt sar_cdac a b\n.ends\n", "unreadable cell line"),
    ("* The cells of bench switch\n* sar_cdac, extracted by Magic\n* sar_cdac\n.subckt sar_cdac a b\n.ends\n",
     "named twice"),
    ("* The cells of bench switch\n* sar_cdac, extracted by Magic\n", "no .subckt sar_cdac"),
    (cells_text("switch", extracted=["sky130_fd_sc_hd__buf_2"]), "holds no block"),
    ("", "does not begin"),
])
def test_a_missing_or_garbled_cells_file_of_a_deck_bench_fails(tmp_path, text, match):
    with pytest.raises(DatasheetError, match=match):
        source(tmp_path, "switch", text)


# every configuration at once

CONFIGS = [datasheet.ADC_CONFIG] + [datasheet.block_config(block) for block in BLOCKS]
HELD = {"sar_adc": BLOCKS, "sar_cdac": ("sar_cdac",), "sar_comparator": ("sar_comparator",),
        "sar_bootstrap": ("sar_cdac", "sar_bootstrap"), "sar_dac_driver": ("sar_cdac", "sar_dac_driver"),
        "sar_range_driver": ("sar_range_driver",)}
POWER_LOG = """vdd_uw = 3.5
vref_uw = 1.0
analog_uw = 4.5
logic_uw = 9.5
total_uw = 14
idle_vdd_uw = 0.4
idle_vref_uw = 0.05
idle_analog_uw = 0.45
idle_logic_uw = 0.55
idle_uw = 1
energy_pj = 65
rate_100_uw = 1.0065
rate_1k_uw = 1.065
rate_10k_uw = 1.65
rate_100k_uw = 7.5
rate_200k_uw = 14
logic_sequential_uw = 3.5
logic_combinational_uw = 4.5
logic_clock_uw = 1.5
idle_logic_sequential_uw = 0.25
idle_logic_combinational_uw = 0.05
idle_logic_clock_uw = 0.25
"""
AREAS = {"sar_cdac": 10866.32325, "sar_comparator": 602.775, "sar_bootstrap": 1404.5, "sar_dac_driver": 9.9803,
         "sar_range_driver": 283.9245}


def stress_log(reset, fitted_4096, fitted_128):
    return (f"stress_sndr_reset_weights_db = {reset}\nstress_sndr_4096_db = {fitted_4096}\n"
            f"stress_sndr_128_db = {fitted_128}\nstress_sndr_db = {min(fitted_4096, fitted_128)}\n")


def write_every_run(tmp_path, reports=None):
    """A passing run of each configuration, every row at its limit, and the pictures the datasheet shows."""
    folders = {}
    for config in CONFIGS:
        name = os.path.splitext(os.path.basename(config))[0]
        rows, corners = datasheet.read_config(config)
        folder = tmp_path / "runs" / name
        spec = folder / "spec"
        spec.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        for entry in rows:
            value = next((bar for bar in (entry.min, entry.max) if bar is not None), 1.0)
            for point in datasheet.expected_points(entry, corners):
                for sample in range(1, entry.samples + 1) if entry.samples else [None]:
                    where = point + (f" sample {sample}" if sample else "")
                    lines.append(f"{entry.name},{where},{value},{entry.unit},layout")
                    bench = spec / entry.bench / datasheet.folder_name(where)
                    bench.mkdir(parents=True, exist_ok=True)
                    if entry.bench not in ("logic_bench", "logic_reset", "logic_flow"):
                        (bench / "cells.spice").write_text(cells_text(entry.bench, extracted=HELD[name]))
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
        (spec / "table.md").write_text(TABLE_TOP)
        if name == "sar_adc":
            (spec / "power" / "tt" / "post.log").write_text(POWER_LOG)
            for index, model in enumerate(sorted((spec / "model").iterdir())):
                (model / "post.log").write_text(stress_log(49.5 + index, 59.5 - index, 59.0 + index))
        report = {"name": name, "verdict": "PASS", "figures": {}, "checks": {}}
        if name in AREAS:
            report["figures"][f"{name}.area_um2"] = AREAS[name]
            report["checks"] = {"drc": {"items": [{"name": name, "status": "pass", "text": "no violation"}]},
                                "lvs": {"items": [{"name": name, "status": "pass", "text": f"{name} matches"}]}}
        if reports and name in reports:
            reports[name](report)
        (folder / "report.json").write_text(json.dumps(report))
        folders[name] = str(folder)
    output = tmp_path / "doc"
    output.mkdir()
    for picture in list(datasheet.CURVES) + [datasheet.RATE_CURVE] + [f"{block}_layout.png" for block in BLOCKS]:
        (output / picture).write_bytes(b"")
    return folders, str(output / "datasheet.md")


def generate(folders, output, partial=False, rate=None):
    datasheet.generate([folders["sar_adc"]], {block: folders[block] for block in BLOCKS}, output, partial, rate)
    with open(output) as handle:
        return handle.read()


def table_rows(text):
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        if len(cells) == 11 and cells[0] not in ("row", "---"):
            found[cells[0]] = cells
    return found


@pytest.mark.parametrize("name, parameter, source, run", [
    ("comparator_decision_drawn", "Comparator decision time, drawn comparator", "extracted sar_comparator",
     "signoff run signoff/sar_comparator.toml, bench comparator"),
    ("switch_sfdr_drawn", "Sampling-switch SFDR, drawn switch", "extracted sar_cdac and sar_bootstrap",
     "signoff run signoff/sar_bootstrap.toml, bench switch"),
    ("dac_settle_drawn", "Bottom-plate settling error, drawn driver", "extracted sar_cdac and sar_dac_driver",
     "signoff run signoff/sar_dac_driver.toml, bench cdac_settle"),
    ("range_gate_drawn", "Range-driver input gate distortion, drawn driver", "extracted sar_range_driver",
     "signoff run signoff/sar_range_driver.toml, bench range_tg"),
    ("switch_sfdr_extracted", "Sampling-switch SFDR, array configuration", "extracted sar_cdac",
     "signoff run signoff/sar_cdac.toml, bench switch"),
    ("model_inl", "INL after calibration, largest magnitude", "model, extracted core",
     "signoff run signoff/sar_adc.toml, bench model"),
])
def test_the_new_rows_appear_with_their_configuration_run(tmp_path, name, parameter, source, run):
    text = generate(*write_every_run(tmp_path))
    cells = table_rows(text)[name]
    assert cells[1] == parameter
    assert cells[8].startswith("met")
    assert (cells[9], cells[10]) == (source, run)


def test_every_row_and_every_run_is_in_the_datasheet(tmp_path):
    folders, output = write_every_run(tmp_path)
    text = generate(folders, output)
    names = [entry.name for config in CONFIGS for entry in datasheet.read_config(config)[0]]
    assert list(table_rows(text)) == names
    first = text.splitlines()[0]
    for config in CONFIGS:
        assert f"`signoff run {config}` (" in first
    assert first.count("SIGNOFF PASS") == len(CONFIGS)
    assert "partial" not in first


def test_each_drawn_block_has_its_own_layout_paragraph(tmp_path):
    text = generate(*write_every_run(tmp_path))
    layout = text.split("## Layout", 1)[1]
    for block in BLOCKS:
        assert f"### {block}" in layout
        assert f"![{block} layout]({block}_layout.png)" in layout
        assert f"(signoff run signoff/{block}.toml, figure {block}.area_um2)" in layout
        assert f"lvs \"{block} matches\"" in layout
    assert "603 um2, 0.000603 mm2" in layout
    assert "10866 um2, 0.0109 mm2" in layout


def test_areas_keep_three_digits():
    assert datasheet.area_text(10866.32325) == "10866 um2, 0.0109 mm2"
    assert datasheet.area_text(602.775) == "603 um2, 0.000603 mm2"
    assert datasheet.area_text(9.9803) == "9.98 um2, 0.00000998 mm2"


def test_a_block_run_lacking_its_area_fails_without_partial(tmp_path):
    def drop(report):
        del report["figures"]["sar_comparator.area_um2"]

    folders, output = write_every_run(tmp_path, {"sar_comparator": drop})
    with pytest.raises(DatasheetError, match="lacks the area, drc or lvs.*sar_comparator"):
        generate(folders, output)
    layout = generate(folders, output, partial=True).split("## Layout", 1)[1]
    assert "holds no layout figures yet" in layout.split("### sar_comparator", 1)[1].split("###")[0]
    assert "10866 um2" in layout


def test_a_block_run_lacking_its_lvs_text_fails_without_partial(tmp_path):
    def drop(report):
        report["checks"]["lvs"]["items"] = []

    folders, output = write_every_run(tmp_path, {"sar_range_driver": drop})
    with pytest.raises(DatasheetError, match="sar_range_driver"):
        generate(folders, output)


@pytest.mark.parametrize("area", ["602 um2", -1.0, 0, True])
def test_a_garbled_area_fails_even_with_partial(tmp_path, area):
    def garble(report):
        report["figures"]["sar_bootstrap.area_um2"] = area

    folders, output = write_every_run(tmp_path, {"sar_bootstrap": garble})
    with pytest.raises(DatasheetError, match="sar_bootstrap.area_um2 is not an area"):
        generate(folders, output, partial=True)


@pytest.mark.parametrize("garble, match", [
    (lambda report: report["checks"]["drc"].update(items="no violation"), "unreadable check items"),
    (lambda report: report["checks"]["lvs"]["items"].append({"status": "pass"}), "unreadable check items"),
    (lambda report: report["checks"]["lvs"]["items"][0].update(text=" "), "drc or lvs text of sar_cdac is empty"),
    (lambda report: report.update(figures=[10866.3]), "figures or checks is not a table"),
])
def test_garbled_layout_figures_fail_even_with_partial(tmp_path, garble, match):
    folders, output = write_every_run(tmp_path, {"sar_cdac": garble})
    with pytest.raises(DatasheetError, match=match):
        generate(folders, output, partial=True)


def test_a_missing_layout_picture_fails_without_partial(tmp_path):
    folders, output = write_every_run(tmp_path)
    os.remove(os.path.join(os.path.dirname(output), "sar_dac_driver_layout.png"))
    with pytest.raises(DatasheetError, match="sar_dac_driver_layout.png; run make png"):
        generate(folders, output)
    assert "sar_dac_driver_layout.png is missing" in generate(folders, output, partial=True)


def test_a_partial_block_run_is_named_with_its_verdict(tmp_path):
    def partial(report):
        report["verdict"] = "PARTIAL"

    folders, output = write_every_run(tmp_path, {"sar_comparator": partial})
    with pytest.raises(DatasheetError, match="no finished run of signoff/sar_comparator.toml"):
        generate(folders, output)
    first = generate(folders, output, partial=True).splitlines()[0]
    assert first.startswith("Generated by scripts/datasheet.py from partial runs")
    assert "signoff/sar_comparator.toml in " in first and "(SIGNOFF PARTIAL)" in first
    assert first.count("SIGNOFF PASS") == len(CONFIGS) - 1


def test_a_partial_run_without_tables_marks_its_rows(tmp_path):
    folders, output = write_every_run(tmp_path)
    spec = os.path.join(folders["sar_range_driver"], "spec")
    for name in ("values.csv", "table.md"):
        os.remove(os.path.join(spec, name))
    with pytest.raises(DatasheetError):
        generate(folders, output, partial=True)
    report = os.path.join(folders["sar_range_driver"], "report.json")
    with open(report) as handle:
        data = json.load(handle)
    data["verdict"] = "PARTIAL"
    with open(report, "w") as handle:
        json.dump(data, handle)
    text = generate(folders, output, partial=True)
    assert table_rows(text)["range_gate_drawn"][8] == "not in these runs"


def test_a_missing_block_folder_fails_even_with_partial(tmp_path):
    folders, output = write_every_run(tmp_path)
    folders["sar_bootstrap"] = str(tmp_path / "nowhere")
    with pytest.raises(DatasheetError, match="no such folder"):
        generate(folders, output, partial=True)


def test_configurations_on_other_corners_fail(tmp_path):
    other = tmp_path / "other.toml"
    other.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(DatasheetError, match="other corners"):
        datasheet.corner_table([datasheet.ADC_CONFIG, str(other)])
    assert "| ff | ff | 1.89 | 85 | low |" in datasheet.corner_table(CONFIGS)


def test_every_run_folder_can_be_given():
    options, _ = datasheet.arguments([], "")
    assert options.adc == [datasheet.ADC_RUN]
    assert options.rate is None
    assert datasheet.arguments(["--rate", "r"], "")[0].rate == "r"
    assert options.blocks == {block: f"build/signoff/{block}" for block in BLOCKS}
    options, _ = datasheet.arguments(["--dac-driver", "a", "--range-driver", "b", "--comparator", "c",
                                      "--bootstrap", "d", "--cdac", "e", "--adc", "f", "--adc", "g", "--partial"], "")
    assert options.blocks == {"sar_cdac": "e", "sar_comparator": "c", "sar_bootstrap": "d", "sar_dac_driver": "a",
                              "sar_range_driver": "b"}
    assert options.adc == ["f", "g"] and options.partial
    with pytest.raises(SystemExit):
        datasheet.arguments(["--adc", "f", "--adc", "g"], "")


# conversion start and power against rate

def test_cnv_is_a_pin_with_its_timing_and_idle_state(tmp_path):
    text = generate(*write_every_run(tmp_path))
    pins = text.split("## Pins", 1)[1].split("##", 1)[0]
    assert "| cnv | input |" in pins
    start = text.split("## Conversion start and idle", 1)[1].split("\n## ", 1)[0]
    assert "| pulse period | 20 clocks at least, one conversion a pulse |" in start
    assert "| clkc | low, comparator in reset with no static current |" in start
    assert "| driver inputs | the last conversion's decisions, held until the edge that starts sampling returns every bottom plate to vref |" in start


def power_part(text):
    return text.split("## Power against rate", 1)[1].split("\n## ", 1)[0]


def test_power_against_rate_comes_from_the_power_run(tmp_path):
    power = power_part(generate(*write_every_run(tmp_path)))
    assert "| 200 kS/s | 4.5 | 3.5 | 1 | 9.5 | 14 |" in power
    assert "| idle, clock running | 0.45 | 0.4 | 0.05 | 0.55 | 1 |" in power
    assert "/ 200 kS/s, 65 pJ." in power
    assert "| 200 kS/s, before gating | 39.77 | 13.9 | 16.55 | 9.32 |" in power
    assert "| 200 kS/s | 9.5 | 3.5 | 4.5 | 1.5 |" in power
    assert "| idle | 0.55 | 0.25 | 0.05 | 0.25 |" in power
    assert "| 1 kS/s | 1.06 |" in power and "| 200 kS/s | 14 |" in power
    assert "signoff run signoff/sar_adc.toml, bench power" in power
    assert "no measured point" in power
    assert f"![{datasheet.RATE_CURVE}]" in power


def write_rate_run(tmp_path, text):
    folder = tmp_path / "rate"
    folder.mkdir()
    (folder / "post.log").write_text(text)
    return str(folder)


@pytest.mark.parametrize("total, words", [(7.0, "-0.5 uW or -6.7%"), (8.0, "+0.5 uW or +6.7%")])
def test_the_measured_rate_is_set_against_the_line(tmp_path, total, words):
    folders, output = write_every_run(tmp_path)
    rate = write_rate_run(tmp_path, f"rate_ksps = 100\nanalog_uw = 2\nlogic_uw = {total - 2}\ntotal_uw = {total}\n")
    power = power_part(generate(folders, output, rate=rate))
    # 1 uW idle + 100 kS/s x 65 pJ = 7.5 uW
    assert f"It drew {total:g} uW at 100 kS/s" in power
    assert f"against 7.5 uW computed, {words}" in power
    assert "`make power_rate`" in power


@pytest.mark.parametrize("text", ["rate_ksps = 100\nanalog_uw = 2\nlogic_uw = 5\n",
                                  "rate_ksps = 100\nanalog_uw = 2\nlogic_uw = 5\ntotal_uw = seven\n",
                                  "rate_ksps = 200\nanalog_uw = 2\nlogic_uw = 5\ntotal_uw = 7\n"])
def test_a_garbled_rate_run_fails(tmp_path, text):
    folders, output = write_every_run(tmp_path)
    with pytest.raises(DatasheetError):
        generate(folders, output, rate=write_rate_run(tmp_path, text))


def test_a_power_run_lacking_a_figure_fails(tmp_path):
    folders, output = write_every_run(tmp_path)
    log = os.path.join(folders["sar_adc"], "spec", "power", "tt", "post.log")
    with open(log, "w") as handle:
        handle.write(POWER_LOG.replace("idle_uw = 1\n", ""))
    with pytest.raises(DatasheetError, match="idle_uw"):
        generate(folders, output)


def test_a_missing_rate_picture_fails_without_partial(tmp_path):
    folders, output = write_every_run(tmp_path)
    os.remove(os.path.join(os.path.dirname(output), datasheet.RATE_CURVE))
    with pytest.raises(DatasheetError, match="datasheet_rate.png"):
        generate(folders, output)
    assert "too little for datasheet_rate.png" in generate(folders, output, partial=True)


def test_rate_curve_is_drawn(tmp_path):
    values = {"idle_uw": 1.0, "energy_pj": 65.0, "total_uw": 14.0}
    path = tmp_path / "rate.png"
    plots.draw_rate(values, {"rate_ksps": 100.0, "total_uw": 7.6}, str(path))
    assert 0 < path.stat().st_size < 100_000


# the stressed array

def stress_part(text):
    return text.split("## Calibration on a stressed array")[1].split("\n## ")[0]


def test_stress_figures_span_every_model_run(tmp_path):
    folders, output = write_every_run(tmp_path)
    models = sorted(os.listdir(os.path.join(folders["sar_adc"], "spec", "model")))
    last = len(models) - 1
    part = stress_part(generate(folders, output))
    assert f"Over the {len(models)} model runs" in part
    assert f"| reset weights | 49.50 | {49.5 + last:.2f} |" in part
    assert f"| fitted to 4096 samples | {59.5 - last:.2f} | 59.50 |" in part
    assert f"| fitted to 128 samples | 59.00 | {59.0 + last:.2f} |" in part


def test_a_model_run_without_stress_figures_fails(tmp_path):
    folders, output = write_every_run(tmp_path)
    model = sorted(os.listdir(os.path.join(folders["sar_adc"], "spec", "model")))[0]
    with open(os.path.join(folders["sar_adc"], "spec", "model", model, "post.log"), "w") as handle:
        handle.write("stress_sndr_reset_weights_db = 49.5\n")
    with pytest.raises(datasheet.DatasheetError, match="stress_sndr_4096_db is not printed"):
        generate(folders, output)
