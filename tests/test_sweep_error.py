# ==============================================================================
# test_sweep_error.py - ideal conversion error and scaled weight error
# ==============================================================================

import subprocess
import sys

import numpy as np
import pytest

import sar
import sweep_error

NOMINAL = sar.NOMINAL_WEIGHTS
SCRIPT  = sweep_error.__file__


def with_changes(changes, gain=1.0):
    """Nominal weights times gain, with LSB amounts added at capacitors (1 for C1)."""
    weights = NOMINAL.copy()
    for k, amount in changes.items():
        weights[k - 1] += amount
    return gain * weights


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def test_sweep_spans_the_limit_in_fine_steps():
    inputs = sweep_error.sweep()
    assert inputs[0] == pytest.approx(-0.93 / sar.LSB)
    assert inputs[-1] == pytest.approx(0.93 / sar.LSB)
    assert np.max(np.diff(inputs)) <= 1 / 16


@pytest.mark.parametrize("limit, step", [(0.0, 1 / 16), (0.93, 0.0), (0.93, float("nan"))])
def test_sweep_needs_a_limit_and_a_step(limit, step):
    with pytest.raises(ValueError):
        sweep_error.sweep(limit, step)


# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

def test_nominal_weights_leave_half_an_lsb():
    assert sweep_error.code_error(NOMINAL) == pytest.approx(0.5, abs=1 / 16)


def test_a_common_gain_is_fitted_out():
    assert sweep_error.code_error(with_changes({}, gain=0.97)) == pytest.approx(0.5, abs=1 / 16)


@pytest.mark.parametrize("amount", [1.0, -1.0])
def test_c7_off_by_one_lsb_adds_one_lsb(amount):
    # a binary step off by d shifts every code on one side of its decision by d
    assert sweep_error.code_error(with_changes({7: amount})) == pytest.approx(1.5, abs=0.1)


def test_drawn_weights_before_the_redraw():
    # the extracted array at tt before its redraw, with its 8% heavy LSB side
    drawn = [185.85, 108.21, 62.674, 46.494, 31.132, 30.858, 15.511, 8.4083, 4.2295, 2.104, 1.0759]
    assert sweep_error.code_error(drawn) > 2.5


def test_input_order_does_not_move_the_worst():
    weights = with_changes({7: 1.0})
    inputs = sweep_error.sweep(step_lsb=1 / 4)
    assert sweep_error.code_error(weights, inputs) == pytest.approx(sweep_error.code_error(weights, inputs[::-1]))


@pytest.mark.parametrize("weights", [NOMINAL[:10], np.append(NOMINAL, 0.5), with_changes({9: float("nan")}),
                                     with_changes({11: -2.0}), [[192, 112]]])
def test_garbled_weights_fail(weights):
    with pytest.raises(ValueError):
        sweep_error.code_error(weights)


# ------------------------------------------------------------------------------
# Weight error at the least-squares scale
# ------------------------------------------------------------------------------

def test_a_scaled_nominal_set_has_no_error():
    assert sweep_error.weight_error(with_changes({}, gain=1.03)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("changes", [{4: 0.6, 5: -0.45, 6: -0.45}, {6: 0.6, 4: -0.2, 3: -0.15}])
def test_worst_of_unequal_changes_in_either_order(changes):
    # each set is orthogonal to the nominal weights, so the fitted scale stays 1
    assert sweep_error.weight_error(with_changes(changes, gain=0.97)) == pytest.approx(0.6, abs=0.005)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_script_prints_both_figures():
    done = subprocess.run([sys.executable, SCRIPT, *map(str, with_changes({7: 1.0}))], capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["sweep_error_lsb"]) == pytest.approx(1.5, abs=0.1)
    assert float(figures["weight_error_lsb"]) > 0.9


@pytest.mark.parametrize("arguments", [[], ["192", "112"], [*map(str, NOMINAL[:10]), "one"]])
def test_script_fails_on_missing_or_garbled_weights(arguments):
    done = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert "sweep_error:" in done.stderr
