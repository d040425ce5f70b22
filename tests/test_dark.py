import pytest

from test_conversion import LSB, record
from thoramp_meas import dark
from thoramp_meas.conversion import conversions
from thoramp_meas.waveform import MeasurementError


def level(codes):
    return 1.5 - codes * LSB


def dark_record(tmp_path, name, judged, probe=(10.2, 11, 0)):
    plan = [(1.5, level(ideal), code, flag) for ideal, code, flag in [probe, *judged]]
    return conversions(record(tmp_path / name, plan))


def test_dark_figures(tmp_path):
    judged = [(19.6, 21, 0), (2.3, 3, 0), (10.4, 10, 0)]
    values = dark.figures(dark_record(tmp_path, "a.dat", judged))
    assert values["code_error_max_lsb"] == pytest.approx(1.4, abs=0.02)
    assert values["code_error_min_lsb"] == pytest.approx(-0.4, abs=0.02)
    assert values["zero_codes"] == 0 and values["over_flags"] == 0


def test_dark_picks_the_worst_in_either_order(tmp_path):
    judged = [(20.3, 17, 0), (2.1, 4, 0), (9.8, 9, 0)]
    swapped = [(20.3, 22, 0), (2.1, 0, 0), (9.8, 9, 0)]
    low = dark.figures(dark_record(tmp_path, "b.dat", judged))
    high = dark.figures(dark_record(tmp_path, "c.dat", swapped))
    assert low["code_error_min_lsb"] == pytest.approx(-3.3, abs=0.02)
    assert low["code_error_max_lsb"] == pytest.approx(1.9, abs=0.02)
    assert high["code_error_min_lsb"] == pytest.approx(-2.1, abs=0.02)
    assert high["code_error_max_lsb"] == pytest.approx(1.7, abs=0.02)


def test_dark_counts_zero_codes_above_three_lsb(tmp_path):
    judged = [(20.1, 0, 0), (2.4, 0, 0), (9.9, 0, 1)]
    values = dark.figures(dark_record(tmp_path, "d.dat", judged))
    assert values["zero_codes"] == 2
    assert values["over_flags"] == 1


def test_dark_needs_a_probe_and_three_inputs(tmp_path):
    judged = [(19.6, 21, 0), (2.3, 3, 0)]
    with pytest.raises(MeasurementError):
        dark.figures(dark_record(tmp_path, "e.dat", judged))


def test_dark_rejects_a_misplaced_input(tmp_path):
    judged = [(2.3, 3, 0), (19.6, 21, 0), (10.4, 10, 0)]
    with pytest.raises(MeasurementError):
        dark.figures(dark_record(tmp_path, "f.dat", judged))


def test_dark_post_fails_on_a_garbled_record(tmp_path, monkeypatch, capsys):
    path = tmp_path / "dark.dat"
    path.write_text("time vdd clk\n0 1.2 0\n1e-9 1.2 x\n")
    monkeypatch.setattr("sys.argv", ["dark", str(path)])
    with pytest.raises(SystemExit) as stop:
        dark.post("dark", dark.figures, dark.ORDER)
    assert stop.value.code == 1
    monkeypatch.setattr("sys.argv", ["dark", str(tmp_path / "missing.dat")])
    with pytest.raises(SystemExit) as stop:
        dark.post("dark", dark.figures, dark.ORDER)
    assert stop.value.code == 1
