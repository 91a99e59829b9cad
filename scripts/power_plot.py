# ==============================================================================
# power_plot.py - supply power against conversion rate
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RATES = np.logspace(3, 5, 41)


def read_run(path):
    """(energy per conversion in pJ, static power in uW) printed by a conversion run."""
    text = Path(path).read_text()
    found = {}
    for name in ("energy_pj", "static_uw"):
        match = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(match) != 1:
            raise ValueError(f"{path}: expected one line {name}, found {len(match)}")
        found[name] = float(match[0])
    if not found["energy_pj"] > 0 or not found["static_uw"] >= 0:
        raise ValueError(f"{path}: energy must be positive and static power not negative")
    return found["energy_pj"], found["static_uw"]


def power_uw(energy_pj, static_uw, rates=RATES):
    return energy_pj * 1e-6 * np.asarray(rates) + static_uw


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="CORNER=command.log of a conversion run")
    parser.add_argument("--title", required=True, help="runs named on the plot")
    parser.add_argument("--out", default="doc/images/power_rate.png")
    options = parser.parse_args(arguments)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for run in options.runs:
        corner, _, path = run.partition("=")
        if not path:
            raise SystemExit(f"power_plot: give each run as CORNER=PATH, got {run}")
        energy, static = read_run(path)
        axis.loglog(RATES / 1e3, power_uw(energy, static), linewidth=1.0, label=f"{corner} ({energy:.1f} pJ, {static:.3f} uW)")
    axis.axvline(10, color="0.6", linewidth=0.6)
    axis.axvline(100, color="0.6", linewidth=0.6)
    axis.set_xlabel("conversion rate (kS/s)")
    axis.set_ylabel("supply power (uW)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=100, metadata={"Software": f"scripts/power_plot.py from {' '.join(options.runs)}"})
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
