# ==============================================================================
# test_spectrum.py - SNDR of a coherent record
# ==============================================================================

import numpy as np
import pytest

import spectrum

POINTS = 4096
BIN = 2039


def sine(amplitude, signal_bin=BIN):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(POINTS) / POINTS + 0.3)


def test_ideal_ten_bit_quantiser():
    amplitude = 512 * 10 ** (-0.5 / 20)
    quantised = np.floor(sine(amplitude)) + 0.5
    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB back-off
    assert spectrum.sndr_db(quantised, BIN) == pytest.approx(61.46, abs=0.3)


def test_known_noise():
    generator = np.random.default_rng(3)
    noisy = sine(1.0) + 0.01 * generator.standard_normal(POINTS)
    # 0.5 against 1e-4: 37.0 dB
    assert spectrum.sndr_db(noisy, BIN) == pytest.approx(37.0, abs=0.3)


def test_harmonic_counts_against_the_signal():
    clean = sine(1.0, 5)
    distorted = clean + 0.1 * sine(1.0, 3 * 5)
    assert spectrum.sndr_db(distorted, 5) == pytest.approx(20.0, abs=0.01)


def test_wrong_bin_reads_low():
    assert spectrum.sndr_db(sine(1.0) + 1e-3 * sine(1.0, 7), 7) < -50


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(POINTS, np.nan), BIN)
    with pytest.raises(ValueError):
        spectrum.sndr_db(sine(1.0), POINTS // 2)
    with pytest.raises(ValueError):
        spectrum.sndr_db(sine(1.0)[:-1], BIN)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(POINTS), BIN)
