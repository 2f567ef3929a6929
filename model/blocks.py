"""Block simulations behind the model, run at the bench's corner and mismatch sample."""

import os
import re
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

import numpy as np

from measure.topplate import sweep
from measure.waveform import MeasureError, printed_values, read_wrdata
from measure.weights import hold_gain, held_offset, parse_held, parse_topplate, side_steps, topplate_capacitance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# every analog block of the converter, which the run's netlist must define
BLOCKS = ("sar_cdac", "sar_comparator", "sar_bootstrap", "sar_dac_driver", "sar_range_driver")
WIRES = os.path.join(ROOT, "analog", "sar_wires.spice")
COSIM = os.path.join(ROOT, "build", "rtl", "sar_cosim.vvp")

COMMON_POINTS = (0.0, 0.05, 0.15, 0.45, 0.75, 0.8)
# Each offset search also gives 0 and 0.05 V, so these runs cover every point.
OFFSET_RUNS = (0.15, 0.45, 0.75, 0.8)
CHARGE_ORDER = 6
SWEEP_LOW = 0.0
SWEEP_HIGH = 1.5

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# The block simulations of one run are independent, so they run side by side, each ngspice on one
# thread in a folder of its own: one always, and up to six while the machine has idle cores. When
# signoff already keeps every core busy with other runs they go one after another, as more would
# only share the same cores.
BLOCK_WORKERS = 6
POLL_SECONDS = 0.5


class BlockError(MeasureError):
    pass


def defined_cells(text):
    """Names of the subcircuits that a netlist defines."""
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))


def joined_blocks(text):
    """Blocks that a deck or subcircuit instantiates, by the last word of each instance line."""
    found = set()
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "xX" and words[-1] in BLOCKS:
            found.add(words[-1])
    return found


def check_wires(text, name="the deck"):
    """Refuse a deck that joins two or more blocks without the estimated wires between them.

    The wires' file must be read and its subcircuit instantiated, because a top-plate load that the
    weights testbench does not see is a gain error that the agreement row would pay for.
    """
    if len(joined_blocks(text)) < 2:
        return
    included = re.search(r"(?im)^\s*\.include\s+\S*sar_wires\.spice\s*$", text)
    instanced = re.search(r"(?im)^\s*x\S*\s.*\ssar_wires\s*$", text)
    if not (included and instanced):
        raise BlockError(f"{name} joins blocks without the estimated wires of analog/sar_wires.spice")


