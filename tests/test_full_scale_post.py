# ==============================================================================
# test_full_scale_post.py - full-scale figures on made-up conversions
# ==============================================================================

import numpy as np
import pytest

import full_scale_post
import sar
from weight_bench import convert

INPUTS = [0.0007, 0.40, -0.66, 0.66, 1.0, -0.93, -1.0, 0.93, 0.0007]
GAIN = 0.954


def records(inputs=INPUTS, gain=GAIN, bumps=None, missing=None):
    """Ideal conversions at the given gain in codes per LSB; bumps moves inputs by
    {index: LSB}."""
    found = []
    for index, vin in enumerate(inputs):
        shift = (bumps or {}).get(index, 0.0)
        record = {"vin": vin, "sample": 1e-6 * index}
        if index != missing:
            record["bits"] = convert(gain * vin / sar.LSB + shift, sar.NOMINAL_WEIGHTS)
        found.append(record)
    return found


def test_ideal_run_holds_the_limits_on_the_line():
    figures = full_scale_post.judge(records())
    assert figures["conversions_missing"] == 0
    assert figures["limit_error_lsb"] < 0.6
    assert figures["recovery_error_lsb"] < 0.6
    assert figures["limit_end_codes"] == 0
    assert figures["gain"] == pytest.approx(GAIN, abs=0.002)
    assert figures["reach_v"] == pytest.approx(511.5 / GAIN * sar.LSB, abs=0.002)
    assert figures["code4_lsb"] == pytest.approx(GAIN * 512, abs=0.5)


def test_clipped_limits_are_seen():
    # at 1.045 codes per LSB the line puts 1.0 V at 535 codes, 23.5 beyond the end code
    figures = full_scale_post.judge(records(gain=1.045))
    assert figures["limit_end_codes"] == 2
    assert figures["limit_error_lsb"] == pytest.approx(1.045 * 512 - 511.5, abs=0.6)


@pytest.mark.parametrize("bumps", [{4: -6.0, 6: 9.0}, {4: -9.0, 6: 6.0}])
def test_the_worse_limit_counts(bumps):
    assert full_scale_post.judge(records(bumps=bumps))["limit_error_lsb"] == pytest.approx(9.0, abs=0.6)


@pytest.mark.parametrize("index, shift", [(5, 8.0), (7, -8.0), (8, 4.0)])
def test_a_wrong_code_after_a_limit_is_seen(index, shift):
    # the fit takes up the share of the shift that the point's own leverage gives it
    inside = [vin for vin in INPUTS[1:] if abs(vin) < full_scale_post.LIMIT_V]
    design = np.column_stack([inside, np.ones(len(inside))])
    leverage = (design @ np.linalg.pinv(design))[inside.index(INPUTS[index]), inside.index(INPUTS[index])]
    figures = full_scale_post.judge(records(bumps={index: shift}))
    assert figures["recovery_error_lsb"] == pytest.approx(abs(shift) * (1 - leverage), abs=1.0)


def test_a_wrong_code_before_the_limits_stays_out_of_recovery():
    figures = full_scale_post.judge(records(bumps={2: 8.0}))
    assert figures["code_error_lsb"] > 4.0
    assert figures["recovery_error_lsb"] < figures["code_error_lsb"]


@pytest.mark.parametrize("missing", [4, 5])
def test_a_missing_conversion_counts_as_full_scale(missing):
    figures = full_scale_post.judge(records(missing=missing))
    assert figures["conversions_missing"] == 1
    assert figures["limit_error_lsb"] == figures["recovery_error_lsb"] == 1024.0


@pytest.mark.parametrize("inputs", [INPUTS[:8], [0.0, 0.4, -0.6, 0.6, 0.2, -0.9, -0.3, 0.9, 0.0],
                                    [0.0, 0.4, -0.6, 0.6, 0.2, -0.9, -0.3, 0.9, 1.0]])
def test_a_run_of_the_wrong_shape_fails(inputs):
    with pytest.raises(ValueError):
        full_scale_post.judge(records(inputs))


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        full_scale_post.main(tmp_path)
