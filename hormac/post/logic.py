import os
import subprocess
import sys
from pathlib import Path

from hormac import logic

BENCH = Path("build/logic/hormac_logic")
RESET = Path("build/logic/hormac_ctrl_reset.vvp")


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"{command[0]}: {error}") from None
    log.write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr, done.returncode


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for built in (BENCH, RESET):
        if not built.is_file():
            raise SystemExit(f"{built} is missing: run make logic")

    # Noise off, so that every residue is held to the same tolerance.
    text, status = run([str(BENCH), "+model_noise=0"], folder / "logic_bench.log")
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    try:
        failures, conversions, residue_error = logic.bench(text, status)
    except logic.LogicError as error:
        raise SystemExit(str(error)) from None

    text, status = run(["vvp", "-n", str(RESET)], folder / "reset.log")
    for line in text.splitlines():
        if line.startswith("UNKNOWN "):
            print(line)
    try:
        unknowns, releases = logic.reset(text, status)
    except logic.LogicError as error:
        raise SystemExit(str(error)) from None

    print(f"conversions = {conversions}")
    print(f"residue_error_mv = {residue_error:.4f}")
    print(f"failures = {failures}")
    print(f"releases = {releases}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