def compose(deck, header, netlist, vcm=None):
    """A bench deck with the run's header, every block from the run's netlist, and the kit's cells.

    signoff writes each block into the run's netlist, the extracted ones from their layouts, so
    a drawn block reaches every deck as its extraction. The top level and the estimated wires are
    read from analog/, with the co-simulated logic pointed at a link in the run folder.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BlockError("the deck has no title line")
    if vcm is not None:
        header, count = re.subn(r"(?im)^\.param\s+vcm\s*=\s*\S+\s*$", f".param vcm={vcm}", header)
        if count != 1:
            raise BlockError("the run's header must set vcm exactly once")
    try:
        with open(netlist) as handle:
            cells = defined_cells(handle.read())
    except OSError as error:
        raise BlockError(f"the run's netlist can't be read: {error}") from None
    missing = [block for block in BLOCKS if block not in cells]
    if missing:
        raise BlockError(f"the run's netlist {netlist} lacks {', '.join(missing)}")

    includes = [f".include {netlist}", f".include {KIT_CELLS}"]
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+analog/(\w+)\.spice\s*$", line)
        if not match:
            body.append(line)
        elif match.group(1) == "sar_adc":
            with open(os.path.join(ROOT, "analog", "sar_adc.spice")) as handle:
                top = handle.read()
            if "$ROOT/build/rtl/sar_cosim.vvp" not in top:
                raise BlockError("sar_adc no longer names its co-simulated logic as expected")
            top = top.replace("$ROOT/build/rtl/sar_cosim.vvp", "./sar_cosim.vvp")
            top = re.sub(r"(?im)^\.include\s+sar_wires\.spice\s*$", f".include {WIRES}", top)
            includes.append(top)
        elif match.group(1) == "sar_wires":
            includes.append(f".include {WIRES}")
        elif match.group(1) not in BLOCKS:
            raise BlockError(f"the deck includes an unknown cell {match.group(1)}")
    text = "\n".join([lines[0], header.rstrip()] + includes + body) + "\n"
    check_wires(text)
    return text


def simulate(name, deck_path, folder, header, netlist, vcm=None, files=None, logic=COSIM):
    """Run one deck in its own folder, with any files it reads, and return its output.

    logic is the compiled co-simulation that a deck of the top level runs.
    """
    with open(os.path.join(ROOT, deck_path)) as handle:
        text = compose(handle.read(), header, netlist, vcm=vcm)
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    for filename, content in (files or {}).items():
        with open(os.path.join(where, filename), "w") as handle:
            handle.write(content)
    if "./sar_cosim.vvp" in text:
        if not os.path.isfile(logic):
            raise BlockError(f"{logic} is missing; run make rtl")
        link = os.path.join(where, "sar_cosim.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.abspath(logic), link)
    with open(os.path.join(where, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"{name}: ngspice could not start: {error}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(where, "run.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {where}/run.log")
    return where, output


def array(output, vref):
    """Per side: total top-plate capacitance, coupling of each capacitor, range capacitor, injection."""
    inputs, held_above, held_below = parse_held(output)
    steps = dict(zip("pn", side_steps(held_above, held_below)))
    gain = hold_gain(held_above, held_below, inputs)
    offset = held_offset(held_above, held_below)
    frequency, sides = parse_topplate(output)
    result = {}
    for side in "pn":
        total, share = topplate_capacitance(frequency, *sides[side])
        # steps are C10 first; the model indexes capacitors from C0
        coupling = [step * total / vref for step in reversed(steps[side])]
        result[side] = {
            "total": total,
            "share": share,
            "coupling": coupling,
            "range_cap": (1 - gain) * total,
            "injection": offset / 2 if side == "p" else -offset / 2,
        }
    result["gain"] = gain
    result["offset"] = offset
    return result


def charge_polynomial(voltage, charge, order=CHARGE_ORDER):
    """Nonlinear part of the top plate's charge as power-series coefficients in volts, constant first.

    The straight line through the sweep is removed, so what is left is the charge that does not
    scale with the plate's voltage.
    """
    voltage, charge = sweep(np.asarray(voltage, float), np.asarray(charge, float))
    inside = (voltage >= SWEEP_LOW) & (voltage <= SWEEP_HIGH)
    if inside.sum() < 4 * order or voltage[inside].min() > SWEEP_LOW + 0.05 or voltage[inside].max() < SWEEP_HIGH - 0.05:
        raise BlockError(f"the charge sweep does not cover {SWEEP_LOW} to {SWEEP_HIGH} V")
    voltage, charge = voltage[inside], charge[inside]
    line = np.polynomial.polynomial.polyfit(voltage, charge, 1)
    rest = charge - np.polynomial.polynomial.polyval(voltage, line)
    return list(np.polynomial.polynomial.polyfit(voltage, rest, order))


def topplate(folder):
    columns = read_wrdata(os.path.join(folder, "topplate_charge.txt"), ["v(top_p)", "charge"])
    return charge_polynomial(columns["v(top_p)"], columns["charge"])


def offsets(outputs):
    """Offset in volts at each common-mode point from the searches at OFFSET_RUNS."""
    found = {}
    for common, output in zip(OFFSET_RUNS, outputs):
        run, zero, fine = printed_values(output, ["offset_mv", "offset_at_0_mv", "offset_at_50m_mv"])
        found[common] = run * 1e-3
        found.setdefault(0.0, zero * 1e-3)
        found.setdefault(0.05, fine * 1e-3)
    missing = [point for point in COMMON_POINTS if point not in found]
    if missing:
        raise BlockError(f"no offset at common mode {missing}")
    return [found[point] for point in COMMON_POINTS]


def noises(outputs):
    """Input-referred noise in volts at each common-mode point."""
    if len(outputs) != len(COMMON_POINTS):
        raise BlockError(f"expected {len(COMMON_POINTS)} noise runs, got {len(outputs)}")
    return [printed_values(output, ["noise_mv"])[0] * 1e-3 for output in outputs]


def idle_cores(path="/proc/loadavg"):
    """Cores of this process's set that no runnable task holds now, from /proc/loadavg.

    The count of runnable tasks includes the reader itself. Where it can't be read, no core counts
    as idle, so the simulations go one after another; that changes their time, never their results.
    """
    try:
        with open(path) as handle:
            running = int(handle.read().split()[3].split("/")[0])
    except (OSError, ValueError, IndexError):
        return 0
    return len(os.sched_getaffinity(0)) - (running - 1)


def side_by_side(jobs, workers=BLOCK_WORKERS, idle=idle_cores, poll=POLL_SECONDS):
    """Run each job (a function of no arguments) and return their results in order.

    One job runs at all times; another starts only while idle() finds a free core, one at each
    poll, and never more than workers at once. Jobs start in list order, so the longest come
    first. Every job runs to its end; the first error, in list order, is raised once all have
    ended, so that no simulation is left running behind a failed one.
    """
    futures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = set()
        for job in jobs:
            while running and (len(running) >= workers or idle() <= 0):
                running = wait(running, timeout=poll, return_when=FIRST_COMPLETED).not_done
            futures.append(pool.submit(job))
            running.add(futures[-1])
            time.sleep(poll / 10)  # lets the new simulation show as runnable before the next count
    return [future.result() for future in futures]


def run_all(folder, header, netlist, vref, noise=True):
    """Every block simulation, then the model's parameters. Without noise the noise benches are skipped."""
    # the longest first: the weights bench and the noise searches
    decks = [("weights", "benches/weights.sp", None)]
    if noise:
        decks += [(f"noise_{common}", "benches/comparator_noise.sp", common) for common in COMMON_POINTS]
    decks += [(f"offset_{common}", "benches/comparator_offset.sp", common) for common in OFFSET_RUNS]
    decks += [("topplate", "benches/topplate_charge.sp", None)]
    jobs = [lambda name=name, deck=deck, vcm=vcm: simulate(name, deck, folder, header, netlist, vcm=vcm)
            for name, deck, vcm in decks]
    done = dict(zip((name for name, _, _ in decks), side_by_side(jobs)))
    cdac = array(done["weights"][1], vref)
    charge = topplate(done["topplate"][0])
    offset_outputs = [done[f"offset_{common}"][1] for common in OFFSET_RUNS]
    noise_outputs = [done[f"noise_{common}"][1] for common in COMMON_POINTS] if noise else []
    return {
        "cdac": cdac,
        "charge": charge,
        "offset": offsets(offset_outputs),
        "noise": noises(noise_outputs) if noise else [0.0] * len(COMMON_POINTS),
    }


def parameter_lines(blocks, vref, temperature, seed, noise=True):
    """The model's parameter file, one 'name index value' a line."""
    lines = [f"vref 0 {vref:.9g}", f"temperature 0 {temperature:.9g}", f"seed 0 {seed}",
             f"ktc_on 0 {1 if noise else 0}", f"noise_on 0 {1 if noise else 0}"]
    for side in "pn":
        values = blocks["cdac"][side]
        lines += [f"total_{side} 0 {values['total']:.9g}", f"range_cap_{side} 0 {values['range_cap']:.9g}",
                  f"injection_{side} 0 {values['injection']:.9g}"]
        lines += [f"coupling_{side} {index} {value:.9g}" for index, value in enumerate(values["coupling"])]
        # the charge sweep is of the p plate; the n plate is drawn as its mirror
        lines += [f"charge_{side} {index} {value:.9g}" for index, value in enumerate(blocks["charge"])]
    for index, point in enumerate(COMMON_POINTS):
        lines += [f"common_point {index} {point:.9g}", f"offset_at {index} {blocks['offset'][index]:.9g}",
                  f"noise_at {index} {blocks['noise'][index]:.9g}"]
    return "\n".join(lines) + "\n"
