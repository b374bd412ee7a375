import pytest

from hormac.settling import settling_error


def test_known_error_and_worst_in_both_orders():
    assert settling_error([0.5, -0.5], [0.5002, -0.5001]) == pytest.approx(2e-4)
    assert settling_error([-0.5, 0.5], [-0.5001, 0.5002]) == pytest.approx(2e-4)


def test_sign_does_not_hide_an_error():
    assert settling_error([0.4997], [0.5]) == pytest.approx(3e-4)


@pytest.mark.parametrize("short, long", [([0.1], [0.1, 0.2]), ([], []), ([float("nan")], [0.1])])
def test_garbled_input_fails(short, long):
    with pytest.raises(ValueError):
        settling_error(short, long)
