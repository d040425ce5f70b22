import numpy as np
import pytest

from thoramp_meas.waveform import (MeasurementError, crossings, delay, first_crossing,
                                   load_wrdata, read_bus)


def test_ramp_crossing_time():
    time = np.linspace(0, 10e-9, 11)
    value = np.linspace(0, 1.0, 11)
    assert crossings(time, value, 0.25, "rise") == pytest.approx([2.5e-9])
    assert crossings(time, value, 0.25, "fall").size == 0


def test_edges_are_told_apart():
    time = np.linspace(0, 4e-9, 401)
    value = np.sin(2 * np.pi * 0.5e9 * time)
    assert first_crossing(time, value, 0.0, "fall") == pytest.approx(1e-9, abs=1e-12)
    assert first_crossing(time, value, 0.0, "rise", after=0.5e-9) == pytest.approx(2e-9, abs=1e-12)


def test_delay_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    trigger = np.where(time >= 1e-9, 1.2, 0.0)
    target = np.where(time >= 3.5e-9, 0.0, 1.2)
    assert delay(time, trigger, target, 0.6, 0.6, "rise", "fall") == pytest.approx(2.5e-9, abs=2e-11)
    with pytest.raises(MeasurementError):
        delay(time, trigger, target, 0.6, 0.6, "rise", "rise")


def test_no_crossing_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasurementError):
        first_crossing(time, np.zeros(5), 0.5, "rise")


def test_bus_most_significant_first(tmp_path):
    path = tmp_path / "bus.dat"
    path.write_text("time b2 b1 b0\n0 1.2 0 1.2\n1 1.2 0 1.2\n")
    waves = load_wrdata(path)
    assert read_bus(waves, ["b2", "b1", "b0"], 0.5, 0.6) == 5
    assert read_bus(waves, ["b0", "b1"], 0.5, 0.6) == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_wrdata(tmp_path / "absent.dat")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v\n0 1\n1e-9 nonsense\n")
    with pytest.raises(MeasurementError):
        load_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time a b\n0 1 2\n1 1\n")
    with pytest.raises(MeasurementError):
        load_wrdata(path)
