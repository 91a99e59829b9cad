# ==============================================================================
# spectrum.py - SNDR of a coherent record
# ==============================================================================

import numpy as np


def sndr_db(values, signal_bin):
    """SNDR in dB of a coherently sampled sine in signal_bin, no window: the power of
    that bin against every other bin but DC."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 16 or values.size % 2:
        raise ValueError("the record must be a 1-D array of an even length of 16 or more")
    if not np.isfinite(values).all():
        raise ValueError("the record holds a value that is not finite")
    half = values.size // 2
    if int(signal_bin) != signal_bin or not 0 < signal_bin < half:
        raise ValueError(f"signal bin {signal_bin} must be a whole number from 1 to {half - 1}")

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:half] *= 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("the record holds no signal in its signal bin")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))
