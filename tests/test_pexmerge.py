from pathlib import Path

import pytest

from hormac import pexmerge

CASES = Path(__file__).parent / "cases"


def merged():
    return pexmerge.merge((CASES / "pex_fingers.spice").read_text(), (CASES / "pex_schematic.spice").read_text(), "amp")


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def params(line):
    return {key: pexmerge.spice_number(value) for key, value in (word.split("=") for word in line.split() if "=" in word)}


def test_numbers():
    assert pexmerge.spice_number("62.69999f") == pytest.approx(62.69999e-15)
    assert pexmerge.spice_number("0.33384m") == pytest.approx(0.33384e-3)
    assert pexmerge.spice_number("2meg") == pytest.approx(2e6)
    assert pexmerge.spice_number("6.5u") == pytest.approx(6.5e-6)
    with pytest.raises(ValueError):
        pexmerge.spice_number("u6")


def test_fingers_become_the_schematic_device():
    text = merged()
    line = line_of(text, "XM1P")
    assert line.split()[1:6] == ["fp", "inn", "s1", "s1", "sg13_lv_pmos"]
    values = params(line)
    assert values["w"] == pytest.approx(13e-6)
    assert values["ng"] == 2
    # the flipped finger's source area is on the drain side
    assert values["ad"] == pytest.approx(1e-12 + 0.5e-12)
    assert values["as"] == pytest.approx(2e-12 + 3e-12)
    assert values["pd"] == pytest.approx(4e-6 + 3e-6)
    assert values["ps"] == pytest.approx(6e-6 + 8e-6)


def test_passives_renamed_and_others_kept():
    text = merged()
    assert line_of(text, "XCZ").split()[1:4] == ["outp", "zp", "cap_cmim"]
    assert line_of(text, "XRZ").split()[1:5] == ["zp", "fp", "vss", "rppd"]
    assert "Cw0 fp vss 1.5e-15" in text
    assert params(line_of(text, "XM3"))["w"] == pytest.approx(2e-6)
    assert line_of(text, "XDUMMY1").split()[1:5] == ["s1", "s1", "s1", "s1"]
    assert not any(line.split()[:1] in (["X0"], ["X1"], ["X5"]) for line in text.splitlines())


def test_width_that_differs_fails():
    extracted = (CASES / "pex_fingers.spice").read_text().replace("w=6.5u l=0.25u pre_layout=0\nX1", "w=3u l=0.25u pre_layout=0\nX1")
    with pytest.raises(ValueError, match="XM1P"):
        pexmerge.merge(extracted, (CASES / "pex_schematic.spice").read_text(), "amp")


def test_unmatched_device_fails():
    extracted = (CASES / "pex_fingers.spice").read_text().replace("X5 outp inp vss", "X5 outp inn vss")
    with pytest.raises(ValueError, match="matches no schematic device"):
        pexmerge.merge(extracted, (CASES / "pex_schematic.spice").read_text(), "amp")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no kit devices"):
        pexmerge.merge((CASES / "pex_fingers.spice").read_text(), (CASES / "pex_schematic.spice").read_text(), "other")


def test_garbled_parameter_fails():
    extracted = (CASES / "pex_fingers.spice").read_text().replace("w=6.5u", "w=six", 1)
    with pytest.raises(ValueError):
        pexmerge.merge(extracted, (CASES / "pex_schematic.spice").read_text(), "amp")
