import numpy as np
import pytest

from measure.converter import DOUT, conversions, evaluate, ideal_code
from measure.waveform import MeasureError

VDD = 1.8
VREF = 1.5
PERIOD = 5e-6


IDLE = 20e-6


def start_of(conversion, idle):
    """Start of a synthetic conversion; idle holds (first conversion after a gap, gap in seconds)."""
    return conversion * PERIOD + sum(gap for first, gap in idle if conversion >= first)


def decision_instant(conversion, decision, idle):
    """Rising clkc edge of decision D(decision) in a synthetic conversion."""
    return start_of(conversion, idle) + 1.875e-6 + (11 - decision) * 250e-9


def record(items, mid=(0.4, 1.2), spike=None, dips=None, clocks=12, idle=None, idle_clocks=0, idle_dv=False):
    """A synthetic bench record: items are (differential, code or None), one a conversion.

    idle holds (first conversion after a gap, gap in seconds), by default a 20 us gap before the
    last conversion. dips maps (conversion, decision) to a reference error in volts held for 20 ns
    from that decision's clock edge. idle_clocks and idle_dv put comparator clocks or a dv pulse
    in the gap.
    """
    idle = idle if idle is not None else [(len(items) - 1, IDLE)]
    time = np.arange(0, start_of(len(items), idle) + 2e-6, 1e-9)
    smp = np.zeros_like(time)
    clkc = np.zeros_like(time)
    vref = np.full_like(time, VREF)
    for index in range(len(items)):
        for decision in range(11, 11 - clocks, -1):
            edge = decision_instant(index, decision, idle)
            clkc[(time >= edge) & (time < edge + 125e-9)] = VDD
    gap_start = start_of(idle[0][0] - 1, idle) + PERIOD if idle else 0.0
    for number in range(idle_clocks):
        edge = gap_start + 1e-6 + number * 250e-9
        clkc[(time >= edge) & (time < edge + 125e-9)] = VDD
    for (conversion, decision), error in (dips or {}).items():
        edge = decision_instant(conversion, decision, idle)
        vref[(time >= edge - 10e-9) & (time < edge + 10e-9)] = VREF - error
    dv = np.zeros_like(time)
    if idle_dv:
        dv[(time >= gap_start + 2e-6) & (time < gap_start + 2.25e-6)] = VDD
    bits = {name: np.zeros_like(time) for name in DOUT}
    differential = np.zeros_like(time)
    for index, (value, code) in enumerate(items):
        start = start_of(index, idle)
        smp[(time >= start) & (time < start + 1.75e-6)] = VDD
        differential[time >= start] = value
        publish = start + 5e-6
        if code is not None:
            dv[(time >= publish) & (time < publish + 250e-9)] = VDD
            for position, name in enumerate(DOUT):
                level = VDD * ((code >> (9 - position)) & 1)
                bits[name][(time >= publish) & (time < publish + 4e-6)] = level
    columns = {
        "time": time,
        "v(ip_src)": 0.75 + differential / 2,
        "v(in_src)": 0.75 - differential / 2,
        "v(vref)": vref,
        "v(vref_src)": np.full_like(time, VREF),
        "v(xadc.clkc)": clkc,
        "v(vdd)": np.full_like(time, VDD),
        "v(dv)": dv,
        "v(xadc.smp)": smp,
        "v(xadc.mid_p)": np.where(time > 1e-6, mid[0], 1.5),
        "v(xadc.mid_n)": np.where(time > 1e-6, mid[1], 1.5),
    }
    if spike is not None:
        # a spike at the start of the second sampling phase, outside hold
        at = (time > PERIOD + 10e-9) & (time < PERIOD + 20e-9)
        columns["v(xadc.mid_p)"] = np.where(at, spike, columns["v(xadc.mid_p)"])
    columns.update(bits)
    return columns


def code_for(differential, error=0):
    return int(round(ideal_code(differential, VREF))) + error


def test_ideal_code_known_points():
    assert ideal_code(0.0, VREF) == 512
    assert ideal_code(1.5, VREF) == pytest.approx(1024)
    assert ideal_code(-1.5, VREF) == pytest.approx(0)
    assert ideal_code(0.3, VREF) == pytest.approx(512 + 0.3 / (3.0 / 1024))


