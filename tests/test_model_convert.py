import shutil

import pytest

from thoramp_model import LSB, ModelError, build, format_inputs, parse_codes, pixel



@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is needed to build the model")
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
        "alpha": 0.936, "beta": beta,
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


def one_term(name, value_uv, correlation=0.0):
    """Noise records with every term zero but one."""
    from thoramp_model import params

    terms = {term: 0.0 for term in params.NOISE_TERMS}
    terms[name] = value_uv
    return {**terms, "input_noise_uv": value_uv, "fine_correlation": correlation}


def measured_sigma_uv(model, params_file, seed):
    from thoramp_meas.code_noise import pooled_sigma, transitions, window_levels

    levels = window_levels(300.0, 4.0, 0.1, 16)
    codes = [code for code, _ in model.convert(params_file, [pixel(level) for level in levels], seed=seed)]
    return pooled_sigma(transitions(levels, codes)) * LSB * 1e6


# Each term, alone at 500 uV, shows in the codes at 500 uV referred to the input,
# whether it enters at S_R, S_A, S_C, once a conversion or on every fine sample.
@pytest.mark.parametrize("name, correlation", [("ktc_cs_uv", 0.0), ("ktc_p2_uv", 0.0), ("autozero_uv", 0.0),
                                               ("chain_uv", 0.4), ("low_band_uv", 0.0), ("vcm1_uv", 0.0)])
def test_each_term_reaches_the_input_whole(model, tmp_path, name, correlation):
    from thoramp_model import params

    path = tmp_path / "one.txt"
    params.write(path, {**ideal_params(), **one_term(name, 500.0, correlation)})
    assert measured_sigma_uv(model, path, seed=5) == pytest.approx(500.0, rel=0.15)


def test_noise_off_turns_every_term_off(model, tmp_path):
    from thoramp_model import params

    loud = tmp_path / "loud.txt"
    terms = {term: 400.0 for term in params.NOISE_TERMS}
    params.write(loud, {**ideal_params(), **terms, "input_noise_uv": 400.0 * len(terms) ** 0.5,
                        "fine_correlation": 0.5})
    inputs = [pixel(level) for level in [40.5, 300.5, 700.5] * 4]
    assert [code for code, _ in model.convert(loud, inputs, noise=False)] == [40, 300, 700] * 4
    assert len({code for code, _ in model.convert(loud, inputs[1::3] * 8, seed=2)}) > 1


def test_noise_needs_every_noise_record(model, tmp_path):
    from thoramp_model import params

    quiet = tmp_path / "quiet.txt"
    params.write(quiet, ideal_params())
    assert model.convert(quiet, [pixel(40.5)], noise=False) == [(40, 0)]
    with pytest.raises(ModelError):
        model.convert(quiet, [pixel(40.5)], noise=True)
    partial = tmp_path / "partial.txt"
    text = params.format_params({**ideal_params(), **one_term("chain_uv", 100.0)})
    partial.write_text(text.replace("fine_correlation", "# fine_correlation"))
    with pytest.raises(ModelError):
        model.convert(partial, [pixel(40.5)], noise=False)
