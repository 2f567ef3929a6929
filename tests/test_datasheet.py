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
    assert inl.source == "model, extracted array"

    sndr = lines["model_sndr"]
    assert worst(SNDR, sndr.values) == (57.7, "ff sample 1")
    assert sndr.status == "not met"
    assert sndr.typical == "59.52 (tt)"

    noise = lines["comparator_noise"]
    assert noise.typical == "0.28 (tt vcm=0.0)"
    assert worst(NOISE, noise.values) == (0.47, "ff vcm=0.0")
    assert noise.source == "schematic"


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
    for config in (datasheet.ADC_CONFIG, datasheet.CDAC_CONFIG):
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
