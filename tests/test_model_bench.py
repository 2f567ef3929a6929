import math
import os
import re
import threading
import time

import numpy as np
import pytest

from model import blocks
from model.agreement import LEVELS, compare, load_sources
from model.bench import BenchError, convert_lines, sine, split_records

ROOT = blocks.ROOT

HEADER = ".option seed=1\n.temp 27\n.param vdd=1.8\n.param vref=1.5\n.param vcm=0.75\n"


def pwl_level(text, name, instant_us):
    line = next(line for line in text.splitlines() if line.startswith(name))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(value.rstrip("u")) * (1 if value.endswith("u") else 1e6) for value in values[0::2]]
    levels = [1.0 if value == "{vdd}" else float(value) for value in values[1::2]]
    return float(np.interp(instant_us, times, levels))


def test_load_word_is_held_over_each_falling_edge():
    word = "".join("1" if (index * 7) % 5 < 2 else "0" for index in range(192))
    text = load_sources(word)
    for index, bit in enumerate(word):
        assert pwl_level(text, "vsdi_src", 2.375 + 0.25 * index) == int(bit)
        assert pwl_level(text, "vtm1_src", 2.375 + 0.25 * index) == 1
    assert pwl_level(text, "vtm1_src", 2.125) == 0
    assert pwl_level(text, "vtm1_src", 50.375) == 0


@pytest.mark.parametrize("word", ["0" * 191, "0" * 193, "2" + "0" * 191])
def test_bad_load_word_is_refused(word):
    with pytest.raises(BenchError):
        load_sources(word)


def test_largest_difference_is_found_in_either_order():
    base = [100, 200, 300, 400, 500, 600, 700, 800]
    ahead = list(base)
    ahead[1] += 3
    ahead[6] -= 1
    assert compare(ahead, base)["max_diff_lsb"] == 3
    assert compare(base, ahead)["max_diff_lsb"] == 3
    assert compare(base, ahead)["diff_2_lsb"] == -3
    with pytest.raises(BenchError):
        compare(base[:7], base)


def answers(words_and_codes):
    return [f"{word} {code} 1" for word, code in words_and_codes]


def test_records_split_in_command_order():
    lines = answers([("111111111111", 5), ("000000000001", 6)])
    lines += ["loaded"] + answers([("101010101010", 7)])
    lines += ["noise 11 0.0003 0.77"]
    records, noise = split_records(lines, (2, 1))
    assert list(records[0][1]) == [5, 6]
    assert records[0][0][0].tolist() == [1] * 12
    assert list(records[1][1]) == [7]
    assert noise == [(11, 0.0003, 0.77)]


@pytest.mark.parametrize("lines", [
    ["111111111111 5 1"],
    ["111111111111 5 1", "11111111111 6 1"],
    ["111111111111 5 0", "000000000001 6 1"],
])
def test_short_garbled_or_invalid_records_fail(lines):
    with pytest.raises(BenchError):
        split_records(lines, (2,))


def test_commands_follow_the_sine():
    positive, negative = sine(3, 0.25, 1.0, 0.0)
    lines = convert_lines(positive, negative)
    assert len(lines) == 3 and lines[1] == "convert 1.250000000 0.250000000"
    assert positive[1] - negative[1] == pytest.approx(1.0)
    assert positive[0] + negative[0] == pytest.approx(1.5)


def block_netlist(folder, blocks_defined=blocks.BLOCKS):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\nr1 a b 1\n.ends {name}\n" for name in blocks_defined))
    return str(path)


def test_compose_sets_the_common_mode_and_takes_every_block_from_the_netlist(tmp_path):
    netlist = block_netlist(tmp_path)
    deck = "* title\n.include analog/sar_cdac.spice\n.include analog/sar_comparator.spice\nr1 a 0 1\n"
    text = blocks.compose(deck, HEADER, netlist, vcm=0.05)
    assert ".param vcm=0.05" in text and ".param vcm=0.75" not in text
    assert f".include {netlist}" in text
    assert "analog/sar_cdac.spice" not in text and "analog/sar_comparator.spice" not in text
    assert text.startswith("* title\n")
    with pytest.raises(blocks.BlockError):
        blocks.compose(deck, HEADER.replace(".param vcm=0.75\n", ""), netlist, vcm=0.05)
    with pytest.raises(blocks.BlockError):
        blocks.compose("* title\n.include analog/sar_other.spice\n", HEADER, netlist)
    with pytest.raises(blocks.BlockError):
        blocks.compose(".include analog/sar_cdac.spice\n", HEADER, netlist)


