import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from hormac import loop, model
from hormac.post import model as bench

CASES = Path(__file__).parent / "cases"
KIT = CASES / "model_kit"


def header(section):
    return f"* test\n.lib {KIT / 'cornerCAP.lib'} {section}\n.temp 27\n"


def unit(side_um, area=1.5e-15):
    return area * side_um * side_um + 40e-18 * 4 * side_um


# CAPACITORS
def test_capacitors_by_driven_plate():
    caps = model.capacitors((CASES / "model_caps.spice").read_text(), header("cap_typ"), "/opt/pdk", 27)
    assert caps["cs_a"] == pytest.approx(unit(4.067), rel=1e-9)
    assert caps["cs_b"] == pytest.approx(unit(12.86), rel=1e-9)
    assert caps["cf"] == pytest.approx(2 * unit(12.86), rel=1e-9)
    assert caps["cs_b"] > 9 * caps["cs_a"]


def test_capacitors_swapped_halves():
    caps = model.capacitors((CASES / "model_caps_swapped.spice").read_text(), header("cap_typ"), "/opt/pdk", 27)
    assert caps["cs_a"] == pytest.approx(unit(12.86), rel=1e-9)
    assert caps["cs_b"] == pytest.approx(unit(4.067), rel=1e-9)
    assert caps["cf"] == pytest.approx(2 * unit(12.86), rel=1e-9)


def test_capacitors_follow_the_corner_and_temperature():
    text = (CASES / "model_caps.spice").read_text()
    worst = model.capacitors(text, header("cap_wcs"), "/opt/pdk", 27)
    assert worst["cs_b"] == pytest.approx(unit(12.86, 1.1 * 1.5e-15), rel=1e-9)
    hot = model.capacitors(text, header("cap_typ"), "/opt/pdk", 125)
    assert hot["cs_b"] / unit(12.86) - 1 == pytest.approx(3.6e-6 * 98 + 2e-9 * 98 ** 2, rel=1e-6)


def test_capacitors_garbled_or_missing():
    with pytest.raises(model.ModelError):
        model.capacitors((CASES / "model_caps_garbled.spice").read_text(), header("cap_typ"), "/opt/pdk", 27)
    with pytest.raises(model.ModelError):
        model.capacitors((CASES / "model_caps.spice").read_text(), header("cap_nokit"), "/opt/pdk", 27)
    with pytest.raises(model.ModelError):
        model.capacitors((CASES / "model_caps.spice").read_text(), "* no capacitor library\n", "/opt/pdk", 27)
    with pytest.raises(model.ModelError):
        model.capacitors(".subckt other a b\n.ends\n", header("cap_typ"), "/opt/pdk", 27)
    with pytest.raises(model.ModelError):
        model.netlist_text(CASES / "no_such_netlist.spice")


# LOOP FIT
def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_loop_gives_its_crossover_and_margin():
    frequency = np.logspace(3, 9, 241)
    gain = two_pole(frequency, 1e5, 200.0, 30e6)
    # |T| = 1 at u: u^2 (1 + u^2 / p2^2) = (dc p1)^2 with the first pole far below
    gbw, second = 1e5 * 200.0, 30e6
    crossover = second * math.sqrt((math.sqrt(1 + 4 * gbw ** 2 / second ** 2) - 1) / 2)
    margin = 90 - math.degrees(math.atan(crossover / second)) + math.degrees(math.atan(200.0 / crossover))
    measured_margin, _, measured_crossover = loop.margins(frequency, gain)
    assert measured_crossover == pytest.approx(crossover, rel=2e-3)
    assert measured_margin == pytest.approx(margin, abs=0.1)
    unity, zero, pole, misfit = model.fit_loop(frequency, gain, measured_crossover, measured_margin)
    fitted_crossover, fitted_margin = model.crossing(unity, zero, pole)
    assert fitted_crossover == pytest.approx(crossover, rel=2e-3)
    assert fitted_margin == pytest.approx(margin, abs=0.1)
    assert pole == pytest.approx(second, rel=0.01)
    assert zero > 100 * second
    assert misfit < 0.01


def test_doublet_loop_keeps_a_margin_above_90_degrees():
    frequency = np.logspace(3, 9, 241)
    gain = 1e5 * (1 + 1j * frequency / 15e6) / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / 40e6))
    measured_margin, _, measured_crossover = loop.margins(frequency, gain)
    unity, zero, pole, _ = model.fit_loop(frequency, gain, measured_crossover, measured_margin)
    assert (unity, zero, pole) == pytest.approx((10e6, 15e6, 40e6), rel=0.02)
    crossover, margin = model.crossing(unity, zero, pole)
    assert margin > 90
    assert margin == pytest.approx(measured_margin, abs=0.2)
    assert crossover == pytest.approx(measured_crossover, rel=0.01)


