# ==============================================================================
# sampling_dc_post.py - held error at DC inputs across full scale, with RSTL
# made by the conversion logic, and the order of the sampling edge and RSTL
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_post  # noqa: E402
import sar  # noqa: E402
import tracking_phases_post  # noqa: E402
import tracking_post  # noqa: E402

SAMPLES = 25


def held_error(source, held):
    """Gain, offset and residue of held = gain * source + offset, least squares."""
    source, held = sar.finite_pairs(source, held, 3, "inputs and held values")
    basis = np.column_stack((source, np.ones_like(source)))
    (gain, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    return float(gain), float(offset), held - (gain * source + offset)


def main(folder):
    wave = sar.read_wrdata(Path(folder) / "sampling_dc.dat", tracking_phases_post.COLUMNS)
    vdd = float(os.environ.get("SIGNOFF_VDD") or wave["v(vdd)"][-1])
    time = wave["time"]

    # each held value against the input held at its edge
    edges, held = tracking_post.held_values(time, wave["v(clk)"], wave["v(topp)"] - wave["v(topn)"], vdd / 2)
    if edges.size != SAMPLES:
        raise ValueError(f"expected {SAMPLES} sampling edges, found {edges.size}")
    source = sar.value_at(time, wave["v(srcp)"] - wave["v(srcn)"], edges)
    gain, offset, residue = held_error(source, held)
    error = residue / abs(gain) / sar.LSB
    worst = int(np.argmax(np.abs(error)))
    print(f"samples = {edges.size}")
    print(f"held_gain = {gain:.6f}")
    print(f"held_offset_mv = {offset * 1e3:.4f}")
    print(f"worst held error at {source[worst]:+.4f} V: {error[worst]:+.4f} LSB")
    # The held plates carry the input scaled by the fitted gain, so the error is
    # referred back to the input before it is counted in LSB.
    print(f"held_error_lsb = {np.max(np.abs(error)):.4f}")

    # RSTL must fall, and C4's plates leave the inputs, after both switches are off
    tracking_phases_post.report_order(wave, edges, vdd)
    print(f"cpu_s = {conversion_post.cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"sampling_dc_post: {error}")
