"""Batch ngspice runs of the command benches."""
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """An ngspice run that exited non-zero or printed an error."""


def run(folder, deck):
    """Runs the deck in folder in batch mode, keeps its output beside it as a .log, and raises on a non-zero exit or
    an error line."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or failed:
        raise SimulationError(f"ngspice exited with {done.returncode}{' after ' + failed[0] if failed else ''}, "
                              f"see {log.name}")
