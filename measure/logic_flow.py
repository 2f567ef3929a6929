"""Routing violations and slack of the routed logic at the slow and fast Liberty corners."""

import math
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree

from measure.waveform import MeasureError, report, run_main

RESULTS = "build/flow/results/sky130hd/sar_logic/base"
REPORTS = "build/flow/reports/sky130hd/sar_logic/base"
CHECKS = "flow/routed_checks.tcl"
SDC = "flow/sar_logic.sdc"

# the same two views that flow/config.mk gives the flow
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

CORNER_FIGURES = ["setup_slack_ns", "hold_slack_ns", "gating_cells", "gating_timed",
                  "gating_setup_slack_ns", "gating_hold_slack_ns", "cells", "flops", "unrouted_nets"]


def read_text(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def route_drc_count(text):
    """Violations in a detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise MeasureError(f"route DRC report line {number} is not a violation: {line!r}")
        elif line.strip() and count == 0:
            raise MeasureError(f"route DRC report line {number} comes before any violation")
    return count


def klayout_drc_count(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"KLayout DRC report is not XML: {error}") from None
    if root.tag != "report-database":
        raise MeasureError(f"KLayout DRC report has root {root.tag!r}")
    items = root.find("items")
    if items is None:
        raise MeasureError("KLayout DRC report has no items list")
    return len(items.findall("item"))


def corner_figures(text):
    """Figures that flow/routed_checks.tcl printed for one corner, antenna counts included."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^figure (\w+) = (\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            figures[match.group(1)] = value
            continue
        match = re.search(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations", line)
        if match:
            figures[f"antenna_{match.group(3)}s"] = float(match.group(2))
    for name in CORNER_FIGURES + ["antenna_nets", "antenna_pins"]:
        if name not in figures:
            raise MeasureError(f"{name} is missing from the timing run")
    if figures["gating_cells"] < 1:
        raise MeasureError("no clock-gating cell in the routed design")
    if figures["gating_timed"] != figures["gating_cells"]:
        untimed = figures["gating_cells"] - figures["gating_timed"]
        raise MeasureError(f"{untimed:.0f} of {figures['gating_cells']:.0f} clock-gating cells have no setup "
                           "and hold check on their enable")
    return figures


def evaluate(route_report, drc_report, corners):
    """Figures of the row from the two DRC reports and each corner's timing run."""
    if set(corners) != set(CORNERS):
        raise MeasureError(f"timing runs {sorted(corners)}, need {sorted(CORNERS)}")
    route_drc = route_drc_count(route_report)
    layout_drc = klayout_drc_count(drc_report)
    antenna = max(figures["antenna_nets"] for figures in corners.values())
    unrouted = max(figures["unrouted_nets"] for figures in corners.values())

    result = {
        "violations": route_drc + layout_drc + antenna + unrouted,
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "gating_setup_slack_ns": min(figures["gating_setup_slack_ns"] for figures in corners.values()),
        "gating_hold_slack_ns": min(figures["gating_hold_slack_ns"] for figures in corners.values()),
        "route_drc": route_drc,
        "layout_drc": layout_drc,
        "antenna_nets": antenna,
        "unrouted_nets": unrouted,
    }
    for corner in CORNERS:
        for name in ["setup_slack_ns", "hold_slack_ns"]:
            result[f"{corner}_{name}"] = corners[corner][name]
    result["cells"] = corners["slow"]["cells"]
    result["flops"] = corners["slow"]["flops"]
    result["gating_cells"] = corners["slow"]["gating_cells"]
    return result


def run_corner(corner):
    """One OpenROAD session with one Liberty view loaded, so that no corner mixes with the other."""
    liberty = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/lib", CORNERS[corner])
    environment = dict(os.environ,
                       ROUTED_ODB=os.path.join(RESULTS, "6_final.odb"),
                       ROUTED_SPEF=os.path.join(RESULTS, "6_final.spef"),
                       CORNER_LIBERTY=liberty,
                       LOGIC_SDC=SDC)
    for name in ["ROUTED_ODB", "ROUTED_SPEF", "CORNER_LIBERTY", "LOGIC_SDC"]:
        if not os.path.isfile(environment[name]):
            raise MeasureError(f"{environment[name]}: no such file")
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", CHECKS],
                             env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"openroad at the {corner} corner: {error}") from None
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        with open(os.path.join(folder, f"routed_{corner}.log"), "w") as log:
            log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"openroad at the {corner} corner exited with {run.returncode}: "
                           f"{run.stderr.strip()[-500:]}")
    if re.search(r"^\[ERROR ", run.stdout, re.MULTILINE):
        raise MeasureError(f"openroad at the {corner} corner reported an error")
    return corner_figures(run.stdout)


def main():
    route_report = read_text(os.path.join(REPORTS, "5_route_drc.rpt"))
    drc_report = read_text(os.path.join(REPORTS, "6_drc.lyrdb"))
    corners = {corner: run_corner(corner) for corner in CORNERS}
    report(evaluate(route_report, drc_report, corners))


if __name__ == "__main__":
    run_main(main)
