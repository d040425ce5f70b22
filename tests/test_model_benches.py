import pytest

from thoramp_meas.dc import deck_trims
from thoramp_meas.model_run import deck_header
from thoramp_meas.waveform import MeasurementError


@pytest.mark.parametrize("bits, delay, expected", [("1 0 0 0 0", "0 1", (16, 1)), ("0 1 1 1 1", "1 0", (15, 2)),
                                                   ("0 0 0 0 1", "1 1", (1, 3))])
def test_deck_trims(bits, delay, expected):
    ft = " ".join(f"ft{4 - index}={bit}" for index, bit in enumerate(bits.split()))
    sh = " ".join(f"sh{1 - index}={bit}" for index, bit in enumerate(delay.split()))
    assert deck_trims(f"title\n.param {ft}\n.param {sh}\n") == expected


def test_deck_without_trims_fails():
    with pytest.raises(MeasurementError):
        deck_trims("title\n.param sh1=0 sh0=1\n")
    with pytest.raises(MeasurementError):
        deck_trims("title\n.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0\n")


def test_deck_header(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models mos_tt\n.temp 27\n.include cells.spice\nR1 a 0 1\n")
    header = deck_header(tmp_path)
    assert header.read_text() == ".lib models mos_tt\n.temp 27\n"


def test_deck_header_needs_the_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models mos_tt\nR1 a 0 1\n")
    with pytest.raises(MeasurementError):
        deck_header(tmp_path)
    with pytest.raises(MeasurementError):
        deck_header(tmp_path / "missing")


def quantizer(sigma_lsb, seed=3):
    import numpy as np

    generator = np.random.default_rng(seed)
    edges = np.arange(1025) + generator.uniform(-0.3, 0.3, 1025)

    def convert(inputs_lsb, ftrim, sh_delay):
        noisy = np.asarray(inputs_lsb) + sigma_lsb * generator.standard_normal(len(inputs_lsb))
        return np.searchsorted(edges, noisy, side="right") - 1
    return convert


def test_model_noise_against_the_bench():
    from thoramp_meas.model_linearity import model_noise

    lsb_uv = 1e6 / 1024
    figures = model_noise(quantizer(300.0 / lsb_uv), 15, 0, bench_uv=300.0)
    assert figures["model_sigma_uv"] == pytest.approx(300.0, rel=0.08)
    assert figures["noise_ratio"] == pytest.approx(figures["model_sigma_uv"] / 300.0)
    assert figures["noise_transitions"] >= 10
    # twice the bench's noise reads a ratio near 2
    assert model_noise(quantizer(600.0 / lsb_uv), 15, 0, bench_uv=300.0)["noise_ratio"] == pytest.approx(2.0, rel=0.1)
    with pytest.raises(MeasurementError):
        model_noise(quantizer(300.0 / lsb_uv), 15, 0, bench_uv=0.0)
    with pytest.raises(MeasurementError):
        model_noise(quantizer(0.0), 15, 0, bench_uv=300.0)
