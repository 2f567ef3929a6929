import math
import os
import subprocess
import sys

import pytest

from measure.waveform import MeasureError
from measure.weights import (LSB, WeightError, figures, held_offset, hold_gain, parse_held, parse_topplate,
                             side_steps, steps_from_held, topplate_capacitance, weights_from_steps)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GAIN = 0.97
SWING = 0.1
FREQUENCY = 1e6

# W11 down to W1 of a redundant set, in LSB
REDUNDANT = [300, 150, 75, 40, 20, 10, 8, 4, 2, 1, 0.5]


def steps_of(weights, scale=1.0):
    return [weight * GAIN * LSB * scale for weight in weights]


def held_pair(steps_p, steps_n, gain=GAIN, offset=0.002):
    """Held differences of both conversions: C10 moves p then n, the rest n then p."""
    above = [gain * SWING + offset]
    below = [-gain * SWING + offset]
    for index in range(len(steps_p)):
        if index == 0:
            above.append(above[-1] - steps_p[0])
            below.append(below[-1] + steps_n[0])
        else:
            above.append(above[-1] + steps_n[index])
            below.append(below[-1] - steps_p[index])
    return above, below


def ac_values(coupled, fixed, resistance=4e3, leakage=1e-9):
    """Coupled ratio and injected impedance of a plate with series-driven MIM and a fixed part."""
    omega = 2 * math.pi * FREQUENCY
    mim = 1j * omega * coupled / (1 + 1j * omega * coupled * resistance)
    own = mim + 1j * omega * fixed + leakage
    return mim / own, 1 / own


def log_text(above, below, sides=None, inputs=(SWING, -SWING), wires=(2e-15, 2e-15)):
    sides = sides or {"p": ac_values(1e-12, 20e-15), "n": ac_values(1e-12, 20e-15)}
    lines = ["Circuit: * weights", f"wire_top_p = {wires[0]:.6e}", f"wire_top_n = {wires[1]:.6e}",
             "hold_top_p = 6.4e-02", f"ac_frequency = {FREQUENCY:.12e}"]
    for side, (coupled, injected) in sides.items():
        lines += [f"coupled_{side}_re = {coupled.real:.12e}", f"coupled_{side}_im = {coupled.imag:.12e}",
                  f"inject_{side}_re = {injected.real:.12e}", f"inject_{side}_im = {injected.imag:.12e}"]
    lines += [f"input_a = {inputs[0]:.9e}", f"input_b = {inputs[1]:.9e}"]
    for index, (first, second) in enumerate(zip(above, below)):
        lines += [f"held_a_{index} = {first:.12e}", f"held_b_{index} = {second:.12e}"]
    return "\n".join(lines) + "\n"


# weights and sums

def test_binary_steps_give_binary_weights():
    binary = [2.0 ** (8 - index) for index in range(11)]
    weights = weights_from_steps(steps_of(binary), GAIN)
    assert weights == pytest.approx([2.0 ** (8 - index) for index in range(11)] + [2.0 ** -3], rel=1e-12)


def test_side_steps_are_read_from_their_own_conversion():
    steps_p = steps_of(REDUNDANT, 1.01)
    steps_n = steps_of(REDUNDANT, 0.99)
    above, below = held_pair(steps_p, steps_n)
    found_p, found_n = side_steps(above, below)
    assert found_p == pytest.approx(steps_p, rel=1e-9)
    assert found_n == pytest.approx(steps_n, rel=1e-9)
    assert steps_from_held(above, below) == pytest.approx(steps_of(REDUNDANT), rel=1e-9)


def test_gain_and_offset():
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT), offset=25e-6)
    assert hold_gain(above, below, (SWING, -SWING)) == pytest.approx(GAIN, rel=1e-12)
    assert held_offset(above, below) == pytest.approx(25e-6, rel=1e-9)
    with pytest.raises(WeightError):
        hold_gain(above, below, (-SWING, SWING))
    # an input read twice as large gives half the gain, which is refused
    with pytest.raises(WeightError):
        hold_gain(above, below, (2 * SWING, -2 * SWING))


