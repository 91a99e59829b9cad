# ==============================================================================
# test_conversion_post.py - conversion bench figures on made-up waveforms
# ==============================================================================

import numpy as np
import pytest

import conversion_post
import sar
from weight_bench import convert

STEP = 1e-9
PERIOD = 2.5e-6
FIRST_FALL = 1.0e-6
VDD = 1.2
INPUTS = [0.0007, 0.93, -0.93, 0.66, -0.66, 0.40, -0.40, 0.13, -0.13]
STATIC_AMPS = 1e-6
CHARGE = 10e-12


def make_wave(folder, bump_lsb=0.0, drop_done=None, columns=None):
    """Nine conversions of an ideal converter; the fifth code is moved by bump_lsb."""
    time = np.arange(0, FIRST_FALL + 8 * PERIOD + 1.6e-6, STEP)
    falls = [FIRST_FALL + n * PERIOD for n in range(9)]
    clk = np.ones_like(time)
    done = np.zeros_like(time)
    vin = np.zeros_like(time)
    bits = np.zeros((time.size, 12))
    ivdd = np.full_like(time, -STATIC_AMPS)
    for n, fall in enumerate(falls):
        low = (time >= fall) & (time < fall + 1.5e-6)
        clk[low] = 0
        # the input changes while the clock is low, so a rising-edge sample reads the next input
        vin[time >= fall - 1.5e-6 + 50e-9] = INPUTS[n]
        code = convert(INPUTS[n] / sar.LSB + (bump_lsb if n == 5 else 0.0), sar.NOMINAL_WEIGHTS)
        ready = (time >= fall + 0.5e-6) & (time < fall + 1.5e-6)
        if n != drop_done:
            done[ready] = 1
        bits[ready] = code
        burst = (time >= fall + 0.1e-6) & (time < fall + 0.2e-6)
        ivdd[burst] -= CHARGE / 0.1e-6
    table = {
        "time": time, "v(clk)": VDD * clk, "v(done)": VDD * done,
        "v(vsp)": 0.5 + vin / 2, "v(vsn)": 0.5 - vin / 2,
        "v(vdd)": np.full_like(time, VDD), "v(refp)": np.ones_like(time), "v(cm)": np.full_like(time, 0.5),
        "i(vvdd)": ivdd, "i(vvrefp)": np.zeros_like(time), "i(vvcm)": np.zeros_like(time),
    }
    for index, name in enumerate(conversion_post.OUTPUTS):
        table[name] = VDD * bits[:, index]
    names = columns or list(table)
    np.savetxt(folder / "conversion.dat", np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_ideal_codes_and_power(tmp_path, capsys):
    make_wave(tmp_path)
    conversion_post.main(tmp_path)
    found = figures(capsys)
    assert found["conversions_missing"] == 0
    assert found["code_error_lsb"] < 0.6
    assert found["conv_time_ns"] == pytest.approx(500, abs=2)
    assert found["code1_lsb"] == pytest.approx(0.93 / sar.LSB, abs=0.5)
    assert found["code2_lsb"] == pytest.approx(-0.93 / sar.LSB, abs=0.5)
    static = VDD * STATIC_AMPS
    assert found["power_vdd_uw"] == pytest.approx((static + VDD * CHARGE * 100e3) * 1e6, rel=0.02)
    assert found["power_uw"] == pytest.approx(found["power_vdd_uw"])


def test_wrong_code_is_seen(tmp_path, capsys):
    make_wave(tmp_path, bump_lsb=6.0)
    conversion_post.main(tmp_path)
    assert 3.0 < figures(capsys)["code_error_lsb"] < 6.5


def test_missing_done_counts_as_full_scale(tmp_path, capsys):
    make_wave(tmp_path, drop_done=4)
    conversion_post.main(tmp_path)
    found = figures(capsys)
    assert found["conversions_missing"] == 1
    assert found["code_error_lsb"] == 1024


def test_missing_column_fails(tmp_path):
    names = ["time", "v(clk)", "v(done)", "v(vsp)", "v(vsn)"]
    make_wave(tmp_path, columns=names)
    with pytest.raises(ValueError):
        conversion_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        conversion_post.main(tmp_path)
