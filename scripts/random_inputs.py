# ==============================================================================
# random_inputs.py - conversion decks on seeded random held inputs
# ==============================================================================

import argparse
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "conversion.sp"
INPUTS = 8
FULL_SCALE_V = 1.0
SETS = 5
OFFSET_LSB = 0.37


def held_inputs(seed, count=INPUTS, limit=FULL_SCALE_V):
    """Differential inputs in volts, uniform over full scale, to 0.1 mV."""
    values = np.random.default_rng(seed).uniform(-limit, limit, count)
    return [round(float(value), 4) for value in values]


def deck_with(text, inputs, depth, offsets=None):
    """The conversion deck with its eight judged inputs replaced and its includes moved down.

    Each input carries the conversion deck's offset of 0.37 LSB unless
    offsets gives its own, in LSB.
    """
    if len(inputs) != INPUTS:
        raise ValueError(f"{INPUTS} inputs needed, got {len(inputs)}")
    offsets = [OFFSET_LSB] * INPUTS if offsets is None else list(offsets)
    if len(offsets) != INPUTS:
        raise ValueError(f"{INPUTS} offsets needed, got {len(offsets)}")
    params = [line for line in text.splitlines() if re.match(r"\.param vd[1-8]=", line)]
    if len(params) != INPUTS // 2:
        raise ValueError("the conversion deck holds no four lines of judged inputs")
    lines = []
    for line in text.splitlines():
        if line in params:
            if line == params[0]:
                for index in range(0, INPUTS, 2):
                    first, second = inputs[index], inputs[index + 1]
                    lines.append(f".param vd{index + 1}={{{first:+.4f}+{offsets[index]:g}*lsb}}"
                                 f"  vd{index + 2}={{{second:+.4f}+{offsets[index + 1]:g}*lsb}}")
            continue
        lines.append(line.replace("../", "../" * depth) if line.startswith(".include ../") else line)
    return "\n".join(lines) + "\n"


def config(decks):
    """A configuration on the project's, with one conversion bench for each deck."""
    lines = ['include  = "signoff/ortolan.toml"', 'name     = "ortolan"', "patience = 8", ""]
    for name, deck in decks:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', 'post = "python3 scripts/conversion_post.py"', ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/random_inputs")
    parser.add_argument("--sets", type=int, default=SETS)
    options = parser.parse_args()

    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    depth = len(Path(options.out).parts)
    text = DECK.read_text()
    decks = []
    for seed in range(1, options.sets + 1):
        inputs = held_inputs(seed)
        name = f"random_set{seed}"
        path = out / f"{name}.sp"
        path.write_text(deck_with(text, inputs, depth))
        decks.append((name, path.relative_to(ROOT).as_posix()))
        print(f"{name}: " + " ".join(f"{value:+.4f}" for value in inputs) + " V")
    (out / "random_inputs.toml").write_text(config(decks))


if __name__ == "__main__":
    main()
