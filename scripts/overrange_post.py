# ==============================================================================
# overrange_post.py - end codes and recovery after overrange inputs
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_post  # noqa: E402
import sar  # noqa: E402

CONVERSIONS = 9
REACH_V     = 0.95


def end_code(record):
    """All decisions 1 above the reach, all 0 below it."""
    return bool(np.all(record["bits"] == int(record["vin"] > 0)))


def judge(records):
    """Figures of the judged conversions (the start-up one left out): end codes of
    the overrange inputs, and each in-range code against the best fit through all
    in-range codes."""
    if len(records) != CONVERSIONS:
        raise ValueError(f"expected {CONVERSIONS} conversions, found {len(records)}")
    judged = records[1:]
    over = [abs(record["vin"]) > REACH_V for record in judged]
    if not any(over) or all(over):
        raise ValueError("the run needs both overrange and in-range inputs")
    first_over = over.index(True)
    if all(over[first_over:]):
        raise ValueError("no in-range input follows an overrange one")

    figures = {"conversions_missing": sum("bits" not in record for record in judged),
               "end_code_misses": sum(beyond and ("bits" not in record or not end_code(record))
                                      for record, beyond in zip(judged, over))}
    if any("bits" not in record for record, beyond in zip(judged, over) if not beyond):
        figures["code_error_lsb"] = figures["recovery_error_lsb"] = 1024.0
        return figures

    inside = [index for index, beyond in enumerate(over) if not beyond]
    codes = np.array([sar.reconstruct(judged[index]["bits"]) for index in inside])
    ideal = np.array([judged[index]["vin"] for index in inside]) / sar.LSB
    error, gain, offset = sar.best_fit_error(codes, ideal)
    residue = np.abs(codes - (gain * ideal + offset))
    after = [position for position, index in enumerate(inside) if index > first_over]
    figures["gain"] = gain
    figures["offset_lsb"] = offset
    figures["code_error_lsb"] = error
    figures["recovery_error_lsb"] = float(np.max(residue[after]))
    for index, record in enumerate(judged, start=1):
        if "bits" in record:
            figures[f"code{index}_lsb"] = sar.reconstruct(record["bits"])
    return figures


def main(folder):
    wanted = ["v(clk)", "v(done)", "v(vsp)", "v(vsn)", "v(vdd)", *conversion_post.OUTPUTS]
    wave = sar.read_wrdata(Path(folder) / "conversion.dat", wanted)
    try:
        figures = judge(conversion_post.conversions(wave))
    except ValueError as error:
        raise SystemExit(f"overrange_post: {error}")
    if figures["conversions_missing"]:
        print("note: a conversion that never raised DONE counts as a full-scale error")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {conversion_post.cpu_seconds(folder):.1f}")
    print(f"analysis_wall_s = {conversion_post.analysis_seconds(Path(folder) / 'run.log'):.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
