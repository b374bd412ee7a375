import math

import pytest

from hormac import noise


def test_kt_over_c_of_one_picofarad_at_125_c():
    assert noise.kt_over_c(1e-12, 125) == pytest.approx(74.1e-6, rel=0.005)


def test_shares_group_devices_and_keep_the_rest():
    contributions = {"m.xdut.xota.xm1": 4e-9, "m.xdut.xota.xm2": 2e-9, "r.xdut.xr1": 1e-9, "m.xother": 5e-10}
    totals = noise.shares(contributions, [("input pair", r"xota\.xm[12]$"), ("resistors", r"^r\.")])
    assert totals == pytest.approx({"input pair": 6e-9, "resistors": 1e-9, "other": 5e-10})


def test_input_referred_divides_by_the_gain_not_its_square():
    assert noise.input_referred(4e-8, 2) == pytest.approx(1e-4)


def test_combine_is_root_sum_of_squares():
    assert noise.combine(120e-6, 90e-6) == pytest.approx(150e-6)
    assert noise.combine(90e-6, 120e-6) == pytest.approx(150e-6)


@pytest.mark.parametrize("call", [
    lambda: noise.shares({}, []),
    lambda: noise.shares({"m1": math.nan}, []),
    lambda: noise.shares({"m1": -1e-9}, []),
    lambda: noise.input_referred(1e-9, 0),
    lambda: noise.kt_over_c(0, 27),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
