# ==============================================================================
# linearity.py - output codes, code boundaries from stored weights, and
#                code-density DNL and INL
# ==============================================================================

import numpy as np

import sar

CODES = 1024

# Code boundaries from stored weights (boundaries below). A conversion's value
# moves in steps of about 1 LSB, so with measured weights a step can fall just
# across a whole value and leave a missing code beside a doubled one. The
# boundaries are placed instead between the values that an ideal conversion on
# the weights gives, each near its whole value.
SWEEP_STEP = 1 / 64   # LSB, input step of that ideal conversion
REACH      = 4        # LSB swept beyond each end of the code range
WINDOW     = 2.0      # LSB, farthest a boundary may sit from its whole value
DNL_LIMIT  = 0.7      # LSB, width error and place error are weighed in the ratio
INL_LIMIT  = 1.0      #   of the specification's DNL and INL limits
SLACK      = 0.8      # of those limits: the second pass may use this much before
                      #   it gives up place to keep widths


def scaled(weights):
    """The eleven weights scaled to the nominal sum."""
    weights = np.asarray(weights, float)
    if weights.shape != (sar.DECISIONS - 1,) or not np.isfinite(weights).all() or weights.sum() <= 0:
        raise ValueError(f"weights must be {sar.DECISIONS - 1} finite numbers with a positive sum")
    return weights * sar.NOMINAL_WEIGHTS.sum() / weights.sum()


def codes(bits, weights=sar.NOMINAL_WEIGHTS, bounds=None):
    """Output codes 0 to 1023 of N x 12 decisions, reconstructed with the given weights
    scaled to the nominal sum. Code boundaries sit at whole values of the reconstruction,
    or at the 1023 values of bounds (from boundaries) where given."""
    values = sar.reconstruct(np.atleast_2d(bits), scaled(weights))
    if bounds is None:
        return np.clip(np.floor(values + CODES / 2), 0, CODES - 1).astype(int)
    bounds = np.asarray(bounds, float)
    if bounds.shape != (CODES - 1,) or not np.isfinite(bounds).all() or np.any(np.diff(bounds) <= 0):
        raise ValueError(f"bounds must be {CODES - 1} finite, rising values")
    return np.searchsorted(bounds, values, side="right")


def ideal_values(inputs, weights):
    """Values in LSB of ideal, noiseless conversions of the inputs (in LSB) on the weights:
    each decision takes the residue's sign, as benches and the model's comparator do."""
    residue = np.array(inputs, float)
    value = np.zeros_like(residue)
    for weight in weights:
        sign = np.where(residue > 0, 1.0, -1.0)
        residue -= sign * weight
        value += sign * weight
    return value + np.where(residue > 0, 0.5, -0.5)


def boundaries(weights):
    """The 1023 code boundaries on the reconstruction's scale (LSB, lowest first) for
    stored weights. Each lies between two values of an ideal conversion on the weights,
    so no value sits on one. A first pass finds the least worst cost over all codes of
    max(|width - 1| / DNL_LIMIT, |place| / INL_LIMIT), where place is the boundary's
    input less its whole value; the second keeps every code within the larger of that
    cost and SLACK and, under that bound, takes the least sum of squared width errors and
    squared places. With nominal weights every boundary is a
    whole value."""
    weights = scaled(weights)
    start = -(CODES / 2 + REACH)
    inputs = np.arange(start, -start, SWEEP_STEP) + SWEEP_STEP / 2
    levels, counts = np.unique(ideal_values(inputs, weights), return_counts=True)
    edges = start + SWEEP_STEP * np.cumsum(counts)[:-1]   # input below which the value is at most each level
    between = (levels[:-1] + levels[1:]) / 2
    whole = np.arange(1, CODES) - CODES / 2
    # beyond the reach no input arrives, so those boundaries stay at their whole values
    inside = (whole > edges[0] + 1) & (whole < edges[-1] - 1)
    edges = np.concatenate((edges, whole[~inside]))
    between = np.concatenate((between, whole[~inside]))
    order = np.argsort(edges, kind="stable")
    edges, between = edges[order], between[order]
    choices = [np.nonzero(np.abs(edges - place) <= WINDOW)[0] if usable else np.nonzero(edges == place)[0]
               for place, usable in zip(whole, inside)]
    if any(choice.size == 0 for choice in choices):
        raise ValueError("the weights leave a code without a boundary within reach")

    # (worst-case cost, squared cost) of every pair of neighbouring choices
    costs = [None]
    for n in range(1, CODES - 1):
        width = edges[choices[n]][None, :] - edges[choices[n - 1]][:, None]
        place = np.abs(edges[choices[n]] - whole[n])[None, :]
        worst_case = np.maximum(np.abs(width - 1) / DNL_LIMIT, place / INL_LIMIT)
        squared = (width - 1) ** 2 + place ** 2
        if not (inside[n] and inside[n - 1]):
            worst_case, squared = np.zeros_like(worst_case), np.zeros_like(squared)
        costs.append((np.where(width > 0, worst_case, np.inf), np.where(width > 0, squared, np.inf)))

    worst = np.zeros(choices[0].size)
    for worst_case, _ in costs[1:]:
        worst = np.min(np.maximum(worst[:, None], worst_case), axis=0)
    bound = max(float(np.min(worst)), SLACK)
    if not np.isfinite(bound):
        raise ValueError("the weights give no rising set of code boundaries")

    total = (edges[choices[0]] - whole[0]) ** 2 * inside[0]
    back = []
    for n, (worst_case, squared) in enumerate(costs[1:], start=1):
        options = total[:, None] + np.where(worst_case <= bound, squared, np.inf)
        back.append(np.argmin(options, axis=0))
        total = options[back[-1], np.arange(choices[n].size)]
    pick = int(np.argmin(total))
    chosen = [choices[-1][pick]]
    for n in range(CODES - 2, 0, -1):
        pick = back[n - 1][pick]
        chosen.append(choices[n - 1][pick])
    return between[chosen[::-1]]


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
