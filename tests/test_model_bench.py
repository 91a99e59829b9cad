# ==============================================================================
# test_model_bench.py - CDAC network, parameters and codes of the model bench
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import model_bench
import sar
from model_bench import BenchError, FLOATING, PORTS

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 20e-15
UNITS = [12, 7, 4, 3, 2, 2, 1, 8, 4, 2, 1]


# ------------------------------------------------------------------------------
# Made-up networks
# ------------------------------------------------------------------------------

def nominal_network(top_ground=0.0, lsb_ground=0.0):
    """Couplings of the architecture's array: C1 to C7 on the top nodes, C8 to C11
    and a dummy on the LSB nodes, and the bridge of 16/15 Cu between them."""
    couplings = {(node, port): 0.0 for node in FLOATING for port in PORTS if port != node}
    for side, top, lsb in (("p", "topp", "lsbp"), ("n", "topn", "lsbn")):
        for k, units in enumerate(UNITS, start=1):
            couplings[(top if k <= 7 else lsb, f"b{side}{k}")] = units * UNIT
        couplings[(lsb, "vcm")] = UNIT
        couplings[(top, lsb)] = couplings[(lsb, top)] = 16 / 15 * UNIT
        couplings[(top, "vss")] = top_ground
        couplings[(lsb, "vss")] = lsb_ground
    return couplings


def printed_currents(couplings, hidden=None):
    """What the capacitance run prints for a network: the coupling into each floating
    node, and minus its total when the node itself is driven. hidden adds
    capacitance to ground that no port reaches."""
    hidden = hidden or {}
    currents = {}
    for node in FLOATING:
        total = sum(value for (here, _), value in couplings.items() if here == node) + hidden.get(node, 0.0)
        for port in PORTS:
            currents[f"i_{node}_{port}"] = -total if port == node else couplings[(node, port)]
    return currents


# ------------------------------------------------------------------------------
# CDAC network
# ------------------------------------------------------------------------------

def test_nominal_array_gives_the_nominal_weights():
    couplings, totals = model_bench.couplings_from_currents(printed_currents(nominal_network()))
    assert totals["topp"] == pytest.approx(31 * UNIT + 16 / 15 * UNIT)
    weights = model_bench.transfer_weights(model_bench.grounded(couplings, totals), 1.0)
    assert weights == pytest.approx(sar.NOMINAL_WEIGHTS, abs=1e-9)


def test_weights_follow_the_reference_step():
    couplings, totals = model_bench.couplings_from_currents(printed_currents(nominal_network()))
    weights = model_bench.transfer_weights(model_bench.grounded(couplings, totals), 0.5)
    assert weights == pytest.approx(sar.NOMINAL_WEIGHTS / 2, abs=1e-9)


def test_capacitance_hidden_from_the_ports_goes_to_ground():
    # 3.2 Cu on each top node through no port: every weight scales by 32 / 35.2
    hidden = {"topp": 3.2 * UNIT, "topn": 3.2 * UNIT}
    couplings, totals = model_bench.couplings_from_currents(printed_currents(nominal_network(), hidden))
    network = model_bench.grounded(couplings, totals)
    assert network[("topp", "vss")] == pytest.approx(3.2 * UNIT)
    assert model_bench.transfer_weights(network, 1.0) == pytest.approx(sar.NOMINAL_WEIGHTS * 32 / 35.2, rel=1e-9)


def test_lsb_node_parasitic_lightens_only_the_lsb_side():
    weights = model_bench.transfer_weights(nominal_network(lsb_ground=1.6 * UNIT), 1.0)
    assert weights[:7] == pytest.approx(sar.NOMINAL_WEIGHTS[:7] * 32 / weights_scale(1.6), rel=1e-9)
    assert np.all(weights[7:] < sar.NOMINAL_WEIGHTS[7:] * 0.95)


def weights_scale(lsb_ground):
    # Top-node capacitance in Cu with the LSB node loaded: 31 plus the bridge in series with the LSB node
    bridge, lsb = 16 / 15, 16 + lsb_ground
    return 31 + bridge * lsb / (bridge + lsb)


def test_swapped_sides_turn_the_weights_negative():
    network = nominal_network()
    other = {"bp": "bn", "bn": "bp"}
    swapped = {(node, other.get(port[:2], port[:2]) + port[2:]): value for (node, port), value in network.items()}
    assert model_bench.transfer_weights(swapped, 1.0) == pytest.approx(-sar.NOMINAL_WEIGHTS, abs=1e-9)


