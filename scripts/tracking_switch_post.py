# ==============================================================================
# tracking_switch_post.py - sampled error of the drawn switch pair
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sar  # noqa: E402
from tracking_post import fit_delay, held_values  # noqa: E402

COLUMNS = ["v(clk)", "v(vdd)", "v(srcp)", "v(srcn)", "v(topp)", "v(topn)"]


def main(folder):
    wave = sar.read_wrdata(Path(folder) / "tracking.dat", COLUMNS)
    wave = {name.lower(): column for name, column in wave.items()}
    time = wave["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD") or wave["v(vdd)"][-1])

    source = wave["v(srcp)"] - wave["v(srcn)"]
    output = wave["v(topp)"] - wave["v(topn)"]
    edges, held = held_values(time, wave["v(clk)"], output, vdd / 2)
    delay, gain, offset, residue = fit_delay(time, source, edges, held)
    print(f"samples = {edges.size}")
    print(f"tracking_gain = {gain:.6f}")
    print(f"tracking_offset_mv = {offset * 1e3:.4f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"sampled_error_lsb = {np.max(np.abs(residue)) / sar.LSB:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"tracking_switch_post: {error}")
