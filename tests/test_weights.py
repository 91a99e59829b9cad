# ==============================================================================
# test_weights.py - weight estimate from test-mode pairs
# ==============================================================================

import numpy as np
import pytest

import sar
import weights
from weight_bench import convert

ORDER = (False, True, True, False)


def halves_of(true, amplitude=483.0, pairs=256, noise=0.0, seed=1, periods=1.0, phase=0.0, order=ORDER):
    """Ideal test-mode halves of every code under a sine spanning the given periods a code."""
    generator = np.random.default_rng(seed)
    halves = []
    for code in range(1, 13):
        measured = weights.measured_cap(code)
        skip = (0,) if code == weights.SPLIT_CODE else ()
        for index in range(2 * pairs):
            negative = order[index % len(order)]
            angle = 2 * np.pi * periods * index / (2 * pairs) + phase
            x = amplitude * np.sin(angle) + noise * generator.standard_normal()
            residue = x - true[measured] if negative else x + true[measured]
            halves.append((code, negative, convert(residue, true, skip)))
    return halves


def scaled(values):
    return np.asarray(values) * sar.NOMINAL_WEIGHTS.sum() / np.sum(values)


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

def test_pairs_follow_the_halves_in_both_orders():
    plus, minus = np.ones(12, int), np.zeros(12, int)
    halves = [(0, False, plus), (3, False, plus), (3, True, minus), (3, True, minus), (3, False, plus), (5, True, minus)]
    pairs = weights.pairs_from_halves(halves)
    assert [code for code, _, _ in pairs] == [3, 3]
    for _, first, second in pairs:
        assert first.sum() == 12 and second.sum() == 0


def test_pair_of_one_sign_fails():
    bits = np.ones(12, int)
    with pytest.raises(ValueError):
        weights.pairs_from_halves([(4, False, bits), (4, False, bits)])


def test_unknown_code_fails():
    with pytest.raises(ValueError):
        weights.pairs_from_halves([(13, False, np.ones(12, int))])


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def test_nominal_array_reads_nominal():
    found = weights.estimate(weights.pairs_from_halves(halves_of(sar.NOMINAL_WEIGHTS)))
    assert found.weights == pytest.approx(sar.NOMINAL_WEIGHTS, abs=0.05)


def test_c1_four_lsb_heavy_is_recovered():
    true = sar.NOMINAL_WEIGHTS.astype(float).copy()
    true[0] += 4
    found = weights.estimate(weights.pairs_from_halves(halves_of(true)))
    assert found.weights == pytest.approx(scaled(true), abs=0.1)
    # one pass alone recovers only part of it
    assert found.passes > 2


def test_light_and_heavy_capacitors_keep_their_sign():
    true = sar.NOMINAL_WEIGHTS.astype(float).copy()
    true[2] -= 1.5
    true[7] += 0.75
    found = weights.estimate(weights.pairs_from_halves(halves_of(true)))
    error = found.weights - sar.NOMINAL_WEIGHTS
    assert error == pytest.approx(scaled(true) - sar.NOMINAL_WEIGHTS, abs=0.15)
    assert error[2] < -1.2 and error[7] > 0.6


def test_gain_does_not_move_the_weights():
    true = 0.97 * sar.NOMINAL_WEIGHTS.astype(float)
    true[4] += 1.0
    found = weights.estimate(weights.pairs_from_halves(halves_of(true, noise=0.3)))
    assert found.weights == pytest.approx(scaled(true), abs=0.1)


def test_drawn_array_is_read_to_a_few_hundredths():
    # redrawn array at tt, with comparator and sampling noise of about 0.13 LSB
    true = np.array([186.441, 108.764, 62.168, 46.618, 31.077, 31.075, 15.546, 7.760, 3.886, 1.940, 0.973])
    found = weights.estimate(weights.pairs_from_halves(halves_of(true, noise=0.13)))
    error = found.weights - scaled(true)
    assert np.max(np.abs(error)) < 0.05
    assert np.max(np.abs(error[7:])) < 0.02


def test_half_period_record_keeps_no_slope_bias():
    # trough to crest: + - - + cancels the slope between pairs, + - alone leaves it
    true = sar.NOMINAL_WEIGHTS.astype(float).copy()
    true[0] += 4
    half_period = dict(amplitude=400.0, periods=0.5, phase=-np.pi / 2)
    found = weights.estimate(weights.pairs_from_halves(halves_of(true, **half_period)))
    assert found.weights == pytest.approx(scaled(true), abs=0.1)
    biased = weights.estimate(weights.pairs_from_halves(halves_of(true, order=(False, True), **half_period)))
    assert np.max(np.abs(biased.weights - scaled(true))) > 0.3


def test_pairs_out_of_reach_are_dropped_and_counted():
    found = weights.estimate(weights.pairs_from_halves(halves_of(sar.NOMINAL_WEIGHTS)))
    # C1 held at VCM leaves 319.5 LSB of reach, so most code-12 pairs leave it
    assert found.dropped[12] > found.kept[12] > 0
    assert found.dropped[11] == 0 and found.kept[11] == 256


def test_no_pair_for_a_capacitor_fails():
    halves = [half for half in halves_of(sar.NOMINAL_WEIGHTS, pairs=8) if half[0] != 5]
    with pytest.raises(ValueError):
        weights.estimate(weights.pairs_from_halves(halves))


def test_garbled_pair_fails():
    with pytest.raises(ValueError):
        weights.estimate([(2, np.array([1, 0, 2, 0, 1, 0, 1, 0, 1, 0, 1, 0]), np.zeros(12, int))])
    with pytest.raises(ValueError):
        weights.estimate([(2, np.ones(11, int), np.zeros(11, int))])
