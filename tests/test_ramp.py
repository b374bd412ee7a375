import numpy as np
import pytest

from hormac import ramp

VREF = 0.5


def ideal_ramp(count=32, offset=0.0):
    vin = np.linspace(-0.49, 0.49, count)
    codes = ramp.ideal_code(vin, np.full(count, VREF))
    residues = 2 * vin - (codes - 1) * VREF + offset
    return vin, np.full(count, VREF), codes, residues


def test_ideal_ramp_has_no_wrong_sample():
    result = ramp.check(*ideal_ramp())
    assert result.wrong_samples == 0
    assert result.offset == pytest.approx(0, abs=1e-12)


def test_ideal_codes_at_thresholds():
    vin = np.array([-0.2, -0.1, 0.1, 0.2])
    assert list(ramp.ideal_code(vin, np.full(4, VREF))) == [0, 1, 1, 2]


def test_known_offset_is_removed_and_reported_with_its_sign():
    result = ramp.check(*ideal_ramp(offset=0.012))
    assert result.wrong_samples == 0
    assert result.offset == pytest.approx(0.012, abs=1e-9)
    assert ramp.check(*ideal_ramp(offset=-0.012)).offset == pytest.approx(-0.012, abs=1e-9)


def test_offset_beyond_redundancy_fails_every_sample():
    assert ramp.check(*ideal_ramp(offset=0.07)).wrong_samples == 32


def test_one_residue_off_by_2_mv_is_one_wrong_sample():
    vin, vref, codes, residues = ideal_ramp()
    residues[5] += 0.002
    result = ramp.check(vin, vref, codes, residues)
    assert result.wrong_samples == 1 and result.wrong_residue[5]


def test_residue_with_doubled_gain_fails():
    vin, vref, codes, residues = ideal_ramp()
    assert ramp.check(vin, vref, codes, 2 * residues).wrong_samples > 20


def test_reference_error_at_pins_is_not_a_residue_error():
    vin, vref, codes, _ = ideal_ramp()
    low = vref - 0.003
    residues = 2 * vin - (codes - 1) * low
    assert ramp.check(vin, low, codes, residues).wrong_samples == 0
    assert ramp.check(vin, vref, codes, residues).wrong_samples > 0


def test_wrong_decision_far_from_threshold_counts_near_one_does_not():
    vin = np.array([-0.4, -0.15, 0.0, 0.15, 0.4])
    vref = np.full(5, VREF)
    codes = ramp.ideal_code(vin, vref)
    flipped = codes.copy()
    flipped[1], flipped[4] = 1, 1  # -0.15 is 25 mV from -Vref/4, 0.4 is 275 mV from +Vref/4
    residues = 2 * vin - (flipped - 1) * vref
    result = ramp.check(vin, vref, flipped, residues)
    assert list(result.wrong_decision) == [False, False, False, False, True]


@pytest.mark.parametrize("bad", [
    dict(codes=[0, 1, 3]),
    dict(residues=[0.1, float("nan"), 0.2]),
    dict(vin=[0.1, 0.2]),
    dict(vin=[], vref=[], codes=[], residues=[]),
])
def test_garbled_input_fails(bad):
    arguments = dict(vin=[-0.2, 0.0, 0.2], vref=[VREF] * 3, codes=[0, 1, 2], residues=[0.1, 0.0, -0.1]) | bad
    with pytest.raises(ValueError):
        ramp.check(**arguments)
