"""Start-up periods of the output common mode: python3 -m hormac.post.startup."""
import os
from pathlib import Path

import numpy as np

from hormac import startup, wavefile

CONVERSION = 500e-9


def main():
    table = wavefile.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt", ["v(voutp)", "v(voutn)", "v(ph2_ctl)", "v(vdd)"])
    time = table["time"]
    level = float(table["v(vdd)"][-1]) / 2
    ends = wavefile.crossings(time, table["v(ph2_ctl)"], level, rising=False)
    common = (wavefile.sample(time, table["v(voutp)"], ends) + wavefile.sample(time, table["v(voutn)"], ends)) / 2
    for end, value in zip(ends, common):
        print(f"period ending {end * 1e6:.3f} us: output CM {value * 1e3:.2f} mV")
    print(f"cm_settle_periods = {startup.settle_periods(ends, common, 0.0, CONVERSION):.3f}")
    print(f"cm_final_mv = {np.mean(common[-5:]) * 1e3:.2f}")


if __name__ == "__main__":
    main()
