# ==============================================================================
# test_plots.py - datasheet plot inputs
# ==============================================================================

import numpy as np
import pytest

import plots


def test_full_scale_sine_reads_zero_dbfs():
    record = 511.5 * np.sin(2 * np.pi * 101 * np.arange(4096) / 4096)
    level = plots.spectrum_dbfs(record)
    assert level[101] == pytest.approx(0.0, abs=0.01)
    assert plots.spectrum_dbfs(0.5 * record)[101] == pytest.approx(-6.02, abs=0.01)


def test_curves_missing_a_field_fail(tmp_path):
    path = tmp_path / "curves.npz"
    np.savez(path, dnl=np.zeros(3))
    with pytest.raises(ValueError):
        plots.load(path)
