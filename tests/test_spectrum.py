from pathlib import Path

import numpy as np
import pytest

from hormac import spectrum

CASES = Path(__file__).parent / "cases"


def tone(samples, cycles, amplitude=0.5, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def test_known_harmonic():
    record = tone(4096, 2039) + 0.005 * np.sin(2 * np.pi * 3 * 2039 * np.arange(4096) / 4096)
    assert spectrum.sndr_db(record, 2039) == pytest.approx(40.0, abs=0.01)


def test_tone_with_white_noise():
    generator = np.random.default_rng(7)
    record = tone(65536, 32749) + generator.normal(0, 1e-3, 65536)
    expected = 10 * np.log10(0.5 ** 2 / 2 / 1e-3 ** 2)
    assert spectrum.sndr_db(record, 32749) == pytest.approx(expected, abs=0.1)


def test_ideally_quantised_tone():
    codes = np.floor((tone(4096, 2039, 0.472) + 0.5) * 1024)
    expected = 6.0206 * 10 + 1.7609 + 20 * np.log10(0.472 / 0.5)
    assert spectrum.sndr_db(codes, 2039) == pytest.approx(expected, abs=0.1)


def test_wrong_bin_is_not_the_tone():
    assert spectrum.sndr_db(tone(4096, 2039), 2037) < -100


def test_record_that_is_not_coherent_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(4096, 2048), 2048)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(4096, 2040), 2040)


def test_code_records(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(CASES / "model_codes_garbled.txt")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(CASES / "model_codes_short.txt")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(tmp_path / "missing.txt")
    samples, cycles = 64, 13
    output = np.floor((tone(samples, cycles, 0.472) + 0.5) * 1024)
    lines = [f"# samples {samples} cycles {cycles} amplitude 0.472 frequency_mhz 0.40625", "vin code step output residue"]
    lines += [f"0.0 1 0 {value:.0f} 0.0" for value in output]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    sndr, level, header = spectrum.record_sndr(tmp_path / "codes.txt")
    assert header["cycles"] == cycles
    assert level == pytest.approx(20 * np.log10(0.472 / 0.5), abs=0.05)
    assert sndr > 50


def test_plot(tmp_path):
    samples, cycles = 256, 127
    output = np.floor((tone(samples, cycles, 0.472) + 0.5) * 1024)
    lines = [f"# samples {samples} cycles {cycles} amplitude 0.472 frequency_mhz 0.9921875", "vin code step output residue"]
    lines += [f"0.0 1 0 {value:.0f} 0.0" for value in output]
    (tmp_path / spectrum.CODES).write_text("\n".join(lines) + "\n")
    spectrum.plot(tmp_path, tmp_path / "spectrum.png")
    assert (tmp_path / "spectrum.png").stat().st_size > 1000
    with pytest.raises(spectrum.SpectrumError):
        spectrum.plot(tmp_path / "empty", tmp_path / "none.png")