def test_missing_current_fails():
    currents = printed_currents(nominal_network())
    del currents["i_lsbn_bn9"]
    with pytest.raises(BenchError):
        model_bench.couplings_from_currents(currents)


def test_couplings_beyond_the_total_fail():
    couplings, totals = model_bench.couplings_from_currents(printed_currents(nominal_network()))
    totals["lsbp"] *= 0.9
    with pytest.raises(BenchError):
        model_bench.grounded(couplings, totals)


def test_asymmetry_between_floating_nodes():
    couplings, totals = model_bench.couplings_from_currents(printed_currents(nominal_network()))
    assert model_bench.network_asymmetry(couplings, totals) == 0
    couplings[("lsbp", "topp")] += 0.01 * totals["topp"]
    assert model_bench.network_asymmetry(couplings, totals) == pytest.approx(0.01)


def test_mismatch_scale_widens_each_unit_deviation():
    network = nominal_network()
    elements = [("x1", "TOPP", "BP1", None), ("x2", "TOPP", "BP1", None), ("x3", "BP7", "TOPP", None),
                ("x4", "LSBP", "TOPP", None), ("cw1", "TOPP", "VSS", 1e-15)]
    units = {"x1": 20.2e-15, "x2": 19.9e-15, "x3": 19.9e-15, "x4": 21.3e-15}
    scaled = model_bench.scaled_mismatch(network, units, elements, 4.0)
    mean = (20.2e-15 + 19.9e-15 + 19.9e-15) / 3
    assert scaled[("topp", "bp1")] - network[("topp", "bp1")] == pytest.approx(3 * (20.2e-15 + 19.9e-15 - 2 * mean))
    assert scaled[("topp", "bp7")] - network[("topp", "bp7")] == pytest.approx(3 * (19.9e-15 - mean))
    assert scaled[("topp", "lsbp")] == network[("topp", "lsbp")]
    assert scaled[("topp", "vss")] == network[("topp", "vss")]
    assert model_bench.scaled_mismatch(network, units, elements, 1.0) == network


def test_mismatch_scale_needs_every_unit():
    with pytest.raises(BenchError):
        model_bench.scaled_mismatch(nominal_network(), {"x1": 20e-15}, [("x2", "TOPP", "BP1", None)], 4.0)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def test_comparator_offset_is_minus_the_flip_input():
    offset, noise = model_bench.comparator_figures((CASES / "model_comparator.log").read_text())
    assert offset == pytest.approx(1.458740234e-3)
    assert noise == pytest.approx(213.77636039e-6)


def test_comparator_without_noise_fails():
    with pytest.raises(BenchError):
        model_bench.comparator_figures((CASES / "model_comparator_no_noise.log").read_text())


def test_comparator_flip_at_the_edge_of_the_search_fails():
    edge = model_bench.OFFSET_RANGE * (1 - 2.0 ** -model_bench.OFFSET_STEPS) * 1e6
    with pytest.raises(BenchError):
        model_bench.comparator_figures(f"noise_uv = 200\noffset_flip_uv = {edge}\n")
    with pytest.raises(BenchError):
        model_bench.comparator_figures(f"noise_uv = 200\noffset_flip_uv = {-edge}\n")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

SCALARS = {"temperature": 300.15, "comparator_offset": -1.2e-3, "comparator_noise": 2.13e-4,
           "vrefp": 1.0, "vrefn": 0.0, "vcm": 0.5}


def test_parameters_written_and_read_back(tmp_path):
    network = nominal_network(top_ground=15e-15)
    network[("lsbp", "topn")] = network[("topn", "lsbp")] = 3e-18
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, network, SCALARS)
    couplings, scalars = model_bench.read_parameters(path)
    assert scalars == pytest.approx(SCALARS)
    assert couplings == pytest.approx(network, rel=1e-8)
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    assert len(lines) == 6 + 4 * 24 + 6


def test_parameter_file_cut_short_fails(tmp_path):
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, nominal_network(), SCALARS)
    path.write_text("\n".join(path.read_text().split("\n")[:-3]) + "\n")
    with pytest.raises(BenchError):
        model_bench.read_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_parameters(CASES / "model_params_garbled.txt")
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, nominal_network(), SCALARS)
    path.write_text(path.read_text().replace("c_topp_bp1", "c_topp_bq1"))
    with pytest.raises(BenchError):
        model_bench.read_parameters(path)


