# ==============================================================================
# test_cdac_weights.py - shortfall, sweep error and figures of the CDAC bench
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

import cdac_weights

NOMINAL = [192, 112, 64, 48, 32, 32, 16, 8, 4, 2, 1]
SCRIPT  = cdac_weights.__file__
CASES   = Path(__file__).resolve().parent / "cases"


def log_text(weights_p, weights_n, top=(2.0, 2.5), lsb=(0.8, 0.9)):
    """An ngspice log as the deck prints it."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for side, weights in (("p", weights_p), ("n", weights_n)):
        lines += [f"weight_{side}{k} = {weight:.6e}" for k, weight in enumerate(weights, start=1)]
    for index, side in enumerate("pn"):
        lines += [f"c_t_{side}_ff = 660.0", f"top_parasitic_{side}_ff = 15.0", f"lsb_parasitic_{side}_ff = 3.0",
                  f"top_parasitic_{side}_pct = {top[index]}", f"lsb_parasitic_{side}_pct = {lsb[index]}",
                  f"bridge_{side}_cu = 1.1"]
    return "\n".join(lines) + "\n"


def figure(lines, name):
    return float(next(line for line in lines if line.startswith(f"{name} =")).split("=")[1])


# ------------------------------------------------------------------------------
# Shortfall
# ------------------------------------------------------------------------------

def test_binary_steps_of_the_nominal_array_have_no_shortfall():
    steps = cdac_weights.step_shortfalls(NOMINAL)
    assert list(steps) == [6, 7, 8, 9, 10, 11]
    assert all(amount == pytest.approx(0.0) for amount in steps.values())
    assert cdac_weights.shortfall({"p": NOMINAL, "n": NOMINAL}) == (0.0, "", 0)


def test_known_shortfall_of_a_heavy_c8():
    weights = NOMINAL[:7] + [8.3, 4, 2, 1]
    amount, side, k = cdac_weights.shortfall({"p": weights, "n": NOMINAL})
    assert (side, k) == ("p", 8)
    assert amount == pytest.approx(0.3)


@pytest.mark.parametrize("order", ["pn", "np"])
def test_worst_of_unequal_sides_in_either_order(order):
    heavy_c7 = NOMINAL[:6] + [16.5] + NOMINAL[7:]
    heavy_c11 = NOMINAL[:10] + [1.25]
    sides = {"p": heavy_c7, "n": heavy_c11} if order == "pn" else {"n": heavy_c11, "p": heavy_c7}
    amount, side, k = cdac_weights.shortfall(sides)
    assert (side, k) == ("p", 7)
    assert amount == pytest.approx(0.5)


def test_overlapping_steps_report_zero():
    weights = NOMINAL[:5] + [31.0, 15.5, 7.84, 3.92, 1.96, 0.98]
    amount, _, _ = cdac_weights.shortfall({"p": NOMINAL, "n": weights})
    assert amount == pytest.approx(0.0)


# ------------------------------------------------------------------------------
# Figures from the log
# ------------------------------------------------------------------------------

def test_report_gives_weights_worst_shares_and_shortfall():
    lines = cdac_weights.report(cdac_weights.read_figures(log_text(NOMINAL, NOMINAL[:10] + [1.2])))
    assert figure(lines, "weight_n11") == pytest.approx(1.2)
    assert figure(lines, "top_parasitic_pct") == pytest.approx(2.5)
    assert figure(lines, "lsb_parasitic_pct") == pytest.approx(0.9)
    assert figure(lines, "shortfall_lsb") == pytest.approx(0.2)
    assert "worst step: side n, C11" in lines


def test_report_converts_on_the_mean_of_the_sides():
    heavy_c7 = NOMINAL[:6] + [18] + NOMINAL[7:]
    lines = cdac_weights.report(cdac_weights.read_figures(log_text(heavy_c7, NOMINAL)))
    assert figure(lines, "cdac_w7") == pytest.approx(17.0)
    assert figure(lines, "cdac_w1") == pytest.approx(192.0)
    assert figure(lines, "sweep_error_lsb") == pytest.approx(1.5, abs=0.1)
    assert figure(lines, "weight_error_lsb") > 0.9


def test_deck_log_of_the_drawn_array():
    # the deck's own log on the extracted array at tt, where both sides read the same
    lines = cdac_weights.report(cdac_weights.read_figures((CASES / "cdac_weights_tt.log").read_text()))
    assert figure(lines, "cdac_w1") == pytest.approx(186.867)
    assert figure(lines, "cdac_w11") == pytest.approx(0.9771, abs=1e-4)
    assert figure(lines, "weight_error_lsb") == pytest.approx(0.018, abs=0.002)
    assert figure(lines, "sweep_error_lsb") == pytest.approx(0.56, abs=0.02)


def test_garbled_deck_log_fails():
    with pytest.raises(ValueError, match="weight_n9"):
        cdac_weights.report(cdac_weights.read_figures((CASES / "cdac_weights_garbled.log").read_text()))


def test_missing_weight_fails():
    text = "\n".join(line for line in log_text(NOMINAL, NOMINAL).splitlines() if not line.startswith("weight_n7 "))
    with pytest.raises(ValueError, match="weight_n7"):
        cdac_weights.report(cdac_weights.read_figures(text))


@pytest.mark.parametrize("value", ["nan", "garbled", "-3.0"])
def test_garbled_weight_fails(value):
    text = log_text(NOMINAL, NOMINAL).replace("weight_p9 = 4.000000e+00", f"weight_p9 = {value}")
    with pytest.raises(ValueError):
        cdac_weights.report(cdac_weights.read_figures(text))


def test_missing_share_fails():
    text = "\n".join(line for line in log_text(NOMINAL, NOMINAL).splitlines() if "lsb_parasitic_n_pct" not in line)
    with pytest.raises(ValueError):
        cdac_weights.report(cdac_weights.read_figures(text))


# ------------------------------------------------------------------------------
# Deck and script
# ------------------------------------------------------------------------------

def test_deck_takes_the_corner_parameters_after_its_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vrefp=0.9\n.param vrefn=0.1\n.param vcm=0.5\n")
    text = cdac_weights.deck_text(header, tmp_path / "cells.spice")
    assert ".lib " not in text and "build/xschem" not in text
    assert text.index(".param vrefp=1.0") < text.index(".param vrefp=0.9")
    assert text.rstrip().endswith(".end")


def test_deck_needs_the_references(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(ValueError):
        cdac_weights.deck_text(header, tmp_path / "cells.spice")


def test_script_fails_without_its_header(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "cdac_weights:" in done.stderr
