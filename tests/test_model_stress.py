import numpy as np
import pytest

from model import stress

UNIT = 10e-15
BRIDGE = 2 * UNIT
NODE = 63 * UNIT
OTHER = 25e-15


def ideal_side():
    """CT and couplings of an array with a bridge of two units and no parasitic on its bridge node."""
    reach = BRIDGE / (BRIDGE + NODE)
    coupling = [units * UNIT * (reach if index < 5 else 1) for index, units in enumerate(stress.UNITS)]
    total = 63 * UNIT + OTHER + BRIDGE * NODE / (BRIDGE + NODE)
    return total, coupling


NO_ERRORS = np.zeros(len(stress.UNITS) + 2)


def test_no_parasitic_and_no_mismatch_leave_the_array_alone():
    total, coupling = ideal_side()
    new_total, new_coupling, parasitic = stress.stressed_side(total, coupling, 0.0, NO_ERRORS)
    assert new_total == pytest.approx(total, rel=1e-12)
    assert new_coupling == pytest.approx(coupling, rel=1e-12)
    assert parasitic == 0


def test_bridge_node_parasitic_scales_the_lsb_capacitors():
    total, coupling = ideal_side()
    new_total, new_coupling, parasitic = stress.stressed_side(total, coupling, 0.2, NO_ERRORS)

    # 20% of the 63-unit LSB array is 126 fF, so the bridge node goes from 630 to 756 fF
    assert parasitic == pytest.approx(126e-15)
    scale = (20 + 630) / (20 + 756)
    assert scale == pytest.approx(0.8376, abs=1e-4)
    assert np.array(new_coupling[:5]) / coupling[:5] == pytest.approx([scale] * 5, rel=1e-9)
    assert new_coupling[5:] == pytest.approx(coupling[5:], rel=1e-12)

    # CT grows by the change of the bridge in series with its node, 0.0999 fF
    assert new_total - total == pytest.approx(20e-15 * (756 / 776 - 630 / 650), rel=1e-6)
    assert new_total - total == pytest.approx(0.0999e-15, rel=1e-3)


def test_an_msb_capacitor_error_moves_its_coupling_and_ct_alike():
    total, coupling = ideal_side()
    errors = NO_ERRORS.copy()
    errors[10] = 0.01
    new_total, new_coupling, _ = stress.stressed_side(total, coupling, 0.0, errors)
    assert new_coupling[10] == pytest.approx(1.01 * coupling[10])
    assert new_total - total == pytest.approx(0.01 * coupling[10])
    assert new_coupling[:10] == pytest.approx(coupling[:10], rel=1e-12)


def test_a_larger_bridge_lifts_every_lsb_capacitor():
    total, coupling = ideal_side()
    errors = NO_ERRORS.copy()
    errors[11] = 0.01
    _, new_coupling, _ = stress.stressed_side(total, coupling, 0.0, errors)
    bridge = 1.01 * BRIDGE
    scale = bridge / (bridge + NODE) * (BRIDGE + NODE) / BRIDGE
    assert np.array(new_coupling[:5]) / coupling[:5] == pytest.approx([scale] * 5, rel=1e-9)


def test_the_same_seed_draws_the_same_array():
    assert stress.draw(7, "p") == pytest.approx(stress.draw(7, "p"), abs=0)
    assert not np.allclose(stress.draw(7, "p"), stress.draw(8, "p"))
    assert not np.allclose(stress.draw(7, "p"), stress.draw(7, "n"))


def test_each_capacitor_draws_its_own_sigma():
    draws = np.array([stress.draw(seed, side) for seed in range(2000) for side in stress.SIDES])
    units = np.array(stress.UNITS + (stress.BRIDGE_UNITS, stress.TERMINATION_UNITS))
    assert draws.std(axis=0) == pytest.approx(0.01 / np.sqrt(units), rel=0.06)
    # p and n of one seed are independent
    p, n = draws[0::2, 10], draws[1::2, 10]
    assert abs(np.corrcoef(p, n)[0, 1]) < 0.1


def test_both_sides_of_the_array_are_stressed():
    total, coupling = ideal_side()
    cdac = {side: {"total": total, "coupling": coupling, "range_cap": 30e-15} for side in "pn"}
    cdac["gain"] = 0.97
    array, parasitics = stress.stressed_array(cdac, 1)
    assert parasitics == pytest.approx({"p": 126e-15, "n": 126e-15})
    assert array["gain"] == 0.97 and array["p"]["range_cap"] == 30e-15
    assert array["p"]["coupling"] != array["n"]["coupling"]
    assert cdac["p"]["coupling"] == coupling


@pytest.mark.parametrize("change", [
    lambda total, coupling: (total, coupling[:10]),
    lambda total, coupling: (total, coupling[:4] + [-coupling[4]] + coupling[5:]),
    lambda total, coupling: (total, coupling[:4] + [float("nan")] + coupling[5:]),
    lambda total, coupling: (total, ["x"] * 11),
    lambda total, coupling: (0.5 * total, coupling),
    lambda total, coupling: ("big", coupling),
    lambda total, coupling: (total, [value * 40 for value in coupling[:5]] + coupling[5:]),
])
def test_a_garbled_array_is_refused(change):
    with pytest.raises(stress.StressError):
        stress.stressed_side(*change(*ideal_side()), 0.2, NO_ERRORS)


def test_garbled_settings_are_refused():
    total, coupling = ideal_side()
    with pytest.raises(stress.StressError):
        stress.stressed_side(total, coupling, -0.1, NO_ERRORS)
    with pytest.raises(stress.StressError):
        stress.stressed_side(total, coupling, 0.2, NO_ERRORS[:11])
    with pytest.raises(stress.StressError):
        stress.draw(-1, "p")
    with pytest.raises(stress.StressError):
        stress.draw(1, "q")
    with pytest.raises(stress.StressError):
        stress.stressed_array({"p": {"total": total}}, 1)
