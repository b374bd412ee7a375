"""Spectrum and SNDR of the model's coherent sine record, and its datasheet plot.

python3 -m hormac.spectrum plot RUNFOLDER PNG
"""
import sys
from pathlib import Path

import numpy as np

CODES = "model_codes.txt"
COLUMNS = ["vin", "code", "step", "output", "residue"]
FULL_SCALE_CODES = 1024


class SpectrumError(ValueError):
    """A record that is missing, garbled or not coherent."""


def read_codes(path):
    """(header {samples, cycles, amplitude, frequency_mhz}, {column: array}) of the model's code record."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# ") or lines[1].split() != COLUMNS:
        raise SpectrumError(f"{path}: no '# samples ...' line and '{' '.join(COLUMNS)}' header")
    words = lines[0][2:].split()
    try:
        header = {words[index]: float(words[index + 1]) for index in range(0, len(words), 2)}
        rows = np.loadtxt(lines[2:], ndmin=2)
    except (ValueError, IndexError) as error:
        raise SpectrumError(f"{path}: {error}") from None
    for key in ("samples", "cycles"):
        if key not in header:
            raise SpectrumError(f"{path}: the first line gives no {key}")
    if rows.shape != (int(header["samples"]), len(COLUMNS)) or not np.all(np.isfinite(rows)):
        raise SpectrumError(f"{path}: {rows.shape[0]} rows, {int(header['samples'])} of {len(COLUMNS)} values expected")
    return header, dict(zip(COLUMNS, rows.T))


def power_spectrum(record):
    """One-sided power per bin, bins 0 to N/2, rectangular window: the record is coherent, so the tone stays in
    its own bin and no window is needed."""
    record = np.asarray(record, float)
    if record.ndim != 1 or record.size < 16 or record.size % 2 or not np.all(np.isfinite(record)):
        raise SpectrumError("the record must be an even number (at least 16) of finite samples")
    spectrum = np.abs(np.fft.rfft(record - np.mean(record))) ** 2 / record.size ** 2
    spectrum[1:-1] *= 2
    return spectrum


def sndr_db(record, cycles):
    """SNDR of a coherent record of `cycles` periods: the tone's bin against every other bin from 1 to N/2. DC
    (bin 0) is left out; every harmonic and spur counts as distortion."""
    spectrum = power_spectrum(record)
    if not 0 < cycles < len(record) / 2 or int(cycles) != cycles:
        raise SpectrumError(f"{cycles} cycles is not a bin between DC and Nyquist")
    if np.gcd(int(cycles), len(record)) != 1:
        raise SpectrumError(f"{cycles} cycles in {len(record)} samples repeat the same sample phases")
    signal = spectrum[int(cycles)]
    rest = np.sum(spectrum[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the tone or the rest of the spectrum has no power")
    return float(10 * np.log10(signal / rest))


def record_sndr(path):
    """(SNDR dB, tone level dBFS, header) of a model code record."""
    header, columns = read_codes(path)
    output = columns["output"]
    if np.any(output < 0) or np.any(output >= FULL_SCALE_CODES):
        raise SpectrumError(f"{path}: an output code lies outside 0 to {FULL_SCALE_CODES - 1}")
    spectrum = power_spectrum(output)
    tone = spectrum[int(header["cycles"])]
    level = 10 * np.log10(tone / (FULL_SCALE_CODES ** 2 / 8))
    return sndr_db(output, header["cycles"]), float(level), header


def plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(folder) / CODES
    sndr, level, header = record_sndr(path)
    corner = Path(folder).resolve().name
    simulation_header = Path(folder) / "header.spice"
    if simulation_header.is_file():
        corner = simulation_header.read_text().splitlines()[0].lstrip("* ").strip() or corner
    _, columns = read_codes(path)
    spectrum = power_spectrum(columns["output"])
    full_scale = FULL_SCALE_CODES ** 2 / 8
    samples = int(header["samples"])
    frequency = np.arange(len(spectrum)) * 2.0 / samples  # MHz at 2 MS/s
    decibels = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    figure, axes = pyplot.subplots(figsize=(8, 4.2))
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6, color="tab:blue")
    axes.set_xlim(0, 1.0)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"HORMAC model at {corner}, {samples} points, fin {header.get('frequency_mhz', 0):.4f} MHz: "
                   f"SNDR {sndr:.2f} dB at {level:.2f} dBFS", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=120)


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "plot":
        raise SystemExit(__doc__)
    try:
        plot(arguments[1], arguments[2])
    except SpectrumError as error:
        raise SystemExit(f"spectrum: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
