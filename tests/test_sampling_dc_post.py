# ==============================================================================
# test_sampling_dc_post.py - held error at DC inputs and the order of the
# sampling edge and RSTL, on made-up waveforms
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sampling_dc_post
import sar
import tracking_phases_post

SCRIPT = Path(sampling_dc_post.__file__)
STEP = 0.1e-9
PERIOD = 1e-6
VDD = 1.32
GAIN = 0.91
OFFSET = 0.5e-3
ERROR_INDEX = 20
ERROR = 0.8 * sar.LSB
RSTL_DELAY = 2.4e-9
OFF = {"xbp": 1.2e-9, "xbn": 1.7e-9}


# ------------------------------------------------------------------------------
# Order of the edges
# ------------------------------------------------------------------------------

def test_first_fall_after_each_edge():
    time = np.arange(0, 10e-9, STEP)
    signal = np.where((time > 2e-9) & (time < 5e-9), 1.0, 0.0) + np.where(time > 7e-9, 1.0, 0.0)
    falls = tracking_phases_post.first_fall_after(time, signal, 0.5, np.array([1e-9, 4e-9]))
    assert falls == pytest.approx([5e-9 - STEP / 2, 5e-9 - STEP / 2], abs=STEP)


def test_no_fall_after_an_edge_fails():
    time = np.arange(0, 10e-9, STEP)
    signal = np.where(time < 3e-9, 1.0, 0.0)
    with pytest.raises(ValueError):
        tracking_phases_post.first_fall_after(time, signal, 0.5, np.array([1e-9, 5e-9]))


def gate_wave(time, edges, vin, off, high=2.0):
    """A gate at vin + high until each edge, falling in a straight line to 0 V
    so that it passes vin + OFF_DRIVE `off` after the edge."""
    gate = np.zeros_like(time)
    drop = (high - tracking_phases_post.OFF_DRIVE) / off
    for edge in edges:
        start = edge - PERIOD / 2
        during = (time >= start) & (time < edge)
        gate[during] = vin[during] + high
        after = (time >= edge) & (time < edge + 200e-9)
        gate[after] = np.maximum(vin[after] + high - drop * (time[after] - edge), 0.0)
    return gate


def test_switch_off_is_read_against_the_lower_terminal():
    time = np.arange(0, 3e-6, STEP)
    edges = np.array([0.7e-6, 1.7e-6]) + STEP / 2
    vin = np.full_like(time, 0.8)
    top = np.full_like(time, 0.3)
    wave = {"time": time, "v(inp)": vin, "v(topp)": top, "v(inn)": top, "v(topn)": vin,
            "v(xbp.gate)": gate_wave(time, edges, top, 1.5e-9), "v(xbn.gate)": gate_wave(time, edges, top, 0.9e-9)}
    off = tracking_phases_post.switch_off_times(wave, edges)
    assert off["xbp"] == pytest.approx([1.5e-9, 1.5e-9], abs=2 * STEP)
    assert off["xbn"] == pytest.approx([0.9e-9, 0.9e-9], abs=2 * STEP)


# ------------------------------------------------------------------------------
# Held error
# ------------------------------------------------------------------------------

def test_gain_and_offset_leave_the_error():
    source = np.linspace(-0.99, 0.99, 25)
    held = GAIN * source + OFFSET
    held[ERROR_INDEX] += ERROR
    gain, offset, residue = sampling_dc_post.held_error(source, held)
    basis = np.column_stack((source, np.ones_like(source)))
    error = np.zeros_like(source)
    error[ERROR_INDEX] = ERROR
    expected = error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]
    assert residue == pytest.approx(expected, abs=1e-12)
    assert gain == pytest.approx(GAIN, rel=1e-2)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def write_bench(folder, count=sampling_dc_post.SAMPLES, rstl_delay=RSTL_DELAY, cpu="310 100"):
    """A run of held DC inputs: the plates follow the input while CLK is high and
    hold a scaled copy after each edge, one sample off by a known error; RSTL falls
    a known time after each edge and each gate a known time after it."""
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    edges = 0.7e-6 + STEP / 2 + np.arange(count) * PERIOD
    levels = np.linspace(-0.99, 0.99, count)
    source = np.full_like(time, levels[0])
    clock = np.zeros_like(time)
    rstl = np.zeros_like(time)
    for index, edge in enumerate(edges):
        source[time >= edge - 0.6e-6] = levels[index]
        clock[(time >= edge - 0.2e-6) & (time < edge)] = VDD
        rstl[(time >= edge - 0.2e-6) & (time < edge + rstl_delay)] = VDD
    held = GAIN * levels + OFFSET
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
        table[f"v({instance}.gate)"] = gate_wave(time, edges, np.minimum(table[vin], table[vout]), OFF[instance])
    names = tracking_phases_post.COLUMNS
    np.savetxt(folder / "sampling_dc.dat", np.column_stack([table["time"], *(table[name] for name in names)]),
               header=" ".join(["time", *names]), comments="")
    if cpu is not None:
        (folder / "ngspice_cpu.txt").write_text(cpu + "\n")
    return levels


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_script_prints_error_order_and_cpu(tmp_path):
    levels = write_bench(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    basis = np.column_stack((levels, np.ones_like(levels)))
    error = np.zeros_like(levels)
    error[ERROR_INDEX] = ERROR
    residue = error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]
    assert figures["samples"] == sampling_dc_post.SAMPLES
    assert figures["held_error_lsb"] == pytest.approx(np.max(np.abs(residue)) / GAIN / sar.LSB, rel=1e-2)
    assert figures["rstl_delay_ns"] == pytest.approx(RSTL_DELAY * 1e9, abs=0.01)
    assert figures["switch_off_ns"] == pytest.approx(max(OFF.values()) * 1e9, abs=0.01)
    assert figures["release_margin_ns"] == pytest.approx((RSTL_DELAY - max(OFF.values())) * 1e9, abs=0.02)
    assert figures["cpu_s"] == pytest.approx(3.1)


def test_rstl_before_the_switches_gives_a_negative_margin(tmp_path):
    write_bench(tmp_path, rstl_delay=0.6e-9)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["release_margin_ns"] == pytest.approx(-1.1, abs=0.02)


def test_missing_sample_fails(tmp_path):
    write_bench(tmp_path, count=sampling_dc_post.SAMPLES - 1)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "expected 25 sampling edges" in result.stderr


def test_missing_cpu_file_fails(tmp_path):
    write_bench(tmp_path, cpu=None)
    assert run_script(tmp_path).returncode != 0


def test_missing_waveform_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0
