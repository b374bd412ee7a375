import numpy as np
import pytest

from hormac import loop

FREQUENCY = np.logspace(3, 10, 2000)


def two_pole(dc, first, second, third=None):
    s = 1j * FREQUENCY
    gain = dc / ((1 + s / first) * (1 + s / second))
    return gain / (1 + s / third) if third else gain


def test_two_pole_margin_matches_hand_figure():
    # dc 1e4, poles at 1 kHz and 10 MHz: crossover near 7.86 MHz, phase margin 51.8 degrees
    pm, gm, unity = loop.margins(FREQUENCY, two_pole(1e4, 1e3, 1e7))
    assert pm == pytest.approx(51.8, abs=0.5)
    assert unity == pytest.approx(7.86e6, rel=0.02)
    assert gm == np.inf


def test_three_pole_gain_margin():
    # equal poles at 10 MHz above a 1 kHz pole: -180 degrees at 10 MHz, where |T| is 1e4 * 1e3 / 1e7 / 2 = 0.5
    pm, gm, unity = loop.margins(FREQUENCY, two_pole(1e4, 1e3, 1e7, 1e7))
    assert gm == pytest.approx(6.0, abs=0.2)


def test_dominant_pole_below_the_sweep_is_accepted():
    # pole at 1 Hz: the phase starts at -90 degrees, and the margin is that of the 10 MHz pole
    pm, gm, unity = loop.margins(FREQUENCY, two_pole(1e7, 1, 1e7))
    assert pm == pytest.approx(51.8, abs=0.5)


def test_second_pole_near_the_sweep_start_is_accepted():
    # poles at 100 Hz and 300 Hz and a zero at 3 kHz start the loop at -139 degrees, and above the zero it is
    # 1e8 / f with a pole at 100 MHz: crossover at 78.6 MHz with 51.8 degrees of phase margin
    s = 1j * FREQUENCY
    gain = 1e7 * (1 + s / 3e3) / ((1 + s / 100) * (1 + s / 300) * (1 + s / 1e8))
    assert np.degrees(np.angle(gain[0])) < -135
    pm, gm, unity = loop.margins(FREQUENCY, gain)
    assert unity == pytest.approx(7.86e7, rel=0.02)
    assert pm == pytest.approx(51.8, abs=0.5)


def test_start_below_minus_135_that_keeps_falling_is_refused():
    # poles at 100 Hz and 300 Hz with no zero after them: -158 degrees at 1 kHz, falling towards -180, which is
    # also what a turned sign makes of a loop that starts with phase lead
    s = 1j * FREQUENCY
    gain = 1e7 / ((1 + s / 100) * (1 + s / 300) * (1 + s / 1e8))
    assert np.degrees(np.angle(gain[0])) < -135
    with pytest.raises(ValueError):
        loop.margins(FREQUENCY, gain)


@pytest.mark.parametrize("dc_pole", [1e3, 1])
def test_positive_loop_is_refused(dc_pole):
    # the same loops with their sign turned would read about 230 degrees of phase margin
    with pytest.raises(ValueError):
        loop.margins(FREQUENCY, -two_pole(1e4 * 1e3 / dc_pole, dc_pole, 1e7))


def test_loop_below_unity_at_dc_is_refused():
    with pytest.raises(ValueError):
        loop.margins(FREQUENCY, two_pole(0.5, 1e3, 1e7))


def test_double_injection_recovers_the_loop_gain():
    # an ideal voltage injection into zero source impedance gives T directly; the current ratio is then infinite
    gain = two_pole(1e4, 1e3, 1e7)
    combined = loop.loop_gain(gain, np.full_like(gain, 1e12))
    assert np.allclose(combined, gain, rtol=1e-6)


def test_double_injection_with_finite_impedances():
    # gm 0.1 S into 1 kohm, loaded by 4 kohm: Tv = gm Zs + Zs/Zl, Ti = gm Zl + Zl/Zs, and T = gm (Zs || Zl) = 80
    zs, zl, gm = 1e3, 4e3, 0.1
    tv, ti = gm * zs + zs / zl, gm * zl + zl / zs
    assert loop.loop_gain(tv, ti) == pytest.approx(80, rel=1e-9)
    assert loop.loop_gain(ti, tv) == pytest.approx(80, rel=1e-9)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:2], two_pole(1e4, 1e3, 1e7)[:2]),
    (FREQUENCY[::-1], two_pole(1e4, 1e3, 1e7)),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan)),
])
def test_garbled_input_fails(frequency, gain):
    with pytest.raises(ValueError):
        loop.margins(frequency, gain)
