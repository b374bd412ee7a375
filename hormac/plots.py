"""Datasheet plots from bench runs: python3 -m hormac.plots stage RUN_FOLDER OUTPUT.png."""
import sys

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


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "stage":
        raise SystemExit("usage: python3 -m hormac.plots stage RUN_FOLDER OUTPUT.png")
    stage_ramp(sys.argv[2], sys.argv[3])
