import numpy as np
import pytest

from measure.power import (average_power, combine, energy_pj, evaluate, evaluate_idle, idle_window, line_lines, main,
                           power_at, target_lines)
from measure.waveform import MeasureError

PERIOD = 5e-6


def record(conversions, supply_current, reference_current, vdd=1.8, vref=1.5):
    time = np.arange(0, PERIOD * conversions + 1e-6, 1e-9)
    smp = np.where((time % PERIOD) < 1.75e-6, vdd, 0.0)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, vdd),
        "v(vref)": np.full_like(time, vref),
        # the bench's ammeters read current into the converter as positive
        "i(vmeter_vdd)": supply_current(time),
        "i(vmeter_vref)": reference_current(time),
        "v(xadc.smp)": smp,
    }


def test_constant_currents():
    columns = record(12, lambda t: np.full_like(t, 10e-6), lambda t: np.full_like(t, 2e-6))
    figures = evaluate(columns, 8)
    assert figures["vdd_uw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["vref_uw"] == pytest.approx(3.0, rel=1e-3)
    assert figures["analog_uw"] == pytest.approx(21.0, rel=1e-3)
    assert figures["rate_ksps"] == pytest.approx(200.0, rel=1e-3)


def test_window_excludes_first_conversion():
    # a large start-up current in the first conversion must not count
    columns = record(12, lambda t: np.where(t < PERIOD, 1e-3, 5e-6), lambda t: np.zeros_like(t))
    assert evaluate(columns, 8)["vdd_uw"] == pytest.approx(9.0, rel=1e-3)


def test_pulsed_current_average():
    # 100 uA for a tenth of each conversion averages to 10 uA
    pulse = lambda t: np.where((t % PERIOD) < PERIOD / 10, 100e-6, 0.0)
    figures = evaluate(record(12, pulse, lambda t: np.zeros_like(t)), 8)
    assert figures["vdd_uw"] == pytest.approx(18.0, rel=0.01)


def test_too_few_conversions_fails():
    columns = record(4, lambda t: np.full_like(t, 1e-6), lambda t: np.full_like(t, 1e-6))
    with pytest.raises(MeasureError):
        evaluate(columns, 8)


def test_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        average_power(time, time, time, 0.5, 1.5)


def test_current_out_of_the_converter_reads_negative():
    columns = record(12, lambda t: np.full_like(t, -10e-6), lambda t: np.zeros_like(t))
    assert evaluate(columns, 8)["vdd_uw"] == pytest.approx(-18.0, rel=1e-3)


def test_total_adds_the_logic():
    analog = {"vdd_uw": 3.3, "vref_uw": 0.87, "analog_uw": 4.17, "rate_ksps": 200.0}
    figures = combine(analog, {"logic_uw": 28.5, "annotated_pct": 100.0})
    assert figures["total_uw"] == pytest.approx(32.67)
    assert figures["analog_uw"] == pytest.approx(4.17)
    assert figures["logic_uw"] == pytest.approx(28.5)


CLOCK = 250e-9


def idle_record(conversions, active_current, idle_current, idle_us=6.0, reference_current=None,
                vdd=1.8, vref=1.5):
    """Free-running conversions, then idle: the last conversion publishes at the end of its 20
    clocks and dv falls one clock later. The logic's falling edges fall on whole clocks."""
    end = conversions * PERIOD
    time = np.arange(0, end + idle_us * 1e-6, 1e-9)
    running = time < end
    smp = np.where(running & ((time % PERIOD) < 1.75e-6), vdd, 0.0)
    clkc = np.zeros_like(time)
    for index in range(conversions):
        for decision in range(12):
            edge = index * PERIOD + 1.875e-6 + decision * CLOCK
            clkc[(time >= edge) & (time < edge + CLOCK / 2)] = vdd
    dv = np.zeros_like(time)
    for index in range(1, conversions + 1):
        dv[(time >= index * PERIOD) & (time < index * PERIOD + CLOCK)] = vdd
    clock = np.where((time % CLOCK) >= CLOCK / 2, vdd, 0.0)
    reference = reference_current or (lambda t: np.zeros_like(t))
    return {
        "time": time,
        "v(vdd)": np.full_like(time, vdd),
        "v(vref)": np.full_like(time, vref),
        "i(vmeter_vdd)": np.where(running, active_current(time), idle_current(time)),
        "i(vmeter_vref)": reference(time),
        "v(xadc.smp)": smp,
        "v(xadc.clkc)": clkc,
        "v(dv)": dv,
        "v(clk)": clock,
    }


def constant(value):
    return lambda t: np.full_like(t, value)


def test_idle_constant_currents():
    columns = idle_record(10, constant(20e-6), constant(0.5e-6), reference_current=constant(0.1e-6))
    figures = evaluate_idle(columns, 16)
    assert figures["idle_vdd_uw"] == pytest.approx(0.9, rel=1e-3)
    assert figures["idle_vref_uw"] == pytest.approx(0.15, rel=1e-3)
    assert figures["idle_analog_uw"] == pytest.approx(1.05, rel=1e-3)
    assert figures["idle_analog_first_half_uw"] == pytest.approx(1.05, rel=1e-3)
    assert figures["idle_analog_second_half_uw"] == pytest.approx(1.05, rel=1e-3)


def test_idle_window_is_whole_clocks_after_the_publish():
    columns = idle_record(10, constant(20e-6), constant(0.0))
    start, stop = idle_window(columns, 16)
    # dv falls at 50.25 us, and the next rising clock edge is at 50.375 us
    assert start == pytest.approx(50.375e-6, abs=1e-9)
    assert stop - start == pytest.approx(16 * CLOCK, abs=1e-12)


def test_idle_clock_pulses_average_over_whole_clocks():
    # 40 uA for 25 ns after each rising clock edge averages to 4 uA
    pulse = lambda t: np.where(((t - CLOCK / 2) % CLOCK) < 25e-9, 40e-6, 0.0)
    figures = evaluate_idle(idle_record(10, constant(20e-6), pulse), 16)
    assert figures["idle_vdd_uw"] == pytest.approx(7.2, rel=0.02)


def test_idle_excludes_the_last_publish():
    # a large current while the last code is published must not count
    columns = idle_record(10, constant(20e-6), lambda t: np.where(t < 50.3e-6, 1e-3, 1e-6))
    assert evaluate_idle(columns, 16)["idle_vdd_uw"] == pytest.approx(1.8, rel=1e-3)


def test_idle_halves_show_settling():
    decay = lambda t: 1e-6 + 10e-6 * np.exp(-(t - 50e-6) / 0.5e-6)
    figures = evaluate_idle(idle_record(10, constant(20e-6), decay), 16)
    assert figures["idle_analog_first_half_uw"] > 1.5 * figures["idle_analog_second_half_uw"]


@pytest.mark.parametrize("name, message", [("v(xadc.smp)", "published no code"), ("v(xadc.clkc)", "high in idle"),
                                           ("v(dv)", "high in idle")])
def test_activity_in_idle_fails(name, message):
    # a sampling phase, a comparator clock or a dv pulse 1.75 us into idle
    columns = idle_record(10, constant(20e-6), constant(1e-6))
    columns[name] = np.where((columns["time"] > 52e-6) & (columns["time"] < 52.1e-6), 1.8, columns[name])
    with pytest.raises(MeasureError, match=message):
        evaluate_idle(columns, 16)


def test_idle_record_too_short_fails():
    columns = idle_record(10, constant(20e-6), constant(1e-6), idle_us=3.0)
    with pytest.raises(MeasureError, match="whole clocks"):
        evaluate_idle(columns, 16)


def test_last_conversion_without_code_fails():
    columns = idle_record(10, constant(20e-6), constant(1e-6))
    columns["v(dv)"] = np.where(columns["time"] > 49e-6, 0.0, columns["v(dv)"])
    with pytest.raises(MeasureError, match="published no code"):
        evaluate_idle(columns, 16)


def test_full_rate_window_unchanged_by_idle():
    columns = idle_record(12, constant(10e-6), constant(1e-6))
    figures = evaluate(columns, 8)
    assert figures["vdd_uw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["rate_ksps"] == pytest.approx(200.0, rel=1e-3)


def test_pulse_period_is_checked():
    columns = record(12, constant(10e-6), constant(0.0))
    assert evaluate(columns, 8, period_clocks=20)["rate_ksps"] == pytest.approx(200.0, rel=1e-3)
    with pytest.raises(MeasureError, match="clocks apart"):
        evaluate(columns, 8, period_clocks=40)


def test_energy_known_answers_in_both_orders():
    assert energy_pj(45.0, 5.0) == pytest.approx(200.0)
    assert energy_pj(5.0, 45.0) == pytest.approx(-200.0)
    assert energy_pj(45.0, 5.0, rate=100e3) == pytest.approx(400.0)


def test_computed_line():
    assert power_at(0, 1.5, 200.0) == pytest.approx(1.5)
    assert power_at(1e3, 1.5, 200.0) == pytest.approx(1.7)
    assert power_at(200e3, 1.5, 200.0) == pytest.approx(41.5)
    with pytest.raises(MeasureError):
        power_at(-1.0, 1.5, 200.0)


def logic(total, clock=1.0):
    return {"logic_uw": total, "logic_clock_uw": clock, "logic_sequential_uw": total / 2,
            "logic_combinational_uw": total / 2 - clock, "clocked_flops": 10, "annotated_pct": 100.0}


def test_line_meets_the_full_rate_figure():
    analog = {"vdd_uw": 3.0, "vref_uw": 1.0, "analog_uw": 4.0, "rate_ksps": 200.0}
    idle = {"idle_vdd_uw": 0.3, "idle_vref_uw": 0.01, "idle_analog_uw": 0.31}
    figures = combine(analog, logic(9.0), idle, logic(0.7, clock=0.5))
    assert figures["total_uw"] == pytest.approx(13.0)
    assert figures["idle_uw"] == pytest.approx(1.01)
    assert figures["idle_logic_uw"] == pytest.approx(0.7)
    assert figures["idle_logic_clock_uw"] == pytest.approx(0.5)
    assert figures["energy_pj"] == pytest.approx((13.0 - 1.01) * 5)
    assert figures["rate_200k_uw"] == pytest.approx(figures["total_uw"])
    assert figures["rate_1k_uw"] == pytest.approx(1.01 + (13.0 - 1.01) / 200)
    assert figures["rate_100_uw"] < figures["rate_1k_uw"] < figures["rate_10k_uw"] < figures["rate_100k_uw"]


def test_idle_needs_both_parts():
    analog = {"vdd_uw": 3.0, "vref_uw": 1.0, "analog_uw": 4.0, "rate_ksps": 200.0}
    idle = {"idle_vdd_uw": 0.3, "idle_vref_uw": 0.01, "idle_analog_uw": 0.31}
    with pytest.raises(MeasureError):
        combine(analog, logic(9.0), idle, None)
    with pytest.raises(MeasureError):
        combine(analog, logic(9.0), None, logic(0.7))


def test_targets_met_and_missed():
    lines = target_lines({"logic_uw": 14.9, "idle_uw": 2.1, "rate_1k_uw": 2.5})
    assert lines[0].endswith("met") and "15" in lines[0]
    assert lines[1].endswith("missed")
    assert lines[2].endswith(", met")
    with pytest.raises(MeasureError):
        target_lines({"logic_uw": 14.9, "idle_uw": 1.0})


def test_measured_rate_against_the_line():
    lines = line_lines({"idle_uw": 1.0, "energy_pj": 100.0}, {"rate_ksps": 100.0, "analog_uw": 3.0,
                                                              "logic_uw": 9.0, "total_uw": 12.0})
    assert "computed at 100 kS/s: 11 uW" in lines[1]
    assert "+1 uW" in lines[2]


def write_power_run(folder, columns, names):
    with open(folder / "power.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(columns["time"][::10], *(columns[name][::10] for name in names)):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    (folder / "power.count").write_text("conversions = 8\n")
    (folder / "power.idle").write_text("idle_clocks = 16\n")


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_power_run_with_bad_columns_fails(tmp_path, monkeypatch, broken):
    columns = idle_record(12, constant(10e-6), constant(1e-6))
    names = ["v(vdd)", "v(vref)", "i(vmeter_vdd)", "i(vmeter_vref)", "v(xadc.smp)", "v(xadc.clkc)", "v(dv)", "v(clk)"]
    if broken == "missing":
        names.remove("v(clk)")
    write_power_run(tmp_path, columns, names)
    if broken == "garbled":
        lines = (tmp_path / "power.txt").read_text().splitlines()
        lines[100] = lines[100].replace(lines[100].split()[3], "nan", 1)
        (tmp_path / "power.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError):
        main([])


def test_line_from_logs(tmp_path, capsys):
    power_log = tmp_path / "power.log"
    rate_log = tmp_path / "rate.log"
    power_log.write_text("idle_uw = 1.0\nenergy_pj = 100\ntotal_uw = 21\n")
    rate_log.write_text("rate_ksps = 100\nanalog_uw = 3\nlogic_uw = 9\ntotal_uw = 12\n")
    main(["line", str(power_log), str(rate_log)])
    assert "measured less computed: +1 uW" in capsys.readouterr().out
    rate_log.write_text("rate_ksps = 100\nanalog_uw = 3\nlogic_uw = 9\n")
    with pytest.raises(MeasureError):
        main(["line", str(power_log), str(rate_log)])
    rate_log.write_text("rate_ksps = 100\nanalog_uw = 3\nlogic_uw = 9\ntotal_uw = twelve\n")
    with pytest.raises(MeasureError):
        main(["line", str(power_log), str(rate_log)])


def test_narrow_spikes_count_in_full():
    # 1 mA every 5 us on a time axis as a simulator writes it, 0.5 ns apart and fine around each
    # spike. Its samples hold 0.2 ns flat with 10 ps edges, 0.21 pC a conversion, 75.6 nW from 1.8 V.
    coarse = np.arange(0, 12 * PERIOD, 0.5e-9)
    spikes = np.concatenate([start + np.array([0.1, 0.11, 0.31, 0.32]) * 1e-9
                             for start in np.arange(0, 12 * PERIOD, PERIOD)])
    time = np.unique(np.concatenate([coarse, spikes]))
    phase = time % PERIOD
    current = np.where((phase > 0.105e-9) & (phase < 0.315e-9), 1e-3, 0.0)
    voltage = np.full_like(time, 1.8)
    assert average_power(time, voltage, current, 2e-6, 2e-6 + 8 * PERIOD) * 1e9 == pytest.approx(75.6, rel=1e-3)
