"""Sub-ADC thresholds and their error: python3 -m hormac.post.thresholds."""
import os
from pathlib import Path

from hormac import thresholds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = thresholds.measure(folder / "trials.txt")
    except thresholds.ThresholdError as error:
        raise SystemExit(str(error)) from None
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
