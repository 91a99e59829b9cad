# ==============================================================================
# cdac_weights.py - CDAC weights, plate parasitics, shortfall and sweep error
# ==============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweep_error  # noqa: E402
from weight_bench import body_of, run  # noqa: E402

DECK       = Path(__file__).resolve().parent.parent / "benches" / "cdac_weights.sp"
SIDES      = ("p", "n")
CAPACITORS = 11
FIRST_STEP = 6
FINAL_LSB  = 1.0
SHARES     = ("top_parasitic", "lsb_parasitic")
FIGURE     = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Figures printed by the deck
# ------------------------------------------------------------------------------

def read_figures(text):
    """Every 'name = number' line of an ngspice log; a later line wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return figures


def side_weights(figures, side):
    """Weights C1 to C11 of one side, in LSB."""
    names = [f"weight_{side}{k}" for k in range(1, CAPACITORS + 1)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    weights = [figures[name] for name in names]
    if not all(0 < weight < 1024 for weight in weights):
        raise ValueError(f"side {side}: weights out of range: {weights}")
    return weights


# ------------------------------------------------------------------------------
# Shortfall
# ------------------------------------------------------------------------------

def step_shortfalls(weights, first=FIRST_STEP):
    """Each binary step Ck from C`first` on, less the later weights and the final decision's LSB."""
    return {k: weights[k - 1] - (sum(weights[k:]) + FINAL_LSB) for k in range(first, len(weights) + 1)}


def shortfall(weights_by_side):
    """Largest step shortfall over the sides as (LSB, side, k); zero, with no side, where every step overlaps."""
    worst = (0.0, "", 0)
    for side, weights in weights_by_side.items():
        for k, amount in step_shortfalls(weights).items():
            if amount > worst[0]:
                worst = (amount, side, k)
    return worst


def report(figures):
    """Lines of the bench's figures, from the deck's own."""
    weights = {side: side_weights(figures, side) for side in SIDES}
    lines = [f"weight_{side}{k} = {weight:.4f}" for side in SIDES for k, weight in enumerate(weights[side], start=1)]
    for side in SIDES:
        for name in ("c_t", "top_parasitic", "lsb_parasitic"):
            if f"{name}_{side}_ff" not in figures:
                raise ValueError(f"the deck printed no {name}_{side}_ff")
            lines.append(f"{name}_{side}_ff = {figures[f'{name}_{side}_ff']:.3f}")
        lines.append(f"bridge_{side}_cu = {figures.get(f'bridge_{side}_cu', float('nan')):.4f}")
    for name in SHARES:
        shares = [figures.get(f"{name}_{side}_pct") for side in SIDES]
        if None in shares:
            raise ValueError(f"the deck printed no {name} share of a side")
        lines.append(f"{name}_pct = {max(shares):.4f}")
    amount, side, k = shortfall(weights)
    if side:
        lines.append(f"worst step: side {side}, C{k}")
    lines.append(f"shortfall_lsb = {amount:.4f}")

    # the conversion sees the mean of the two sides
    differential = [(p + n) / 2 for p, n in zip(weights["p"], weights["n"])]
    lines += [f"cdac_w{k} = {weight:.4f}" for k, weight in enumerate(differential, start=1)]
    lines.append(f"weight_error_lsb = {sweep_error.weight_error(differential):.4f}")
    lines.append(f"sweep_error_lsb = {sweep_error.code_error(differential):.4f}")
    return lines


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def deck_text(header, netlist, template=DECK):
    """The template on the tool's header and netlist; the corner's parameters come again after its defaults."""
    corner = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    if not any(re.match(r"(?i)\.param\s+vrefp\b", line) for line in corner):
        raise ValueError("the header sets no vrefp")
    return "\n".join(["* cdac weights", f".include {header}", f".include {netlist}", body_of(template), *corner, ".end"]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    output = run(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]), "cdac_weights", folder)
    print("\n".join(report(read_figures(output))))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"cdac_weights: {error}")