def test_parameter_writer_needs_every_scalar(tmp_path):
    with pytest.raises(BenchError):
        model_bench.write_parameters(tmp_path / "params.txt", nominal_network(), {"temperature": 300.0})


# ------------------------------------------------------------------------------
# Stimuli and codes
# ------------------------------------------------------------------------------

def test_stimuli():
    halves = model_bench.weight_stimulus()
    assert len(halves) == 12 * 512
    assert [code for _, _, code in halves[::512]] == list(range(1, 13))
    assert max(value for value, _, _ in halves) == pytest.approx(10 ** (-0.5 / 20))
    ramp = np.array([value for value, _, _ in model_bench.ramp_stimulus()])
    assert ramp[0] == pytest.approx(-1.0) and ramp[-1] == pytest.approx(1.0)
    assert np.max(np.diff(ramp)) <= sar.LSB / 32
    sine = np.array([value for value, _, _ in model_bench.sine_stimulus()])
    spectrum = np.abs(np.fft.rfft(sine))
    assert sine.size == 4096 and np.argmax(spectrum) == 2039


def test_codes_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("100011000000 0 1\n010100110100 1 1\n")
    bits, signs, done = model_bench.read_codes(path, 2)
    assert bits[0].tolist() == [1, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0]
    assert signs.tolist() == [False, True] and done.all()
    with pytest.raises(BenchError):
        model_bench.read_codes(path, 3)


def test_garbled_codes_fail():
    with pytest.raises(BenchError):
        model_bench.read_codes(CASES / "model_codes_garbled.txt", 2)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_bench.read_codes(tmp_path / "none.txt", 1)


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def test_model_converts_held_inputs_and_test_pairs(tmp_path):
    """Noiseless nominal array with no top-plate parasitic: every weight is exact and
    C4's 3 of the 32 Cu leave the input with the sample, so each conversion
    reconstructs to 29/32 of its input within half an LSB, full scale included, and
    a C1 pair differs by twice 192 LSB."""
    network = nominal_network()
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, network, {**SCALARS, "comparator_offset": 0.0, "comparator_noise": 0.0,
                                                 "temperature": 1e-9})
    image = model_bench.compile_model(tmp_path)
    inputs = [-0.999 + 0.37 * sar.LSB, -0.31, 0.0004, 0.52, 0.999 - 0.21 * sar.LSB]
    stimulus = [(value, 0, 0) for value in inputs] + [(0.1, 1, 12)] * 4 + [(0.1, 1, 3)] * 2
    bits, signs = model_bench.run_model(image, tmp_path, "check", stimulus, path, 1)
    values = sar.reconstruct(bits) * sar.LSB
    assert values[:5] == pytest.approx(np.array(inputs) * 29 / 32, abs=sar.LSB / 2)
    assert signs[5:].tolist() == [False, True, True, False, False, True]
    no_c1 = sar.NOMINAL_WEIGHTS.copy()
    no_c1[0] = 0
    split = sar.reconstruct(bits[5:9], no_c1)
    assert (split[0] - split[1]) / 2 == pytest.approx(192, abs=0.5)
    assert (split[3] - split[2]) / 2 == pytest.approx(192, abs=0.5)
    c3 = sar.reconstruct(bits[9:])
    assert (c3[0] - c3[1]) / 2 == pytest.approx(64, abs=0.5)


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    image = model_bench.compile_model(tmp_path)
    with pytest.raises(BenchError):
        model_bench.run_model(image, tmp_path, "garbled", [(0.0, 0, 0)], CASES / "model_params_garbled.txt", 1)


# ------------------------------------------------------------------------------
# Reach
# ------------------------------------------------------------------------------

def test_reach_of_nominal_weights_with_c4_on_the_input():
    # 511 LSB and half the last, over the 48 LSB that C4 takes off: 511.5 / (1 - 48/512)
    assert model_bench.reach(sar.NOMINAL_WEIGHTS, 1.0) == pytest.approx(511.5 / 512 / (1 - 48 / 512))


def test_reach_follows_c4_and_the_step():
    lighter = sar.NOMINAL_WEIGHTS.copy()
    lighter[3] = 24.0
    assert model_bench.reach(lighter, 1.0) < model_bench.reach(sar.NOMINAL_WEIGHTS, 1.0)
    assert model_bench.reach(sar.NOMINAL_WEIGHTS, 2.0) < model_bench.reach(sar.NOMINAL_WEIGHTS, 1.0)
