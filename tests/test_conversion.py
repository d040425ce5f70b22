import numpy as np
import pytest

from thoramp_meas import convert, dc
from thoramp_meas.conversion import conversions
from thoramp_meas.waveform import MeasurementError, load_wrdata

PERIOD = 50e-9
VDD = 1.2
LSB = 1.0 / 1024


def record(path, plan):
    """A synthetic record: for each (reset, signal, code, over) one conversion of 117 cycles."""
    step = 1e-9
    time = np.arange(0, PERIOD * (len(plan) * 120 + 4), step)
    cycle = np.floor(time / PERIOD)
    phase = time / PERIOD - cycle
    clk = np.where(phase < 0.5, VDD, 0.0)
    start = np.zeros_like(time)
    s_r = np.zeros_like(time)
    valid = np.zeros_like(time)
    pix = np.full_like(time, 1.5)
    bits = {f"code{bit}": np.zeros_like(time) for bit in range(10)}
    over = np.zeros_like(time)
    for index, (reset, level, code, flag) in enumerate(plan):
        first = 2 + index * 120
        start[(cycle == first - 1) & (phase >= 0.2)] = VDD
        start[(cycle == first) & (phase < 0.2)] = VDD
        s_r[(cycle >= first) & (cycle < first + 4)] = VDD
        s_r[(cycle >= first + 11) & (cycle < first + 17)] = VDD
        pix[(cycle >= first) & (cycle < first + 12)] = reset
        pix[cycle >= first + 12] = level
        done = cycle >= first + 117
        valid[cycle == first + 117] = VDD
        for bit in range(10):
            bits[f"code{bit}"][done] = VDD * ((code >> bit) & 1)
        over[done] = VDD * flag
    columns = {"time": time, "vdd": np.full_like(time, VDD), "clk": clk, "start": start,
               "s_r": s_r, "valid": valid, "over": over, "pix": pix,
               "vrt": np.full_like(time, 1.5), "vrb": np.full_like(time, 0.5), **bits}
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="")
    return load_wrdata(path)


def test_known_conversion(tmp_path):
    waves = record(tmp_path / "a.dat", [(1.5, 1.0, 500, 0), (1.49, 1.2, 300, 1)])
    first, second = conversions(waves)
    assert first.ideal == pytest.approx(512.0, abs=0.01)
    assert first.code == 500 and not first.over
    assert first.error == pytest.approx(-12.0, abs=0.01)
    assert second.ideal == pytest.approx(0.29 / LSB, abs=0.01)
    assert second.code == 300 and second.over
    assert first.time_us == pytest.approx(117 * PERIOD * 1e6, abs=0.002)


def test_convert_judges_worst_after_warm_up(tmp_path):
    waves = record(tmp_path / "b.dat", [(1.5, 1.5, 100, 0), (1.5, 1.0, 514, 0), (1.5, 1.0, 507, 0)])
    values = convert.figures(conversions(waves))
    assert values["code_error_lsb"] == pytest.approx(5.0, abs=0.01)
    waves = record(tmp_path / "c.dat", [(1.5, 1.5, 100, 0), (1.5, 1.0, 507, 0), (1.5, 1.0, 514, 0)])
    assert convert.figures(conversions(waves))["code_error_lsb"] == pytest.approx(5.0, abs=0.01)


def test_dc_endpoint_figures(tmp_path):
    signals = [950e-3, 50e-3, 513 * LSB, 511 * LSB]
    plan = [(1.5, 1.0, 512, 0)] + [(1.5, 1.5 - level, round(1.01 * level / LSB) + 4, 0)
                                   for level in signals]
    plan[3] = (plan[3][0], plan[3][1], plan[3][2] + 2, 0)
    items = conversions(record(tmp_path / "d.dat", plan))
    values = dc.transistor_figures(items[1:])
    assert values["gain_error_pct"] == pytest.approx(1.0, abs=0.15)
    assert values["code_error_lsb"] == pytest.approx(2.0, abs=0.6)
    assert values["over_flags"] == 0


def test_dc_model_rows_need_a_signoff_run(tmp_path, monkeypatch):
    signals = [950e-3, 50e-3, 513 * LSB, 511 * LSB]
    plan = [(1.5, 1.0, 512, 0)] + [(1.5, 1.5 - level, round(level / LSB), 0) for level in signals]
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        dc.figures(conversions(record(tmp_path / "d.dat", plan)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        dc.figures(conversions(record(tmp_path / "d.dat", plan)))


def test_missing_valid_fails(tmp_path):
    waves = record(tmp_path / "e.dat", [(1.5, 1.0, 500, 0)])
    waves["valid"] = np.zeros_like(waves["valid"])
    with pytest.raises(MeasurementError):
        conversions(waves)


def test_missing_signal_fails(tmp_path):
    waves = record(tmp_path / "f.dat", [(1.5, 1.0, 500, 0)])
    del waves["pix"]
    with pytest.raises(MeasurementError):
        conversions(waves)


def test_reset_offset_shift_in_both_orders(tmp_path):
    from thoramp_meas import reset_offset
    for codes in [(515, 509), (509, 515)]:
        plan = [(1.5, 1.0, 512, 0), (1.5, 1.0, codes[0], 0), (1.5, 1.0, codes[1], 1)]
        values = reset_offset.figures(conversions(record(tmp_path / "g.dat", plan)))
        assert values["code_shift_lsb"] == pytest.approx(6.0, abs=0.01)
        assert values["code_error_lsb"] == pytest.approx(3.0, abs=0.01)
        assert values["over_flags"] == 1


def test_reset_offset_needs_three_conversions(tmp_path):
    from thoramp_meas import reset_offset
    with pytest.raises(MeasurementError):
        reset_offset.figures(conversions(record(tmp_path / "h.dat", [(1.5, 1.0, 512, 0)] * 2)))
