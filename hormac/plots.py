"""Datasheet plots from bench runs: python3 -m hormac.plots stage RUN_FOLDER OUTPUT.png."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hormac import polezero, settling, wavefile  # noqa: E402
from hormac.post import noise, stage  # noqa: E402

FOOTER_SIZE = 7


def stage_ramp(folder, output, count=24):
    result, watts, vin, residue, codes = stage.measure(folder, count)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    line = np.linspace(-0.5, 0.5, 401)
    for code in (0, 1, 2):
        band = (line > [-1, -0.125, 0.125][code]) & (line <= [-0.125, 0.125, 1][code])
        top.plot(line[band] * 1e3, (2 * line[band] - (code - 1) * 0.5) * 1e3, color="0.7", linewidth=1)
    top.plot(vin * 1e3, residue * 1e3, "o", markersize=4, label="whole stage at tt, amplifier extracted")
    top.set_ylabel("residue (mV)")
    top.legend(loc="upper left")
    top.grid(True, alpha=0.3)
    bottom.plot(vin * 1e3, result.residue_error * 1e3, "o-", markersize=3)
    bottom.axhline(1, color="r", linewidth=0.8)
    bottom.axhline(-1, color="r", linewidth=0.8)
    bottom.set_xlabel("differential input at the sampling instant (mV)")
    bottom.set_ylabel("residue error (mV)")
    bottom.set_title(f"offset {result.offset * 1e3:.2f} mV removed, {result.wrong_samples} wrong samples", fontsize=9)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=FOOTER_SIZE, color="0.4", ha="left", va="bottom")


# AMPLIFIER
def ota_bode(by_corner, output, note):
    """Open-loop magnitude and phase with the fitted pole-zero model, one colour a corner."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, figures in by_corner.items():
        freq, response = figures["freq"], figures["response"]
        line, = top.semilogx(freq, 20 * np.log10(np.abs(response)), linewidth=1.4,
                             label=f"{corner}, unity gain {figures['ugf_hz'] / 1e6:.1f} MHz, "
                                   f"RHP zero ratio {figures['rhp_zero_ratio']:.2f}")
        band = freq <= 3e9
        model = polezero.zpk_response(freq[band], figures["poles_hz"], figures["zeros_hz"],
                                      polezero.zpk_gain(freq[band], response[band], figures["poles_hz"],
                                                        figures["zeros_hz"]))
        top.semilogx(freq[band], 20 * np.log10(np.abs(model)), "--", color=line.get_color(), linewidth=0.9)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(response))), color=line.get_color(), linewidth=1.4)
        bottom.semilogx(freq[band], np.degrees(np.unwrap(np.angle(model))), "--", color=line.get_color(),
                        linewidth=0.9)
        top.axvline(figures["ugf_hz"], color=line.get_color(), linewidth=0.6, linestyle=":")
    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel("gain (dB)")
    top.legend(loc="lower left", fontsize=8)
    top.set_title("open loop, balanced output; dashed: fitted poles and zeros", fontsize=9)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)


# MDAC
def settling_waveform(folder, output, note):
    """Differential residue over the judged conversions and its distance from the long phase's residue."""
    folder = Path(folder)
    table = wavefile.read(folder / "settling_short.txt", (*settling.OUTPUTS, settling.CONTROL))
    final, _, _ = settling.run(folder / "settling_long.txt", settling.LONG_PHASE)
    short, _, _ = settling.run(folder / "settling_short.txt", settling.SHORT_PHASE)
    time = table["time"]
    differential = table[settling.OUTPUTS[0]] - table[settling.OUTPUTS[1]]
    starts, ends = settling.phases(time, table[settling.CONTROL])
    starts, ends = starts[-settling.JUDGED:], ends[-settling.JUDGED:]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    window = time >= starts[0] - 300e-9
    top.plot((time[window] - starts[0]) * 1e9, differential[window], linewidth=1)
    for start, end in zip(starts, ends):
        top.axvspan((start - starts[0]) * 1e9, (end - starts[0]) * 1e9, color="0.9")
    top.set_xlabel("time from the first judged ph2 edge (ns)")
    top.set_ylabel("voutp - voutn (V)")
    top.set_title("five judged full-scale steps; shaded: amplification phase", fontsize=9)
    top.grid(True, alpha=0.3)
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = (time >= start) & (time <= end)
        error = np.abs(differential[inside] - final[index]) * 1e3
        bottom.semilogy((time[inside] - start) * 1e9, np.maximum(error, 1e-4), linewidth=1,
                        label=f"step {index + 1}: {abs(short[index] - final[index]) * 1e3:.4f} mV at the end")
    bottom.axhline(0.25, color="r", linewidth=0.8)
    bottom.axvline(settling.SHORT_PHASE * 1e9, color="0.4", linewidth=0.8, linestyle=":")
    bottom.set_xlabel("time from the ph2 edge (ns)")
    bottom.set_ylabel("|residue - long-phase residue| (mV)")
    bottom.set_ylim(1e-4, 2e3)
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(True, which="both", alpha=0.3)
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)


