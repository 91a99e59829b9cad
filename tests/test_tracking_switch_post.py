# ==============================================================================
# test_tracking_switch_post.py - drawn switch pair on made-up waveforms
# ==============================================================================

import numpy as np
import pytest

import sar
import tracking_switch_post

STEP = 0.5e-9
PERIOD = 2.5e-6
FREQUENCY = 50e3
VDD = 1.2
DELAY = 1e-9


def write_wave(folder, error_at=None, columns=None):
    """Ten tracking periods of an ideal switch pair that holds the input DELAY before CLK falls."""
    time = np.arange(0, 26e-6, STEP)
    source = 0.5 * np.sin(2 * np.pi * FREQUENCY * time + 0.17)
    clk = np.where(((time - 0.5e-6) % PERIOD < 1e-6) & (time > 0.5e-6), VDD, 0.0)
    output = np.copy(source)
    falls = 0.5e-6 + 1e-6 + PERIOD * np.arange(10)
    for index, fall in enumerate(falls):
        hold = (time >= fall) & (time < fall + 1.5e-6)
        value = 0.5 * np.sin(2 * np.pi * FREQUENCY * (fall - DELAY) + 0.17)
        output[hold] = value + (sar.LSB if index == error_at else 0.0)
    table = {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, VDD),
             "v(srcp)": 0.5 + source / 2, "v(srcn)": 0.5 - source / 2,
             "v(topp)": 0.5 + output / 2, "v(topn)": 0.5 - output / 2}
    names = columns or list(table)
    np.savetxt(folder / "tracking.dat", np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_ideal_pair_reads_no_error(tmp_path, capsys):
    write_wave(tmp_path)
    tracking_switch_post.main(tmp_path)
    found = figures(capsys)
    assert found["samples"] == 10
    assert found["delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.05)
    assert found["sampled_error_lsb"] < 0.05


def test_one_wrong_sample_is_seen(tmp_path, capsys):
    write_wave(tmp_path, error_at=4)
    tracking_switch_post.main(tmp_path)
    assert 0.5 < figures(capsys)["sampled_error_lsb"] < 1.05


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path, columns=["time", "v(clk)", "v(vdd)", "v(srcp)", "v(srcn)", "v(topp)"])
    with pytest.raises(ValueError):
        tracking_switch_post.main(tmp_path)
