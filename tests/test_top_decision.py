import numpy as np
import pytest

from test_conversion import LSB, PERIOD, record
from thoramp_meas import decision, single, top
from thoramp_meas.conversion import conversions
from thoramp_meas.record import main as write_record
from thoramp_meas.waveform import MeasurementError


def with_taps(waves, taps):
    """Add s_c to a synthetic record: closed from cycle 19, open at the falling edge holding tap."""
    time = waves["time"]
    cycle = np.floor(time / PERIOD)
    phase = time / PERIOD - cycle
    s_c = np.zeros_like(time)
    for index, tap in enumerate(taps):
        first = 2 + index * 120
        opening = first + 19 + tap
        s_c[(cycle >= first + 19) & (cycle < opening)] = 1.2
        s_c[(cycle == opening) & (phase < 0.5)] = 1.2
    waves["s_c"] = s_c
    return waves


def level(codes):
    return 1.5 - codes * LSB


def test_tap_from_s_c(tmp_path):
    waves = with_taps(record(tmp_path / "a.dat", [(1.5, level(511.7), 511, 0),
                                                 (1.5, level(518), 518, 0)]), [17, 16])
    late, early = conversions(waves)
    assert late.tap == 17 and late.ideal_tap == 16 and late.decision_steps == 1
    assert early.tap == 16 and early.ideal_tap == 17 and early.decision_steps == -1


def test_tap_without_decision_is_the_last(tmp_path):
    waves = record(tmp_path / "n.dat", [(1.5, level(1080), 1023, 1)])
    time = waves["time"]
    cycle = np.floor(time / PERIOD)
    waves["s_c"] = np.where((cycle >= 2 + 19) & (cycle < 2 + 52), 1.2, 0.0)
    assert conversions(waves)[0].tap == 32
    waves["s_c"] = np.where((cycle >= 2 + 19) & (cycle < 2 + 53), 1.2, 0.0)
    with pytest.raises(MeasurementError):
        conversions(waves)


def test_tap_needs_s_c(tmp_path):
    item = conversions(record(tmp_path / "b.dat", [(1.5, level(500), 500, 0)]))[0]
    assert item.tap is None
    with pytest.raises(MeasurementError):
        item.decision_steps


