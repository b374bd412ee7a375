"""Hold-phase loop margins from the double injection of the loop bench: python3 -m hormac.post.loop."""
import os
from pathlib import Path

import numpy as np

from hormac import loop, wavefile


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    operating = wavefile.read_values(folder / "loop_op.txt", ["cm_in", "cm_out"])
    print(f"cm_in_mv = {operating['cm_in'] * 1e3:.2f}")
    print(f"cm_out_mv = {operating['cm_out'] * 1e3:.2f}")
    wavefile.check_common_mode(operating, {"cm_in": 0.30, "cm_out": 0.60})
    voltage = wavefile.read(folder / "loop_voltage.txt", ["tv", "beta_ac"])
    current = wavefile.read(folder / "loop_current.txt", ["ti"])
    frequency = voltage["frequency"]
    if not np.allclose(frequency, current["frequency"]):
        raise SystemExit("the two injection runs have different frequency points")
    gain = loop.loop_gain(voltage["tv"], current["ti"])
    phase_margin, gain_margin, unity = loop.margins(frequency, gain)
    beta = float(np.abs(np.interp(1e6, frequency, np.abs(voltage["beta_ac"]))))
    print(f"pm_deg = {phase_margin:.2f}")
    if np.isinf(gain_margin):
        print("the loop gain never reaches -180 degrees in the sweep, so the gain margin is printed as 99 dB")
    print(f"gm_db = {min(gain_margin, 99.0):.2f}")
    print(f"crossover_mhz = {unity / 1e6:.3f}")
    print(f"dc_loop_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"beta = {beta:.4f}")


if __name__ == "__main__":
    main()
