import sys
from pathlib import Path

from hormac import flow


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    try:
        texts = [(folder / name).read_text() for name in ("report.log", "route_drc.rpt", "power.log")]
        figures = flow.measure(*texts)
    except (OSError, flow.FlowError) as error:
        raise SystemExit(f"flow reports: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