@pytest.mark.parametrize("low_side", ["p", "n"])
def test_worse_side_sum_is_reported(low_side):
    scale = {"p": 1.0, "n": 1.0}
    scale[low_side] = 0.99
    above, below = held_pair(steps_of(REDUNDANT, scale["p"]), steps_of(REDUNDANT, scale["n"]))
    result = figures(log_text(above, below))
    full = sum(REDUNDANT) + REDUNDANT[-1] / 2
    assert result["weight_sum_lsb"] == pytest.approx(0.99 * full, rel=1e-9)
    assert result[f"weight_sum_{low_side}_lsb"] == pytest.approx(0.99 * full, rel=1e-9)
    assert result["w11_lsb"] == pytest.approx(300 * 0.995, rel=1e-9)
    assert result["w0_lsb"] == pytest.approx(0.25 * 0.995, rel=1e-9)
    assert result["hold_gain"] == pytest.approx(GAIN, rel=1e-9)
    assert result["held_offset_uv"] == pytest.approx(2000, rel=1e-6)


def test_factor_of_two_in_gain_or_lsb_is_seen():
    steps = steps_of(REDUNDANT)
    assert weights_from_steps(steps, GAIN / 2)[0] == pytest.approx(600)
    assert weights_from_steps(steps, GAIN, lsb=LSB / 2)[0] == pytest.approx(600)


def test_swapped_conversions_are_refused():
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT))
    with pytest.raises(WeightError, match="wrong sign"):
        side_steps(below, above)


def test_one_wrong_step_names_its_side():
    steps_n = steps_of(REDUNDANT)
    steps_n[4] = -steps_n[4]
    above, below = held_pair(steps_of(REDUNDANT), steps_n)
    with pytest.raises(WeightError, match="C6 on the n side"):
        side_steps(above, below)


def test_wrong_counts_are_refused():
    with pytest.raises(WeightError):
        weights_from_steps([0.1] * 10, GAIN)
    with pytest.raises(WeightError):
        weights_from_steps([0.1] * 10 + [float("nan")], GAIN)
    with pytest.raises(WeightError):
        weights_from_steps([0.1] * 11, 0.0)
    with pytest.raises(WeightError):
        side_steps([0.1] * 11, [0.1] * 12)


# top-plate share

def test_share_of_a_known_plate():
    coupled, injected = ac_values(1e-12, 20e-15)
    total, share = topplate_capacitance(FREQUENCY, coupled, injected)
    assert total == pytest.approx(1.02e-12, rel=1e-3)
    assert share == pytest.approx(20 / 1020, rel=1e-3)


def test_double_fixed_part_doubles_the_share():
    single = topplate_capacitance(FREQUENCY, *ac_values(1e-12, 10e-15))[1]
    double = topplate_capacitance(FREQUENCY, *ac_values(1e-12, 20e-15))[1]
    assert double == pytest.approx(2 * single, rel=0.02)


def test_frequency_scales_the_capacitance():
    coupled, injected = ac_values(1e-12, 20e-15)
    assert topplate_capacitance(2 * FREQUENCY, coupled, injected)[0] == pytest.approx(0.51e-12, rel=1e-3)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worse_side_share_is_reported(worse):
    sides = {"p": ac_values(1e-12, 10e-15), "n": ac_values(1e-12, 10e-15)}
    sides[worse] = ac_values(1e-12, 30e-15)
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT))
    result = figures(log_text(above, below, sides))
    assert result["topplate_share_pct"] == pytest.approx(100 * 30 / 1030, rel=1e-3)
    assert result[f"topplate_fixed_{worse}_ff"] == pytest.approx(30, rel=1e-3)
    assert result[f"ct_{worse}_ff"] == pytest.approx(1030, rel=1e-3)


def test_unphysical_ac_results_are_refused():
    coupled, injected = ac_values(1e-12, 20e-15)
    with pytest.raises(WeightError):
        topplate_capacitance(FREQUENCY, coupled, -injected)
    with pytest.raises(WeightError):
        topplate_capacitance(FREQUENCY, coupled * 1.1, injected)
    with pytest.raises(WeightError):
        topplate_capacitance(0.0, coupled, injected)
    with pytest.raises(WeightError):
        topplate_capacitance(FREQUENCY, coupled, complex(float("nan"), 1.0))


