"""Datasheet plots from bench runs: python3 -m hormac.plots stage RUN_FOLDER OUTPUT.png."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hormac.post import stage  # noqa: E402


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