@pytest.mark.parametrize("absent", blocks.BLOCKS)
def test_compose_refuses_a_netlist_without_every_block(tmp_path, absent):
    netlist = block_netlist(tmp_path, [name for name in blocks.BLOCKS if name != absent])
    with pytest.raises(blocks.BlockError, match=absent):
        blocks.compose("* title\nr1 a 0 1\n", HEADER, netlist)


def test_compose_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.compose("* title\nr1 a 0 1\n", HEADER, str(tmp_path / "none.spice"))


def test_the_top_level_reads_its_wires_from_analog(tmp_path):
    text = blocks.compose("* converter\n.include analog/sar_adc.spice\n", HEADER, block_netlist(tmp_path))
    assert f".include {blocks.WIRES}" in text
    assert "./sar_cosim.vvp" in text


JOINED = """* two blocks
.include analog/sar_cdac.spice
.include analog/sar_comparator.spice
.include analog/sar_wires.spice
xarray top_p top_n mid_p mid_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 sar_cdac
xcomparator top_p top_n clkc outp outn vdd 0 sar_comparator
xwires top_p top_n mid_p mid_n clkc smp smp_b outp outn 0 sar_wires
"""


@pytest.mark.parametrize("cut", ["include", "instance"])
def test_a_joined_deck_without_its_wires_is_refused(tmp_path, cut):
    netlist = block_netlist(tmp_path)
    assert "sar_wires" in blocks.compose(JOINED, HEADER, netlist)
    broken = "\n".join(line for line in JOINED.splitlines()
                       if "sar_wires" not in line or (cut == "include") == line.startswith("x"))
    with pytest.raises(blocks.BlockError, match="wires"):
        blocks.compose(broken, HEADER, netlist)


def test_a_single_block_needs_no_wires(tmp_path):
    deck = "* one block\n.include analog/sar_comparator.spice\nxdut inp inn clkc outp outn vdd 0 sar_comparator\n"
    blocks.compose(deck, HEADER, block_netlist(tmp_path))


def bench_texts():
    names = sorted(os.listdir(os.path.join(ROOT, "benches")))
    texts = {name: open(os.path.join(ROOT, "benches", name)).read() for name in names if name.endswith(".sp")}
    texts["sar_adc.spice"] = open(os.path.join(ROOT, "analog", "sar_adc.spice")).read()
    return texts


def test_every_deck_that_joins_blocks_reads_the_wires():
    joining = []
    for name, text in bench_texts().items():
        if len(blocks.joined_blocks(text)) >= 2:
            joining.append(name)
            blocks.check_wires(text, name)
    # the top level and the five testbenches that join blocks themselves
    assert set(joining) >= {"sar_adc.spice", "weights.sp", "switch.sp", "topplate_charge.sp",
                            "cdac_hold.sp", "cdac_settle.sp"}


def test_charge_polynomial_keeps_only_the_bend():
    voltage = np.linspace(-0.05, 1.6, 400)
    bend = 2e-15 * (voltage - 0.7) ** 3
    charge = 1.1e-12 * voltage + 3e-13 + bend
    coefficients = blocks.charge_polynomial(voltage, charge)
    fitted = np.polynomial.polynomial.polyval(voltage, coefficients)
    inside = (voltage >= 0) & (voltage <= 1.5)
    line = np.polynomial.polynomial.polyfit(voltage[inside], bend[inside], 1)
    expected = bend - np.polynomial.polynomial.polyval(voltage, line)
    assert np.abs(fitted - expected)[inside].max() < 2e-17
    # the error between sampling at 1.4 V and ending at 0.02 V keeps its sign
    error = np.polynomial.polynomial.polyval(1.4, coefficients) - np.polynomial.polynomial.polyval(0.02, coefficients)
    assert error > 0


def test_charge_sweep_must_cover_the_range():
    voltage = np.linspace(0.5, 1.5, 200)
    with pytest.raises(blocks.BlockError):
        blocks.charge_polynomial(voltage, voltage * 1e-12)


def test_offsets_take_each_point_from_its_own_run():
    outputs = [f"offset_mv = {index + 1}\noffset_at_0_mv = {10 + index}\noffset_at_50m_mv = {20 + index}\n"
               for index in range(len(blocks.OFFSET_RUNS))]
    values = blocks.offsets(outputs)
    assert values == pytest.approx([0.010, 0.020, 0.001, 0.002, 0.003, 0.004])
    with pytest.raises(blocks.BlockError):
        blocks.offsets(outputs[:-1])
    with pytest.raises(Exception):
        blocks.offsets(["offset_mv = 1\n"] * len(blocks.OFFSET_RUNS))


def test_run_settings_must_be_given(monkeypatch, tmp_path):
    from model.bench import run_environment
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_TEMP": "85", "SIGNOFF_SEED": "2"}.items():
        monkeypatch.setenv(name, value)
    assert run_environment()[3:] == (1.5, 85.0, 2)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(BenchError):
        run_environment()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(BenchError):
        run_environment()