def ac_block():
    """The bench's own AC lines, from its operating point up to the conversions."""
    with open(os.path.join(ROOT, "benches", "weights.sp")) as handle:
        lines = handle.read().splitlines()
    start = lines.index("op")
    end = lines.index("* two conversions")
    return "\n".join(lines[start:end])


def test_bench_ac_lines_on_a_known_circuit(tmp_path):
    # 1 pF driven through 4 kOhm on each plate, 20 fF and 35 fF fixed, 1 GOhm leakage
    deck = f"""* known plates
vreference vref 0 dc 1.5 ac 0
rdriver_p vref bottom_p 4k
rdriver_n vref bottom_n 4k
cmim_p bottom_p top_p 1p
cmim_n bottom_n top_n 1p
cfixed_p top_p 0 20f
cfixed_n top_n 0 35f
rleak_p top_p 0 1g
rleak_n top_n 0 1g
iprobe_p 0 top_p dc 0 ac 0
iprobe_n 0 top_n dc 0 ac 0
.control
set numdgt=12
{ac_block()}
quit
.endc
.end
"""
    (tmp_path / "known.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, sides = parse_topplate(result.stdout)
    total_p, share_p = topplate_capacitance(frequency, *sides["p"])
    total_n, share_n = topplate_capacitance(frequency, *sides["n"])
    assert total_p == pytest.approx(1.02e-12, rel=1e-3)
    assert share_p == pytest.approx(20 / 1020, rel=1e-3)
    assert total_n == pytest.approx(1.035e-12, rel=1e-3)
    assert share_n == pytest.approx(35 / 1035, rel=1e-3)


# run logs

@pytest.mark.parametrize("damage", ["missing", "empty", "word", "nan", "no_ac", "no_wire"])
def test_garbled_log_is_refused(damage):
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT))
    text = log_text(above, below)
    if damage == "missing":
        text = text.replace("held_b_7 =", "held_x_7 =")
    elif damage == "empty":
        text = text.replace("held_a_3 = ", "held_a_3 = \n#")
    elif damage == "word":
        text = text.replace("input_a = ", "input_a = volts")
    elif damage == "nan":
        text = text.replace("held_b_11 = ", "held_b_11 = nan #")
    elif damage == "no_wire":
        text = text.replace("wire_top_n =", "wire_n =")
    else:
        text = text.replace("inject_n_im", "inject_n_imag")
    with pytest.raises(MeasureError):
        figures(text)


@pytest.mark.parametrize("wires", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_wire_part_of_each_fixed_plate(wires):
    # 20 fF fixed on each plate: 2 fF of wire is 10% of it, 5 fF is 25%
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT))
    result = figures(log_text(above, below, wires=wires))
    for side, wire in zip("pn", wires):
        assert result[f"topplate_wire_{side}_ff"] == pytest.approx(wire * 1e15)
        assert result[f"topplate_wire_{side}_pct"] == pytest.approx(100 * wire / 20e-15, rel=1e-3)


def test_wire_beyond_a_picofarad_is_refused():
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT))
    with pytest.raises(MeasureError):
        figures(log_text(above, below, wires=(2e-15, 2e-9)))


def test_parse_held_reads_the_last_value():
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT))
    text = "held_a_0 = 5.0\n" + log_text(above, below)
    inputs, first, second = parse_held(text)
    assert inputs == pytest.approx((SWING, -SWING))
    assert first[0] == pytest.approx(above[0])
    assert second[-1] == pytest.approx(below[-1])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "measure.weights"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_the_figures(tmp_path):
    above, below = held_pair(steps_of(REDUNDANT), steps_of(REDUNDANT))
    (tmp_path / "run.log").write_text(log_text(above, below))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["w11_lsb"]) == pytest.approx(300, rel=1e-5)
    assert float(printed["weight_sum_lsb"]) == pytest.approx(sum(REDUNDANT) + 0.25, rel=1e-5)
    assert float(printed["topplate_share_pct"]) == pytest.approx(100 * 20 / 1020, rel=1e-3)


def test_post_script_fails_without_a_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert result.stdout == ""
