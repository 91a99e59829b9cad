# ==============================================================================
# full_scale_deck.py - the full-scale deck, written from the conversion deck
# ==============================================================================
"""Write the full-scale deck: the conversion deck with other held inputs.

Three inputs fix the fit, then each sign goes to the pins' limits (VINP and
VINN at 0 and 1.0 V, the ends of the 2.0 Vpp full scale), each followed by
other inputs, and the run ends at mid-scale. The inputs at the limits carry no
offset; the others carry the conversion deck's 0.37 LSB. Everything else
(sources, clock, loads, step policy, CPU line) is the conversion deck's, so
the two cannot drift apart.
"""

import argparse
from pathlib import Path

from random_inputs import DECK, OFFSET_LSB, ROOT, deck_with

INPUTS = [0.40, -0.66, 0.66, 1.0, -0.93, -1.0, 0.93, 0.0]
OFFSETS = [0.0 if abs(value) >= 1.0 else OFFSET_LSB for value in INPUTS]
TITLE = "* full_scale.sp - written by scripts/full_scale_deck.py from benches/conversion.sp, do not edit"


def full_scale_deck(text, depth):
    """The conversion deck's text with the full-scale inputs and its own title line."""
    body = deck_with(text, INPUTS, depth, OFFSETS)
    return TITLE + "\n" + body


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/full_scale")
    options = parser.parse_args()
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    path = out / "full_scale.sp"
    path.write_text(full_scale_deck(DECK.read_text(), len(Path(options.out).parts)))
    print(f"{path.relative_to(ROOT).as_posix()}: " + " ".join(f"{value:+.2f}" for value in INPUTS) + " V")


if __name__ == "__main__":
    main()
