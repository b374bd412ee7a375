import re

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class LogicError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            if match.group(1) in found:
                raise LogicError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    return found


def bench(text, status):
    """(failures, conversions, worst residue error in mV) of the logic testbench's output and exit status."""
    found = figures(text)
    missing = [name for name in ("conversions", "residue_error_mv", "failures") if name not in found]
    if status != 0 or missing:
        raise LogicError(f"the logic testbench stopped (status {status})"
                         + (f" without printing {', '.join(missing)}" if missing else ""))
    listed = sum(line.startswith("FAIL ") for line in text.splitlines())
    if listed != found["failures"]:
        raise LogicError(f"the logic testbench lists {listed} failures and counts {found['failures']:.0f}")
    if found["conversions"] < 1:
        raise LogicError("the logic testbench checked no conversion")
    return int(found["failures"]), int(found["conversions"]), found["residue_error_mv"]


def reset(text, status):
    """Output bits of hormac_ctrl seen unknown after a release in the reset test; the test exits 1 on any."""
    found = figures(text)
    if "reset_unknowns" not in found or "releases" not in found:
        raise LogicError(f"the reset test stopped (status {status}) before its end")
    releases = int(found["releases"])
    unknowns = int(found["reset_unknowns"])
    if status != (1 if unknowns else 0):
        raise LogicError(f"the reset test exited with status {status} after {unknowns} unknown outputs")
    listed = sum(line.startswith("UNKNOWN ") for line in text.splitlines())
    if listed != unknowns:
        raise LogicError(f"the reset test lists {listed} unknown outputs and counts {unknowns}")
    points = sum(line.startswith("release point ") and " rst_n high at " in line for line in text.splitlines())
    if releases < 1 or points != releases:
        raise LogicError(f"the reset test released rst_n {points} times, not {releases}")
    return unknowns, releases
