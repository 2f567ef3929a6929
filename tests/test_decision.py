import numpy as np
import pytest

from measure import decision
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 250e-9
STEP = 0.05e-9


def edge(time, at, low, high, width=0.2e-9):
    """A ramp from low to high centred on at."""
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def record(signs, delays, first_state=None, overdrive=0.5e-3):
    """Decisions at PERIOD + k * PERIOD, each output crossing vdd/2 its delay after the clock edge."""
    count = len(signs)
    time = np.arange(0.0, (count + 1.5) * PERIOD, STEP)
    clock = np.zeros_like(time)
    difference = np.zeros_like(time)
    outp = np.full_like(time, VDD if first_state == 1 else 0.0)
    outn = np.full_like(time, VDD if first_state == -1 else 0.0)
    state = first_state
    for index, (sign, delay) in enumerate(zip(signs, delays)):
        start = (index + 1) * PERIOD
        clock += edge(time, start, 0.0, VDD) - edge(time, start + PERIOD / 2, 0.0, VDD)
        difference = np.where(time >= start - PERIOD / 2, sign * overdrive, difference)
        if delay is None or state == sign:
            continue
        flip = start + delay
        rising = edge(time, flip, 0.0, VDD)
        falling = edge(time, flip, VDD, 0.0)
        if sign > 0:
            outp = np.where(time >= flip - 1e-9, rising, outp)
            outn = np.where(time >= flip - 1e-9, np.minimum(outn, falling), outn)
        else:
            outn = np.where(time >= flip - 1e-9, rising, outn)
            outp = np.where(time >= flip - 1e-9, np.minimum(outp, falling), outp)
        state = sign
    return {
        "time": time,
        "v(clkc)": clock,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(inp)": 0.75 + difference / 2,
        "v(inn)": 0.75 - difference / 2,
        "v(vddc)": np.full_like(time, VDD),
        "i(vcomparator)": np.full_like(time, -1e-6),
    }


def write(path, columns):
    names = ["time"] + decision.COLUMNS
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_decision_times_from_rising_clock_edge():
    columns = record([1, -1, 1, -1], [3e-9, 7e-9, 3e-9, 7e-9])
    results = decision.decisions(columns)
    assert [sign for sign, _, _ in results] == [1, -1, 1, -1]
    assert [value for _, value, _ in results] == pytest.approx([3.0, 7.0, 3.0, 7.0], abs=0.01)
    assert decision.wrong_decisions(results) == 0
    assert decision.worst_decision(results) == pytest.approx(7.0, abs=0.01)


def test_worst_is_found_in_both_orders():
    slow_positive = record([1, -1, 1, -1], [9e-9, 2e-9, 4e-9, 2e-9])
    slow_negative = record([1, -1, 1, -1], [2e-9, 4e-9, 2e-9, 9e-9])
    assert decision.worst_decision(decision.decisions(slow_positive)) == pytest.approx(9.0, abs=0.01)
    assert decision.worst_decision(decision.decisions(slow_negative)) == pytest.approx(9.0, abs=0.01)


def test_decision_without_flip_is_checked_but_not_timed():
    columns = record([1, -1, 1, -1, 1], [5e-9, 6e-9, 5e-9, 6e-9, 5e-9], first_state=1)
    results = decision.decisions(columns)
    assert results[0] == (1, None, "right")
    assert decision.worst_decision(results) == pytest.approx(6.0, abs=0.01)


def test_wrong_sign_is_counted_and_not_timed():
    columns = record([1, -1, 1, -1], [3e-9, 3e-9, 3e-9, 3e-9])
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"].copy(), columns["v(outp)"].copy()
    results = decision.decisions(columns)
    assert decision.wrong_decisions(results) == 4
    with pytest.raises(MeasureError):
        decision.worst_decision(results)


def test_unresolved_decision_is_counted():
    columns = record([1, -1, 1, -1], [3e-9, 3e-9, 200e-9, 3e-9])
    results = decision.decisions(columns)
    assert decision.wrong_decisions(results) == 1
    assert [verdict for _, _, verdict in results] == ["right", "right", "wrong", "right"]


def test_input_without_sign_fails():
    columns = record([1, -1, 1, -1], [3e-9] * 4, overdrive=0.02e-3)
    with pytest.raises(MeasureError):
        decision.decisions(columns)


def test_one_sign_only_fails():
    with pytest.raises(MeasureError):
        decision.worst_decision([(1, 3.0, "right"), (1, 4.0, "right"), (-1, 5.0, "right")])


def test_no_clock_fails():
    columns = record([1, -1], [3e-9, 3e-9])
    columns["v(clkc)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        decision.decisions(columns)


def test_kickback_single_and_differential():
    columns = record([1, -1, 1, -1], [3e-9] * 4)
    time = columns["time"]
    bump = edge(time, 3 * PERIOD + 2e-9, 0.0, 4e-3) - edge(time, 3 * PERIOD + 20e-9, 0.0, 4e-3)
    columns["v(inp)"] = columns["v(inp)"] + bump
    columns["v(inn)"] = columns["v(inn)"] + bump / 4
    single, differential = decision.kickback(columns)
    assert single == pytest.approx(4.0, abs=1e-6)
    assert differential == pytest.approx(3.0, abs=1e-6)


def test_energy_per_decision():
    columns = record([1, -1, 1, -1], [3e-9] * 4)
    # 1 uA from 1.8 V over one 250 ns period is 450 fJ
    assert decision.energy_per_decision(columns) == pytest.approx(450.0, rel=1e-3)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "comparator.txt", record([1, -1, 1, -1], [3e-9, 7e-9, 3e-9, 7e-9]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decision.main()
    out = capsys.readouterr().out
    assert "decision_ns = 7" in out
    assert "wrong_decisions = 0" in out


def test_main_leaves_the_time_out_when_a_decision_is_wrong(tmp_path, monkeypatch, capsys):
    columns = record([1, -1, 1, -1], [3e-9] * 4)
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"].copy(), columns["v(outp)"].copy()
    write(tmp_path / "comparator.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decision.main()
    out = capsys.readouterr().out
    assert "wrong_decisions = 4" in out
    assert "decision_ns" not in out


def test_main_exits_non_zero_on_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as missing:
        decision.run_main(decision.main)
    assert missing.value.code == 1

    (tmp_path / "comparator.txt").write_text(" time v(clkc)\n 0 0\n 1e-9 abc\n")
    with pytest.raises(SystemExit) as garbled:
        decision.run_main(decision.main)
    assert garbled.value.code == 1
