"""Loop margins, gain and stage-3 current over the fixed-seed mismatch samples: python3 -m hormac.mismatch FOLDER."""
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"post failed: (.*)|^(operating point: .*)")
NEEDED = {"loop": ["pm_deg", "gm_db"], "ota_ac": ["gain_db", "rhp_zero_ratio", "stage3_ua"]}


def read_figures(folder):
    """{name: value} of the 'name = number' lines of a run's run.log and post.log, and under 'failure' the
    reason its post step gave for failing, if it did."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        for line in path.read_text().splitlines():
            failed = FAILURE.search(line)
            if failed and name == "post.log":
                figures["failure"] = failed[1] or failed[2]
                continue
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise ValueError(f"{path}: can't read '{line}'") from None
    return figures


def collect(root, corner="tt"):
    """{bench: {sample: figures}} of the mismatch samples under ROOT/spec/BENCH/CORNER_sample_N."""
    results = {}
    for bench, needed in NEEDED.items():
        folders = sorted(Path(root, "spec", bench).glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise ValueError(f"no mismatch samples of {bench} under {root}")
        samples = {}
        for folder in folders:
            figures = read_figures(folder)
            if missing := [name for name in needed if name not in figures or not math.isfinite(figures[name])]:
                if "failure" in figures:
                    raise ValueError(f"{folder}: {figures['failure']}")
                raise ValueError(f"{folder} has no {', '.join(missing)}")
            samples[int(folder.name.rsplit("_", 1)[1])] = figures
        results[bench] = samples
    if sorted(results["loop"]) != sorted(results["ota_ac"]):
        raise ValueError("loop and ota_ac ran different samples")
    return results


def spread(values):
    """(max - min) / mean of positive values."""
    mean = sum(values) / len(values)
    if mean <= 0:
        raise ValueError("the mean is not positive")
    return (max(values) - min(values)) / mean


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m hormac.mismatch FOLDER")
        return 2
    try:
        results = collect(argv[0])
    except ValueError as error:
        print(f"mismatch summary failed: {error}")
        return 1

    loop, ota = results["loop"], results["ota_ac"]
    current = [figures["stage3_ua"] for figures in ota.values()]
    print(f"samples = {len(loop)}")
    print(f"worst_pm_deg = {min(figures['pm_deg'] for figures in loop.values()):.2f}")
    print(f"worst_gm_db = {min(figures['gm_db'] for figures in loop.values()):.2f}")
    print(f"worst_gain_db = {min(figures['gain_db'] for figures in ota.values()):.2f}")
    print(f"worst_rhp_zero_ratio = {min(figures['rhp_zero_ratio'] for figures in ota.values()):.2f}")
    print(f"stage3_min_ua = {min(current):.2f}")
    print(f"stage3_max_ua = {max(current):.2f}")
    print(f"stage3_spread_pct = {100 * spread(current):.1f}")
    failures = 0
    for sample in sorted(loop):
        print(f"sample {sample}: pm {loop[sample]['pm_deg']:.2f} deg, gm {loop[sample]['gm_db']:.2f} dB, "
              f"gain {ota[sample]['gain_db']:.2f} dB, stage 3 {ota[sample]['stage3_ua']:.2f} uA")
        for bench, figures in (("loop", loop[sample]), ("ota_ac", ota[sample])):
            if "failure" in figures:
                failures += 1
                print(f"sample {sample}: {bench} failed its check: {figures['failure']}")
    print(f"failed_runs = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
