# ==============================================================================
# weights.py - capacitor weights from stored test-mode codes
# ==============================================================================

from dataclasses import dataclass

import numpy as np

import sar

CAPS = sar.DECISIONS - 1
SPLIT_CODE = 12
NOMINAL_SUM = float(np.sum(sar.NOMINAL_WEIGHTS))


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

def measured_cap(code):
    """Index (0 for C1) of the capacitor that TEST_CAP code 1 to 12 measures."""
    if not 1 <= code <= SPLIT_CODE:
        raise ValueError(f"TEST_CAP code {code} is not 1 to {SPLIT_CODE}")
    return 0 if code == SPLIT_CODE else code - 1


def pairs_from_halves(halves):
    """(code, bits+, bits-) of each pair: two consecutive halves of one code, counted
    from the first half of each run of that code. halves: (code, negative, bits) in
    conversion order; code 0 is a conversion outside the test mode."""
    pairs = []
    run = []
    for code, negative, bits in list(halves) + [(None, None, None)]:
        if run and code != run[0][0]:
            for first, second in zip(run[0::2], run[1::2]):
                if bool(first[1]) == bool(second[1]):
                    raise ValueError(f"a pair of code {first[0]} has two halves of the same sign")
                plus, minus = (second, first) if first[1] else (first, second)
                pairs.append((first[0], np.asarray(plus[2]), np.asarray(minus[2])))
            run = []
        if code:
            measured_cap(code)
            run.append((code, negative, bits))
    return pairs


def out_of_reach(bits):
    """A half whose decisions all agree has left the reach and holds no weight."""
    bits = np.asarray(bits)
    return bool(np.all(bits == bits[0]))


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

@dataclass
class Estimate:
    weights: np.ndarray
    kept: dict
    dropped: dict
    passes: int


def pair_matrix(pairs):
    """Decisions of the positive half less those of the negative half, with a capacitor
    held at VCM zeroed: half the pair's code difference is this row times the weights
    plus half its last entry."""
    rows, measured = [], []
    for code, plus, minus in pairs:
        plus, minus = np.asarray(plus), np.asarray(minus)
        if plus.shape != (sar.DECISIONS,) or minus.shape != (sar.DECISIONS,) \
                or not np.isin(plus, (0, 1)).all() or not np.isin(minus, (0, 1)).all():
            raise ValueError(f"a pair of code {code} does not hold {sar.DECISIONS} decisions of 0 or 1")
        row = (plus.astype(float) - minus.astype(float))
        if code == SPLIT_CODE:
            row[0] = 0.0
        rows.append(row)
        measured.append(measured_cap(code))
    return np.array(rows).reshape(-1, sar.DECISIONS), np.array(measured, int)


def estimate(pairs, nominal=sar.NOMINAL_WEIGHTS, tolerance=1e-9, most_passes=2000):
    """Weights of C1 to C11 in LSB, solved together from every kept pair.

    Each pass reconstructs every pair with the last pass's weights and takes each
    capacitor's new weight as the mean over the pairs that measure it. A pair whose
    own capacitor decides alike in both halves returns that capacitor's weight as it
    stands, so one pass recovers only part of an error, and the passes repeat until
    no weight moves by more than tolerance. The sum stays at the nominal sum, because
    the codes fix the weights only up to the converter's gain."""
    nominal = np.asarray(nominal, float)
    if nominal.shape != (CAPS,) or not np.isfinite(nominal).all() or nominal.sum() <= 0:
        raise ValueError(f"nominal weights must be {CAPS} finite numbers")
    kept = {code: 0 for code in range(1, SPLIT_CODE + 1)}
    dropped = dict(kept)
    usable = []
    for pair in pairs:
        if out_of_reach(pair[1]) or out_of_reach(pair[2]):
            dropped[pair[0]] += 1
        else:
            kept[pair[0]] += 1
            usable.append(pair)
    if not usable:
        raise ValueError("no pair inside the reach")
    rows, measured = pair_matrix(usable)
    missing = [k + 1 for k in range(CAPS) if not np.any(measured == k)]
    if missing:
        raise ValueError(f"no pair inside the reach measures C{', C'.join(map(str, missing))}")

    weights = nominal * NOMINAL_SUM / nominal.sum()
    for passes in range(1, most_passes + 1):
        differences = rows[:, :-1] @ weights + 0.5 * rows[:, -1]
        updated = np.array([differences[measured == k].mean() for k in range(CAPS)])
        updated *= NOMINAL_SUM / updated.sum()
        change = np.max(np.abs(updated - weights))
        weights = updated
        if change < tolerance:
            return Estimate(weights, kept, dropped, passes)
    raise ValueError(f"weights still moved {change:.3g} LSB after {most_passes} passes")
