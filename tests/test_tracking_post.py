# ==============================================================================
# test_tracking_post.py - tracking bench figures on made-up waveforms
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sar
import tracking_post

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(tracking_post.__file__)
STEP = 1e-9
FREQUENCY = 50e3
AMPLITUDE = 1.0
VDD = 1.2
DELAY = 2e-9
GAIN = 0.98
OFFSET = 1e-3
ERROR = sar.LSB
PEAK_GATE = 1.15


def sine(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)


# ------------------------------------------------------------------------------
# Delay fit
# ------------------------------------------------------------------------------

def edges_and_held(delay, count=64, error_at=None):
    """Sampling edges spread over a period, held values of a known delayed sine."""
    time = np.arange(0, 40e-6, STEP)
    edges = 1e-6 + np.arange(count) * (20e-6 / count) + 0.3e-9
    held = GAIN * sine(edges - delay) + OFFSET
    if error_at is not None:
        held[error_at] += ERROR
    return time, sine(time), edges, held


def peak_index(edges):
    return int(np.argmax(np.abs(sine(edges))))


@pytest.mark.parametrize("delay", [DELAY, -DELAY])
def test_fit_returns_the_delay_and_its_sign(delay):
    time, source, edges, held = edges_and_held(delay)
    found, gain, offset, residue = tracking_post.fit_delay(time, source, edges, held)
    assert found == pytest.approx(delay, abs=1e-12)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert offset == pytest.approx(OFFSET, abs=1e-9)
    assert np.max(np.abs(residue)) < 1e-3 * sar.LSB


def test_fit_returns_a_known_error_at_one_sample():
    time, source, edges, held = edges_and_held(DELAY)
    where = peak_index(edges)
    time, source, edges, held = edges_and_held(DELAY, error_at=where)
    found, _, _, residue = tracking_post.fit_delay(time, source, edges, held)
    assert found == pytest.approx(DELAY, abs=0.02e-9)
    assert int(np.argmax(np.abs(residue))) == where
    assert residue[where] == pytest.approx(ERROR, rel=0.05)


def test_fit_needs_enough_finite_samples():
    time, source, edges, held = edges_and_held(DELAY)
    with pytest.raises(ValueError):
        tracking_post.fit_delay(time, source, edges[:3], held[:3])
    held[5] = np.nan
    with pytest.raises(ValueError):
        tracking_post.fit_delay(time, source, edges, held)


def test_held_values_are_read_after_each_falling_edge():
    time = np.arange(0, 10e-6, STEP)
    clock = np.where((time % 2.5e-6) < 1e-6, VDD, 0.0)
    output = time.copy()
    edges, held = tracking_post.held_values(time, clock, output, VDD / 2)
    assert edges == pytest.approx([1e-6, 3.5e-6, 6e-6, 8.5e-6], abs=STEP)
    assert held == pytest.approx(edges + tracking_post.HOLD_TIME, abs=STEP)


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def test_devices_are_read_with_continued_lines():
    devices = tracking_post.read_devices(CASES / "tracking_cell.spice")
    assert devices == [("M1", "VOUT", "gate", "VIN"), ("M2", "gate", "CLK", "VDD")]


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\nXM1 A B A B sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(ValueError):
        tracking_post.read_devices(netlist)


def test_terminal_pairs_name_each_pair():
    drain, gate, source = np.array([0.2, 1.0]), np.array([1.5, 0.0]), np.array([0.0, 0.1])
    found = tracking_post.terminal_pairs(drain, gate, source)
    assert found == pytest.approx({"vgs": 1.5, "vgd": 1.3, "vds": 0.9})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_is_found_in_either_order(order):
    time = np.zeros(3)
    wave = {
        "time": time, "v(clk)": np.array([0.0, 1.2, 0.0]), "v(vdd)": np.full(3, 1.2), "v(vcm)": np.full(3, 0.5),
        "v(in)": np.array([0.0, 0.5, 1.0]), "v(out)": np.array([0.0, 0.5, 0.9]),
        "v(x.gate)": np.array([0.0, 1.9, 0.2]), "v(x.boot)": np.array([1.2, 2.1, 1.2]),
    }
    devices = [("MA", "gate", "boot", "VIN"), ("MB", "VOUT", "gate", "VIN")][::order]
    instances = {"x": {"VIN": "v(in)", "VOUT": "v(out)"}}
    per_device, worst = tracking_post.worst_stress(wave, devices, instances)
    assert per_device == pytest.approx({"MA": 1.6, "MB": 1.4})
    assert worst == (pytest.approx(1.6), "x", "MA", "vgs")


def test_unwritten_node_fails():
    wave = {"time": np.zeros(2), "v(in)": np.zeros(2), "v(out)": np.zeros(2)}
    with pytest.raises(ValueError):
        tracking_post.device_stress(wave, "x", {"VIN": "v(in)", "VOUT": "v(out)"}, ("M1", "VOUT", "lost", "VIN"))


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def write_bench(folder, columns=None):
    """A tracking run whose held difference is a delayed, scaled sine, one sample off by a known error.

    The sample with the error sits on a crest, where the sine has no slope to trade against the delay."""
    time = np.arange(0, 21e-6, STEP)
    edges = 0.4e-6 + STEP / 2 + np.arange(40) * 0.5e-6
    crest = 10
    phase = 2 * np.pi * FREQUENCY * (edges[crest] - DELAY) - np.pi / 2
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge - 0.2e-6) & (time < edge)] = VDD
    source = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time - phase)
    held = GAIN * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (edges - DELAY) - phase) + OFFSET
    held[crest] += ERROR
    output = source.copy()
    for edge, value in zip(edges, held):
        output[(time >= edge) & (time < edge + 0.3e-6)] = value
    table = {
        "time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD), "v(vcm)": np.full_like(time, 0.5),
        "v(srcp)": 0.5 + source / 2, "v(srcn)": 0.5 - source / 2,
        "v(inp)": 0.5 + source / 2, "v(inn)": 0.5 - source / 2, "v(ino)": np.full_like(time, VDD),
        "v(topp)": 0.5 + output / 2, "v(topn)": 0.5 - output / 2, "v(topo)": np.full_like(time, VDD),
    }
    for instance, vin in (("xbp", "v(inp)"), ("xbn", "v(inn)"), ("xbo", "v(ino)")):
        table[f"v({instance}.gate)"] = np.where(clock > 0, table[vin] + 1.0, 0.0)
    table["v(xbo.gate)"][len(time) // 2] = VDD + PEAK_GATE
    names = columns or list(table)
    np.savetxt(folder / "tracking.dat", np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    (folder / "cells.spice").write_text((CASES / "tracking_cell.spice").read_text())


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_script_prints_delay_error_and_stress(tmp_path):
    write_bench(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["samples"] == 40
    assert figures["delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.01)
    assert figures["sampled_error_lsb"] == pytest.approx(1.0 / GAIN, rel=0.1)
    assert figures["stress_vdd"] == pytest.approx(PEAK_GATE / VDD + 1, rel=1e-3)
    assert "worst device: xbo.M2, vgd 2.3500 V" in result.stdout


def test_script_fails_without_its_data(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "tracking.dat" in result.stderr


def test_script_fails_on_a_missing_column(tmp_path):
    write_bench(tmp_path, columns=["time", "v(clk)", "v(vdd)", "v(vcm)", "v(srcp)", "v(srcn)"])
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "tracking.dat").write_text((CASES / "tracking_garbled.txt").read_text())
    (tmp_path / "cells.spice").write_text((CASES / "tracking_cell.spice").read_text())
    assert run_script(tmp_path).returncode != 0
