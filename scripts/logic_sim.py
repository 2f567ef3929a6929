#!/usr/bin/env python3
"""Icarus runs of the logic's reset test and of its bench around the real-number model."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_VERILOG = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
KIT_MODELS = [os.path.join(KIT_VERILOG, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
PACKAGE = os.path.join(ROOT, "rtl", "sar_weights_pkg.sv")
LOGIC = os.path.join(ROOT, "rtl", "sar_logic.sv")

# bench name: testbench, other sources, figure it prints
BENCHES = {
    "reset": ("tests/rtl/logic_reset.sv", [], "unknown_outputs"),
    "model": ("tests/rtl/logic_bench.sv", ["model/sar_analog_model.sv"], "failures"),
}


class BenchError(Exception):
    pass


def figure(output, name):
    """The one count that a finished bench prints as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N' from the bench, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"unreadable count in '{name} = {values[0]}'")
    return int(values[0])


def sources(bench, logic):
    testbench, others, _ = BENCHES[bench]
    return KIT_MODELS + [PACKAGE, logic] + [os.path.join(ROOT, path) for path in others] \
        + [os.path.join(ROOT, testbench)]


def simulate(bench, logic, workdir):
    """Compile and run one bench, and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    files = sources(bench, logic)
    for path in files:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")

    os.makedirs(workdir, exist_ok=True)
    binary = os.path.join(workdir, f"logic_{bench}.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", binary] + files,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, f"logic_{bench}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp ended with code {run.returncode}:\n{(run.stdout + run.stderr).strip()[-2000:]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--logic", default=LOGIC, help="the logic's source (default rtl/sar_logic.sv)")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic/BENCH)")
    args = parser.parse_args(argv)

    workdir = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", args.bench))
    name = BENCHES[args.bench][2]
    try:
        output = simulate(args.bench, os.path.abspath(args.logic), workdir)
        figure(output, name)
    except BenchError as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
