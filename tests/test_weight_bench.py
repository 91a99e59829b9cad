# ==============================================================================
# test_weight_bench.py - four-pair MSB weight procedure
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import sar
import weight_bench

CASES = Path(__file__).resolve().parent / "cases"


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


def test_deck_body_names_the_project_root(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.control\nshell sh $ROOT/scripts/tool.sh out.txt\n.endc\n.end\n")
    body = weight_bench.body_of(deck)
    assert "$ROOT" not in body
    assert f"shell sh {weight_bench.ROOT}/scripts/tool.sh out.txt" in body


@pytest.mark.parametrize("c8", [7.5, 8.0, 8.6])
def test_c8_weight_is_recovered_with_c8_in_the_conversion(c8):
    weights = sar.NOMINAL_WEIGHTS.copy()
    weights[7] = c8
    halves = weight_bench.pair_differences(weight_bench.model_pairs(weights, code=8), 8, weights)
    assert np.mean(halves) == pytest.approx(c8, abs=0.3)


@pytest.mark.parametrize("offset", [-1.7, 0.75])
def test_an_input_offset_is_found(offset):
    weights = weights_with(188.3)
    weights[3] = 47.2
    pairs = weight_bench.model_pairs(weights, [x + offset for x in weight_bench.PAIR_INPUTS_LSB])
    matched, low, high = weight_bench.input_offset(pairs, weights)
    assert matched == 2 * len(pairs)
    assert low <= offset <= high and high - low < 0.5
    # the procedure without the offset misses some halves
    assert weight_bench.input_offset(pairs, weights, reach=0.0)[0] < matched


def test_an_offset_without_pairs_fails():
    with pytest.raises(ValueError):
        weight_bench.input_offset([], sar.NOMINAL_WEIGHTS)


def test_a_code_past_twelve_is_refused(monkeypatch):
    monkeypatch.setattr("sys.argv", ["weight_bench.py", "--code", "13"])
    with pytest.raises(SystemExit):
        weight_bench.main()


def ideal_array(path, weights):
    """A cdac_array with each capacitor straight on the top nodes, sized in fF as its weight."""
    plates = [f"BP{k}" for k in range(1, 12)] + [f"BN{k}" for k in range(1, 12)]
    lines = [".subckt cdac_array TOPP TOPN LSBP LSBN " + " ".join(plates) + " VCM VSS"]
    for k, weight in enumerate(weights, start=1):
        lines.append(f"XP{k} TOPP BP{k} cap_cmim l=3.6u w=3.6u")
        lines.append(f"XN{k} TOPN BN{k} cap_cmim l=3.6u w=3.6u")
    lines += ["XPD TOPP VCM cap_cmim l=3.6u w=3.6u", "XND TOPN VCM cap_cmim l=3.6u w=3.6u",
              "CPL LSBP VSS 1f", "CNL LSBN VSS 1f", "CPW TOPP VSS 0.5f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    units = {f"xp{k}": weight * 1e-15 for k, weight in enumerate(weights, start=1)}
    units.update({f"xn{k}": weight * 1e-15 for k, weight in enumerate(weights, start=1)})
    units.update({"xpd": 1e-15, "xnd": 1e-15})
    return units


def test_network_weights_follow_charge_balance(tmp_path):
    weights = np.array([512.0, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1])
    units = ideal_array(tmp_path / "array.spice", weights)
    ports, elements = weight_bench.array_elements(tmp_path / "array.spice")
    found = weight_bench.network_weights(ports, elements, units, 1.0)
    total = weights.sum() + 1.0
    # side P carries 0.5 fF more wiring than side N
    expected = (0.5 / (total + 0.5) + 0.5 / total) * weights / sar.LSB
    assert found == pytest.approx(expected, rel=1e-9)


def test_show_table_gives_each_array_unit():
    text = (CASES / "show_capacitance.txt").read_text()
    assert weight_bench.unit_capacitances(text) == {"x1": 1.9994e-14, "x2": 2.00117e-14}


def test_a_netlist_without_the_array_fails(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt other A B\nC1 A B 1f\n.ends\n")
    with pytest.raises(SystemExit):
        weight_bench.array_elements(tmp_path / "other.spice")
    (tmp_path / "open.spice").write_text(".subckt cdac_array TOPP TOPN\nC1 TOPP TOPN 1f\n")
    with pytest.raises(SystemExit):
        weight_bench.array_elements(tmp_path / "open.spice")


def test_continued_lines_read_as_one(tmp_path):
    # xschem breaks the port list after BN10, as in the project's own netlist
    ideal_array(tmp_path / "array.spice", np.array([512.0, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]))
    one_line = weight_bench.array_elements(tmp_path / "array.spice")
    text = (tmp_path / "array.spice").read_text()
    text = text.replace(" BN11 VCM VSS\n", "\n+ BN11 VCM VSS\n", 1)
    text = text.replace("CPW TOPP VSS 0.5f", "CPW TOPP\n* wiring\n+VSS 0.5f")
    (tmp_path / "split.spice").write_text(text)
    ports, elements = weight_bench.array_elements(tmp_path / "split.spice")
    assert ports[-3:] == ["BN11", "VCM", "VSS"] and len(ports) == 28
    assert (ports, elements) == one_line


# ------------------------------------------------------------------------------
# Network reduced onto the floating nodes
# ------------------------------------------------------------------------------

PORTS = ["TOPP", "TOPN", "LSBP", "LSBN", "BP1", "BN1", "VCM", "VSS"]


def test_series_pair_reduces_to_its_series_value():
    # 30 fF and 60 fF in series through an inner node give 20 fF from BP1 to TOPP
    elements = [("c1", "TOPP", "mid", 30e-15), ("c2", "mid", "BP1", 60e-15), ("c3", "TOPN", "BN1", 10e-15),
                ("xunit", "LSBP", "TOPP", None), ("c4", "LSBN", "0", 5e-15)]
    couplings = weight_bench.reduced_couplings(PORTS, elements, {"xunit": 21e-15})
    assert couplings[("topp", "bp1")] == pytest.approx(20e-15)
    assert couplings[("topn", "bn1")] == pytest.approx(10e-15)
    assert couplings[("topp", "lsbp")] == pytest.approx(21e-15)
    assert couplings[("lsbp", "topp")] == pytest.approx(21e-15)
    assert couplings[("lsbn", "vss")] == pytest.approx(5e-15)
    assert couplings[("topp", "bn1")] == pytest.approx(0.0)


def test_inner_node_to_ground_takes_its_share():
    # TOPP - 10 fF - inner - 10 fF - VCM, with 20 fF from inner to ground
    elements = [("c1", "TOPP", "inner", 10e-15), ("c2", "inner", "VCM", 10e-15), ("c3", "inner", "0", 20e-15)]
    couplings = weight_bench.reduced_couplings(PORTS, elements, {})
    assert couplings[("topp", "vcm")] == pytest.approx(2.5e-15)
    assert couplings[("topp", "vss")] == pytest.approx(5e-15)


def test_unit_without_a_value_fails():
    with pytest.raises(KeyError):
        weight_bench.reduced_couplings(PORTS, [("xunit", "TOPP", "BP1", None)], {})


# ------------------------------------------------------------------------------
# Load of the other blocks on the floating nodes
# ------------------------------------------------------------------------------

TOP_LEVEL = """* top
.subckt ortolan_sar VINP VINN VCM VDD VSS CLK
xbootp VINP TOPP CLK VCM VDD VSS sar_bootstrap
xarray TOPP TOPN LSBP LSBN BP1 BN1 VCM VSS cdac_array
xcomp TOPP TOPN CLKC XP XN
+ DECP DECN VDD VSS comparator
xwtopp TOPP VSS cparasitic C=3f
xlogic CLK DECP VDD VSS sar_logic
.ends ortolan_sar
"""


def test_load_instances_are_the_blocks_on_the_floating_nodes(tmp_path):
    (tmp_path / "top.spice").write_text(TOP_LEVEL)
    found = weight_bench.load_instances(tmp_path / "top.spice")
    assert found == ["xbootp_load cm topp 0 cm vdd 0 sar_bootstrap",
                     "xcomp_load topp topn 0 load_xp load_xn load_decp load_decn vdd 0 comparator",
                     "xwtopp_load topp 0 cparasitic C=3f"]


def test_a_top_level_with_nothing_on_topp_fails(tmp_path):
    (tmp_path / "top.spice").write_text(TOP_LEVEL.replace("TOPP", "OTHER"))
    with pytest.raises(SystemExit):
        weight_bench.load_instances(tmp_path / "top.spice")
    (tmp_path / "open.spice").write_text(TOP_LEVEL.replace(".ends ortolan_sar\n", ""))
    with pytest.raises(SystemExit):
        weight_bench.load_instances(tmp_path / "open.spice")


def test_node_loads_are_read_in_farads():
    text = "load_topp = 1.05e-14\nload_topn = 1.07e-14\nload_lsbp = 9.1e-16\nload_lsbn = 8.9e-16\n"
    assert weight_bench.node_loads(text) == {"TOPP": 1.05e-14, "TOPN": 1.07e-14, "LSBP": 9.1e-16, "LSBN": 8.9e-16}


@pytest.mark.parametrize("text", ["load_topp = 1.05e-14\nload_topn = 1.07e-14\nload_lsbp = 9.1e-16\n",
                                  "load_topp = -1.05e-14\nload_topn = 1.07e-14\nload_lsbp = 9.1e-16\nload_lsbn = 9e-16\n",
                                  "load_topp = nan\nload_topn = 1.07e-14\nload_lsbp = 9.1e-16\nload_lsbn = 9e-16\n"])
def test_a_missing_or_unsound_load_fails(text):
    with pytest.raises(SystemExit):
        weight_bench.node_loads(text)


def test_a_top_plate_load_shrinks_every_weight_alike(tmp_path):
    weights = np.array([512.0, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1])
    units = ideal_array(tmp_path / "array.spice", weights)
    ports, elements = weight_bench.array_elements(tmp_path / "array.spice")
    bare = weight_bench.network_weights(ports, elements, units, 1.0)
    # 20.5 fF more on P and 20 fF more on N than the bare array
    loaded = weight_bench.network_weights(ports, elements + [("lp", "TOPP", "VSS", 20e-15), ("ln", "TOPN", "VSS", 20e-15)],
                                          units, 1.0)
    total = weights.sum() + 1.0
    expected = (0.5 / (total + 20.5) + 0.5 / (total + 20)) * weights / sar.LSB
    assert loaded == pytest.approx(expected, rel=1e-9)
    assert loaded / bare == pytest.approx(np.full(11, loaded[0] / bare[0]), rel=1e-12)


def test_macro_offset_deck_holds_the_macro_first():
    deck = weight_bench.macro_comparator_deck("header.spice", "cells.spice", [".param vcm=0.5"], 0.5, 0.08, 13)
    lines = [line for line in deck.split("\n") if line and not line.startswith(("*", ".", "+"))]
    # the macro is the first element, as in the test-mode deck, so the kit draws alike
    assert lines[0].startswith("xdut ")
    held = [line for line in lines if line.startswith(("vtopp_offset", "vtopn_offset", "vclkc_offset"))]
    assert [line.split()[1] for line in held] == ["xdut.topp", "xdut.topn", "xdut.clkc"]
    assert "while step < 13" in deck and "v(xdut.xp)[last] - v(xdut.xn)[last]" in deck


def test_macro_instance_needs_the_macro():
    with pytest.raises(ValueError):
        weight_bench.macro_instance(".include a.spice\nvvdd vdd 0 1.2\n")


SHOW_TABLE = """ Capacitor: Fixed capacitor
     device c.xdut.xa.c1  c.xdut.xa.c2
      model             cmim_core             cmim_core
capacitance            4.6255e-14            3.8656e-13
"""


def test_capacitances_of_a_show_table():
    assert weight_bench.show_capacitances(SHOW_TABLE) == {"c.xdut.xa.c1": 4.6255e-14, "c.xdut.xa.c2": 3.8656e-13}


def test_garbled_show_table_fails():
    with pytest.raises(ValueError):
        weight_bench.show_capacitances(SHOW_TABLE.replace("3.8656e-13", ""))


def test_sampling_scale_spares_c4_own_code():
    assert weight_bench.sampling_scale(sar.NOMINAL_WEIGHTS, 4, 1.0) == 1.0
    for code in (1, 3, 5, 12):
        assert weight_bench.sampling_scale(sar.NOMINAL_WEIGHTS, code, 1.0) == pytest.approx(1 - 48 / 512)
