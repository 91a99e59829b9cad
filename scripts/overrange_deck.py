# ==============================================================================
# overrange_deck.py - the overrange deck, written from the conversion deck
# ==============================================================================
"""Write the overrange deck: the conversion deck with other held inputs.

Three in-range inputs fix the fit, then each sign goes to the pins' limits
(VINP and VINN at 0 and 1.0 V, beyond the reach of about 0.95 V), each
followed by in-range inputs, and the run ends at mid-scale. The inputs at the
limits carry no offset; the others carry the conversion deck's 0.37 LSB.
Everything else (sources, clock, loads, step policy, CPU line) is the
conversion deck's, so the two cannot drift apart.
"""

import argparse
from pathlib import Path

from random_inputs import DECK, OFFSET_LSB, ROOT, deck_with

INPUTS = [0.40, -0.66, 0.66, 1.0, -0.93, -1.0, 0.93, 0.0]
OFFSETS = [0.0 if abs(value) >= 1.0 else OFFSET_LSB for value in INPUTS]
TITLE = "* overrange.sp - written by scripts/overrange_deck.py from benches/conversion.sp, do not edit"


def overrange_deck(text, depth):
    """The conversion deck's text with the overrange inputs and its own title line."""
    body = deck_with(text, INPUTS, depth, OFFSETS)
    return TITLE + "\n" + body


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/overrange")
    options = parser.parse_args()
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    path = out / "overrange.sp"
    path.write_text(overrange_deck(DECK.read_text(), len(Path(options.out).parts)))
    print(f"{path.relative_to(ROOT).as_posix()}: " + " ".join(f"{value:+.2f}" for value in INPUTS) + " V")


if __name__ == "__main__":
    main()
