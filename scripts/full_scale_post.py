# ==============================================================================
# full_scale_post.py - codes at the pins' limits and recovery after them
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_post  # noqa: E402
import sar  # noqa: E402

CONVERSIONS = 9
LIMIT_V     = 0.999


def end_code(record):
    """All twelve decisions alike: the conversion ran out of reach."""
    return bool(np.all(record["bits"] == record["bits"][0]))


def judge(records):
    """Figures of the judged conversions (the start-up one left out). One gain and
    offset are fitted through the codes of the inputs inside the pins' limits; the
    codes at the limits and every code after the first of them are held to that line."""
    if len(records) != CONVERSIONS:
        raise ValueError(f"expected {CONVERSIONS} conversions, found {len(records)}")
    judged = records[1:]
    limit = [abs(record["vin"]) >= LIMIT_V for record in judged]
    if not any(limit) or all(limit):
        raise ValueError("the run needs inputs at the pins' limits and inside them")
    first_limit = limit.index(True)
    if all(limit[first_limit:]):
        raise ValueError("no input inside the limits follows one at a limit")

    figures = {"conversions_missing": sum("bits" not in record for record in judged)}
    if figures["conversions_missing"]:
        figures["code_error_lsb"] = figures["limit_error_lsb"] = figures["recovery_error_lsb"] = 1024.0
        return figures

    codes = np.array([sar.reconstruct(record["bits"]) for record in judged])
    ideal = np.array([record["vin"] for record in judged]) / sar.LSB
    inside = ~np.array(limit)
    error, gain, offset = sar.best_fit_error(codes[inside], ideal[inside])
    residue = np.abs(codes - (gain * ideal + offset))
    after = inside & (np.arange(len(judged)) > first_limit)
    figures["gain"] = gain
    figures["offset_lsb"] = offset
    figures["reach_v"] = conversion_post.reach_v(gain, offset)
    figures["code_error_lsb"] = error
    figures["limit_error_lsb"] = float(np.max(residue[~inside]))
    figures["limit_end_codes"] = sum(end_code(record) for record, at in zip(judged, limit) if at)
    figures["recovery_error_lsb"] = float(np.max(residue[after]))
    for index, code in enumerate(codes, start=1):
        figures[f"code{index}_lsb"] = float(code)
    return figures


def main(folder):
    wanted = ["v(clk)", "v(done)", "v(vsp)", "v(vsn)", "v(vdd)", *conversion_post.OUTPUTS]
    wave = sar.read_wrdata(Path(folder) / "conversion.dat", wanted)
    try:
        figures = judge(conversion_post.conversions(wave))
    except ValueError as error:
        raise SystemExit(f"full_scale_post: {error}")
    if figures["conversions_missing"]:
        print("note: a conversion that never raised DONE counts as a full-scale error")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {conversion_post.cpu_seconds(folder):.1f}")
    print(f"analysis_wall_s = {conversion_post.analysis_seconds(Path(folder) / 'run.log'):.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
