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
