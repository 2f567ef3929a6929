#!/usr/bin/env python3
"""Reset weights of the SAR logic from a tt simulation of the loaded CDAC."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.weights import (EVALUATIONS, LSB, WeightError, figures, hold_gain,  # noqa: E402
                             parse_held, steps_from_held, weights_from_steps)
from calibration.package import FRACTION_BITS, package_text  # noqa: E402
from model.blocks import BLOCKS, BlockError, compose  # noqa: E402

DECK = os.path.join(ROOT, "benches", "weights.sp")
SCHEMATICS = [os.path.join(ROOT, "analog", f"{block}.spice") for block in BLOCKS]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# the corner the package is built at; signoff supplies these lines to the same deck
VREF = 1.5
HEADER = """.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vref={vref} vcm=0.75
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def pack_weights(weights):
    """Round to 6 fractional bits and refuse a set the logic cannot use."""
    if len(weights) != EVALUATIONS:
        raise WeightError(f"expected {EVALUATIONS} weights, got {len(weights)}")
    codes = [round(weight * (1 << FRACTION_BITS)) for weight in weights]
    for index, code in enumerate(codes):
        if not 0 < code < 65536:
            raise WeightError(f"W{11 - index} = {weights[index]:.3f} does not fit 16 bits with 6 fractional bits")
    for index in range(4):
        if codes[index] <= codes[index + 1]:
            raise WeightError(f"W{11 - index} is not above W{10 - index}: the weights are out of order")
    total = sum(codes) / (1 << FRACTION_BITS)
    if total < 512:
        raise WeightError(f"weights sum to {total:.3f}, below 512, so the top codes are lost")
    return codes


def _micrometres(value):
    """A MIM side as written in a netlist, in um, whether given in um, with a u suffix or in metres."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(u?)", value)
    if not match:
        raise WeightError(f"unreadable MIM size {value!r}")
    number = float(match.group(1))
    if match.group(2) == "u":
        return number
    return number * 1e6 if number < 1e-3 else number


def array_text(netlist):
    """The array's own subcircuit where the netlist holds several, else the whole text."""
    match = re.search(r"(?ims)^\s*\.subckt\s+sar_cdac\b.*?^\s*\.ends\b", netlist)
    return match.group(0) if match else netlist


def unit_capacitance(netlist):
    """Cu at tt from the array's MIM sizes, which must all be equal."""
    sizes = set()
    for line in array_text(netlist).splitlines():
        if "sky130_fd_pr__cap_mim_m3_1" not in line or line.lstrip().startswith("*"):
            continue
        parameters = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line, flags=re.IGNORECASE))
        parameters = {key.lower(): value for key, value in parameters.items()}
        if "w" not in parameters or "l" not in parameters:
            raise WeightError(f"MIM without w and l: {line.strip()}")
        sizes.add((round(_micrometres(parameters["w"]), 4), round(_micrometres(parameters["l"]), 4)))
    if len(sizes) != 1:
        raise WeightError(f"expected one MIM unit size in the array, found {len(sizes)}")
    width, length = sizes.pop()
    # kit MIM at tt: 2 fF/um2 over the drawn size grown by 0.15 um
    return 2e-15 * (width + 0.15) * (length + 0.15)


def summary(text, unit_farad):
    inputs, held_above, held_below = parse_held(text)
    steps = steps_from_held(held_above, held_below)
    gain = hold_gain(held_above, held_below, inputs)
    weights = weights_from_steps(steps, gain)
    codes = pack_weights(weights)
    bench = figures(text)
    return codes, rounded({
        "corner": "tt",
        "vref_v": VREF,
        "input_v": list(inputs),
        "lsb_v": LSB,
        "unit_f": unit_farad,
        "total_top_plate_f": {side: bench[f"ct_{side}_ff"] * 1e-15 for side in "pn"},
        "topplate_share_pct": {side: bench[f"topplate_share_{side}_pct"] for side in "pn"},
        "hold_gain": gain,
        "held_offset_v": bench["held_offset_uv"] * 1e-6,
        "steps_v": {f"C{10 - index}": step for index, step in enumerate(steps)},
        "weights": {f"W{11 - index}": weight for index, weight in enumerate(weights)},
        "held_above_v": held_above,
        "held_below_v": held_below,
        "weight_sum": sum(weights),
    })


def rounded(value):
    """Nine significant digits, so that the JSON reads cleanly and compares exactly."""
    if isinstance(value, float):
        return float(f"{value:.9g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def read_cells(paths):
    """One netlist of the blocks from their files: extractions of the drawn ones, schematics of the rest."""
    texts = []
    for path in paths:
        with open(path) as handle:
            texts.append(handle.read())
    return "\n".join(texts) + "\n"


def build_deck(deck, netlist):
    """The bench deck with the tt header after its title line and every block from the netlist."""
    if not deck.startswith("*"):
        raise WeightError("the deck has no title line")
    try:
        return compose(deck, HEADER.format(pdk=PDK_ROOT, vref=VREF), os.path.abspath(netlist))
    except BlockError as error:
        raise WeightError(str(error)) from None


def simulate(cells=SCHEMATICS):
    with tempfile.TemporaryDirectory() as folder:
        netlist = os.path.join(folder, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(read_cells(cells))
        with open(DECK) as handle:
            deck = build_deck(handle.read(), netlist)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(folder, "weights.sp"), "w") as handle:
            handle.write(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "weights.sp"], cwd=folder,
                                    capture_output=True, text=True, check=False, timeout=1800)
        except OSError as error:
            raise WeightError(f"ngspice could not start: {error}") from None
        except subprocess.TimeoutExpired:
            raise WeightError("ngspice did not finish within 30 minutes") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise WeightError(f"ngspice exited with {result.returncode}\n{tail}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="SystemVerilog package to write")
    parser.add_argument("--cells", nargs="+", default=SCHEMATICS, metavar="NETLIST",
                        help="netlists that define the five blocks (default their schematics in analog/)")
    parser.add_argument("--from-log", help="reuse the output of an earlier simulation")
    arguments = parser.parse_args()

    try:
        unit_farad = unit_capacitance(read_cells(arguments.cells))
        if arguments.from_log:
            with open(arguments.from_log) as handle:
                output = handle.read()
        else:
            output = simulate(arguments.cells)
        codes, record = summary(output, unit_farad)
    except (WeightError, OSError) as error:
        print(f"gen_weights: {error}", file=sys.stderr)
        return 1

    try:
        os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
        with open(arguments.out, "w") as handle:
            handle.write(package_text(codes))
        with open(os.path.splitext(arguments.out)[0] + ".json", "w") as handle:
            json.dump(record, handle, indent=2, sort_keys=True)
            handle.write("\n")
    except OSError as error:
        print(f"gen_weights: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
