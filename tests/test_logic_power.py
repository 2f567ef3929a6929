import os
import pathlib
import shutil
import subprocess

import pytest

from measure.logic_power import (BENCH, annotated_pct, check_period, check_simulation, evaluate,
                                 expected_record, measure, power_groups)
from measure.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

POWER_REPORT = """Annotated 1816 pin activities.
vcd          1816
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.092544e-05 5.004566e-07 7.625190e-10 1.142666e-05  32.4%
Combinational        3.670012e-06 5.499695e-06 1.732522e-09 9.171439e-06  26.0%
Clock                9.658524e-06 5.055131e-06 2.123585e-10 1.471387e-05  41.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.425397e-05 1.105528e-05 2.707398e-09 3.531196e-05 100.0%
                            68.7%        31.3%         0.0%
figure flops = 63
figure clocked_flops = 61
"""

SIMULATION_LOG = """VCD info: dumpfile activity.vcd opened for output.
record_clocks = 320
conversions = 16
publishes = 16
dv_falls = 16
codes_checked = 17
code_mismatches = 0
"""

IDLE_LOG = """VCD info: dumpfile activity.vcd opened for output.
record_clocks = 200
conversions = 0
publishes = 0
dv_falls = 1
codes_checked = 2
code_mismatches = 0
"""

PULSED_LOG = SIMULATION_LOG.replace("record_clocks = 320", "record_clocks = 640")


def test_power_report_read():
    groups = power_groups(POWER_REPORT)
    assert groups["total"] == pytest.approx(35.31196e-6)
    assert groups["clock"] == pytest.approx(14.71387e-6)
    assert groups["sequential"] == pytest.approx(11.42666e-6)


def test_power_report_that_does_not_add_up_fails():
    with pytest.raises(MeasureError):
        power_groups(POWER_REPORT.replace("3.531196e-05", "7.062392e-05"))
    with pytest.raises(MeasureError):
        power_groups(POWER_REPORT.replace("1.471387e-05  41.7%", "2.942774e-05  41.7%"))


def test_garbled_or_missing_power_row_fails():
    with pytest.raises(MeasureError):
        power_groups(POWER_REPORT.replace("Clock                9.658524e-06", "Clock                -nan"))
    with pytest.raises(MeasureError):
        power_groups(POWER_REPORT.replace("Total ", "Sum "))


def test_annotated_share():
    assert annotated_pct(POWER_REPORT) == pytest.approx(100.0)
    assert annotated_pct("vcd   300\nunannotated   100\n") == pytest.approx(75.0)
    assert annotated_pct("vcd   100\nunannotated   300\n") == pytest.approx(25.0)


def test_missing_annotation_summary_fails():
    with pytest.raises(MeasureError):
        annotated_pct("Annotated 1816 pin activities.\n")
    with pytest.raises(MeasureError):
        annotated_pct("vcd   0\nunannotated   0\n")


def test_figures_of_the_logic():
    figures = evaluate(SIMULATION_LOG, POWER_REPORT)
    assert figures["logic_uw"] == pytest.approx(35.31196)
    assert figures["logic_clock_uw"] == pytest.approx(14.71387)
    assert figures["logic_sequential_uw"] == pytest.approx(11.42666)
    assert figures["logic_combinational_uw"] == pytest.approx(9.171439)
    assert figures["annotated_pct"] == pytest.approx(100.0)
    assert figures["flops"] == 63
    assert figures["clocked_flops"] == 61
    assert figures["codes_checked"] == 17


def test_figures_in_idle_and_with_pulses():
    assert evaluate(IDLE_LOG, POWER_REPORT, cnv_period=0)["codes_checked"] == 2
    assert evaluate(PULSED_LOG, POWER_REPORT, cnv_period=40)["codes_checked"] == 17


def test_expected_records():
    assert expected_record(None) == {"record_clocks": 320, "conversions": 16, "publishes": 16, "dv_falls": 16}
    assert expected_record(0) == {"record_clocks": 200, "conversions": 0, "publishes": 0, "dv_falls": 1}
    assert expected_record(40) == {"record_clocks": 640, "conversions": 16, "publishes": 16, "dv_falls": 16}


@pytest.mark.parametrize("period", [True, 19, 1, -40, 40.0, "40"])
def test_unusable_cnv_period_fails(period):
    with pytest.raises(MeasureError):
        check_period(period)


def test_record_of_another_activity_fails():
    # a record is judged against the activity that was asked for
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG, 0)
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG, 40)
    with pytest.raises(MeasureError):
        check_simulation(IDLE_LOG, None)


def test_idle_record_with_a_publish_or_a_stuck_dv_fails():
    with pytest.raises(MeasureError):
        check_simulation(IDLE_LOG.replace("publishes = 0", "publishes = 1"), 0)
    with pytest.raises(MeasureError):
        check_simulation(IDLE_LOG.replace("dv_falls = 1", "dv_falls = 0"), 0)
    with pytest.raises(MeasureError):
        check_simulation(IDLE_LOG.replace("conversions = 0", "conversions = 1"), 0)
    with pytest.raises(MeasureError):
        check_simulation(IDLE_LOG.replace("record_clocks = 200", "record_clocks = 199"), 0)
    with pytest.raises(MeasureError):
        check_simulation(IDLE_LOG.replace("codes_checked = 2", "codes_checked = 1"), 0)


def test_poorly_annotated_run_fails():
    report = POWER_REPORT.replace("vcd          1816\nunannotated     0", "vcd          900\nunannotated   916")
    with pytest.raises(MeasureError):
        evaluate(SIMULATION_LOG, report)


def test_wrong_codes_fail():
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG.replace("code_mismatches = 0", "code_mismatches = 3"))
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG.replace("codes_checked = 17", "codes_checked = 4"))
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG.replace("conversions = 16", "conversions = 8"))
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG.replace("code_mismatches = 0\n", ""))
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG.replace("publishes = 16", "publishes = 15"))
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG.replace("conversions = 16", "conversions = 16\nconversions = 16"))
    with pytest.raises(MeasureError):
        check_simulation(SIMULATION_LOG.replace("record_clocks = 320", "record_clocks = x"))


def test_missing_flop_count_fails():
    with pytest.raises(MeasureError):
        evaluate(SIMULATION_LOG, POWER_REPORT.replace("figure clocked_flops = 61\n", ""))


def test_corner_without_liberty_view_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(str(tmp_path), "ss")
    with pytest.raises(MeasureError):
        measure(str(tmp_path), "tt", cnv_period=10)


@pytest.mark.parametrize("period, parameters, codes", [
    (None, [], 17),
    (0, ["-Psar_logic_activity_tb.IDLE_CLOCKS=200"], 2),
    (40, ["-Psar_logic_activity_tb.CNV_PERIOD=40"], 18),
])
def test_activity_bench_converts_with_the_rtl(tmp_path, period, parameters, codes):
    # The bench's expected codes and record must agree with the RTL before they judge the routed
    # netlist.
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v",
               ROOT / "rtl/sar_weights_pkg.sv", ROOT / "rtl/sar_logic.sv", ROOT / BENCH]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "sar_logic_activity_tb"]
                   + parameters + ["-o", "activity.vvp"] + [str(source) for source in sources],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "activity.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert check_simulation(run.stdout, period) == codes
    assert (tmp_path / "activity.vcd").is_file()
