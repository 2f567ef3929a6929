"""Agreement bench: the converter on transistors with the weights that calibration gives at this
corner, against the model's codes at the same levels."""

import os
import re
import subprocess
import sys

import numpy as np

from calibration.package import package_text
from measure.converter import conversions
from measure.waveform import MeasureError, read_wrdata, report
from model import blocks
from model.bench import (BenchError, CALIBRATION_FREQUENCY, CALIBRATION_LEVEL, CALIBRATION_PHASES, VCM,
                         calibrate, convert_lines, run_environment, run_model, sine, split_records)

# the converter testbench's levels, and where each testbench converts them
LEVELS = (-1.470, -1.083, -0.612, -0.147, 0.038, 0.527, 0.951, 1.470)
FIRST_LEVEL_CONVERSION = 10
FIRST_PRESET_CONVERSION = 1

# The weights go in through the test mode at this corner alone, where the load path is shown once.
# At the other corners the logic starts from the calibrated weights as its reset weights, built
# for the run, because the load takes about half of the transient.
LOAD_CORNER = "tt"
KIT_VERILOG = os.path.join(blocks.PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
LOGIC_SOURCES = [os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")]
LOGIC_RTL = [os.path.join(blocks.ROOT, "rtl", "sar_logic.sv"), os.path.join(blocks.ROOT, "cosim", "sar_cosim.sv")]

LOAD_START_US = 2.25
BIT_US = 0.25
EDGE_US = 0.001
LOAD_BITS = 192

SIGNALS = ["v(ip_src)", "v(in_src)", "v(vref_src)", "v(vdd)", "v(dv)", "v(xadc.smp)"] + \
          [f"v(dout{bit})" for bit in range(9, -1, -1)]


def load_sources(word):
    """tm1 and sdi for the load: each bit from one rising clock edge to the next, W11 first."""
    if len(word) != LOAD_BITS or set(word) - {"0", "1"}:
        raise BenchError(f"a load word is {LOAD_BITS} characters of 0 and 1")
    end = LOAD_START_US + LOAD_BITS * BIT_US
    points = ["0 0"]
    level = "0"
    for index, bit in enumerate(word):
        start = LOAD_START_US + index * BIT_US
        if bit != level:
            points.append(f"{start - EDGE_US:.3f}u {'{vdd}' if level == '1' else 0}")
            points.append(f"{start:.3f}u {'{vdd}' if bit == '1' else 0}")
            level = bit
    if level == "1":
        points += [f"{end - EDGE_US:.3f}u {{vdd}}", f"{end:.3f}u 0"]
    lines = [f"vtm1_src tm1_src 0 pwl(0 0 {LOAD_START_US - EDGE_US:.3f}u 0 {LOAD_START_US:.3f}u {{vdd}} "
             f"{end - EDGE_US:.3f}u {{vdd}} {end:.3f}u 0)"]
    text = "vsdi_src sdi_src 0 pwl(" + " ".join(points) + ")"
    lines.append(text)
    return "\n".join(lines) + "\n"


def preset_logic(folder, codes):
    """The co-simulated logic compiled with codes as its reset weights, for this run alone."""
    where = os.path.join(folder, "preset_logic")
    os.makedirs(where, exist_ok=True)
    package = os.path.join(where, "sar_weights_pkg.sv")
    try:
        text = package_text(codes, origin="model/agreement.py from this run's calibrated weights")
    except ValueError as error:
        raise BenchError(str(error)) from None
    with open(package, "w") as handle:
        handle.write(text)
    output = os.path.join(where, "sar_cosim.vvp")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", output,
               *LOGIC_SOURCES, package, *LOGIC_RTL]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog could not start: {error}") from None
    if result.returncode != 0 or not os.path.isfile(output):
        raise BenchError(f"iverilog failed on the preset logic:\n{result.stdout}{result.stderr}")
    return output


def free_running_deck(folder):
    """The converter testbench with its idle gap removed, written into the run folder.

    The model has no idle state to compare, so the levels are converted back to back as before
    the gap was added, which also keeps these corners' transients as short.
    """
    with open(os.path.join(blocks.ROOT, "benches", "converter.sp")) as handle:
        text, count = re.subn(r"(?im)^\.param\s+gap\s*=\s*\S+\s*$", ".param gap=0", handle.read())
    if count != 1:
        raise BenchError("the converter testbench must set its idle gap once, as .param gap=")
    path = os.path.join(folder, "converter_free_running.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def transistor_codes(folder, filename="agreement.txt", first=FIRST_LEVEL_CONVERSION):
    columns = read_wrdata(os.path.join(folder, filename), SIGNALS)
    found = conversions(columns)
    wanted = first + len(LEVELS)
    if len(found) != wanted:
        raise BenchError(f"{len(found)} conversions on transistors, expected {wanted}")
    codes = [item["code"] for item in found[first:]]
    if any(code is None for code in codes):
        raise BenchError("a level's conversion published no code")
    return codes


def compare(measured, modelled):
    """Codes on transistors and in the model at each level, and the largest difference."""
    if len(measured) != len(LEVELS) or len(modelled) != len(LEVELS):
        raise BenchError(f"expected {len(LEVELS)} codes from each side")
    figures = {}
    differences = []
    for number, (level, transistor, model_code) in enumerate(zip(LEVELS, measured, modelled), start=1):
        difference = int(transistor) - int(model_code)
        differences.append(difference)
        figures[f"level_{number}_v"] = level
        figures[f"code_{number}"] = int(transistor)
        figures[f"model_code_{number}"] = int(model_code)
        figures[f"diff_{number}_lsb"] = difference
    figures["max_diff_lsb"] = max(abs(value) for value in differences)
    return figures


def main():
    folder, header, netlist, vref, temperature, _ = run_environment()

    # The transient on transistors is noiseless, so the model runs without noise here, and the
    # comparator's noise benches are not needed.
    parameters = blocks.run_all(folder, header, netlist, vref, noise=False)
    text = blocks.parameter_lines(parameters, vref, temperature, 1, noise=False)

    # calibration on the model at this corner
    length, phase = 4096, CALIBRATION_PHASES[0]
    lines = run_model(folder, "raw", text, convert_lines(*sine(length, CALIBRATION_FREQUENCY,
                                                                 CALIBRATION_LEVEL, phase)))
    records, _ = split_records(lines, (length,))
    fit = calibrate(records[0][0])

    # the same weights into the transistors and into the model
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER must be set")
    if corner == LOAD_CORNER:
        where, _ = blocks.simulate("converter", "benches/agreement.sp", folder, header, netlist,
                                   files={"load.spice": load_sources(fit.load_word)})
        measured = transistor_codes(where)
    else:
        where, _ = blocks.simulate("converter", free_running_deck(folder), folder, header, netlist,
                                   logic=preset_logic(folder, fit.codes))
        measured = transistor_codes(where, "converter.txt", FIRST_PRESET_CONVERSION)
    print(f"weights path: {'test mode' if corner == LOAD_CORNER else 'reset weights built for the run'}")
    levels = np.array(LEVELS)
    lines = run_model(folder, "levels", text, [f"load {fit.load_word}"] + convert_lines(VCM + levels / 2,
                                                                                     VCM - levels / 2))
    model_codes = list(split_records(lines, (len(LEVELS),))[0][0][1])

    figures = compare(measured, model_codes)
    report(figures)
    print("weights loaded: " + " ".join(f"{weight:.4f}" for weight in fit.weights))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"agreement bench error: {error}", file=sys.stderr)
        sys.exit(1)
