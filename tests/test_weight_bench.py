# ==============================================================================
# test_weight_bench.py - four-pair MSB weight procedure
# ==============================================================================

import numpy as np
import pytest

import sar
import weight_bench


def weights_with(first):
    weights = sar.NOMINAL_WEIGHTS.copy()
    weights[0] = first
    return weights


@pytest.mark.parametrize("first", [186.0, 192.0, 196.0, 202.0])
def test_msb_weight_is_recovered(first):
    assert weight_bench.model_msb(weights_with(first)) == pytest.approx(first, abs=0.3)


def test_using_c1_in_the_conversion_would_be_blind():
    weights = weights_with(202.0)
    pairs = [(weight_bench.convert(x + 202.0, weights), weight_bench.convert(x - 202.0, weights))
             for x in weight_bench.PAIR_INPUTS_LSB]
    blind = np.mean([(sar.reconstruct(plus) - sar.reconstruct(minus)) / 2 for plus, minus in pairs])
    assert blind == pytest.approx(192.0, abs=0.3)


def test_pairs_in_either_order():
    plus = weight_bench.convert(0.125 + 196, weights_with(196), skip=(0,))
    minus = weight_bench.convert(0.125 - 196, weights_with(196), skip=(0,))
    records = [{"bits": plus, "negative": False},
               {"bits": plus, "negative": False}, {"bits": minus, "negative": True},
               {"bits": minus, "negative": True}, {"bits": plus, "negative": False}]
    pairs = weight_bench.transistor_pairs(records)
    assert len(pairs) == 2
    for first, second in pairs:
        assert (first == plus).all() and (second == minus).all()
    assert weight_bench.measured_msb(pairs) == pytest.approx(196, abs=0.5)


def test_broken_pairs_fail():
    bits = weight_bench.convert(0.125, sar.NOMINAL_WEIGHTS)
    with pytest.raises(ValueError):
        weight_bench.transistor_pairs([{}, {"bits": bits, "negative": False}, {"bits": bits, "negative": False}])
    with pytest.raises(ValueError):
        weight_bench.transistor_pairs([{}, {"bits": bits, "negative": False}, {"negative": True}])
    with pytest.raises(ValueError):
        weight_bench.measured_msb([])


def test_deck_body_drops_kit_and_cells(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include ../build/xschem/x.spice\n.lib /opt/pdk/m.lib mos_tt\n.include top.spice\nr1 a b 1\n.end\n")
    body = weight_bench.body_of(deck)
    assert "build/" not in body and ".lib" not in body and "title" not in body
    assert f".include {tmp_path / 'top.spice'}" in body
    assert body.strip().endswith("r1 a b 1")
