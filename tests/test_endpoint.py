import numpy as np
import pytest

from thoramp_meas.endpoint import endpoint_fit, gain_error_pct, worst_error
from thoramp_meas.waveform import MeasurementError

INPUTS = [972.8, 51.2, 513.0, 511.0]


def codes_with(bumps):
    return [1.02 * x + 3.0 + bump for x, bump in zip(INPUTS, bumps)]


def test_line_is_removed():
    gain, offset, errors = endpoint_fit(INPUTS, codes_with([0, 0, 0, 0]), 1, 0)
    assert gain == pytest.approx(1.02)
    assert offset == pytest.approx(3.0)
    assert np.max(np.abs(errors)) == pytest.approx(0.0, abs=1e-9)
    assert gain_error_pct(gain) == pytest.approx(2.0)


@pytest.mark.parametrize("bumps, worst", [([0, 0, -1.5, 2.5], 2.5), ([0, 0, 2.5, -1.5], 2.5),
                                          ([0, 0, 1.0, -3.0], 3.0), ([0, 0, -3.0, 1.0], 3.0)])
def test_worst_in_both_orders(bumps, worst):
    _, _, errors = endpoint_fit(INPUTS, codes_with(bumps), 1, 0)
    assert worst_error(errors) == pytest.approx(worst)


def test_swapped_endpoints_fail():
    with pytest.raises(MeasurementError):
        endpoint_fit(INPUTS, codes_with([0, 0, 0, 0]), 0, 1)


def test_missing_code_fails():
    with pytest.raises(MeasurementError):
        endpoint_fit(INPUTS, codes_with([0, 0, 0, 0])[:3], 1, 0)
    with pytest.raises(MeasurementError):
        endpoint_fit(INPUTS, [1.0, float("nan"), 2.0, 3.0], 1, 0)
