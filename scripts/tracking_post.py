# ==============================================================================
# tracking_post.py - sampled error, aperture delay and device stress
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sar  # noqa: E402

CELL       = "sar_bootstrap"
HOLD_TIME  = 100e-9
SLOPE_STEP = 1e-9
INSTANCES  = {
    "xbp": {"VIN": "v(inp)", "VOUT": "v(topp)"},
    "xbn": {"VIN": "v(inn)", "VOUT": "v(topn)"},
    "xbo": {"VIN": "v(ino)", "VOUT": "v(topo)"},
}
SHARED_PORTS = {"CLK": "v(clk)", "VCM": "v(vcm)", "VDD": "v(vdd)", "VSS": None}


# ------------------------------------------------------------------------------
# Held values and the delay fit
# ------------------------------------------------------------------------------

def held_values(time, clock, output, threshold, hold=HOLD_TIME):
    """Sampling edges (falling clock) and the output held `hold` after each."""
    falls = sar.crossings(time, clock, threshold, rising=False)
    falls = falls[falls + hold <= time[-1]]
    return falls, sar.value_at(time, output, falls + hold)


def fit_delay(time, source, edges, held, iterations=50):
    """Least-squares gain, offset and delay of held = gain * source(edge - delay) + offset.

    Returns (delay, gain, offset, residue). A positive delay means the held value
    belongs to the input before the clock edge."""
    edges, held = sar.finite_pairs(edges, held, 4, "sampling edges and held values")
    delay = 0.0
    for _ in range(iterations):
        at = edges - delay
        value = np.interp(at, time, source)
        slope = (np.interp(at + SLOPE_STEP, time, source) - np.interp(at - SLOPE_STEP, time, source)) / (2 * SLOPE_STEP)
        basis = np.column_stack((value, -slope, np.ones_like(value)))
        (gain, gain_step, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
        step = gain_step / gain
        delay += step
        if abs(step) < 1e-16:
            break
    value = np.interp(edges - delay, time, source)
    basis = np.column_stack((value, np.ones_like(value)))
    (gain, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    return float(delay), float(gain), float(offset), held - (gain * value + offset)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def read_devices(path, cell=CELL):
    """MOSFETs of one subcircuit as (name, drain, gate, source), in netlist order."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return devices
        elif inside and keyword[0] in "xm" and any(w.endswith(("nmos", "pmos")) for w in words[1:6]):
            name = words[0][1:] if keyword.startswith("xm") else words[0]
            devices.append((name, words[1], words[2], words[3]))
    raise ValueError(f"{path}: no complete subcircuit {cell}")


def terminal_pairs(drain, gate, source):
    """Largest abs(VGS), abs(VGD) and abs(VDS) over the run."""
    return {
        "vgs": float(np.max(np.abs(gate - source))),
        "vgd": float(np.max(np.abs(gate - drain))),
        "vds": float(np.max(np.abs(drain - source))),
    }


def device_stress(wave, instance, ports, device):
    """Terminal-pair maxima of one device of one instance, from the written nodes."""
    name, *terminals = device
    volts = []
    for node in terminals:
        if node in ports:
            column = ports[node]
            volts.append(np.zeros_like(wave["time"]) if column is None else wave[column])
        else:
            key = f"v({instance}.{node})".lower()
            if key not in wave:
                raise ValueError(f"node {instance}.{node} of {name} was not written")
            volts.append(wave[key])
    return terminal_pairs(*volts)


def worst_stress(wave, devices, instances=INSTANCES, shared=SHARED_PORTS):
    """Largest terminal-pair voltage of every device, and the overall worst as (volts, instance, device, pair)."""
    per_device = {}
    worst = (-1.0, "", "", "")
    for instance, own in instances.items():
        ports = {**shared, **own}
        for device in devices:
            for pair, volts in device_stress(wave, instance, ports, device).items():
                per_device[device[0]] = max(per_device.get(device[0], 0.0), volts)
                if volts > worst[0]:
                    worst = (volts, instance, device[0], pair)
    return per_device, worst


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def wanted_columns(devices):
    inner = {node for _, *nodes in devices for node in nodes} - set(SHARED_PORTS) - {"VIN", "VOUT"}
    names = ["v(clk)", "v(vdd)", "v(vcm)", "v(srcp)", "v(srcn)"]
    names += [column for own in INSTANCES.values() for column in own.values()]
    names += [f"v({instance}.{node})".lower() for instance in INSTANCES for node in sorted(inner)]
    return names


def netlist_path(folder):
    cells = Path(folder) / "cells.spice"
    if cells.exists():
        return cells
    return Path(__file__).resolve().parent.parent / "build" / "xschem" / f"{CELL}.spice"


def report_fit(wave, vdd, samples=None):
    """Print the fit of the held differential values to the differential source;
    return the sampling edges. With samples given, that many edges must be found."""
    time = wave["time"]
    source = wave["v(srcp)"] - wave["v(srcn)"]
    output = wave["v(topp)"] - wave["v(topn)"]
    edges, held = held_values(time, wave["v(clk)"], output, vdd / 2)
    if samples is not None and edges.size != samples:
        raise ValueError(f"expected {samples} sampling edges, found {edges.size}")
    delay, gain, offset, residue = fit_delay(time, source, edges, held)
    print(f"samples = {edges.size}")
    print(f"tracking_gain = {gain:.6f}")
    print(f"tracking_offset_mv = {offset * 1e3:.4f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    # The held plates carry the input scaled by the fitted gain, so the error is
    # referred back to the input before it is counted in LSB.
    print(f"sampled_error_lsb = {np.max(np.abs(residue)) / abs(gain) / sar.LSB:.4f}")
    return edges


def main(folder):
    data = Path(folder) / "tracking.dat"
    if not data.exists():
        raise FileNotFoundError(f"no waveform file {data}")
    devices = read_devices(netlist_path(folder))
    if not devices:
        raise ValueError(f"{CELL} holds no MOSFET")
    wave = sar.read_wrdata(data, wanted_columns(devices))
    wave = {name.lower(): column for name, column in wave.items()}
    vdd = float(os.environ.get("SIGNOFF_VDD") or wave["v(vdd)"][-1])

    # held values against the source
    report_fit(wave, vdd)

    # stress over the sine and the overrange input
    per_device, (volts, instance, name, pair) = worst_stress(wave, devices)
    for device, largest in per_device.items():
        print(f"stress_{device.lower()}_v = {largest:.4f}")
    print(f"worst device: {instance}.{name}, {pair} {volts:.4f} V")
    print(f"stress_vdd = {volts / vdd:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"tracking_post: {error}")
