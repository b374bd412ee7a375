"""Settling error against the fourfold-longer phase: python3 -m hormac.post.settling."""
import os
import re
from pathlib import Path

import numpy as np

from hormac import settling, wavefile

JUDGED = 4


def residues(path):
    table = wavefile.read(path, ["v(voutp)", "v(voutn)", "v(ph2_in)"])
    time = table["time"]
    ends = wavefile.crossings(time, table["v(ph2_in)"], table["v(ph2_in)"].max() / 2, rising=False)
    if ends.size < JUDGED + 1:
        raise SystemExit(f"{path}: only {ends.size} amplification phases")
    ends = ends[-JUDGED:]
    values = wavefile.sample(time, table["v(voutp)"], ends) - wavefile.sample(time, table["v(voutn)"], ends)
    folds = [name for name in table if re.search(r"fold", name)]
    lowest = min((float(table[name].min()) for name in folds), default=None)
    return values, lowest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    short, lowest_short = residues(folder / "settling_short.txt")
    long, lowest_long = residues(folder / "settling_long.txt")
    if np.any(np.sign(short) == np.sign(np.roll(short, 1))):
        raise SystemExit(f"the judged residues do not alternate in sign: {short}")
    for index, (nominal, settled) in enumerate(zip(short, long)):
        print(f"step {index}: residue {nominal * 1e3:.3f} mV, after 875 ns {settled * 1e3:.3f} mV")
    print(f"error_mv = {settling.settling_error(short, long) * 1e3:.4f}")
    print(f"residue_span_mv = {(short.max() - short.min()) * 1e3:.2f}")
    if lowest_short is None:
        raise SystemExit("no fold-node trace in the record")
    print(f"fold_min_mv = {min(lowest_short, lowest_long) * 1e3:.1f}")


if __name__ == "__main__":
    main()
