# ==============================================================================
# plots.py - datasheet plots from a model bench run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CURVES = ("first", "dnl", "inl", "dnl_uncorrected", "inl_uncorrected", "spectrum", "spectrum_uncorrected", "signal_bin")
SAMPLE_RATE = 100e3


def load(path):
    """Curves that scripts/model_bench.py writes with --curves."""
    with np.load(path) as data:
        missing = [name for name in CURVES if name not in data]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        return {name: data[name] for name in CURVES}


def spectrum_dbfs(values):
    """Power spectrum of a coherent record in dB against a full-scale sine (511.5 LSB)."""
    values = np.asarray(values, float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:-1] *= 2
    full_scale = 511.5 ** 2 * values.size ** 2 / 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-20))


def save(figure, path, source):
    figure.savefig(path, dpi=100, metadata={"Software": f"scripts/plots.py from {source}"})
    plt.close(figure)


def linearity_plot(curves, title, path, source):
    codes = int(curves["first"]) + np.arange(curves["dnl"].size)
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for axis, name in zip(axes, ("dnl", "inl")):
        axis.plot(codes, curves[f"{name}_uncorrected"], color="0.6", linewidth=0.7, label="nominal weights")
        axis.plot(codes, curves[name], color="C0", linewidth=0.7, label="measured weights")
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(title, fontsize=9)
    axes[1].set_xlabel("code")
    figure.tight_layout()
    save(figure, path, source)


def spectrum_plot(curves, title, path, source):
    figure, axis = plt.subplots(figsize=(8, 3.5))
    for name, color, label in (("spectrum_uncorrected", "0.6", "nominal weights"), ("spectrum", "C0", "measured weights")):
        level = spectrum_dbfs(curves[name])
        frequency = np.arange(level.size) * SAMPLE_RATE / curves[name].size / 1e3
        axis.plot(frequency, level, color=color, linewidth=0.6, label=label)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, path, source)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curves", help="model_curves.npz of a model bench run")
    parser.add_argument("--title", required=True, help="run named on each plot")
    parser.add_argument("--out", default="doc/images", help="folder of the PNG files")
    parser.add_argument("--prefix", default="model", help="start of the PNG file names")
    options = parser.parse_args()
    curves = load(options.curves)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    linearity_plot(curves, options.title, out / f"{options.prefix}_linearity.png", options.curves)
    spectrum_plot(curves, options.title, out / f"{options.prefix}_spectrum.png", options.curves)


if __name__ == "__main__":
    sys.exit(main())
