# ==============================================================================
# tracking_phases_post.py - sampled error at 24 phases of the sine, with RSTL
# made by the conversion logic, and the order of the sampling edge and RSTL
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_post  # noqa: E402
import sar  # noqa: E402
import tracking_post  # noqa: E402

SAMPLES  = 24
# A switch is off once its gate is less than this above the lower of its input
# and its plate: below the threshold of the kit's low-voltage NMOS
OFF_DRIVE = 0.2
SWITCHES = {"xbp": ("v(inp)", "v(topp)"), "xbn": ("v(inn)", "v(topn)")}
COLUMNS  = ["v(clk)", "v(rstl)", "v(vdd)", "v(srcp)", "v(srcn)", "v(topp)", "v(topn)",
            "v(inp)", "v(inn)", *(f"v({instance}.gate)" for instance in SWITCHES)]


# ------------------------------------------------------------------------------
# Order of the edges
# ------------------------------------------------------------------------------

def first_fall_after(time, signal, level, edges):
    """For each edge, the first downward crossing of level at or after it."""
    falls = sar.crossings(time, signal, level, rising=False)
    index = np.searchsorted(falls, edges)
    if np.any(index >= falls.size):
        raise ValueError("a signal does not fall after every sampling edge")
    return falls[index]


def switch_off_times(wave, edges, drive=OFF_DRIVE):
    """Time after each sampling edge at which each switch's gate falls to
    `drive` above the lower of its input and its plate, as {instance: delays}."""
    time = wave["time"]
    delays = {}
    for instance, (vin, vout) in SWITCHES.items():
        overdrive = wave[f"v({instance}.gate)"] - np.minimum(wave[vin], wave[vout])
        delays[instance] = first_fall_after(time, overdrive, drive, edges) - edges
    return delays


def report_order(wave, edges, vdd):
    """Print RSTL's delay after the sampling edges, the switches' turn-off and
    the least time between the two."""
    time = wave["time"]
    rstl = first_fall_after(time, wave["v(rstl)"], vdd / 2, edges) - edges
    off = switch_off_times(wave, edges)
    latest = np.max(np.column_stack(list(off.values())), axis=1)
    print(f"rstl_delay_ns = {np.min(rstl) * 1e9:.4f}")
    print(f"switch_off_ns = {np.max(latest) * 1e9:.4f}")
    print(f"release_margin_ns = {np.min(rstl - latest) * 1e9:.4f}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(folder):
    wave = sar.read_wrdata(Path(folder) / "tracking_phases.dat", COLUMNS)
    vdd = float(os.environ.get("SIGNOFF_VDD") or wave["v(vdd)"][-1])

    # held values against the source
    edges = tracking_post.report_fit(wave, vdd, SAMPLES)

    # RSTL must fall, and C4's plates leave the inputs, after both switches are off
    report_order(wave, edges, vdd)

    print(f"cpu_s = {conversion_post.cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"tracking_phases_post: {error}")
