import subprocess
from pathlib import Path

import pytest

from hormac import model

ROOT = Path(__file__).parent.parent
BINARY = ROOT / "build" / "model" / "hormac_model"
CASES = Path(__file__).parent / "cases"
WINDOW = 7 * 31.25e-9


def run(tmp_path, *arguments):
    assert BINARY.is_file(), f"{BINARY} is missing: make model"
    return subprocess.run([str(BINARY), *arguments], cwd=tmp_path, capture_output=True, text=True)


def test_forced_residues_follow_the_equations(tmp_path):
    done = run(tmp_path, f"+model_params={CASES / 'model_params_forced.txt'}", "+model_noise=0",
               f"+model_force={CASES / 'model_force.txt'}", "+model_residues=residues.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    parameters = model.read_parameters(CASES / "model_params_forced.txt")
    rows = model.read_residues(tmp_path / "residues.txt", 5)
    previous = 0.0
    for vin, above_lo, above_hi, residue, vref in rows:
        assert vref == pytest.approx(0.499)
        target = model.ideal_residue(vin, 1 if above_lo else -1, 1 if above_hi else -1, parameters)
        expected = model.settle(target, WINDOW, 9e6, 11e6, 14e6, 12e6, start=0.3 * previous)
        assert residue == pytest.approx(expected, abs=1e-8)
        previous = residue
    # the 0.25 pF halves are unequal, so the bubble 01 leaves a DAC step
    assert rows[3, 3] == pytest.approx(model.ideal_residue(0.2, -1, 1, parameters), abs=1e-3)


def test_noise_is_on_by_default(tmp_path):
    arguments = [f"+model_params={CASES / 'model_params_forced.txt'}", f"+model_force={CASES / 'model_force.txt'}",
                 "+model_residues=residues.txt"]
    assert run(tmp_path, *arguments).returncode == 0
    noisy = model.read_residues(tmp_path / "residues.txt", 5)[:, 3]
    assert run(tmp_path, *arguments, "+model_noise=0").returncode == 0
    quiet = model.read_residues(tmp_path / "residues.txt", 5)[:, 3]
    assert 1e-5 < max(abs(noisy - quiet)) < 3e-3


def test_bad_parameter_file_stops_the_run(tmp_path):
    done = run(tmp_path, f"+model_params={CASES / 'model_params_garbled.txt'}",
               f"+model_force={CASES / 'model_force.txt'}", "+model_residues=residues.txt")
    assert done.returncode != 0
    for number, text in enumerate(["cs_c_ff 250\n", "cs_a_ff 24x0\n", "cs_a_ff\n", "cs_a_ff 250 fF\n"]):
        (tmp_path / f"bad{number}.txt").write_text(text)
        done = run(tmp_path, f"+model_params=bad{number}.txt", f"+model_force={CASES / 'model_force.txt'}",
                   "+model_residues=residues.txt")
        assert done.returncode != 0, text
    done = run(tmp_path, "+model_params=missing.txt", "+model_codes=codes.txt")
    assert done.returncode != 0