def test_s_c_that_never_opens_fails(tmp_path):
    waves = record(tmp_path / "c.dat", [(1.5, level(500), 500, 0)])
    waves["s_c"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        conversions(waves)


def test_top_figures(tmp_path):
    plan = [(1.5, level(1014), 1012, 0), (1.5, level(1080), 1023, 1), (1.5, level(1013.8), 1018, 0)]
    values = top.figures(conversions(record(tmp_path / "d.dat", plan)))
    assert values["code_error_lsb"] == pytest.approx(4.2, abs=0.02)
    assert values["ideal_lsb"] == pytest.approx(1013.8, abs=0.02)
    assert values["over_range_misses"] == 0 and values["over_flags"] == 0


@pytest.mark.parametrize("code, flag", [(1023, 0), (1022, 1), (0, 1)])
def test_top_counts_a_missed_over_range(tmp_path, code, flag):
    plan = [(1.5, level(1014), 1012, 0), (1.5, level(1080), code, flag), (1.5, level(1013.8), 1010, 0)]
    values = top.figures(conversions(record(tmp_path / "e.dat", plan)))
    assert values["over_range_misses"] == 1
    assert values["code_error_lsb"] == pytest.approx(3.8, abs=0.02)


def test_top_rejects_swapped_inputs(tmp_path):
    plan = [(1.5, level(1014), 1012, 0), (1.5, level(1013.8), 1010, 0), (1.5, level(1080), 1023, 1)]
    with pytest.raises(MeasurementError):
        top.figures(conversions(record(tmp_path / "f.dat", plan)))


def with_comp(waves, rises):
    """Add comp: low from each start, rising on (tap, ns after that tap's clock edge), low again
    as the fine phase starts; a rise of None keeps it low through the coarse phase."""
    time = waves["time"]
    comp = np.zeros_like(time)
    for index, rise in enumerate(rises):
        first = 2 + index * 120
        if rise is None:
            continue
        tap, ns = rise
        begin = (first + 19 + tap) * PERIOD + ns * 1e-9
        comp[(time >= begin) & (time < (first + 52) * PERIOD)] = 1.2
    waves["comp"] = comp
    return waves


def test_comparator_rise_gives_tap_and_delay(tmp_path):
    plan = [(1.5, level(512.4), 513, 0), (1.5, level(512.6), 514, 0)]
    waves = with_comp(with_taps(record(tmp_path / "r.dat", plan), [17, 16]), [(16, 30.5), (16, 18.5)])
    late, on_time = conversions(waves)
    assert late.crossing_tap == 16 and late.trip_ns == pytest.approx(30.5, abs=1.0)
    assert late.registration_steps == 1
    assert on_time.crossing_tap == 16 and on_time.trip_ns == pytest.approx(18.5, abs=1.0)
    assert on_time.registration_steps == 0


def test_comparator_without_rise_or_high_at_start(tmp_path):
    plan = [(1.5, level(512.4), 513, 0)]
    waves = with_comp(with_taps(record(tmp_path / "s.dat", plan), [32]), [None])
    item = conversions(waves)[0]
    assert item.crossing_tap is None
    with pytest.raises(MeasurementError):
        item.registration_steps
    waves["comp"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(MeasurementError):
        conversions(waves)


def decision_record(tmp_path, name, placements, rises, taps):
    plan = [(1.5, level(518), 520, 0), *placements, (1.5, level(518), 519, 0)]
    waves = with_taps(record(tmp_path / name, plan), [17, *taps, 16])
    return conversions(with_comp(waves, [(17, 15.0), *rises, (16, 20.0)]))


def test_decision_figures(tmp_path):
    placements = [(1.5, level(512.2), 515, 0), (1.5, level(512.4), 515, 0), (1.5, level(512.6), 516, 0)]
    rises = [(16, 21.0), (16, 31.0), (17, 12.0)]
    values = decision.figures(decision_record(tmp_path, "g.dat", placements, rises, [16, 17, 17]))
    # the warm-up reads 2 LSB high; the placements 0.8, 0.6 and 1.4 LSB high
    assert values["late_conversions"] == 1
    assert values["late_error_change_lsb"] == pytest.approx(1.4, abs=0.02)
    assert values["slowest_trip_ns"] == pytest.approx(31.0, abs=1.0)
    assert values["early_error_change_lsb"] == pytest.approx(1.0, abs=0.02)
    assert values["early_steps"] == -1
    assert values["over_flags"] == 0
    # the same placements in the other order pick the same worst figures
    values = decision.figures(decision_record(tmp_path, "h.dat", placements[::-1], rises[::-1],
                                              [17, 17, 16]))
    assert values["late_error_change_lsb"] == pytest.approx(1.4, abs=0.02)
    assert values["slowest_trip_ns"] == pytest.approx(31.0, abs=1.0)
    assert values["late_conversions"] == 1


def test_decision_needs_five_conversions_and_rises(tmp_path):
    placements = [(1.5, level(512.2), 515, 0), (1.5, level(512.4), 515, 0)]
    with pytest.raises(MeasurementError):
        decision.figures(decision_record(tmp_path, "i.dat", placements, [(16, 21.0), (16, 31.0)], [16, 17]))
    placements.append((1.5, level(512.6), 516, 0))
    items = decision_record(tmp_path, "j.dat", placements, [(16, 21.0), None, (17, 12.0)], [16, 17, 17])
    with pytest.raises(MeasurementError):
        decision.figures(items)


def test_single_needs_one_conversion(tmp_path):
    waves = record(tmp_path / "h.dat", [(1.5, level(512), 515, 0)])
    assert single.figures(conversions(waves))["code_error_lsb"] == pytest.approx(3.0, abs=0.02)
    with pytest.raises(MeasurementError):
        single.figures(conversions(record(tmp_path / "i.dat", [(1.5, level(512), 515, 0)] * 2)))


def test_record_of_a_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "top" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("probe            =  1.0e+00\n"
                                    "probe at 0.99 V: sampled 1018.56 LSB, last input moved by -0.0047 V\n")
    (folder / "post.log").write_text("99 %: conversion 2 (judged): ideal 1013.80, code 1018, error +4.20 LSB\n"
                                     "placement 2: conversion 2 (judged): ideal 512.65, code 513, "
                                     "error +0.35 LSB, tap 17 (on time 17)\n"
                                     "code_error_lsb = 4.2\nover_range_misses = 0\n")
    (tmp_path / "time").write_text("600.0 60.0\n")
    (tmp_path / "log").write_text("top tt: code_error_lsb=4.2, late_error_lsb=1\n"
                                  "Not a sign-off. Schematic of ramp_ladder; runs in /tmp/x\n")
    out = tmp_path / "record.md"
    assert write_record(["--title", "Top", "--bench", "top", "--corner", "tt", "--commit", "abc1234",
                         "--run", str(tmp_path / "run"), "--cpu", str(tmp_path / "time"),
                         "--log", str(tmp_path / "log"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "outside CI at commit abc1234." in text
    assert "Schematic of ramp_ladder; every other cell as its extracted layout" in text
    assert "| top.code_error_lsb | 4.2 |" in text and "top.probe" not in text
    assert "CPU time 11.0 minutes" in text and "sampled 1018.56 LSB" in text
    assert "- placement 2: conversion 2 (judged)" in text


def test_record_of_a_failed_run(tmp_path):
    (tmp_path / "log").write_text("top tt: ngspice: ERROR: Timestep too small\n")
    out = tmp_path / "record.md"
    assert write_record(["--title", "Top", "--bench", "top", "--corner", "tt", "--commit", "abc1234",
                         "--run", str(tmp_path / "missing"), "--log", str(tmp_path / "log"),
                         "--out", str(out)]) == 1
    assert "The run failed" in out.read_text()


def test_record_needs_a_commit(tmp_path):
    folder = tmp_path / "run" / "spec" / "top" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("code_error_lsb = 4.2\n")
    out = tmp_path / "record.md"
    assert write_record(["--title", "Top", "--bench", "top", "--corner", "tt", "--commit", " ",
                         "--run", str(tmp_path / "run"), "--out", str(out)]) == 1
    assert "no commit named" in out.read_text()
