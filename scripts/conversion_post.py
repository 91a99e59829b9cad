# ==============================================================================
# conversion_post.py - codes, error, timing and power of the conversion bench
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sar  # noqa: E402

RATE     = 100e3
LOW_RATE = 10e3
OUTPUTS = [f"v(dout{bit})" for bit in range(11, -1, -1)]
SOURCES = {"vdd": ("v(vdd)", "i(vvdd)"), "vrefp": ("v(refp)", "i(vvrefp)"), "vcm": ("v(cm)", "i(vvcm)")}
QUIET_AFTER_DONE = 50e-9
QUIET_BEFORE_TRACK = 20e-9


def logic_threshold(wave):
    """Half the settled supply, where the digital outputs are read."""
    return wave["v(vdd)"][-1] / 2


def conversions(wave):
    """One record per falling CLK edge: sampling time, input, decisions and conversion time."""
    time = wave["time"]
    threshold = logic_threshold(wave)
    falls = sar.crossings(time, wave["v(clk)"], threshold, rising=False)
    rises = sar.crossings(time, wave["v(clk)"], threshold, rising=True)
    dones = sar.crossings(time, wave["v(done)"], threshold, rising=True)
    found = []
    for fall in falls:
        after = rises[rises > fall]
        end = after[0] if after.size else time[-1]
        done = dones[(dones > fall) & (dones < end)]
        record = {"sample": fall, "end": end, "vin": sar.value_at(time, wave["v(vsp)"] - wave["v(vsn)"], fall)}
        if done.size:
            when = (done[0] + end) / 2
            record["bits"] = np.array([sar.value_at(time, wave[name], when) > threshold for name in OUTPUTS], int)
            record["time"] = done[0] - fall
            if "v(test_sign)" in wave:
                record["negative"] = bool(sar.value_at(time, wave["v(test_sign)"], when) > threshold)
        found.append(record)
    return found


def reach_v(gain, offset):
    """Differential input in V at which the best-fit line of the nominal reconstruction
    reaches an end value, plus or minus 511.5 LSB, on the nearer side."""
    if not gain > 0:
        raise ValueError(f"a best-fit gain of {gain} codes per LSB has no reach")
    return (sar.FULL_CODE - abs(offset)) / gain * sar.LSB


def energy_and_static(wave, records):
    """(energy per conversion in J, static power in W) of each source, from whole bench
    periods and the quiet window between DONE and the next tracking phase."""
    time = wave["time"]
    if len(records) < 3:
        raise ValueError("power needs at least three conversions")
    start, stop = records[1]["sample"], records[-1]["sample"]
    periods = len(records) - 2
    if "time" not in records[-2]:
        raise ValueError("power needs a finished conversion for its quiet window")
    quiet = (records[-2]["sample"] + records[-2]["time"] + QUIET_AFTER_DONE, records[-2]["end"] - QUIET_BEFORE_TRACK)
    found = {}
    for name, (volts, amps) in SOURCES.items():
        delivered = -wave[volts] * wave[amps]
        static = sar.mean_over(time, delivered, *quiet)
        energy = (sar.mean_over(time, delivered, start, stop) - static) * (stop - start) / periods
        found[name] = (energy, static)
    return found


def power(found, rate=RATE):
    """Supply power of each source at the given conversion rate, from energy_and_static."""
    return {name: abs(energy * rate + static) for name, (energy, static) in found.items()}


def cpu_seconds(folder):
    """User plus system seconds of the ngspice run, as scripts/ngspice_cpu.sh wrote them."""
    path = Path(folder) / "ngspice_cpu.txt"
    words = path.read_text().split()
    if len(words) != 2 or not all(word.isdigit() for word in words) or int(words[1]) == 0:
        raise ValueError(f"{path}: expected clock ticks and ticks a second, got {words}")
    return int(words[0]) / int(words[1])


def analysis_seconds(log):
    """ngspice's own analysis time from its log, which this build measures on the wall clock."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: no analysis time")
    return float(found[-1])


def early_done(wave, records):
    """DONE rises before the first sample: a conversion of plates that were never sampled."""
    threshold = logic_threshold(wave)
    dones = sar.crossings(wave["time"], wave["v(done)"], threshold, rising=True)
    return int(np.sum(dones < records[0]["sample"]))


def sign_changes_while_done(wave):
    """TEST_SIGN edges that come while DONE is high, when a tester reads DOUT and TEST_SIGN."""
    time = wave["time"]
    threshold = logic_threshold(wave)
    edges = np.concatenate([sar.crossings(time, wave["v(test_sign)"], threshold, rising=rising) for rising in (True, False)])
    return int(np.sum(sar.value_at(time, wave["v(done)"], edges) > threshold))


def main(folder):
    wanted = ["v(clk)", "v(done)", "v(vsp)", "v(vsn)", *OUTPUTS] + [name for pair in SOURCES.values() for name in pair]
    wave = sar.read_wrdata(Path(folder) / "conversion.dat", list(dict.fromkeys(wanted)))
    records = conversions(wave)
    if len(records) != 9:
        raise SystemExit(f"conversion_post: expected 9 conversions, found {len(records)}")

    # start-up conversion
    first = records[0]
    print(f"early_done = {early_done(wave, records)}")
    print(f"startup_done = {int('bits' in first)}")
    if "bits" in first:
        print(f"startup_code_lsb = {sar.reconstruct(first['bits']):.3f}")
        print(f"startup_conversion_ns = {first['time'] * 1e9:.3f}")

    # judged conversions
    judged = records[1:]
    missing = sum("bits" not in record for record in judged)
    print(f"conversions_missing = {missing}")
    if missing:
        print("note: a conversion that never raised DONE counts as a full-scale error")
        error = 1024.0
    else:
        codes = np.array([sar.reconstruct(record["bits"]) for record in judged])
        ideal = np.array([record["vin"] for record in judged]) / sar.LSB
        error, gain, offset = sar.best_fit_error(codes, ideal)
        print(f"gain = {gain:.5f}")
        print(f"offset_lsb = {offset:.3f}")
        print(f"reach_v = {reach_v(gain, offset):.4f}")
        for index, code in enumerate(codes, start=1):
            print(f"code{index}_lsb = {code:.1f}")
        print(f"conversion_ns = {max(record['time'] for record in judged) * 1e9:.3f}")
    print(f"code_error_lsb = {error:.4f}")

    # power at 100 kS/s
    found = energy_and_static(wave, records)
    split = power(found)
    for name, watts in split.items():
        print(f"power_{name}_uw = {watts * 1e6:.4f}")
    print(f"power_uw = {sum(split.values()) * 1e6:.4f}")

    # power at 10 kS/s, the same energy per conversion over the longer period
    split = power(found, LOW_RATE)
    for name, watts in split.items():
        print(f"power_10k_{name}_uw = {watts * 1e6:.4f}")
    print(f"power_10k_uw = {sum(split.values()) * 1e6:.4f}")
    print(f"energy_pj = {sum(energy for energy, _ in found.values()) * 1e12:.3f}")
    print(f"static_uw = {sum(abs(static) for _, static in found.values()) * 1e6:.4f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")
    print(f"analysis_wall_s = {analysis_seconds(Path(folder) / 'run.log'):.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
