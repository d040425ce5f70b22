import pytest

from thoramp_model import params


def design():
    return {
        "alpha": 0.936, "beta": 0.867, "c_p1": 4.8e-13, "c_p2": 5.8e-13, "temperature": 300.15,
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
