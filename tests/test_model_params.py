import pytest

from thoramp_model import params


TERMS = {"ktc_cs_uv": 154.0, "ktc_p2_uv": 92.0, "autozero_uv": 166.0, "chain_uv": 113.0, "low_band_uv": 26.0,
         "vcm1_uv": 11.0, "held_line_uv": 125.0, "frozen_fine_uv": 132.0, "autozero_line_uv": 45.0,
         "fine_line_uv": 65.0}


def noise():
    total = sum(value ** 2 for value in TERMS.values()) ** 0.5
    return {**TERMS, "input_noise_uv": total, "fine_correlation": 0.3}


def design():
    return {
        "alpha": 0.936, "beta": 0.867,
        "offset_coarse": 4e-4, "offset_fine": -2e-4, "coarse_settle": 0.001, "sh_early_shift": -6e-4,
        "coarse_tap": [1.5 - k / 32 for k in range(33)],
        "fine_tap": [[1.0 + (48 - t) * 0.00114 for t in range(64)] for _ in range(32)],
        "hold": [(0.55, -0.0025), (1.0, -0.0039), (1.45, -0.0041)],
        "trip": [(0.001, 18.0), (0.016, 9.0)],
        "return": [(0.0005, 60.0), (0.004, 30.0)],
    }


def test_round_trip():
    values = design()
    again = params.parse(params.format_params(values, "corner tt\nsecond line"))
    assert again["alpha"] == pytest.approx(0.936)
    assert again["offset_fine"] == pytest.approx(-2e-4)
    assert again["fine_tap"][31][63] == pytest.approx(values["fine_tap"][31][63])
    assert again["coarse_tap"][32] == pytest.approx(0.5)
    assert again["trip"] == [pytest.approx(point) for point in values["trip"]]


@pytest.mark.parametrize("drop", ["alpha", "trip", "offset_coarse"])
def test_missing_record_fails(drop):
    values = design()
    del values[drop]
    with pytest.raises(params.ParamsError):
        params.format_params(values)


def test_garbled_lines_fail():
    text = params.format_params(design())
    for bad in ["alpha", "alpha x", "gain 1.0", "trip 0.001", "coarse_tap 40 1.0"]:
        with pytest.raises(params.ParamsError):
            params.parse(text + bad + "\n")
    with pytest.raises(params.ParamsError):
        params.parse(text.replace("coarse_tap 7 ", "# coarse_tap 7 "))
    with pytest.raises(params.ParamsError):
        params.parse(text + "alpha 0.9\n")


def test_table_order_and_sign():
    values = design()
    values["trip"] = [(0.016, 9.0), (0.001, 18.0)]
    with pytest.raises(params.ParamsError):
        params.format_params(values)
    values = design()
    values["return"] = [(-0.001, 60.0), (0.004, 30.0)]
    with pytest.raises(params.ParamsError):
        params.format_params(values)


def test_noise_round_trip_and_absence():
    values = {**design(), **noise()}
    again = params.parse(params.format_params(values))
    assert again["autozero_uv"] == pytest.approx(166.0)
    assert again["fine_correlation"] == pytest.approx(0.3)
    assert again["input_noise_uv"] == pytest.approx(noise()["input_noise_uv"])
    assert not params.has_noise(params.parse(params.format_params(design())))


@pytest.mark.parametrize("drop", ["chain_uv", "input_noise_uv", "fine_correlation"])
def test_partial_noise_records_fail(drop):
    values = {**design(), **noise()}
    del values[drop]
    with pytest.raises(params.ParamsError):
        params.format_params(values)


def test_noise_total_and_signs():
    # a total that is not the terms' root-sum-square, as when a term is lost or doubled
    for changes in [{"input_noise_uv": 2 * noise()["input_noise_uv"]}, {"chain_uv": 226.0},
                    {"autozero_uv": -166.0}, {"fine_correlation": 1.0}, {"fine_correlation": float("nan")},
                    {"held_line_uv": float("nan")}]:
        with pytest.raises(params.ParamsError):
            params.format_params({**design(), **noise(), **changes})
    text = params.format_params({**design(), **noise()})
    with pytest.raises(params.ParamsError):
        params.parse(text + "chain_uv 113\n")
    with pytest.raises(params.ParamsError):
        params.parse(text.replace("low_band_uv 26", "low_band_uv x"))
