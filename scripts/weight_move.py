# ==============================================================================
# weight_move.py - C1 weight of the 13 Cu copy against the tree's
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cdac_weights import read_figures  # noqa: E402

MOVE_LSB = 16.0
LIMIT_LSB = 0.5
NEEDED = ("msb_transistor_lsb", "msb_model_lsb", "msb_error_lsb")


def figures(log):
    """The C1 figures of one weight bench log: {name: value}."""
    found = read_figures(Path(log).read_text(errors="replace"))
    values = {}
    for name in NEEDED:
        if name not in found:
            raise SystemExit(f"weight_move: {log} gives no {name}")
        if not math.isfinite(found[name]):
            raise SystemExit(f"weight_move: {log} gives {name} = {found[name]}")
        values[name] = found[name]
    return values


def judge(tree, copy):
    """Move of the transistor weight from tree to copy, its error against one
    unit of C1, and whether the move and the copy's agreement with the model hold."""
    move = copy["msb_transistor_lsb"] - tree["msb_transistor_lsb"]
    error = abs(move - MOVE_LSB)
    return move, error, error <= LIMIT_LSB and copy["msb_error_lsb"] <= LIMIT_LSB


def main(tree_log, copy_log):
    tree, copy = figures(tree_log), figures(copy_log)
    for label, run in (("tree", tree), ("copy", copy)):
        for name, value in run.items():
            print(f"{label}_{name} = {value:.4f}")
    move, error, met = judge(tree, copy)
    print(f"move_lsb = {move:.4f}")
    print(f"move_error_lsb = {error:.4f}")
    if not met:
        raise SystemExit(f"weight_move: the copy's C1 moved by {move:.4f} LSB ({MOVE_LSB} within {LIMIT_LSB} needed), and its "
                         f"transistor and model weights differ by {copy['msb_error_lsb']:.4f} LSB (at most {LIMIT_LSB})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: weight_move.py TREE_LOG COPY_LOG")
    main(sys.argv[1], sys.argv[2])
