# ==============================================================================
# sar.py - reconstruction, fits and waveform reading for the SAR codes
# ==============================================================================

import numpy as np

FULL_SCALE = 2.0
LSB = FULL_SCALE / 1024
DECISIONS = 12
FULL_CODE = 511.5
NOMINAL_WEIGHTS = np.array([192, 112, 64, 48, 32, 32, 16, 8, 4, 2, 1], float)
INPUT_CAP = 4


# ------------------------------------------------------------------------------
# Reconstruction
# ------------------------------------------------------------------------------

def reconstruct(bits, weights=NOMINAL_WEIGHTS):
    """Signed value in LSB of decisions (first decision first). The twelfth decision weighs 1/2."""
    bits = np.asarray(bits)
    weights = np.asarray(weights, float)
    if bits.shape[-1:] != (DECISIONS,) or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"decisions must be 0 or 1 in groups of {DECISIONS}, got shape {bits.shape}")
    if weights.shape != (DECISIONS - 1,) or not np.isfinite(weights).all():
        raise ValueError(f"weights must be {DECISIONS - 1} finite numbers")
    signs = 2 * bits.astype(float) - 1
    return signs[..., :-1] @ weights + 0.5 * signs[..., -1]


def input_scale(weights, step):
    """Share of the input left on the top plates after sampling. C4's plates follow
    the inputs while tracking and move to VCM after the sample, which takes C4's
    step per volt of plate movement off the sampled input. weights in LSB of the
    top plates, step (VREFP - VREFN) in V."""
    weights = np.asarray(weights, float)
    if weights.shape != (DECISIONS - 1,) or not step > 0:
        raise ValueError(f"need {DECISIONS - 1} weights and a positive reference step")
    return 1.0 - weights[INPUT_CAP - 1] * LSB / step


def finite_pairs(first, second, least, what):
    """Two equal-length, finite 1-D arrays of at least `least` values each."""
    first = np.asarray(first, float)
    second = np.asarray(second, float)
    if first.shape != second.shape or first.ndim != 1 or first.size < least:
        raise ValueError(f"need at least {least} pairs of {what}")
    if not (np.isfinite(first).all() and np.isfinite(second).all()):
        raise ValueError(f"{what} must be finite")
    return first, second


def best_fit_error(measured, ideal):
    """Worst deviation from the least-squares line through (ideal, measured): (worst, gain, offset)."""
    measured, ideal = finite_pairs(measured, ideal, 3, "measured and ideal values")
    gain, offset = np.polyfit(ideal, measured, 1)
    residue = measured - (gain * ideal + offset)
    return float(np.max(np.abs(residue))), float(gain), float(offset)


# ------------------------------------------------------------------------------
# Waveforms written by ngspice wrdata (wr_singlescale, wr_vecnames)
# ------------------------------------------------------------------------------

def read_wrdata(path, wanted):
    """{name: column} for the wanted vector names, with 'time' always included."""
    with open(path) as stream:
        header = stream.readline().split()
        if not header:
            raise ValueError(f"{path}: no header")
        table = np.loadtxt(stream, ndmin=2)
    if table.size == 0:
        raise ValueError(f"{path}: no data")
    if table.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names but {table.shape[1]} columns")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in ("time", *wanted) if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0) or not np.isfinite(table).all():
        raise ValueError(f"{path}: time runs backwards or a value is not finite")
    return {name: columns[name.lower()] for name in ("time", *wanted)}


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal crosses level upward (rising) or downward."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    return np.interp(when, time, signal)


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return float(np.trapezoid(v, t) / (stop - start))
