# ==============================================================================
# test_power_plot.py - power against rate from a conversion run
# ==============================================================================

import pytest

import power_plot


def test_power_is_energy_times_rate_plus_static(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power_uw = 2.2\nenergy_pj = 20.0\nstatic_uw = 0.05\n")
    energy, static = power_plot.read_run(log)
    assert (energy, static) == (20.0, 0.05)
    assert power_plot.power_uw(energy, static, [10e3, 100e3]) == pytest.approx([0.25, 2.05])


def test_garbled_run_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("energy_pj = 20.0\n")
    with pytest.raises(ValueError):
        power_plot.read_run(log)
    log.write_text("energy_pj = -1\nstatic_uw = 0.1\n")
    with pytest.raises(ValueError):
        power_plot.read_run(log)


def test_plot_is_written(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("energy_pj = 20.0\nstatic_uw = 0.05\n")
    out = tmp_path / "power.png"
    power_plot.main([f"tt={log}", "--title", "made-up run", "--out", str(out)])
    assert out.stat().st_size > 1000
