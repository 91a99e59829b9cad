# ==============================================================================
# sweep_error.py - ideal conversion error of a CDAC weight set
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sar  # noqa: E402
from weight_bench import convert  # noqa: E402

SWEEP_V  = 0.93
STEP_LSB = 1 / 16


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def checked(weights):
    """The eleven weights as an array; each must be finite and positive."""
    weights = np.asarray(weights, float)
    if weights.shape != sar.NOMINAL_WEIGHTS.shape or not np.isfinite(weights).all() or (weights <= 0).any():
        raise ValueError(f"need {sar.NOMINAL_WEIGHTS.size} finite positive weights, got {np.ravel(weights).tolist()}")
    return weights


def sweep(limit_v=SWEEP_V, step_lsb=STEP_LSB):
    """Differential inputs in LSB from -limit_v to +limit_v, no two more than step_lsb apart."""
    if not (np.isfinite(limit_v) and np.isfinite(step_lsb) and limit_v > 0 and step_lsb > 0):
        raise ValueError(f"a sweep needs a positive limit and step, got {limit_v} V and {step_lsb} LSB")
    limit = limit_v / sar.LSB
    return np.linspace(-limit, limit, int(np.ceil(2 * limit / step_lsb)) + 1)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def code_error(weights, inputs=None):
    """Worst code error in LSB of ideal conversions on the weights, reconstructed
    with nominal weights after a best fit of gain and offset."""
    weights = checked(weights)
    inputs = sweep() if inputs is None else np.asarray(inputs, float)
    codes = sar.reconstruct(np.array([convert(x, weights) for x in inputs]))
    worst, _, _ = sar.best_fit_error(codes, inputs)
    return worst


def weight_error(weights):
    """Largest distance from nominal in LSB, the weights scaled by their least-squares gain onto nominal."""
    weights = checked(weights)
    scale = weights @ sar.NOMINAL_WEIGHTS / (weights @ weights)
    return float(np.max(np.abs(scale * weights - sar.NOMINAL_WEIGHTS)))


# ------------------------------------------------------------------------------
# Command line: the eleven weights in LSB, C1 first
# ------------------------------------------------------------------------------

def main(arguments):
    try:
        weights = [float(text) for text in arguments]
    except ValueError as error:
        raise ValueError(f"a weight is not a number: {error}") from None
    print(f"weight_error_lsb = {weight_error(weights):.4f}")
    print(f"sweep_error_lsb = {code_error(weights):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"sweep_error: {error}")
