import shutil

import pytest

from thoramp_model import LSB, ModelError, build, format_inputs, parse_codes, pixel



@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog and vvp are needed to build the model")
    return build(tmp_path_factory.mktemp("model"))


def test_design_values_convert_known_levels(model):
    # Half an LSB above each code's lower edge: the code itself, within the RTL's latency
    # (FINE_LATENCY is part of the code sum, so no offset is expected).
    levels = [0.5, 15.5, 16.5, 100.5, 479.5, 480.5, 511.5, 512.5, 513.5, 700.5, 1000.5, 1022.5]
    results = model.convert(None, [pixel(level) for level in levels], ftrim=15, sh_delay=1,
                            noise=False)
    assert [code for code, _ in results] == [int(level) for level in levels]
    assert not any(over for _, over in results)


def test_over_range_reads_1023_with_over(model):
    results = model.convert(None, [pixel(1040.0), pixel(1200.0)], noise=False)
    assert results == [(1023, 1), (1023, 1)]


def test_every_sh_delay_and_own_trims(model):
    inputs = [(1.5, 1.5 - 300.5 * LSB, 15, delay) for delay in range(4)]
    results = model.convert(None, inputs, noise=False)
    assert [code for code, _ in results] == [300] * 4


def test_noise_is_seeded(model):
    inputs = [pixel(511.9)] * 8
    first = model.convert(None, inputs, seed=3, noise=True)
    again = model.convert(None, inputs, seed=3, noise=True)
    assert first == again
    assert {code for code, _ in first} <= {510, 511, 512, 513}


def test_missing_params_file_fails(model, tmp_path):
    with pytest.raises(ModelError):
        model.convert(tmp_path / "none.txt", [pixel(10.5)])


def test_garbled_params_file_fails(model, tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("alpha 0.9\ngain 3\n")
    with pytest.raises(ModelError):
        model.convert(garbled, [pixel(10.5)])


def test_parse_codes():
    assert parse_codes("12 0\n1023 1\n", 2) == [(12, 0), (1023, 1)]
    for text, count in [("12 0\n", 2), ("12\n", 1), ("12 0 1\n", 1), ("x 0\n", 1), ("2000 0\n", 1)]:
        with pytest.raises(ModelError):
            parse_codes(text, count)


def test_format_inputs():
    text = format_inputs([(1.5, 1.0), (1.5, 0.9, 3, 2)], ftrim=16, sh_delay=1)
    assert text.splitlines() == ["1.500000000 1.000000000 16 1", "1.500000000 0.900000000 3 2"]
    with pytest.raises(ValueError):
        format_inputs([(1.5, 1.0, 40, 0)], ftrim=16, sh_delay=1)
    with pytest.raises(ValueError):
        format_inputs([(1.5,)], ftrim=16, sh_delay=1)


def ideal_params(**changes):
    beta = 0.867
    values = {
        "alpha": 0.936, "beta": beta, "c_p1": 4.8e-13, "c_p2": 5.8e-13, "temperature": 300.15,
        "offset_coarse": 0.0, "offset_fine": 0.0, "coarse_settle": 0.0, "sh_early_shift": 0.0,
        "coarse_tap": [1.5 - k / 32 for k in range(33)],
        "fine_tap": [[1.0 + (48 - t) * LSB / beta for t in range(64)] for _ in range(32)],
        "hold": [(1.0, 0.0)],
        "trip": [(0.001, 18.0), (0.016, 9.0)],
        "return": [(0.0005, 40.0), (0.004, 20.0)],
    }
    values.update(changes)
    return values


def test_params_file_is_read_with_its_signs(model, tmp_path):
    from thoramp_model import params

    levels = [40.5, 300.5, 700.5]
    inputs = [pixel(level) for level in levels]
    plain, shifted, held = tmp_path / "plain.txt", tmp_path / "shifted.txt", tmp_path / "held.txt"
    params.write(plain, ideal_params())
    # The fine threshold 2 LSB higher at P2 returns 2 codes early; P2 held 3 LSB low reads 3 codes low.
    params.write(shifted, ideal_params(offset_fine=2 * LSB))
    params.write(held, ideal_params(hold=[(0.5, -3 * LSB), (1.5, -3 * LSB)]))
    assert [code for code, _ in model.convert(plain, inputs, noise=False)] == [40, 300, 700]
    assert [code for code, _ in model.convert(shifted, inputs, noise=False)] == [38, 298, 698]
    assert [code for code, _ in model.convert(held, inputs, noise=False)] == [37, 297, 697]
