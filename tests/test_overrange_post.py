# ==============================================================================
# test_overrange_post.py - overrange figures on made-up conversions
# ==============================================================================

import numpy as np
import pytest

import overrange_post
import sar
from weight_bench import convert

INPUTS = [0.0007, 0.40, -0.66, 0.66, 1.0, -0.93, -1.0, 0.93, 0.0007]


def records(inputs=INPUTS, gain=1.02, bump=None, stuck=None, missing=None):
    """Ideal conversions at a gain above one, so the overrange inputs clip; bump moves
    one input by (index, LSB), and stuck flips the final decision of one conversion."""
    found = []
    for index, vin in enumerate(inputs):
        shift = bump[1] if bump and bump[0] == index else 0.0
        record = {"vin": vin, "sample": 1e-6 * index}
        if index != missing:
            record["bits"] = convert(gain * vin / sar.LSB + shift, sar.NOMINAL_WEIGHTS)
            if index == stuck:
                record["bits"][-1] ^= 1
        found.append(record)
    return found


def test_ideal_run_gives_end_codes_and_a_small_error():
    figures = overrange_post.judge(records())
    assert figures["end_code_misses"] == 0
    assert figures["conversions_missing"] == 0
    assert figures["recovery_error_lsb"] < 0.6
    assert figures["gain"] == pytest.approx(1.02, abs=0.002)
    assert figures["code4_lsb"] == 511.5 and figures["code6_lsb"] == -511.5


@pytest.mark.parametrize("stuck", [4, 6])
def test_an_overrange_input_short_of_its_end_code_is_counted(stuck):
    assert overrange_post.judge(records(stuck=stuck))["end_code_misses"] == 1


def test_end_codes_of_the_wrong_sign_are_counted():
    found = records()
    found[4]["bits"], found[6]["bits"] = found[6]["bits"], found[4]["bits"]
    assert overrange_post.judge(found)["end_code_misses"] == 2


@pytest.mark.parametrize("index, shift", [(5, 8.0), (7, -8.0), (8, 4.0)])
def test_a_wrong_code_after_overrange_is_seen(index, shift):
    # the fit takes up the share of the shift that the point's own leverage gives it
    inside = [vin for vin in INPUTS[1:] if abs(vin) < 0.95]
    design = np.column_stack([inside, np.ones(len(inside))])
    leverage = (design @ np.linalg.pinv(design))[inside.index(INPUTS[index]), inside.index(INPUTS[index])]
    figures = overrange_post.judge(records(bump=(index, shift)))
    assert figures["recovery_error_lsb"] == pytest.approx(abs(shift) * (1 - leverage), abs=1.0)


def test_a_wrong_code_before_overrange_stays_out_of_recovery():
    figures = overrange_post.judge(records(bump=(2, 8.0)))
    assert figures["code_error_lsb"] > 4.0
    assert figures["recovery_error_lsb"] < figures["code_error_lsb"]


def test_a_missing_conversion_counts_as_full_scale():
    figures = overrange_post.judge(records(missing=5))
    assert figures["conversions_missing"] == 1
    assert figures["recovery_error_lsb"] == 1024.0
    assert overrange_post.judge(records(missing=4))["end_code_misses"] == 1


@pytest.mark.parametrize("inputs", [INPUTS[:8], [0.0, 0.4, -0.6, 0.6, 0.2, -0.9, -0.3, 0.9, 0.0],
                                    [0.0, 0.4, -0.6, 0.6, 0.2, -0.9, -0.3, 0.9, 1.0]])
def test_a_run_of_the_wrong_shape_fails(inputs):
    with pytest.raises(ValueError):
        overrange_post.judge(records(inputs))


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        overrange_post.main(tmp_path)
