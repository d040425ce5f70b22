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
