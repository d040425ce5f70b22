import pytest

from thoramp_model.measure import MeasurementError, crossing, read_columns, settle_error, value_at


def ramp_data(slope=1e6, points=101, step=1e-9):
    times = [index * step for index in range(points)]
    return {"time": times, "v(a)": [slope * t for t in times], "v(b)": [1.0 - slope * t for t in times]}


def test_read_columns():
    text = " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n"
    data = read_columns(text)
    assert data["time"] == [0.0, 1e-9]
    assert data["v(b)"] == [2.0, 4.0]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1 2\n", " time v(a)\n 0 x\n",
                                  " 0 1\n 1 2\n", " time v(a)\n 0 nan\n"])
def test_read_columns_rejects_garbled(text):
    with pytest.raises(MeasurementError):
        read_columns(text)


def test_crossing_rising_and_falling():
    data = ramp_data()
    # v(a) = 1e6 * t crosses 30 uV at 30 ps; v(b) falls through 0.99995 at 50 ps
    assert crossing(data, "v(a)", 30e-6, "rise", 0, 1e-7) == pytest.approx(30e-12)
    assert crossing(data, "v(b)", 1.0 - 50e-6, "fall", 0, 1e-7) == pytest.approx(50e-12)


def test_crossing_wrong_edge_or_window_fails():
    data = ramp_data()
    with pytest.raises(MeasurementError):
        crossing(data, "v(a)", 30e-6, "fall", 0, 1e-7)
    with pytest.raises(MeasurementError):
        crossing(data, "v(a)", 30e-6, "rise", 50e-9, 1e-7)
    with pytest.raises(MeasurementError):
        crossing(data, "v(c)", 30e-6, "rise", 0, 1e-7)


def test_crossing_takes_first_in_window():
    times = [0, 1, 2, 3, 4, 5]
    data = {"time": times, "v(a)": [0, 1, 0, 1, 0, 1]}
    assert crossing(data, "v(a)", 0.5, "rise", 0, 5) == pytest.approx(0.5)
    assert crossing(data, "v(a)", 0.5, "rise", 1, 5) == pytest.approx(2.5)
    assert crossing(data, "v(a)", 0.5, "fall", 0, 5) == pytest.approx(1.5)


def test_value_at_interpolates_and_bounds():
    data = ramp_data()
    assert value_at(data, "v(a)", 25.5e-9) == pytest.approx(25.5e-3)
    with pytest.raises(MeasurementError):
        value_at(data, "v(a)", 2e-7)


def test_settle_error_sign():
    # a step from 1.0 to 0.0 that stands at +0.01 (not arrived) or -0.02 (overshoot) at the decision
    times = [0, 1, 2, 3]
    late = {"time": times, "v(l)": [1.0, 0.5, 0.01, 0.0]}
    over = {"time": times, "v(l)": [1.0, 0.5, -0.02, 0.0]}
    assert settle_error(late, "v(l)", 0, 2, 3) == pytest.approx(0.01)
    assert settle_error(over, "v(l)", 0, 2, 3) == pytest.approx(-0.02)
    rising = {"time": times, "v(l)": [0.0, 0.5, 0.99, 1.0]}
    assert settle_error(rising, "v(l)", 0, 2, 3) == pytest.approx(0.01)
    flat = {"time": times, "v(l)": [1.0, 1.0, 1.0, 1.0]}
    with pytest.raises(MeasurementError):
        settle_error(flat, "v(l)", 0, 2, 3)
