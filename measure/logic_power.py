"""Power of the routed logic in mode 00 from a gate-level simulation of its netlist."""

import math
import os
import re
import subprocess

from measure.waveform import MeasureError

RESULTS = "build/flow/results/sky130hd/sar_logic/base"
BENCH = "flow/sar_logic_activity_tb.sv"
POWER = "flow/activity_power.tcl"
SDC = "flow/sar_logic.sdc"
SCOPE = "sar_logic_activity_tb/dut"

# Only the typical view matches a corner of the specification (1.8 V, 25 C against 27 C).
LIBERTY = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib"}

CONVERSIONS = 16
CYCLES = 7
STEPS = 20
IDLE_CLOCKS = 200
MIN_ANNOTATED_PCT = 95.0

# The idle record follows the conversions that the warm-up and the stop leave, two of them valid.
CODES_BEFORE_IDLE = 2


def kit_path(*parts):
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd", *parts)


def count(text, name):
    """A count printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{name} is printed {len(values)} times, expected once")
    if not values[0].isdigit():
        raise MeasureError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def check_period(cnv_period):
    """None holds cnv high, 0 records idle, and N of 20 or more pulses cnv every N clocks."""
    if cnv_period is None:
        return
    if isinstance(cnv_period, bool) or not isinstance(cnv_period, int):
        raise MeasureError(f"cnv period {cnv_period!r} is not a whole number of clocks")
    if cnv_period != 0 and cnv_period < STEPS:
        raise MeasureError(f"cnv pulses every {cnv_period} clocks come faster than a conversion")


def expected_record(cnv_period):
    """Clocks, conversions, publishes and falls of dv that the record must hold."""
    check_period(cnv_period)
    if cnv_period is None:
        return {"record_clocks": CONVERSIONS * STEPS, "conversions": CONVERSIONS,
                "publishes": CONVERSIONS, "dv_falls": CONVERSIONS}
    if cnv_period == 0:
        return {"record_clocks": IDLE_CLOCKS, "conversions": 0, "publishes": 0, "dv_falls": 1}
    return {"record_clocks": CONVERSIONS * cnv_period, "conversions": CONVERSIONS,
            "publishes": CONVERSIONS, "dv_falls": CONVERSIONS}


def check_simulation(text, cnv_period=None):
    """The gate-level run recorded the expected activity and converted every code right."""
    for name, value in expected_record(cnv_period).items():
        found = count(text, name)
        if found != value:
            raise MeasureError(f"the record holds {found} {name.replace('_', ' ')}, expected {value}")
    checked = count(text, "codes_checked")
    mismatches = count(text, "code_mismatches")
    least = CODES_BEFORE_IDLE if cnv_period == 0 else CONVERSIONS
    if checked < least:
        raise MeasureError(f"{checked} codes checked, need at least {least}")
    if mismatches:
        raise MeasureError(f"{mismatches} of {checked} codes differ from the weighted sum")
    return checked


def annotated_pct(text):
    """Share of pins whose activity comes from the VCD, from report_activity_annotation."""
    rows = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)\s*$", text, re.MULTILINE))
    if set(rows) != {"vcd", "unannotated"}:
        raise MeasureError("no activity annotation summary in the power run")
    annotated, unannotated = int(rows["vcd"]), int(rows["unannotated"])
    if annotated + unannotated == 0:
        raise MeasureError("the activity annotation counts no pins")
    return 100.0 * annotated / (annotated + unannotated)


def power_groups(text):
    """Total power of each group of report_power, in watts."""
    groups = {}
    for name in ["Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"]:
        match = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"report_power has no {name} row")
        try:
            values = [float(value) for value in match.groups()]
        except ValueError:
            raise MeasureError(f"report_power's {name} row is not numeric") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise MeasureError(f"report_power's {name} row is not a finite power")
        internal, switching, leakage, total = values
        if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12):
            raise MeasureError(f"report_power's {name} row does not add up")
        groups[name.lower()] = total
    parts = sum(groups[name] for name in ["sequential", "combinational", "clock", "macro", "pad"])
    if not math.isclose(parts, groups["total"], rel_tol=1e-3, abs_tol=1e-12):
        raise MeasureError("report_power's groups do not add up to its total")
    return groups


def figure(text, name):
    match = re.findall(rf"^figure {name} = (\d+)\s*$", text, re.MULTILINE)
    if len(match) != 1:
        raise MeasureError(f"{name} is missing from the power run")
    return int(match[0])


def evaluate(simulation_log, power_log, cnv_period=None):
    """Figures of the logic from the simulation's log and the power run's log."""
    checked = check_simulation(simulation_log, cnv_period)
    share = annotated_pct(power_log)
    if share < MIN_ANNOTATED_PCT:
        raise MeasureError(f"only {share:.1f}% of pins take their activity from the VCD")
    groups = power_groups(power_log)
    return {
        "logic_uw": groups["total"] * 1e6,
        "annotated_pct": share,
        "logic_clock_uw": groups["clock"] * 1e6,
        "logic_sequential_uw": groups["sequential"] * 1e6,
        "logic_combinational_uw": groups["combinational"] * 1e6,
        "flops": figure(power_log, "flops"),
        "clocked_flops": figure(power_log, "clocked_flops"),
        "codes_checked": checked,
    }


def run(command, folder, what, environment=None):
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{what}: {error}") from None
    with open(os.path.join(folder, f"logic_{what}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{what} exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    return result.stdout


def measure(folder, corner, cnv_period=None):
    """Simulate the routed netlist in folder, then report its power at the corner's Liberty view.

    cnv_period None holds cnv high (200 kS/s), 0 records the idle that follows the conversions,
    and N pulses cnv for one clock every N clocks.
    """
    if corner not in LIBERTY:
        raise MeasureError(f"no Liberty view of the kit matches corner {corner!r}")
    check_period(cnv_period)
    root = os.getcwd()
    netlist = os.path.join(root, RESULTS, "6_final.v")
    sources = [kit_path("verilog", "primitives.v"), kit_path("verilog", "sky130_fd_sc_hd.v"),
               os.path.join(root, "rtl/sar_weights_pkg.sv"), netlist, os.path.join(root, BENCH)]
    inputs = {
        "ROUTED_ODB": os.path.join(root, RESULTS, "6_final.odb"),
        "ROUTED_SPEF": os.path.join(root, RESULTS, "6_final.spef"),
        "CORNER_LIBERTY": kit_path("lib", LIBERTY[corner]),
        "LOGIC_SDC": os.path.join(root, SDC),
    }
    for path in sources + list(inputs.values()):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")

    # activity of the routed netlist
    vcd = os.path.join(folder, "activity.vcd")
    if os.path.exists(vcd):
        os.remove(vcd)
    parameters = {"CONVERSIONS": CONVERSIONS, "CYCLES": CYCLES, "CNV_PERIOD": cnv_period or 0,
                  "IDLE_CLOCKS": IDLE_CLOCKS if cnv_period == 0 else 0}
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "sar_logic_activity_tb"]
        + [f"-Psar_logic_activity_tb.{name}={value}" for name, value in parameters.items()]
        + ["-o", "activity.vvp"] + sources, folder, "compile")
    simulation_log = run(["vvp", "-n", "activity.vvp"], folder, "simulation")
    if not os.path.isfile(vcd):
        raise MeasureError("the simulation wrote no activity.vcd")

    # report_power on the routed design
    environment = dict(os.environ, ACTIVITY_VCD=vcd, ACTIVITY_SCOPE=SCOPE, **inputs)
    power_log = run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(root, POWER)],
                    folder, "power", environment)
    if re.search(r"^\[ERROR ", power_log, re.MULTILINE):
        raise MeasureError("openroad reported an error in the power run")
    return evaluate(simulation_log, power_log, cnv_period)