def test_fit_needs_points_around_crossover():
    frequency = np.logspace(3, 5, 20)
    with pytest.raises(model.ModelError):
        model.fit_loop(frequency, two_pole(frequency, 1e5, 200.0, 30e6), 20e6, 60.0)
    with pytest.raises(model.ModelError):
        model.fit_loop(np.logspace(6, 8, 41), np.ones(41), 10e6, 185.0)


def test_dc_loop_gain_from_a_dominant_pole():
    frequency = np.logspace(3, 9, 241)
    assert model.dc_loop_gain(frequency, two_pole(frequency, 1e5, 200.0, 30e6)) == pytest.approx(1e5, rel=1e-3)
    assert model.dc_loop_gain(frequency, two_pole(frequency, 2e4, 1e3, 30e6)) == pytest.approx(2e4, rel=5e-3)
    # a DC feed that falls off below 20 Hz gives the lowest points a little lead
    fed = two_pole(frequency, 2e4, 2e3, 30e6) * (1j * frequency / 20.0) / (1 + 1j * frequency / 20.0)
    assert model.dc_loop_gain(frequency, fed) == pytest.approx(2e4, rel=0.02)
    with pytest.raises(model.ModelError):
        model.dc_loop_gain(frequency, -two_pole(frequency, 1e5, 200.0, 30e6))
    with pytest.raises(model.ModelError):
        model.dc_loop_gain(frequency, two_pole(frequency, 0.5, 200.0, 30e6))


# SETTLING
def closed_loop_step(times, unity, zero, pole):
    wu, wz, wp = (2 * np.pi * value for value in (unity, zero, pole))
    numerator = [wu / wz, wu] if np.isfinite(wz) else [wu]
    system = signal.lti(numerator, [1 / wp, 1 + wu / wz, wu])
    return signal.step(system, T=times)[1]


@pytest.mark.parametrize("zero", [np.inf, 12e6])
def test_linear_settling_matches_the_closed_loop(zero):
    grid = np.linspace(0, 60e-9, 6001)
    expected = closed_loop_step(grid, 10e6, zero, 25e6)
    times = [10e-9, 30e-9, 60e-9]
    for time, value in zip(times, np.interp(times, grid, expected)):
        assert model.settle(0.5, time, 10e6, zero, 25e6, 1e12, step=0.01e-9) == pytest.approx(0.5 * value, abs=2e-3)
    assert model.settle(-0.5, 600e-9, 10e6, zero, 25e6, 1e12) == pytest.approx(-0.5, abs=1e-5)


def test_slew_limit_sets_the_early_rate():
    early = model.settle(0.5, 10e-9, 10e6, np.inf, 200e6, 10e6)
    assert early == pytest.approx(10e6 * (10e-9 - 1 / (2 * np.pi * 200e6)), rel=0.01)
    assert model.settle(-0.5, 10e-9, 10e6, np.inf, 200e6, 10e6) == pytest.approx(-early)
    assert model.settle(0.5, 400e-9, 10e6, np.inf, 200e6, 10e6) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_time_scale_of_a_known_step(scale):
    times = np.arange(0, 218e-9, 1e-9)
    output = model.settle_waveform(-0.5, times, scale * 8e6, scale * 9e6, scale * 10e6, 15e6, start=0.2)
    found, misfit = model.fit_time_scale(times, output, -0.5, 8e6, 9e6, 10e6, 15e6, 0.2)
    assert found == pytest.approx(scale, rel=0.005)
    assert misfit < 0.01


def test_time_scale_needs_a_settling_tail():
    times = np.arange(0, 218e-9, 1e-9)
    with pytest.raises(model.ModelError):
        model.fit_time_scale(times, np.full(times.size, 0.2), -0.5, 8e6, 9e6, 10e6, 15e6, 0.2)


def test_settle_waveform_ends_where_settle_does():
    times = np.array([0.0, 50e-9, 218.75e-9])
    values = model.settle_waveform(0.4, times, 8e6, 9e6, 10e6, 15e6, start=-0.1)
    assert values[0] == -0.1
    assert values[-1] == pytest.approx(model.settle(0.4, 218.75e-9, 8e6, 9e6, 10e6, 15e6, start=-0.1), abs=1e-12)
    with pytest.raises(model.ModelError):
        model.settle_waveform(0.4, times[::-1], 8e6, 9e6, 10e6, 15e6)


def test_ideal_residue_of_each_decision():
    parameters = {"cs_a_ff": 250.0, "cs_b_ff": 250.0, "cf_ff": 500.0, "cp_ff": 100.0, "vref_v": 0.5, "gain_db": 300.0}
    assert model.ideal_residue(0.25, 1, -1, parameters) == pytest.approx(0.5)
    assert model.ideal_residue(0.5, 1, 1, parameters) == pytest.approx(0.5)
    assert model.ideal_residue(-0.5, -1, -1, parameters) == pytest.approx(-0.5)
    assert model.ideal_residue(0.2, -1, 1, parameters) == pytest.approx(0.4)
    uneven = dict(parameters, cs_a_ff=25.0)
    assert model.ideal_residue(0.2, -1, 1, uneven) == pytest.approx(1.55 * 0.2 - 0.225)
    assert model.ideal_residue(0.2, 1, -1, uneven) == pytest.approx(1.55 * 0.2 + 0.225)
    finite = dict(parameters, gain_db=60.0)
    assert model.ideal_residue(0.25, 1, -1, finite) == pytest.approx(0.5 / (1 + 1 / (1000 * 500 / 1100)))


