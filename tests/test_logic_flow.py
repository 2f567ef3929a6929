import pathlib
import re

import pytest

from measure.logic_flow import CORNERS, corner_figures, evaluate, klayout_drc_count, read_text, route_drc_count
from measure.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]

ROUTE_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.08 ) - ( 10.4, 4.25 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 _233_
\tbbox = ( 22.1, 8.5 ) - ( 22.3, 8.6 ) on Layer met2
"""

DRC_EMPTY = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category></categories>
 <items>
 </items>
</report-database>
"""

DRC_THREE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item><category>'m1.1'</category><values><value>box: (0,0;1,1)</value></values></item>
  <item><category>'m1.2'</category><values><value>box: (0,0;1,1)</value></values></item>
  <item><category>'via.1'</category><values><value>box: (0,0;1,1)</value></values></item>
 </items>
</report-database>
"""


def timing_log(setup, hold, antenna=0, unrouted=0, gating_cells=1, gating_timed=None):
    timed = gating_cells if gating_timed is None else gating_timed
    return f"""[INFO ORD-0030] Using 1 thread(s).
figure setup_slack_ns = {setup}
figure hold_slack_ns = {hold}
figure gating_cells = {gating_cells}
figure gating_timed = {timed}
figure gating_setup_slack_ns = 119.8
figure gating_hold_slack_ns = 125.6
figure cells = 500
figure flops = 63
figure unrouted_nets = {unrouted}
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {2 * antenna} pin violations.
"""


def test_route_report_counts_violations():
    assert route_drc_count(ROUTE_REPORT) == 2


def test_empty_route_report_is_clean():
    assert route_drc_count("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(MeasureError):
        route_drc_count("Number of violations = 0\n")
    with pytest.raises(MeasureError):
        route_drc_count("\tsrcs: net1 net2\n")


def test_klayout_items_counted():
    assert klayout_drc_count(DRC_EMPTY) == 0
    assert klayout_drc_count(DRC_THREE) == 3


def test_klayout_report_must_be_a_report_database():
    with pytest.raises(MeasureError):
        klayout_drc_count("<report-database><items>")
    with pytest.raises(MeasureError):
        klayout_drc_count("<other><items/></other>")
    with pytest.raises(MeasureError):
        klayout_drc_count("<report-database><categories/></report-database>")


def test_corner_figures_read():
    figures = corner_figures(timing_log(7.17, 0.69, antenna=3, unrouted=1))
    assert figures["setup_slack_ns"] == pytest.approx(7.17)
    assert figures["hold_slack_ns"] == pytest.approx(0.69)
    assert figures["antenna_nets"] == 3
    assert figures["antenna_pins"] == 6
    assert figures["unrouted_nets"] == 1


def test_missing_or_garbled_corner_figure_fails():
    with pytest.raises(MeasureError):
        corner_figures(timing_log(7.17, 0.69).replace("figure hold_slack_ns = 0.69\n", ""))
    with pytest.raises(MeasureError):
        corner_figures(timing_log(7.17, "INF"))
    with pytest.raises(MeasureError):
        corner_figures(timing_log(7.17, "nan"))
    with pytest.raises(MeasureError):
        corner_figures(timing_log(7.17, 0.69).replace("[INFO ANT-0002]", "[INFO XYZ-0002]"))


def test_design_without_gating_cell_fails():
    with pytest.raises(MeasureError):
        corner_figures(timing_log(7.17, 0.69, gating_cells=0))


def test_gating_cell_with_untimed_enable_fails():
    assert corner_figures(timing_log(7.17, 0.69, gating_cells=14))["gating_timed"] == 14
    with pytest.raises(MeasureError, match="1 of 14"):
        corner_figures(timing_log(7.17, 0.69, gating_cells=14, gating_timed=13))
    with pytest.raises(MeasureError):
        corner_figures(timing_log(7.17, 0.69).replace("figure gating_timed = 1\n", ""))


def test_worst_setup_and_hold_in_both_orders():
    slow_worse_setup = {"slow": corner_figures(timing_log(7.2, 0.7)), "fast": corner_figures(timing_log(9.0, 0.1))}
    figures = evaluate("", DRC_EMPTY, slow_worse_setup)
    assert figures["setup_slack_ns"] == pytest.approx(7.2)
    assert figures["hold_slack_ns"] == pytest.approx(0.1)
    assert figures["slow_setup_slack_ns"] == pytest.approx(7.2)
    assert figures["fast_hold_slack_ns"] == pytest.approx(0.1)

    fast_worse_setup = {"slow": corner_figures(timing_log(9.0, 0.1)), "fast": corner_figures(timing_log(-0.3, 0.7))}
    figures = evaluate("", DRC_EMPTY, fast_worse_setup)
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["hold_slack_ns"] == pytest.approx(0.1)


def test_violations_add_every_source():
    corners = {"slow": corner_figures(timing_log(7.2, 0.7, antenna=4, unrouted=2)),
               "fast": corner_figures(timing_log(9.0, 0.1, antenna=4, unrouted=2))}
    figures = evaluate(ROUTE_REPORT, DRC_THREE, corners)
    assert figures["violations"] == 2 + 3 + 4 + 2
    assert figures["route_drc"] == 2
    assert figures["layout_drc"] == 3


def test_clean_design_has_no_violations():
    corners = {"slow": corner_figures(timing_log(7.2, 0.7)), "fast": corner_figures(timing_log(9.0, 0.1))}
    assert evaluate("", DRC_EMPTY, corners)["violations"] == 0


def test_missing_corner_fails():
    with pytest.raises(MeasureError):
        evaluate("", DRC_EMPTY, {"slow": corner_figures(timing_log(7.2, 0.7))})


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_text(str(tmp_path / "5_route_drc.rpt"))


def test_flow_and_bench_use_the_same_liberty_views():
    config = (ROOT / "flow/config.mk").read_text()
    for corner, liberty in CORNERS.items():
        match = re.search(rf"^export {corner.upper()}_LIB_FILES = \S+/(\S+)$", config, re.MULTILINE)
        assert match and match.group(1) == liberty
