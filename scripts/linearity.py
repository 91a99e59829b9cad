# ==============================================================================
# linearity.py - output codes and code-density DNL and INL
# ==============================================================================

import numpy as np

import sar

CODES = 1024


def codes(bits, weights=sar.NOMINAL_WEIGHTS):
    """Output codes 0 to 1023 of N x 12 decisions, reconstructed with the given weights
    scaled to the nominal sum. Code boundaries sit at whole values of the reconstruction."""
    weights = np.asarray(weights, float)
    if weights.shape != (sar.DECISIONS - 1,) or not np.isfinite(weights).all() or weights.sum() <= 0:
        raise ValueError(f"weights must be {sar.DECISIONS - 1} finite numbers with a positive sum")
    weights = weights * sar.NOMINAL_WEIGHTS.sum() / weights.sum()
    values = sar.reconstruct(np.atleast_2d(bits), weights)
    return np.clip(np.floor(values + CODES / 2), 0, CODES - 1).astype(int)


def ramp_density(output, first, last):
    """DNL and INL in LSB of codes first to last, from the histogram of a uniform ramp
    that runs past both. INL is the deviation of each code's lower transition from the
    best-fit line through all of them."""
    output = np.asarray(output)
    if output.ndim != 1 or output.size == 0 or not np.issubdtype(output.dtype, np.integer):
        raise ValueError("codes must be a 1-D array of integers")
    if not 0 < first < last < CODES - 1:
        raise ValueError(f"codes {first} to {last} must lie inside 1 to {CODES - 2}")
    if output.min() >= first or output.max() <= last:
        raise ValueError(f"the ramp must run past codes {first} to {last}")
    inside = output[(output >= first) & (output <= last)]
    hits = np.bincount(inside - first, minlength=last - first + 1)
    width = hits / hits.mean()
    dnl = width - 1

    transitions = np.concatenate(([0.0], np.cumsum(width)[:-1]))
    steps = np.arange(transitions.size)
    gain, offset = np.polyfit(steps, transitions, 1)
    inl = (transitions - (gain * steps + offset)) / gain
    return dnl, inl
