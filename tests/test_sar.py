# ==============================================================================
# test_sar.py - reconstruction, fit and waveform helpers
# ==============================================================================

import numpy as np
import pytest

import sar


def bits_of(text):
    return np.array([int(char) for char in text])


# ------------------------------------------------------------------------------
# Reconstruction
# ------------------------------------------------------------------------------

def test_end_codes_are_full_scale():
    assert sar.reconstruct(bits_of("111111111111")) == 511.5
    assert sar.reconstruct(bits_of("000000000000")) == -511.5


def test_known_code_and_sign():
    # first decision high, the rest low: 192 - (511 - 192) - 0.5
    assert sar.reconstruct(bits_of("100000000000")) == pytest.approx(-127.5)
    # inverting every decision flips the sign
    assert sar.reconstruct(bits_of("011111111111")) == pytest.approx(127.5)


def test_given_weights_are_used():
    weights = sar.NOMINAL_WEIGHTS.copy()
    weights[0] = 2 * weights[0]
    assert sar.reconstruct(bits_of("100000000000"), weights) == pytest.approx(-127.5 + 192)


def test_garbled_decisions_fail():
    with pytest.raises(ValueError):
        sar.reconstruct(bits_of("10000000000"))
    with pytest.raises(ValueError):
        sar.reconstruct(np.array([2] + [0] * 11))
    with pytest.raises(ValueError):
        sar.reconstruct(bits_of("100000000000"), sar.NOMINAL_WEIGHTS[:10])


# ------------------------------------------------------------------------------
# Best fit
# ------------------------------------------------------------------------------

def test_gain_and_offset_are_removed():
    ideal = np.linspace(-400, 400, 8)
    worst, gain, offset = sar.best_fit_error(0.97 * ideal + 3.0, ideal)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.97)
    assert offset == pytest.approx(3.0)


def test_worst_is_found_in_either_order():
    ideal = np.linspace(-400, 400, 8)
    bumps = np.zeros(8)
    bumps[2], bumps[5] = 1.5, -0.5
    forward = sar.best_fit_error(ideal + bumps, ideal)[0]
    backward = sar.best_fit_error(ideal[::-1] + bumps[::-1], ideal[::-1])[0]
    assert forward == pytest.approx(backward)
    assert 1.0 < forward < 1.5
    swapped = bumps.copy()
    swapped[2], swapped[5] = -0.5, 1.5
    assert sar.best_fit_error(ideal + swapped, ideal)[0] == pytest.approx(forward)


def test_fit_needs_matching_finite_values():
    with pytest.raises(ValueError):
        sar.best_fit_error([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        sar.best_fit_error([1, np.nan, 3], [1, 2, 3])


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_crossings_know_their_edge():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 1.0, 0.0)
    assert sar.crossings(time, square, 0.5, rising=False) == pytest.approx([0.995, 2.995])
    assert sar.crossings(time, square, 0.5, rising=True) == pytest.approx([1.995, 3.995])


def test_mean_over_a_window():
    time = np.linspace(0, 1, 101)
    assert sar.mean_over(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert sar.mean_over(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        sar.mean_over(time, time, 0.5, 1.5)


def test_wrdata_columns_are_checked(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1 2\n")
    assert sar.read_wrdata(good, ["v(a)"])["v(a)"] == pytest.approx([1, 2])
    with pytest.raises(ValueError):
        sar.read_wrdata(good, ["v(b)"])
    short = tmp_path / "short.dat"
    short.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        sar.read_wrdata(short, ["v(a)"])
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError):
        sar.read_wrdata(empty, ["v(a)"])


# ------------------------------------------------------------------------------
# Input scale
# ------------------------------------------------------------------------------

def test_input_scale_takes_c4_off():
    # C4's 48 LSB of a 1.0 V step: 48 / 512 of a volt moved on its plates
    assert sar.input_scale(sar.NOMINAL_WEIGHTS, 1.0) == pytest.approx(1 - 48 / 512)
    assert sar.input_scale(sar.NOMINAL_WEIGHTS, 0.5) == pytest.approx(1 - 96 / 512)
    weights = sar.NOMINAL_WEIGHTS.copy()
    weights[2] = 0.0
    assert sar.input_scale(weights, 1.0) == pytest.approx(1 - 48 / 512)


def test_input_scale_needs_eleven_weights_and_a_step():
    with pytest.raises(ValueError):
        sar.input_scale(sar.NOMINAL_WEIGHTS[:10], 1.0)
    with pytest.raises(ValueError):
        sar.input_scale(sar.NOMINAL_WEIGHTS, 0.0)
