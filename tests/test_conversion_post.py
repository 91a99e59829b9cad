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
LOG = "No. of Data Rows : 12000\nTotal analysis time (seconds) = 612.25\n"
CPU = "30211 100\n"


def make_wave(folder, bump_lsb=0.0, drop_done=None, columns=None, early=False, log=LOG, cpu=CPU):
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
    if early:
        done[(time > 0.2e-6) & (time < 0.3e-6)] = 1
        table["v(done)"] = VDD * done
    if log is not None:
        (folder / "run.log").write_text(log)
    if cpu is not None:
        (folder / "ngspice_cpu.txt").write_text(cpu)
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
    assert found["conversion_ns"] == pytest.approx(500, abs=2)
    assert found["early_done"] == 0
    assert found["cpu_s"] == pytest.approx(302.1, abs=0.01)
    assert found["analysis_wall_s"] == pytest.approx(612.2, abs=0.1)
    assert found["code1_lsb"] == pytest.approx(0.93 / sar.LSB, abs=0.5)
    assert found["code2_lsb"] == pytest.approx(-0.93 / sar.LSB, abs=0.5)
    assert found["reach_v"] == pytest.approx(511.5 * sar.LSB, abs=0.002)
    static = VDD * STATIC_AMPS
    assert found["power_vdd_uw"] == pytest.approx((static + VDD * CHARGE * 100e3) * 1e6, rel=0.02)
    assert found["power_uw"] == pytest.approx(found["power_vdd_uw"])
    # ten times fewer conversions: the static part stays, the switching part falls tenfold
    assert found["power_10k_vdd_uw"] == pytest.approx((static + VDD * CHARGE * 10e3) * 1e6, rel=0.02)
    assert found["power_10k_uw"] == pytest.approx(found["power_10k_vdd_uw"])
    assert found["energy_pj"] == pytest.approx(VDD * CHARGE * 1e12, rel=0.02)
    assert found["static_uw"] == pytest.approx(static * 1e6, rel=0.02)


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


def test_done_before_the_first_sample_is_counted(tmp_path, capsys):
    make_wave(tmp_path, early=True)
    conversion_post.main(tmp_path)
    assert figures(capsys)["early_done"] == 1


def test_missing_analysis_time_fails(tmp_path):
    make_wave(tmp_path, log="No. of Data Rows : 12000\n")
    with pytest.raises(ValueError):
        conversion_post.main(tmp_path)


def test_missing_cpu_file_fails(tmp_path):
    make_wave(tmp_path, cpu=None)
    with pytest.raises(FileNotFoundError):
        conversion_post.main(tmp_path)


@pytest.mark.parametrize("text", ["", "30211\n", "30211 0\n", "3.5e4 100\n", "30211 100 7\n"])
def test_garbled_cpu_file_fails(tmp_path, text):
    make_wave(tmp_path, cpu=text)
    with pytest.raises(ValueError):
        conversion_post.main(tmp_path)


def sign_wave(edges_at):
    time = np.arange(0, 4e-6, STEP)
    done = ((time > 1e-6) & (time < 2e-6)) | ((time > 3e-6) & (time < 3.5e-6))
    sign = np.zeros_like(time)
    for edge in edges_at:
        sign[time >= edge] = 1 - sign[time >= edge]
    return {"time": time, "v(done)": VDD * done, "v(test_sign)": VDD * sign, "v(vdd)": np.full_like(time, VDD)}


def test_sign_change_only_counts_while_done():
    assert conversion_post.sign_changes_while_done(sign_wave([0.5e-6, 2.5e-6])) == 0
    assert conversion_post.sign_changes_while_done(sign_wave([1.5e-6, 2.5e-6, 3.2e-6])) == 2
    assert conversion_post.sign_changes_while_done(sign_wave([3.2e-6, 1.5e-6])) == 2


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_reach_takes_the_nearer_end(offset):
    # a gain of 0.95 codes per LSB reaches 511.5 codes at 538.4 LSB, and an offset
    # of 3 codes brings one end 3.16 LSB nearer
    assert conversion_post.reach_v(0.95, 0.0) == pytest.approx(511.5 / 0.95 * sar.LSB)
    assert conversion_post.reach_v(0.95, offset) == pytest.approx(508.5 / 0.95 * sar.LSB)


def test_reach_needs_a_positive_gain():
    with pytest.raises(ValueError):
        conversion_post.reach_v(0.0, 0.0)
