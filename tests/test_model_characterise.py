import pytest

from thoramp_model import characterise as ch
from thoramp_model.measure import MeasurementError

HEADER = """* ss_cold
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.lib /pdk/models/cornerDIO.lib dio_ss
.option seed=1
.temp -20
"""


def test_mismatch_header():
    lines = ch.mismatch_header(HEADER, 7).splitlines()
    assert ".lib /pdk/models/cornerMOShv.lib mos_ss_mismatch" in lines
    assert ".lib /pdk/models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /pdk/models/cornerDIO.lib dio_ss" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=7"]
    assert ".temp -20" in lines
    with pytest.raises(MeasurementError):
        ch.mismatch_header("* nothing\n.temp 27\n", 7)


def test_staircase_steps_and_ramps():
    line = ch.Staircase(1.5)
    middle = line.step(1.0, 100e-9)
    line.ramp(0.9, 300e-9)
    assert middle == pytest.approx(100.5e-9)
    assert line.points == [pytest.approx(point) for point in
                           [(0.0, 1.5), (100e-9, 1.5), (101e-9, 1.0), (300e-9, 0.9)]]
    assert line.pwl().split()[:4] == ["0.0000n", "1.5000000", "100.0000n", "1.5000000"]
    with pytest.raises(ValueError):
        line.hold(200e-9)


def test_switch_levels():
    text = ch.switch(1.2, [(0.0, 100e-9), (300e-9, 400e-9)]).split()
    pairs = list(zip(text[::2], text[1::2]))
    assert pairs[0] == ("0.0000n", "1.2000")
    assert pairs[1] == ("100.0000n", "1.2000")
    assert pairs[2] == ("100.2000n", "0.0000")
    assert ("300.2000n", "1.2000") in pairs
    closed_later = ch.switch(1.2, [(50e-9, 60e-9)]).split()
    assert closed_later[:2] == ["0.0000n", "0.0000"]


def test_printed_values():
    output = "alpha = 9.36e-01\nbeta = 8.67e-01\nnoise line\n"
    assert ch.printed(output, "alpha") == pytest.approx(0.936)
    with pytest.raises(MeasurementError):
        ch.printed(output, "c_p1")
    with pytest.raises(MeasurementError):
        ch.printed(output + "alpha = 1\n", "alpha")
    with pytest.raises(MeasurementError):
        ch.printed("alpha = nan0x\n", "alpha")


def test_rate_free_threshold():
    # threshold 1.000 V read late by rate times 20 ns: 1 mV at 50 V/us, 0.25 mV at 12.5 V/us
    fast = (1.0 - 50e6 * 20e-9, -50e6)
    slow = (1.0 - 12.5e6 * 20e-9, -12.5e6)
    assert ch.rate_free(fast, slow) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        ch.rate_free(slow, fast)
    with pytest.raises(MeasurementError):
        ch.rate_free((1.0, 1e6), (1.0, -1e6))


def comparator_data(threshold, trials, delays, sign):
    """P2 steps to threshold + sign * overdrive at each trial; comp moves after its delay."""
    times, p2, comp = [], [], []
    for (start, stop), overdrive, delay in zip(trials, delays[0], delays[1]):
        for t in [start - 1e-9, start, start + delay - 0.05e-9, start + delay + 0.05e-9, stop]:
            times.append(t)
            p2.append(threshold + sign * overdrive if t >= start else threshold - sign * 0.01)
            before = t < start + delay
            comp.append(0.0 if before else 1.2)
    return {"time": times, "v(xdut.p2)": p2, "v(comp)": comp}


def test_trials_table_overdrive_and_delay():
    trials = [(1e-6, 1.2e-6), (2e-6, 2.2e-6), (3e-6, 3.2e-6)]
    overdrives = [0.004, 0.001, 0.002]
    delays = [10e-9, 20e-9, 15e-9]
    data = comparator_data(0.9, trials, (overdrives, delays), -1)
    table = ch.trials_table(data, trials, "rise", 0.6, 0.9, -1)
    assert [point[0] for point in table] == pytest.approx([0.001, 0.002, 0.004])
    assert [point[1] for point in table] == pytest.approx([20.0, 15.0, 10.0], abs=0.01)
    with pytest.raises(MeasurementError):
        ch.trials_table(data, trials, "rise", 0.6, 0.9, 1)


def test_trials_table_drops_short_trials_and_needs_three():
    trials = [(1e-6, 1.2e-6), (2e-6, 2.2e-6), (3e-6, 3.2e-6)]
    data = comparator_data(0.9, trials, ([0.004, -0.001, 0.002], [10e-9, 20e-9, 15e-9]), -1)
    with pytest.raises(MeasurementError):
        ch.trials_table(data, trials, "rise", 0.6, 0.9, -1)


def test_comparator_sources_place_trials_past_located_levels():
    coarse, fine, hold_at, end, events = ch.comparator_sources(1.0, 1.001, 0.99, 0.867, True)
    assert len(events["coarse_trials"]) == len(ch.COARSE_TRIALS_LSB)
    assert len(events["fine_trials"]) == len(ch.FINE_TRIALS_LSB)
    assert events["hold"] == hold_at < end
    def level_after(line, edge):
        return next(v for t, v in line.points if t >= edge + 0.5e-9 - 1e-15)

    for (edge, _), overdrive in zip(events["coarse_trials"], ch.COARSE_TRIALS_LSB):
        assert level_after(coarse, edge) == pytest.approx(1.001 - overdrive * ch.LSB)
    for (edge, _), overdrive in zip(events["fine_trials"], ch.FINE_TRIALS_LSB):
        assert level_after(fine, edge) == pytest.approx(0.99 + overdrive * ch.LSB / 0.867)


