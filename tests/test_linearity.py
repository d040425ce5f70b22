import numpy as np
import pytest

from thoramp_meas.calibration import calibrate, find_ftrim, find_sh_delay
from thoramp_meas.linearity import code_density, fine_gain, ramp_inputs_lsb
from thoramp_meas.sndr import sine_inputs_lsb, sndr_db
from thoramp_meas.waveform import MeasurementError

HITS = 8


def quantise(levels):
    return np.clip(np.floor(levels), 0, 1023).astype(int)


def with_widths(inputs, widths):
    """A quantiser whose codes have the given widths (LSB) where listed, 1 elsewhere."""
    edges = np.ones(1024)
    for code, width in widths.items():
        edges[code] = width
    edges *= 1024.0 / edges.sum()
    transitions = np.cumsum(edges)[:-1]
    return np.searchsorted(transitions, inputs, side="right")


def two_step(inputs, gain, bow=0.0):
    """Coarse interval k from the input, then a fine count whose step is gain LSB."""
    inputs = np.asarray(inputs) + bow * np.sin(np.pi * np.clip(inputs, 0, 1024) / 1024)
    taps = np.clip(np.ceil(inputs / 32), 1, 32)
    return np.clip(np.floor(32 * taps - (32 * taps - inputs) / gain), 0, 1023).astype(int)


def test_ideal_ramp():
    result = code_density(quantise(ramp_inputs_lsb(HITS)))
    assert result.dnl_lsb == pytest.approx(0.0, abs=1e-9)
    assert result.inl_lsb == pytest.approx(0.0, abs=1e-9)
    assert result.missing_codes == 0


def test_missing_code():
    codes = quantise(ramp_inputs_lsb(HITS))
    codes[codes == 300] = 301
    result = code_density(codes)
    assert result.missing_codes == 1
    assert result.dnl[299] == pytest.approx(-1.0, abs=0.01)
    assert result.dnl[300] == pytest.approx(1.0, abs=0.01)
    assert result.dnl_lsb == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("widths, worst", [({100: 1.6, 700: 0.3}, 0.7), ({100: 0.3, 700: 1.6}, 0.7),
                                           ({100: 1.8, 700: 0.6}, 0.8), ({100: 0.6, 700: 1.8}, 0.8)])
def test_worst_dnl_in_both_orders(widths, worst):
    result = code_density(with_widths(ramp_inputs_lsb(64), widths))
    assert result.dnl_lsb == pytest.approx(worst, abs=0.03)


@pytest.mark.parametrize("bow", [2.0, -2.0])
def test_inl_of_a_bow(bow):
    inputs = ramp_inputs_lsb(HITS)
    codes = quantise(inputs + bow * np.sin(np.pi * np.clip(inputs, 0, 1024) / 1024))
    result = code_density(codes)
    assert result.inl_lsb == pytest.approx(2.0, abs=0.1)
    assert np.sign(result.inl[512]) == -np.sign(bow)


def test_garbled_codes_fail():
    codes = quantise(ramp_inputs_lsb(HITS))
    with pytest.raises(MeasurementError):
        code_density(np.append(codes, 1024))
    with pytest.raises(MeasurementError):
        code_density(codes.astype(float))
    with pytest.raises(MeasurementError):
        code_density(np.array([], dtype=int))
    with pytest.raises(MeasurementError):
        code_density(codes[codes > 0])


@pytest.mark.parametrize("gain", [0.96, 1.0, 1.035])
def test_fine_gain(gain):
    inputs = ramp_inputs_lsb(HITS)
    assert fine_gain(inputs, two_step(inputs, gain)) == pytest.approx(gain, abs=0.002)


def test_fine_gain_needs_every_code():
    inputs = ramp_inputs_lsb(HITS)
    with pytest.raises(MeasurementError):
        fine_gain(inputs, two_step(inputs, 1.0)[:-1])
    with pytest.raises(MeasurementError):
        fine_gain(inputs[:2000], two_step(inputs[:2000], 1.0))


def trimmed(beta, bows=(0.0, 0.0, 0.0, 0.0)):
    def convert(inputs, ftrim, sh_delay):
        return two_step(inputs, beta * 1.05 * 1.0075 ** ftrim, bows[sh_delay])
    return convert


@pytest.mark.parametrize("best, hits", [(5, 4), (13, 4), (27, 4), (13, 8)])
def test_trim_found(best, hits):
    beta = 1.0 / (1.05 * 1.0075 ** best)
    code, gains = find_ftrim(trimmed(beta), hits)
    assert code == best
    assert gains[best] == pytest.approx(1.0, abs=0.004)


@pytest.mark.parametrize("bows, best", [((3.0, 0.5, 1.5, 2.0), 1), ((0.5, 3.0, 2.0, 1.5), 0),
                                        ((3.0, 2.0, 1.5, 0.4), 3)])
def test_sh_delay_found(bows, best):
    beta = 1.0 / (1.05 * 1.0075 ** 16)
    delay, delays = find_sh_delay(trimmed(beta, bows), 16, HITS)
    assert delay == best
    assert delays[best][1] == pytest.approx(abs(bows[best]), abs=0.1)


def test_trim_that_does_not_move_fails():
    with pytest.raises(MeasurementError):
        calibrate(lambda inputs, ftrim, sh_delay: two_step(inputs, 1.0))


def test_sndr_of_ideal_and_coarser_quantisers():
    inputs = sine_inputs_lsb()
    ten_bits = sndr_db(quantise(inputs))
    nine_bits = sndr_db(2 * quantise(inputs / 2))
    assert 61.0 < ten_bits < 62.5
    assert 54.5 < nine_bits < 57.0


def test_sndr_garbled_fails():
    codes = quantise(sine_inputs_lsb()).astype(float)
    codes[10] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(codes)
    with pytest.raises(MeasurementError):
        sndr_db(quantise(sine_inputs_lsb()), cycles=4096)
    with pytest.raises(MeasurementError):
        sine_inputs_lsb(samples=4096, cycles=64)


def test_calibration_finds_both_trims():
    beta = 1.0 / (1.05 * 1.0075 ** 20)
    result = calibrate(trimmed(beta, (1.6, 2.2, 0.3, 1.1)))
    assert (result.ftrim, result.sh_delay) == (20, 2)
    assert any("chosen: ftrim 20, sh_delay 2" in line for line in result.lines())
