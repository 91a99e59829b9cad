# ==============================================================================
# test_tracking_long_post.py - long tracking figures on made-up waveforms
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sar
import tracking_long_post

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(tracking_long_post.__file__)
STEP = 1e-9
PERIOD = 1e-6
FREQUENCY = 3 / 7 / PERIOD
AMPLITUDE = 1.0
VDD = 1.2
DELAY = 2e-9
GAIN = 0.98
OFFSET = 1e-3
ERROR = sar.LSB
ERRORS = {3: ERROR, 5: -0.6 * ERROR}
BOOT = {"xbp": [1.08, 1.07, 1.06, 1.09, 1.05, 1.08, 1.07], "xbn": [1.06, 1.04, 1.08, 1.07, 1.06, 1.09, 1.05]}


# ------------------------------------------------------------------------------
# Boot voltage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_weakest_boot_is_found_in_either_order(order):
    boots = {"xbp": np.array([1.05, 0.98, 1.02, 1.03])[::order], "xbn": np.array([1.01, 1.00, 0.99, 1.04])[::order]}
    boots = dict(list(boots.items())[::order])
    volts, instance, index = tracking_long_post.weakest_boot(boots)
    assert volts == pytest.approx(0.98)
    assert instance == "xbp"
    assert index == (1 if order == 1 else 2)


def test_weakest_boot_needs_finite_values():
    with pytest.raises(ValueError):
        tracking_long_post.weakest_boot({"xbp": np.array([1.0, np.nan])})
    with pytest.raises(ValueError):
        tracking_long_post.weakest_boot({"xbp": np.array([])})
    with pytest.raises(ValueError):
        tracking_long_post.weakest_boot({})


def test_boot_is_read_before_the_edge():
    time = np.arange(0, 4e-6, STEP)
    edges = np.array([1e-6, 3e-6]) + STEP / 2
    high = (time < edges[0]) | ((time >= 2e-6) & (time < edges[1]))
    wave = {
        "time": time,
        "v(inp)": np.full_like(time, 0.3), "v(inn)": np.full_like(time, 0.7),
        "v(xbp.gate)": np.where(high, 1.35, 0.0), "v(xbn.gate)": np.where(high, 1.80, 0.0),
    }
    boots = tracking_long_post.boot_voltages(wave, edges)
    assert boots["xbp"] == pytest.approx([1.05, 1.05])
    assert boots["xbn"] == pytest.approx([1.10, 1.10])


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def sine(time, phase):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time - phase)


def write_bench(folder, count=tracking_long_post.SAMPLES, columns=None, cpu="1250 100", errors=ERRORS):
    """A long tracking run whose held difference is a delayed, scaled sine, two samples off by known errors,
    and whose gates stand a known boot voltage above each input until each sampling edge."""
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    edges = 0.9e-6 + STEP / 2 + np.arange(count) * PERIOD
    phase = 2 * np.pi * FREQUENCY * (edges[0] - DELAY) - np.pi / 2
    clock = np.zeros_like(time)
    boot = {instance: np.zeros_like(time) for instance in BOOT}
    for index, edge in enumerate(edges):
        high = (time >= edge - 0.5e-6) & (time < edge)
        clock[high] = VDD
        for instance, levels in BOOT.items():
            boot[instance][high] = levels[index]
    source = sine(time, phase)
    held = GAIN * sine(edges - DELAY, phase) + OFFSET
    for index, error in errors.items():
        held[index] += error
    output = source.copy()
    for edge, value in zip(edges, held):
        output[(time >= edge) & (time < edge + 0.3e-6)] = value
    table = {
        "time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD),
        "v(srcp)": 0.5 + source / 2, "v(srcn)": 0.5 - source / 2,
        "v(topp)": 0.5 + output / 2, "v(topn)": 0.5 - output / 2,
        "v(inp)": 0.5 + source / 2, "v(inn)": 0.5 - source / 2,
    }
    table["v(xbp.gate)"] = np.where(clock > 0, table["v(inp)"] + boot["xbp"], 0.0)
    table["v(xbn.gate)"] = np.where(clock > 0, table["v(inn)"] + boot["xbn"], 0.0)
    names = columns or list(table)
    np.savetxt(folder / "tracking_long.dat", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="")
    if cpu is not None:
        (folder / "ngspice_cpu.txt").write_text(cpu + "\n")
    return edges, phase


def expected_error(edges, phase, errors):
    """Worst of the known errors left after gain, offset and delay are fitted: the errors
    projected off the sine, its slope and a constant at the sampled phases."""
    at = edges - DELAY
    basis = np.column_stack((sine(at, phase), np.cos(2 * np.pi * FREQUENCY * at - phase), np.ones_like(at)))
    error = np.zeros_like(at)
    for index, value in errors.items():
        error[index] = value
    residue = error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]
    return np.max(np.abs(residue)) / GAIN / sar.LSB


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


@pytest.mark.parametrize("errors", [ERRORS, {index: -error for index, error in zip(ERRORS, reversed(ERRORS.values()))}])
def test_script_prints_error_boot_and_cpu(tmp_path, errors):
    edges, phase = write_bench(tmp_path, errors=errors)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["samples"] == tracking_long_post.SAMPLES
    assert figures["tracking_gain"] == pytest.approx(GAIN, rel=2e-3)
    assert figures["delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.2)
    assert figures["sampled_error_lsb"] == pytest.approx(expected_error(edges, phase, errors), abs=2e-3)
    assert figures["boot_v"] == pytest.approx(1.04, abs=1e-3)
    assert figures["cpu_s"] == pytest.approx(12.5)
    assert "weakest boot: xbn, sample 2" in result.stdout


def test_script_fails_without_its_data(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "tracking_long.dat" in result.stderr


def test_script_fails_on_a_missing_column(tmp_path):
    write_bench(tmp_path, columns=["time", "v(clk)", "v(vdd)", "v(srcp)", "v(srcn)", "v(topp)", "v(topn)"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "gate" in result.stderr


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "tracking_long.dat").write_text((CASES / "tracking_long_garbled.txt").read_text())
    (tmp_path / "ngspice_cpu.txt").write_text("1250 100\n")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_a_short_run(tmp_path):
    write_bench(tmp_path, count=tracking_long_post.SAMPLES - 1)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "sampling edges" in result.stderr


@pytest.mark.parametrize("cpu", [None, "", "12.5 100", "1250 0"])
def test_script_fails_without_a_cpu_time(tmp_path, cpu):
    write_bench(tmp_path, cpu=cpu)
    assert run_script(tmp_path).returncode != 0