def test_block_simulations_side_by_side_keep_their_order():
    started = []
    lock = threading.Lock()

    def job(value, pause):
        def run():
            with lock:
                started.append(value)
            time.sleep(pause)
            return value
        return run

    # the first job is the slowest, so a result list in finishing order would differ
    assert blocks.side_by_side([job(1, 0.2), job(2, 0.0), job(3, 0.1)], workers=3, idle=lambda: 8,
                               poll=0.01) == [1, 2, 3]
    assert sorted(started) == [1, 2, 3]


def test_block_simulation_error_is_raised_after_every_job_ends():
    ended = []

    def fails(message):
        def run():
            raise blocks.BlockError(message)
        return run

    def ends(value):
        def run():
            ended.append(value)
            return value
        return run

    with pytest.raises(blocks.BlockError, match="first"):
        blocks.side_by_side([ends(1), fails("first"), fails("second"), ends(2)], workers=2, idle=lambda: 8,
                            poll=0.01)
    assert sorted(ended) == [1, 2]


def most_at_once(workers, idle):
    """The largest number of jobs that side_by_side ran at the same time."""
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def job():
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
        return True

    assert blocks.side_by_side([job] * 6, workers=workers, idle=idle, poll=0.01) == [True] * 6
    return state["most"]


def test_block_simulations_go_one_at_a_time_on_a_busy_machine():
    assert most_at_once(6, lambda: 0) == 1
    assert most_at_once(6, lambda: -3) == 1


def test_block_simulations_spread_over_idle_cores_up_to_the_workers():
    assert most_at_once(3, lambda: 8) == 3
    assert most_at_once(6, lambda: 8) == 6


@pytest.mark.parametrize("text, idle", [
    ("0.50 0.40 0.30 3/192 1234\n", 6),   # the reader and two others runnable on 8 cores
    ("9.00 8.00 7.00 12/300 99\n", -3),
    ("garbled\n", 0),
    ("", 0),
])
def test_idle_cores_from_the_runnable_count(monkeypatch, tmp_path, text, idle):
    monkeypatch.setattr(blocks.os, "sched_getaffinity", lambda pid: set(range(8)))
    path = tmp_path / "loadavg"
    path.write_text(text)
    assert blocks.idle_cores(str(path)) == idle


def test_idle_cores_unreadable_counts_none(tmp_path):
    assert blocks.idle_cores(str(tmp_path / "missing")) == 0


@pytest.mark.parametrize("noise", [True, False])
def test_each_block_result_goes_to_its_own_parameter(monkeypatch, noise):
    ran = []

    def simulate(name, deck, folder, header, netlist, vcm=None):
        ran.append((name, deck, vcm))
        return f"where_{name}", f"out_{name}"

    monkeypatch.setattr(blocks, "simulate", simulate)
    monkeypatch.setattr(blocks, "array", lambda output, vref: output)
    monkeypatch.setattr(blocks, "topplate", lambda where: where)
    monkeypatch.setattr(blocks, "offsets", lambda outputs: outputs)
    monkeypatch.setattr(blocks, "noises", lambda outputs: outputs)
    found = blocks.run_all("folder", "header", "netlist", 1.5, noise=noise)
    assert found["cdac"] == "out_weights"
    assert found["charge"] == "where_topplate"
    assert found["offset"] == [f"out_offset_{common}" for common in blocks.OFFSET_RUNS]
    if noise:
        assert found["noise"] == [f"out_noise_{common}" for common in blocks.COMMON_POINTS]
        assert ("noise_0.05", "benches/comparator_noise.sp", 0.05) in ran
    else:
        assert found["noise"] == [0.0] * len(blocks.COMMON_POINTS)
        assert not any(name.startswith("noise") for name, _, _ in ran)
    assert ("offset_0.8", "benches/comparator_offset.sp", 0.8) in ran


def test_preset_logic_holds_the_given_weights(tmp_path):
    from model.agreement import preset_logic

    codes = [19200, 9600, 4800, 2560, 1280, 640, 512, 256, 128, 64, 32, 16]
    output = preset_logic(str(tmp_path), codes)
    assert os.path.getsize(output) > 0
    package = (tmp_path / "preset_logic" / "sar_weights_pkg.sv").read_text()
    assert [int(value) for value in re.findall(r"16'd(\d+)", package)] == codes
    with pytest.raises(BenchError):
        preset_logic(str(tmp_path), codes[:-1] + [65536])
    with pytest.raises(BenchError):
        preset_logic(str(tmp_path), codes[:-1])
