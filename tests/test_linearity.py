# ==============================================================================
# test_linearity.py - output codes and code-density DNL and INL
# ==============================================================================

import numpy as np
import pytest

import linearity
import sar
from weight_bench import convert


def ramp_through(transitions, step=1 / 256):
    """Codes of an ideal ramp through the given lower transitions of codes 0 to 1023."""
    ramp = np.arange(-2.0, transitions[-1] + 3.0, step)
    return np.searchsorted(transitions, ramp, side="right") - 1


def test_ideal_quantiser_is_flat():
    output = ramp_through(np.arange(1024.0))
    dnl, inl = linearity.ramp_density(np.clip(output, 0, 1023), 1, 1022)
    assert np.max(np.abs(dnl)) < 0.01 and np.max(np.abs(inl)) < 0.01


def test_set_code_widths_in_both_orders():
    widths = np.ones(1024)
    widths[300], widths[301] = 1.5, 0.5
    widths[700], widths[701] = 0.5, 1.5
    output = ramp_through(np.concatenate(([0.0], np.cumsum(widths)[:-1])))
    dnl, inl = linearity.ramp_density(np.clip(output, 0, 1023), 1, 1022)
    assert dnl[299] == pytest.approx(0.5, abs=0.02) and dnl[300] == pytest.approx(-0.5, abs=0.02)
    assert dnl[699] == pytest.approx(-0.5, abs=0.02) and dnl[700] == pytest.approx(0.5, abs=0.02)
    # the wide code pushes the next transition up by half an LSB, the narrow one down
    assert inl[300] == pytest.approx(0.5, abs=0.05) and inl[700] == pytest.approx(-0.5, abs=0.05)


def test_missing_code_reads_minus_one():
    widths = np.ones(1024)
    widths[500], widths[501] = 0.0, 2.0
    output = ramp_through(np.concatenate(([0.0], np.cumsum(widths)[:-1])))
    dnl, _ = linearity.ramp_density(np.clip(output, 0, 1023), 1, 1022)
    assert dnl[499] == pytest.approx(-1.0) and dnl[500] == pytest.approx(1.0, abs=0.02)


def test_codes_of_a_sar_conversion():
    bits = np.array([convert(x, sar.NOMINAL_WEIGHTS) for x in (-600.0, -0.4, 0.4, 200.2, 600.0)])
    assert list(linearity.codes(bits)) == [0, 511, 512, 712, 1023]
    # the measured weights are scaled to the nominal sum first
    assert list(linearity.codes(bits, 2 * sar.NOMINAL_WEIGHTS)) == [0, 511, 512, 712, 1023]


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        linearity.ramp_density(np.arange(100, 200), 1, 1022)
    with pytest.raises(ValueError):
        linearity.ramp_density(np.array([0.5, 1.5]), 1, 1022)
    with pytest.raises(ValueError):
        linearity.codes(np.ones((2, 12), int), np.ones(10))


# ------------------------------------------------------------------------------
# Code boundaries from stored weights
# ------------------------------------------------------------------------------

def ideal_ramp(weights, step=1 / 16, limit=500):
    """Decisions of ideal conversions of a fine ramp on the weights."""
    residue = np.arange(-limit, limit, step) + step / 2
    bits = []
    for weight in linearity.scaled(weights):
        bit = residue > 0
        bits.append(bit)
        residue = residue - np.where(bit, weight, -weight)
    bits.append(residue > 0)
    return np.stack(bits, axis=1).astype(int)


def worst_density(output):
    dnl, inl = linearity.ramp_density(output, int(output.min()) + 1, int(output.max()) - 1)
    return np.max(np.abs(dnl)), np.max(np.abs(inl))


def test_nominal_boundaries_are_whole_values():
    bounds = linearity.boundaries(sar.NOMINAL_WEIGHTS)
    assert np.array_equal(bounds, np.arange(1, 1024) - 512.0)
    assert np.array_equal(linearity.boundaries(3 * sar.NOMINAL_WEIGHTS), bounds)
    bits = ideal_ramp(sar.NOMINAL_WEIGHTS)
    assert np.array_equal(linearity.codes(bits, sar.NOMINAL_WEIGHTS, bounds), linearity.codes(bits))


def test_ideal_values_follow_the_scalar_conversion():
    weights = sar.NOMINAL_WEIGHTS + np.array([0.4, -0.3, 0.2, 0, 0, 0.1, 0, 0, 0, 0, 0])
    inputs = np.array([-333.3, -12.6, 0.2, 47.9, 401.1])
    expected = [sar.reconstruct(convert(x, weights), weights) for x in inputs]
    assert np.allclose(linearity.ideal_values(inputs, weights), expected)


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_boundaries_remove_the_missing_code_of_an_off_weight(shift):
    # C4 off by 0.3 LSB either way puts a run of values within reach of a whole value:
    # whole-value boundaries then drop a code beside a doubled one
    weights = sar.NOMINAL_WEIGHTS.copy()
    weights[3] += shift
    bits = ideal_ramp(weights)
    dnl_whole, _ = worst_density(linearity.codes(bits, weights))
    dnl, inl = worst_density(linearity.codes(bits, weights, linearity.boundaries(weights)))
    assert dnl_whole >= 0.9
    assert dnl <= 0.35 and inl <= 0.45


def test_boundaries_keep_the_place_of_every_code():
    # C6 0.3 LSB heavy: the boundaries must not trade the missing code for a drift
    weights = sar.NOMINAL_WEIGHTS.copy()
    weights[5] += 0.3
    bounds = linearity.boundaries(weights)
    assert np.max(np.abs(bounds - (np.arange(1, 1024) - 512))) < 1.0
    dnl, inl = worst_density(linearity.codes(ideal_ramp(weights), weights, bounds))
    assert dnl <= 0.35 and inl <= 0.4


def test_garbled_boundaries_fail():
    bits = ideal_ramp(sar.NOMINAL_WEIGHTS)[:10]
    with pytest.raises(ValueError):
        linearity.codes(bits, sar.NOMINAL_WEIGHTS, np.arange(1000.0))
    with pytest.raises(ValueError):
        linearity.codes(bits, sar.NOMINAL_WEIGHTS, np.zeros(1023))
    with pytest.raises(ValueError):
        linearity.boundaries(np.full(11, np.nan))
    with pytest.raises(ValueError):
        linearity.boundaries(sar.NOMINAL_WEIGHTS[:10])


def test_boundaries_on_a_widely_mismatched_array():
    # weights measured by the model bench on an array with every unit's mismatch drawn four
    # times the kit's: whole-value boundaries miss codes along the whole range
    weights = np.array([192.100, 111.918, 64.013, 47.743, 32.148, 31.965, 16.059, 8.082, 3.983, 2.005, 0.985])
    bits = ideal_ramp(weights)
    dnl_whole, _ = worst_density(linearity.codes(bits, weights))
    dnl, inl = worst_density(linearity.codes(bits, weights, linearity.boundaries(weights)))
    assert dnl_whole >= 0.9
    assert dnl <= 0.5 and inl <= 0.9


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_boundaries_leave_a_well_matched_array_alone(shift):
    # C5 0.1 LSB off: whole-value boundaries give 0.125 LSB, and so must the table
    weights = sar.NOMINAL_WEIGHTS.copy()
    weights[4] += shift
    bits = ideal_ramp(weights)
    dnl, inl = worst_density(linearity.codes(bits, weights, linearity.boundaries(weights)))
    assert dnl <= 0.15 and inl <= 0.16
