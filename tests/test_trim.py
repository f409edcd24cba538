import math

import pytest

from model import trim
import trim as trim_bench

BASE = 384


def test_nominal_gain_keeps_the_reference_code():
    assert trim.choose_code(20.0, 16, BASE) == 16


@pytest.mark.parametrize("gain, code", [(20.10, 18), (19.90, 14), (20.20, 20), (19.80, 12)])
def test_gain_high_raises_the_code_and_low_lowers_it(gain, code):
    assert trim.choose_code(gain, 16, BASE) == code


def test_base_capacitance_scales_the_step():
    assert trim.choose_code(20.2, 16, BASE) == 20
    assert trim.choose_code(20.2, 16, BASE // 2) == 18


def test_out_of_range_gains_stop_at_the_ends():
    assert trim.choose_code(30.0, 16, BASE) == 31
    assert trim.choose_code(10.0, 16, BASE) == 0


def test_chosen_code_is_the_nearest_of_all():
    for gain in (19.3, 19.77, 20.04, 20.33, 20.61):
        code = trim.choose_code(gain, 16, BASE)
        errors = [abs(trim.predicted_gain(gain, 16, other, BASE) - 20) for other in range(32)]
        assert errors[code] == min(errors)


@pytest.mark.parametrize("gain", [math.nan, -20.0, 0.0, "20", None])
def test_bad_measurement_fails(gain):
    with pytest.raises(ValueError):
        trim.choose_code(gain, 16, BASE)


def test_bad_reference_code_fails():
    with pytest.raises(ValueError):
        trim.choose_code(20.0, 40, BASE)


def test_two_point_gain_cancels_offset():
    assert trim.gain_from_two_points(0.2012, -0.1988) == pytest.approx(20.0)
    assert trim.gain_from_two_points(-0.1988, 0.2012) == pytest.approx(-20.0)


def test_two_point_gain_refuses_garbage():
    with pytest.raises(ValueError):
        trim.gain_from_two_points(math.inf, 0.1)


def test_log_reading():
    log = "x\nvplus               =  2.001e-01 from= 5e-4 to= 1e-3\nvminus              =  -1.999e-01 from= 1.25e-3 to= 1.75e-3\n"
    assert trim_bench.read_measure(log, "vplus") == pytest.approx(0.2001)
    assert trim_bench.read_measure(log, "vminus") == pytest.approx(-0.1999)


@pytest.mark.parametrize("log", ["nothing here\n", "vplus = 0.2\nvplus = 0.3\n", "vplus = failed\n",
                                 "vminus = 0.2\n"])
def test_bad_log_fails(log):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_measure(log, "vplus")


def test_offset_leaves_the_code_unchanged():
    gain, offset = 20.10, 60e-6
    plus, minus = gain * (10e-3 + offset), gain * (-10e-3 + offset)
    measured = trim.gain_from_two_points(plus, minus)
    assert measured == pytest.approx(gain)
    assert trim.choose_code(measured, 16, BASE) == trim.choose_code(gain, 16, BASE)
    assert trim.choose_code(plus / 10e-3, 16, BASE) != trim.choose_code(gain, 16, BASE)
