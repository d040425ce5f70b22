import math

import numpy as np
import pytest

from thoramp_meas.code_noise import edge_fit, pooled_sigma, transitions, window_levels
from thoramp_meas.waveform import MeasurementError


def converted(levels, sigma, seed=1):
    """Codes of an ideal quantizer whose edges sit up to 0.3 LSB off the integers."""
    generator = np.random.default_rng(seed)
    edges = np.arange(1025) + generator.uniform(-0.3, 0.3, 1025)
    noisy = levels + sigma * generator.standard_normal(len(levels))
    return np.searchsorted(edges, noisy, side="right") - 1, edges


@pytest.mark.parametrize("sigma", [0.15, 0.33, 0.6])
def test_known_sigma_from_windows(sigma):
    found = []
    for index, centre in enumerate([200.0, 450.0, 700.0, 900.0]):
        levels = window_levels(centre, 2.5, 0.1, 32)
        codes, edges = converted(levels, sigma, seed=index)
        window = transitions(levels, codes)
        assert all(abs(item.centre - edges[item.code]) < 0.1 for item in window)
        found += window
    assert pooled_sigma(found) == pytest.approx(sigma, rel=0.08)


def test_edge_fit_centre_sigma_and_direction():
    levels = np.linspace(9.0, 11.0, 21)
    counts = np.full(levels.shape, 4000.0)
    share = np.array([0.5 * (1 + math.erf((x - 10.2) / (0.25 * math.sqrt(2)))) for x in levels])
    centre, sigma = edge_fit(levels, np.round(share * counts), counts)
    assert centre == pytest.approx(10.2, abs=0.01)
    assert sigma == pytest.approx(0.25, rel=0.03)
    with pytest.raises(MeasurementError):
        edge_fit(levels, np.round((1 - share) * counts), counts)


def test_noiseless_codes_cannot_be_measured():
    levels = window_levels(300.0, 2.5, 0.1, 8)
    codes, _ = converted(levels, 0.0)
    with pytest.raises(MeasurementError):
        transitions(levels, codes)


def test_missing_or_garbled_input_fails():
    levels = window_levels(300.0, 2.5, 0.1, 8)
    codes, _ = converted(levels, 0.3)
    for bad_levels, bad_codes in [(levels[:-1], codes), (levels, codes[:-1]), (levels[:0], codes[:0]),
                                  (np.where(levels == levels[5], np.nan, levels), codes),
                                  (levels, codes.astype(float) + 0.5), (levels[:24], codes[:24])]:
        with pytest.raises(MeasurementError):
            transitions(bad_levels, bad_codes)
    with pytest.raises(MeasurementError):
        pooled_sigma(transitions(levels, codes)[:2])
