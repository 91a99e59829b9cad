# ==============================================================================
# tracking_switch_post.py - sampled error of the drawn switch pair
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sar  # noqa: E402
from tracking_post import report_fit  # noqa: E402

COLUMNS = ["v(clk)", "v(vdd)", "v(srcp)", "v(srcn)", "v(topp)", "v(topn)"]


def main(folder):
    wave = sar.read_wrdata(Path(folder) / "tracking.dat", COLUMNS)
    wave = {name.lower(): column for name, column in wave.items()}
    vdd = float(os.environ.get("SIGNOFF_VDD") or wave["v(vdd)"][-1])
    report_fit(wave, vdd)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"tracking_switch_post: {error}")
