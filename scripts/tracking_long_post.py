# ==============================================================================
# tracking_long_post.py - sampled error and boot voltage after 50 us tracking
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_post  # noqa: E402
import sar  # noqa: E402
import tracking_post  # noqa: E402

SAMPLES   = 7
BOOT_LEAD = 1e-9
SWITCHES  = {"xbp": "v(inp)", "xbn": "v(inn)"}
COLUMNS   = ["v(clk)", "v(vdd)", "v(srcp)", "v(srcn)", "v(topp)", "v(topn)",
             *SWITCHES.values(), *(f"v({instance}.gate)" for instance in SWITCHES)]


# ------------------------------------------------------------------------------
# Boot voltage
# ------------------------------------------------------------------------------

def boot_voltages(wave, edges, lead=BOOT_LEAD):
    """Gate less input of each sampling device, `lead` before each sampling edge."""
    time = wave["time"]
    return {instance: sar.value_at(time, wave[f"v({instance}.gate)"] - wave[vin], np.asarray(edges) - lead)
            for instance, vin in SWITCHES.items()}


def weakest_boot(boots):
    """Lowest boot voltage as (volts, instance, sample index)."""
    weakest = (np.inf, "", -1)
    for instance, volts in boots.items():
        volts = np.asarray(volts, float)
        if volts.size == 0 or not np.isfinite(volts).all():
            raise ValueError(f"no finite boot voltage for {instance}")
        index = int(np.argmin(volts))
        if volts[index] < weakest[0]:
            weakest = (float(volts[index]), instance, index)
    if not weakest[1]:
        raise ValueError("no switch to read the boot voltage of")
    return weakest


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(folder):
    wave = sar.read_wrdata(Path(folder) / "tracking_long.dat", COLUMNS)
    vdd = float(os.environ.get("SIGNOFF_VDD") or wave["v(vdd)"][-1])

    # held values against the source
    edges = tracking_post.report_fit(wave, vdd, SAMPLES)

    # boot voltage at the end of each high time
    volts, instance, index = weakest_boot(boot_voltages(wave, edges))
    print(f"weakest boot: {instance}, sample {index + 1} at {edges[index] * 1e6:.3f} us")
    print(f"boot_v = {volts:.4f}")

    print(f"cpu_s = {conversion_post.cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"tracking_long_post: {error}")
