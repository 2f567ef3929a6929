import numpy as np
import pytest

from measure.cdac_hold import LEVELS, hold_figures, parse_held
from measure.waveform import MeasureError


def log_text(values):
    lines = ["Circuit: hold transfer"]
    lines += [f"held_{index}            =  {value:.6e}" for index, value in enumerate(values)]
    lines += [f"held_{index} = {value:.11e}" for index, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_straight_line_has_no_bend():
    held = [0.97 * level + 0.001 for level in LEVELS]
    figures = hold_figures(LEVELS, held)
    assert figures["bend_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_large"] == pytest.approx(0.97, rel=1e-9)
    assert figures["gain_small"] == pytest.approx(0.97, rel=1e-9)


def test_known_cubic_bend():
    levels = np.array(LEVELS)
    held = 0.97 * levels - 0.002 * levels ** 3
    slope, offset = np.polyfit(levels, held, 1)
    expected = 1000 * np.max(np.abs(held - slope * levels - offset))
    figures = hold_figures(LEVELS, held)
    assert figures["bend_mv"] == pytest.approx(expected, rel=1e-9)
    assert 0.5 < figures["bend_mv"] < 1.5
    assert figures["gain_small"] == pytest.approx(0.97 - 0.002 * 0.05 ** 2, rel=1e-9)
    assert figures["gain_large"] < figures["gain_small"]


@pytest.mark.parametrize("index", [0, 7])
def test_single_error_found_at_either_end(index):
    held = [0.97 * level for level in LEVELS]
    held[index] += 0.004
    assert hold_figures(LEVELS, held)["bend_mv"] > 2.0


def test_sign_of_the_gain():
    held = [-0.97 * level for level in LEVELS]
    assert hold_figures(LEVELS, held)["gain_small"] == pytest.approx(-0.97, rel=1e-9)


def test_parse_takes_the_precise_print():
    values = [0.97 * level + 1.234567891e-7 for level in LEVELS]
    assert parse_held(log_text(values)) == pytest.approx(values, rel=1e-10)


@pytest.mark.parametrize("damage", ["missing", "word", "nan", "empty"])
def test_garbled_log_fails(damage):
    text = log_text([0.97 * level for level in LEVELS])
    if damage == "missing":
        text = text.replace("held_5", "held_x")
    elif damage == "word":
        text = text.replace("held_2 = ", "held_2 = volts")
    elif damage == "nan":
        text = text.replace("held_3 = ", "held_3 = nan #")
        text = text.replace("held_3            =  ", "held_3 = nan #")
    else:
        text = ""
    with pytest.raises(MeasureError):
        parse_held(text)


def test_too_few_levels_fail():
    with pytest.raises(MeasureError):
        hold_figures([0.1, 0.2], [0.1, 0.2])