def test_codes_and_errors():
    levels = [-1.2, 0.1, 0.9]
    items = [(levels[0], None)] + [(value, code_for(value)) for value in levels]
    items[2] = (levels[1], code_for(levels[1], error=3))
    figures = evaluate(record(items), 3)
    assert figures["first_dv"] == 0
    assert figures["code_2"] == code_for(levels[1], 3)
    assert figures["max_error_lsb"] == pytest.approx(abs(code_for(0.1, 3) - ideal_code(0.1, VREF)), abs=1e-6)
    assert 2.5 < figures["max_error_lsb"] < 3.5
    assert figures["mid_min_v"] == pytest.approx(0.4)
    assert figures["mid_max_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("errors", [(-4, 2), (2, -4)])
def test_worst_error_either_order_and_sign(errors):
    items = [(0.0, None), (0.2, code_for(0.2, errors[0])), (-0.7, code_for(-0.7, errors[1]))]
    figures = evaluate(record(items), 2)
    assert 3.5 < figures["max_error_lsb"] < 4.5
    negative = figures["error_1_lsb"] if errors[0] < 0 else figures["error_2_lsb"]
    assert negative < -3.5


def test_first_conversion_flag():
    items = [(0.0, code_for(0.0)), (0.2, code_for(0.2))]
    assert evaluate(record(items), 1)["first_dv"] == 1


def test_sign_of_input_matters():
    items = [(0.0, None), (0.5, code_for(-0.5))]
    assert evaluate(record(items), 1)["max_error_lsb"] > 300


def test_missing_code_fails():
    items = [(0.0, None), (0.2, None), (0.4, code_for(0.4))]
    with pytest.raises(MeasureError):
        evaluate(record(items), 2)


def test_wrong_count_fails():
    items = [(0.0, None), (0.2, code_for(0.2))]
    with pytest.raises(MeasureError):
        evaluate(record(items), 2)


def test_no_sampling_fails():
    columns = record([(0.0, None), (0.2, code_for(0.2))])
    columns["v(xadc.smp)"][:] = 0
    with pytest.raises(MeasureError):
        conversions(columns)


def test_bridge_node_hold_range_and_peak():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    figures = evaluate(record(items, spike=1.7), 2)
    assert figures["mid_min_v"] == pytest.approx(0.4)
    assert figures["mid_max_v"] == pytest.approx(1.2)
    assert figures["mid_headroom_v"] == pytest.approx(VDD - 1.7)
    figures = evaluate(record(items, spike=2.0), 2)
    assert figures["mid_headroom_v"] == pytest.approx(VDD - 2.0)


def test_bridge_node_low_in_hold_is_seen():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    figures = evaluate(record(items, mid=(-0.2, 1.1)), 2)
    assert figures["mid_min_v"] == pytest.approx(-0.2)
    assert figures["mid_max_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("dips", [{(1, 3): 0.5e-3, (2, 3): 0.2e-3}, {(1, 3): 0.2e-3, (2, 3): 0.5e-3}])
def test_reference_droop_worst_of_conversions(dips):
    # the second conversion follows the idle gap
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    figures = evaluate(record(items, dips=dips), 2)
    assert figures["vref_droop_d3_mv"] == pytest.approx(0.5)
    assert figures["vref_droop_d2_mv"] == pytest.approx(0.0)
    assert figures["vref_droop_d4_mv"] == pytest.approx(0.0)
    assert figures["vref_droop_lsb"] == pytest.approx(0.5e-3 / (3.0 / 1024))


def test_reference_droop_keeps_sign_and_order_of_decisions():
    items = [(0.0, None), (0.2, code_for(0.2))]
    figures = evaluate(record(items, dips={(1, 11): -0.3e-3, (1, 0): 0.1e-3}), 1)
    assert figures["vref_droop_d11_mv"] == pytest.approx(-0.3)
    assert figures["vref_droop_d0_mv"] == pytest.approx(0.1)
    assert figures["vref_droop_lsb"] == pytest.approx(0.3e-3 / (3.0 / 1024))


def test_missing_comparator_clock_fails():
    items = [(0.0, None), (0.2, code_for(0.2))]
    with pytest.raises(MeasureError):
        evaluate(record(items, clocks=11), 1)


LEVELS = [-1.2, -0.4, 0.1, 0.7]


@pytest.mark.parametrize("first", [2, 4])
def test_levels_follow_the_gap(first):
    items = [(LEVELS[0], None)] + [(value, code_for(value)) for value in LEVELS]
    items[first] = (LEVELS[first - 1], code_for(LEVELS[first - 1], error=-2))
    figures = evaluate(record(items, idle=[(first, IDLE)]), len(LEVELS))
    assert figures["idle_level"] == first
    assert figures["idle_gap_us"] == pytest.approx(20.0)
    assert figures["idle_error_lsb"] == pytest.approx(figures[f"error_{first}_lsb"])
    assert -2.5 < figures["idle_error_lsb"] < -1.5
    for number, value in enumerate(LEVELS, start=1):
        assert figures[f"code_{number}"] == code_for(value, -2 if number == first else 0)


def test_longer_gap_is_measured():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    figures = evaluate(record(items, idle=[(2, 31.25e-6)]), 2)
    assert figures["idle_level"] == 2
    assert figures["idle_gap_us"] == pytest.approx(31.25)


def test_record_without_gap_fails():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    with pytest.raises(MeasureError, match="0 idle gaps"):
        evaluate(record(items, idle=[]), 2)


def test_two_gaps_fail():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3)), (0.5, code_for(0.5))]
    with pytest.raises(MeasureError, match="2 idle gaps"):
        evaluate(record(items, idle=[(2, IDLE), (3, IDLE)]), 3)


def test_short_gap_fails():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    with pytest.raises(MeasureError, match="shorter"):
        evaluate(record(items, idle=[(2, 10e-6)]), 2)


def test_spacing_off_the_clock_fails():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    with pytest.raises(MeasureError, match="whole clocks"):
        evaluate(record(items, idle=[(2, 20.1e-6)]), 2)


def test_conversion_started_early_fails():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    with pytest.raises(MeasureError, match="less than"):
        evaluate(record(items, idle=[(2, -1e-6)]), 2)


def test_comparator_clocked_in_idle_fails():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    with pytest.raises(MeasureError, match="comparator clocks"):
        evaluate(record(items, idle_clocks=2), 2)


def test_second_dv_in_idle_fails():
    items = [(0.0, None), (0.2, code_for(0.2)), (-0.3, code_for(-0.3))]
    with pytest.raises(MeasureError, match="two dv pulses"):
        evaluate(record(items, idle_dv=True), 2)
