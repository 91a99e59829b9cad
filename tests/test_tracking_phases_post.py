# ==============================================================================
# test_tracking_phases_post.py - sampled error at 24 phases and the order of
# the sampling edge and RSTL, on a made-up waveform
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sar
import tracking_phases_post

SCRIPT = Path(tracking_phases_post.__file__)
PERIOD = 10e-6
FREQUENCY = 13 / 24 / PERIOD
VDD = 1.32
GAIN = 0.91
DELAY = 4e-9
ERROR_INDEX = 7
ERROR = 0.6 * sar.LSB
RSTL_DELAY = 2.4e-9
OFF = {"xbp": 1.2e-9, "xbn": 1.7e-9}
HIGH = 2.0


def sine(time):
    return np.sin(2 * np.pi * FREQUENCY * time)


def time_grid(edges, end):
    """Coarse steps between the edges, fine ones for 10 ns after each."""
    fine = [edge + np.arange(-1e-9, 10e-9, 0.02e-9) for edge in edges]
    return np.unique(np.concatenate([np.arange(0, end, 20e-9), *fine]))


def edge_times(count=tracking_phases_post.SAMPLES):
    return 9.5e-6 + np.arange(count) * PERIOD + 1e-12


def expected_error():
    """Worst of the known error left after gain, offset and delay are fitted: the
    error projected off the sine, its slope and a constant at the sampled phases."""
    at = edge_times() - DELAY
    basis = np.column_stack((sine(at), np.cos(2 * np.pi * FREQUENCY * at), np.ones_like(at)))
    error = np.zeros_like(at)
    error[ERROR_INDEX] = ERROR
    residue = error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]
    return np.max(np.abs(residue)) / GAIN / sar.LSB


def write_bench(folder, count=tracking_phases_post.SAMPLES, cpu="500 100"):
    """Plates that follow a sine while CLK is high and hold a scaled, delayed
    copy after each edge, one sample off by a known error; RSTL and the gates
    fall known times after each edge."""
    edges = edge_times(count)
    time = time_grid(edges, edges[-1] + 0.5e-6)
    source = sine(time)
    clock = np.zeros_like(time)
    rstl = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge - 9e-6) & (time < edge)] = VDD
        rstl[(time >= edge - 9e-6) & (time < edge + RSTL_DELAY)] = VDD
    held = GAIN * sine(edges - DELAY)
    held[ERROR_INDEX] += ERROR
    output = source.copy()
    for edge, value in zip(edges, held):
        output[(time >= edge) & (time < edge + 0.3e-6)] = value
    table = {
        "time": time, "v(clk)": clock, "v(rstl)": rstl, "v(vdd)": np.full_like(time, VDD),
        "v(srcp)": 0.5 + source / 2, "v(srcn)": 0.5 - source / 2,
        "v(topp)": 0.5 + output / 2, "v(topn)": 0.5 - output / 2,
        "v(inp)": 0.5 + source / 2, "v(inn)": 0.5 - source / 2,
    }
    for instance, vin, vout in (("xbp", "v(inp)", "v(topp)"), ("xbn", "v(inn)", "v(topn)")):
        low = np.minimum(table[vin], table[vout])
        gate = np.where(clock > 0, low + HIGH, 0.0)
        drop = (HIGH - tracking_phases_post.OFF_DRIVE) / OFF[instance]
        for edge in edges:
            after = (time >= edge) & (time < edge + 20e-9)
            gate[after] = np.maximum(low[after] + HIGH - drop * (time[after] - edge), 0.0)
        table[f"v({instance}.gate)"] = gate
    names = tracking_phases_post.COLUMNS
    np.savetxt(folder / "tracking_phases.dat", np.column_stack([table["time"], *(table[name] for name in names)]),
               header=" ".join(["time", *names]), comments="")
    if cpu is not None:
        (folder / "ngspice_cpu.txt").write_text(cpu + "\n")


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_script_prints_error_order_and_cpu(tmp_path):
    write_bench(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["samples"] == tracking_phases_post.SAMPLES
    assert figures["delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.5)
    assert figures["sampled_error_lsb"] == pytest.approx(expected_error(), rel=0.02)
    assert figures["rstl_delay_ns"] == pytest.approx(RSTL_DELAY * 1e9, abs=0.01)
    assert figures["switch_off_ns"] == pytest.approx(max(OFF.values()) * 1e9, abs=0.01)
    assert figures["release_margin_ns"] == pytest.approx((RSTL_DELAY - max(OFF.values())) * 1e9, abs=0.02)
    assert figures["cpu_s"] == pytest.approx(5.0)


def test_missing_sample_fails(tmp_path):
    write_bench(tmp_path, count=tracking_phases_post.SAMPLES - 1)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "expected 24 sampling edges" in result.stderr


def test_missing_cpu_file_fails(tmp_path):
    write_bench(tmp_path, cpu=None)
    assert run_script(tmp_path).returncode != 0