def test_check_delay_at_and_trim():
    from thoramp_model.check import delay_at, fine_trim

    table = [(0.001, 20.0), (0.004, 10.0)]
    assert delay_at(table, 0.002) == pytest.approx(20.0 / 2 ** 0.5)
    assert delay_at(table, 0.001) == pytest.approx(20.0)
    assert delay_at(table, 0.0005) == pytest.approx(20.0 * 2 ** 0.5)
    assert delay_at(table, 0.008) == pytest.approx(10.0)
    steps = [ch.LSB * (1.05 + 0.0077 * code) for code in range(32)]
    values = {"beta": 0.867, "fine_tap": [[1.0 - t * step for t in range(64)] for step in steps]}
    # 1 / 0.867 = 1.1534 LSB lies nearest code 13 (1.1501) against 14 (1.1578)
    assert fine_trim(values) == 13


CELLS = {"column_core", "ramp_ladder", "ramp_buffer", "fine_buffer", "level_shift"}


def test_flattened_leaves_the_netlist_cells_out(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "column_core.spice").write_text(
        ".include preamp1.spice\n.subckt column_core a b\n.ends column_core\n")
    (tmp_path / "spice" / "ramp_ladder.spice").write_text(".subckt ramp_ladder a b\n.ends\n")
    (tmp_path / "spice" / "ramp_gen.spice").write_text(
        ".include ramp_ladder.spice\n.subckt ramp_gen a b\nXLAD a b ramp_ladder\n.ends ramp_gen\n")
    (tmp_path / "benches" / "common.spice").write_text("VDD vdd 0 {vdd}\n")
    (tmp_path / "benches" / "fixture.spice").write_text(".include common.spice\nRPIX pix_src pix 10k\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("Title\n.include ../spice/column_core.spice\n.include ../spice/ramp_gen.spice\n"
                    ".include fixture.spice\n.end\n")
    lines = ch.flattened(deck, CELLS)
    assert lines == ["Title", ".subckt ramp_gen a b", "XLAD a b ramp_ladder", ".ends ramp_gen",
                     "VDD vdd 0 {vdd}", "RPIX pix_src pix 10k", ".end"]
    deck.write_text("Title\n.include none.spice\n")
    with pytest.raises(ch.SimulationError):
        ch.flattened(deck, CELLS)


def test_probes_follow_a_flat_extraction():
    flat = ch.subcircuits(".subckt column_core pix vrc\nX1 xout_x vbn vss vss sg13_lv_nmos w=1u\n"
                          ".ends column_core\n")
    hierarchical = ch.subcircuits(".subckt column_core pix vrc\nXOUT a b x cmp_out\n.ends column_core\n")
    deck = "XDUT pix vrc\n+ column_core\nXOTHER a b other\nlet g = v(xdut.xout.x) / v(xdut.p2)\nprint v(xother.y.z)\n"
    assert "v(xdut.xout_x) / v(xdut.p2)" in ch.probes(deck, flat)
    assert "v(xother.y.z)" in ch.probes(deck, flat)
    assert "v(xdut.xout.x)" in ch.probes(deck, hierarchical)


def test_noise_bench_deck_flattens_on_the_cells():
    lines = ch.flattened(ch.NOISE_DECK, CELLS)
    text = "\n".join(lines).lower()
    assert not any(line.lower().lstrip().startswith(".include") for line in lines)
    assert ".subckt ramp_gen" in text
    assert ".subckt ramp_ladder" not in text and ".subckt column_core" not in text
    assert "print chain_uv" in text and "input_noise_uv" in text


class PrintingRunner:
    def __init__(self, output):
        self.output = output

    def run(self, deck, name, replace=None, header=None):
        return self.output


def noise_output(**changes):
    values = {"ktc_cs_uv": 152.9, "ktc_p2_uv": 92.3, "autozero_uv": 165.6, "chain_uv": 113.0,
              "low_band_uv": 26.2, "vcm1_uv": 11.2, "held_line_uv": 125.3, "frozen_fine_uv": 131.9,
              "autozero_line_uv": 45.1, "fine_line_uv": 65.4, "rppd_ktc_ratio": 0.998, "switch_ktc_ratio": 1.002}
    values["input_noise_uv"] = sum(values[name] ** 2 for name in ch.params_format.NOISE_TERMS) ** 0.5
    values.update(changes)
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items() if value is not None)


def test_noise_terms_read_every_term_and_check_the_kit():
    values = ch.noise_terms(PrintingRunner(noise_output()))
    assert values["autozero_uv"] == pytest.approx(165.6)
    assert values["input_noise_uv"] == pytest.approx(335.1, abs=0.1)
    assert set(values) == set(ch.params_format.NOISE_TERMS) | {"input_noise_uv"}
    for changes in [{"chain_uv": None}, {"switch_ktc_ratio": 0.7}, {"rppd_ktc_ratio": 1.2}]:
        with pytest.raises(MeasurementError):
            ch.noise_terms(PrintingRunner(noise_output(**changes)))


def test_ktc_agreement_from_core_totals():
    # c_p1 = C_S / alpha and c_p2 = C_H / beta give the bench's own kT/C terms
    kt = ch.BOLTZMANN * 300.15
    alpha, beta, c_s, c_h = 0.936, 0.867, 450e-15, 500e-15
    core = {"alpha": alpha, "c_p1": c_s / alpha, "c_p2": c_h / beta}
    bench = {"ktc_cs_uv": (2 * kt / (alpha * c_s)) ** 0.5 * 1e6, "ktc_p2_uv": (kt * beta / c_h) ** 0.5 * 1e6}
    agreement = ch.ktc_agreement(core, bench, 27.0)
    for name in bench:
        assert agreement[name][0] == pytest.approx(bench[name], rel=1e-9)
        assert agreement[name][1] == bench[name]