def read_noise_shares(path):
    """Input-referred rms figures of the noise bench's post log, in uV, checked to add up to its total."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    figures = path.read_text().split("largest hold sources")[0]
    groups = [name for name, _ in noise.HOLD_GROUPS] + ["hold_other"]
    groups += [name for name, _ in noise.SAMPLING_GROUPS] + ["sampling_other"]
    values = wavefile.parse_values(figures, path, ["input_uvrms"] + [f"{name}_uv" for name in groups])
    shares = {name: values[f"{name}_uv"] for name in groups}
    total = values["input_uvrms"]
    # Each figure is printed to 0.1 uV, so the powers add up only to within that rounding.
    rounding = sum(2 * value * 0.05 + 0.0025 for value in shares.values())
    if abs(sum(value ** 2 for value in shares.values()) - total ** 2) > rounding + 0.1 * total:
        raise ValueError(f"{path}: the groups do not add up to {total} uV")
    return total, shares


def noise_shares(path, output, note):
    total, shares = read_noise_shares(path)
    names = [name for name in shares if shares[name] > 0]
    powers = np.array([shares[name] ** 2 for name in names])
    order = np.argsort(powers)
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    labels = [names[index].replace("_", " ") for index in order]
    axes.barh(labels, 100 * powers[order] / total ** 2, color=["C1" if names[index].startswith("sampling")
                                                                else "C0" for index in order])
    for row, index in enumerate(order):
        axes.text(100 * powers[index] / total ** 2 + 0.5, row, f"{shares[names[index]]:.1f} uV", va="center",
                  fontsize=7)
    axes.set_xlabel("share of the input-referred noise power (%)")
    axes.set_title(f"input-referred {total:.1f} uVrms at tt and 125 C\norange: sampled in the sampling phase, "
                   "blue: hold phase, referred through the gain of two", fontsize=9)
    axes.grid(True, axis="x", alpha=0.3)
    axes.set_xlim(0, 100 * powers.max() / total ** 2 + 8)
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)


# SCHEMATIC PICTURE
# xschem writes its layer colours as CSS classes, which ImageMagick's SVG reader does not apply, so they are
# written into every element; its line width is too thin to survive the conversion, and its text names no font.
SCHEMATIC_LINE_WIDTH = 1.2
SCHEMATIC_FONT = "DejaVu Sans"


def inline_svg_styles(text):
    styles = {}
    for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text):
        properties = {}
        for item in body.split(";"):
            key, colon, value = item.partition(":")
            if colon:
                properties[key.strip()] = value.strip()
        properties["stroke-width"] = f"{SCHEMATIC_LINE_WIDTH:g}"
        styles[name] = ";".join(f"{key}:{value}" for key, value in properties.items())
    if not styles:
        raise ValueError("no layer styles in the SVG")
    text = re.sub(r"<style.*?</style>", "", text, flags=re.S)

    def replace(match):
        if match[1] not in styles:
            raise ValueError(f"layer class {match[1]} has no style")
        return f'style="{styles[match[1]]};{match[3] or ""}"'

    text = re.sub(r'class="(l\d+)"(\s+style="([^"]*)")?', replace, text)
    return text.replace("<text ", f'<text font-family="{SCHEMATIC_FONT}" ')


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "stage":
        stage_ramp(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "svg":
        Path(sys.argv[3]).write_text(inline_svg_styles(Path(sys.argv[2]).read_text()))
    else:
        raise SystemExit("usage: python3 -m hormac.plots stage RUN_FOLDER OUTPUT.png\n"
                         "       python3 -m hormac.plots svg XSCHEM.svg OUTPUT.svg")
