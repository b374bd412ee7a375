"""Settling error against the fourfold-longer phase: python3 -m hormac.post.settling."""
import os
from pathlib import Path

from hormac import settling, wavefile


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = settling.measure(folder / "settling_short.txt", folder / "settling_long.txt")
    except (settling.SettlingError, wavefile.WaveError) as error:
        raise SystemExit(str(error)) from None
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