def test_slew_rate_of_a_ramp_both_signs():
    time = np.linspace(0, 200e-9, 2001)
    ramp = np.clip(30e6 * (time - 20e-9), 0, 0.5)
    ramp[(time > 20e-9) & (time < 21e-9)] += 0.2  # the jump at the edge is skipped
    assert model.slew_rate(time, ramp, 20e-9, 200e-9) == pytest.approx(30e6, rel=1e-3)
    assert model.slew_rate(time, -ramp, 20e-9, 200e-9) == pytest.approx(30e6, rel=1e-3)
    assert model.slew_rate(time, ramp / 2, 20e-9, 200e-9) == pytest.approx(15e6, rel=1e-3)
    steep_first = np.interp(time, [0, 20e-9, 40e-9, 140e-9], [0, 0, 0.4, 0.5])
    shallow_first = np.interp(time, [0, 20e-9, 120e-9, 140e-9], [0, 0, 0.1, 0.5])
    assert model.slew_rate(time, steep_first, 20e-9, 200e-9) == pytest.approx(20e6, rel=1e-3)
    assert model.slew_rate(time, shallow_first, 20e-9, 200e-9) == pytest.approx(20e6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.slew_rate(time, ramp, 190e-9, 200e-9)
    with pytest.raises(model.ModelError):
        model.slew_rate(time[::-1], ramp, 20e-9, 200e-9)


# PARAMETERS AND AGREEMENT
def test_parameters_round_trip(tmp_path):
    values = {"cs_a_ff": 250.127, "gain_db": 100.4}
    model.write_parameters(tmp_path / "params.txt", values)
    assert model.read_parameters(tmp_path / "params.txt") == pytest.approx(values)
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / "model_params_garbled.txt")
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "missing.txt")


def test_worst_difference_both_orders():
    assert model.worst_difference([0.1, -0.3], [0.0, 0.0]) == pytest.approx((0.3, 1))
    assert model.worst_difference([-0.3, 0.1], [0.0, 0.0]) == pytest.approx((0.3, 0))
    assert model.worst_difference([0.5, 0.2], [0.4, 0.4]) == pytest.approx((0.2, 1))
    assert model.worst_difference([0.2, 0.5], [0.4, 0.4]) == pytest.approx((0.2, 0))
    with pytest.raises(model.ModelError):
        model.worst_difference([0.1], [0.1, 0.2])


def test_residue_table_garbled(tmp_path):
    (tmp_path / "residues.txt").write_text("vin a b residue vref\n0.25 1 0 0.4999 0.4994\n")
    assert model.read_residues(tmp_path / "residues.txt", 1)[0, 3] == pytest.approx(0.4999)
    with pytest.raises(model.ModelError):
        model.read_residues(tmp_path / "residues.txt", 2)
    (tmp_path / "bad.txt").write_text("vin a b residue vref\n0.25 1 zero 0.4999 0.4994\n")
    with pytest.raises(model.ModelError):
        model.read_residues(tmp_path / "bad.txt", 1)


def test_agreement_covers_every_decision_and_both_signs():
    decisions = {(above_lo, above_hi) for _, above_lo, above_hi in model.AGREEMENT}
    assert decisions == {(0, 0), (1, 0), (1, 1), (0, 1)}
    residues = [2 * vin - (above_lo + above_hi - 1) * 0.5 for vin, above_lo, above_hi in model.AGREEMENT]
    assert max(residues) == pytest.approx(0.5) and min(residues) == pytest.approx(-0.5)


def test_agreement_selects_follow_the_decisions():
    selects, input_p, input_n = bench.agreement_sources([(0.25, 1, 0), (-0.2, 0, 1)], 1.2)
    lines = dict(line.split(" ", 1) for line in selects.splitlines())
    levels = {name: [float(value) for value in text.split("pwl(")[1].rstrip(")").split()[1::2]]
              for name, text in lines.items()}
    assert max(levels["vdpa_src"][:5]) == 1.2 and max(levels["vdna_src"][:5]) == 0
    assert max(levels["vdpa_src"][5:]) == 0 and max(levels["vdna_src"][5:]) == 1.2
    assert max(levels["vdpb_src"][:5]) == 0 and max(levels["vdpb_src"][5:]) == 1.2
    first = [float(value) for value in input_p.split()[1::2]]
    assert first[0] == pytest.approx(0.725) and first[-1] == pytest.approx(0.5)
    assert float(input_n.split()[1]) == pytest.approx(0.475)
