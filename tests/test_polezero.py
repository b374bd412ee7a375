import numpy as np
import pytest

from hormac import polezero
from hormac.post import ota_ac

FREQ = np.geomspace(1, 3e9, 381)


def three_pole(zero_hz, gain=1e5):
    s = 2j * np.pi * FREQ
    poles = [2 * np.pi * 100, 2 * np.pi * 50e6, 2 * np.pi * 300e6]
    return gain * (1 - s / (2 * np.pi * zero_hz)) / np.prod([1 + s / p for p in poles], axis=0)


def test_fit_finds_poles_and_right_half_plane_zero():
    result = polezero.fit(FREQ, three_pole(800e6))
    poles = sorted(abs(p) for p in result["poles_hz"])
    assert poles[0] == pytest.approx(100, rel=1e-3)
    assert poles[1] == pytest.approx(50e6, rel=1e-3)
    assert poles[2] == pytest.approx(300e6, rel=1e-3)
    zero = polezero.lowest_rhp_zero(result["zeros_hz"], 3e9)
    assert zero.real == pytest.approx(800e6, rel=1e-3)


def test_left_half_plane_zero_is_not_reported():
    result = polezero.fit(FREQ, three_pole(-800e6))
    assert polezero.lowest_rhp_zero(result["zeros_hz"], 3e9) is None
    assert any(z.real == pytest.approx(-800e6, rel=1e-3) for z in result["zeros_hz"])


def test_lowest_of_two_right_half_plane_zeros_in_both_orders():
    assert polezero.lowest_rhp_zero([3e8 + 0j, 9e8 + 0j, -1e8 + 0j], 3e9) == 3e8
    assert polezero.lowest_rhp_zero([9e8 + 0j, 3e8 + 0j], 3e9) == 3e8
    assert polezero.lowest_rhp_zero([5e9 + 0j], 3e9) is None


def test_unity_gain_frequency_of_integrator():
    response = 1e6 / (2j * np.pi * FREQ / (2 * np.pi * 10))  # 1e6 at 10 Hz falling 20 dB/dec: unity at 10 MHz
    assert polezero.unity_gain_frequency(FREQ, response) == pytest.approx(10e6, rel=1e-3)


def test_summary_ratio_and_gain():
    figures = ota_ac.summarize(FREQ, three_pole(800e6))
    assert figures["gain_db"] == pytest.approx(100, abs=0.01)
    assert figures["rhp_zero_ratio"] == pytest.approx(800e6 / figures["ugf_hz"], rel=1e-3)
    assert 5 < figures["rhp_zero_ratio"] < 100


def test_summary_without_zero_prints_placeholder_ratio():
    assert ota_ac.summarize(FREQ, three_pole(-800e6))["rhp_zero_ratio"] == ota_ac.NO_ZERO_RATIO


@pytest.mark.parametrize("freq, response", [
    (FREQ[:8], np.ones(8)),
    (FREQ, np.full(len(FREQ), np.nan)),
    (FREQ[::-1], np.ones(len(FREQ))),
])
def test_bad_response_fails(freq, response):
    with pytest.raises(polezero.FitError):
        polezero.vector_fit(freq, response, 4)


def test_response_that_never_crosses_unity_fails():
    with pytest.raises(polezero.FitError):
        polezero.unity_gain_frequency(FREQ, np.full(len(FREQ), 10.0))


def test_garbled_response_file_fails():
    with pytest.raises(ValueError):
        ota_ac.read_response("tests/cases/ota_ac_garbled.txt")


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_ac.main() == 1
    assert "failed" in capsys.readouterr().out
