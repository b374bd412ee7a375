"""Datasheet tables and plots from finished sign-off runs: python3 -m hormac.datasheet RUN_FOLDER [RUN_FOLDER ...]."""
import argparse
import csv
import decimal
import math
import sys
import tomllib
from pathlib import Path

from hormac import plots
from hormac.post import ota_ac

LIMITS = Path("signoff/hormac.limits.toml")
PENDING = Path("signoff/pending")
GENERATOR = "hormac/datasheet.py"

# Where each bench's figures come from: the amplifier is simulated as extracted from its layout wherever it is
# used, the sub-ADC bench has no amplifier, and the model, logic and flow rows judge their own parts.
SOURCES = {
    "ota_ac": "extracted", "cm_loops": "extracted", "loop": "extracted", "settling": "extracted",
    "noise": "extracted", "stage": "extracted", "stage_mismatch": "extracted",
    "thresholds": "schematic", "model": "model, extracted amplifier", "logic": "RTL", "flow": "routed logic",
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RATIO_LIMIT = 10
RATIO_DIGITS = 2


class RunError(ValueError):
    """A run folder that is missing a file, holds a garbled line or disagrees with itself."""


# READERS
def read_limits(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    rows = data.get("spec", [])
    if not rows:
        raise RunError(f"{path} holds no [[spec]] rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" in row) == ("max" in row):
            raise RunError(f"{path}: row {row.get('name', '?')} needs a name, a figure and one of min and max")
    corners = [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def read_values(path):
    """[(row, where, value text, unit)] of spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise RunError(f"{path}:{number}: can't read {','.join(line)!r}")
        try:
            figure = float(line[2])
        except ValueError:
            raise RunError(f"{path}:{number}: '{line[2]}' is not a number") from None
        if not math.isfinite(figure):
            raise RunError(f"{path}:{number}: '{line[2]}' is not finite")
        values.append((line[0], line[1], line[2], line[3]))
    return values


def read_table(path):
    """{row text: {column: cell}} of spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RunError(f"{path}: can't read {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or set("".join(cells(lines[1]))) - set("-:"):
        raise RunError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    table = {}
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(TABLE_HEADER):
            raise RunError(f"{path}: can't read {line!r}")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def read_pending(path=PENDING):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


# ROWS
def limit_text(row):
    bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
    text = f"{bound} {row.get('unit', '')}".strip()
    if row.get("samples"):
        text += f", {row['samples']} samples a corner"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def judged(row, values):
    """(where, value text, unit) of the values that the row judges: its corners and its operating point."""
    corners = row.get("corners")
    conditions = [{f"{key}={value:g}" if isinstance(value, (int, float)) else f"{key}={value}"
                   for value in (choices if isinstance(choices, list) else [choices])}
                  for key, choices in row.get("at", {}).items()]
    kept = []
    for name, where, text, unit in values:
        if name != row["name"]:
            continue
        parts = where.split()
        if corners and parts[0] not in corners:
            continue
        if not all(allowed & set(parts[1:]) for allowed in conditions):
            continue
        kept.append((where, text, unit))
    return kept


def row_result(row, values, pending, table):
    kept = judged(row, values)
    source = SOURCES.get(row["figure"].split(".")[0], "")
    result = {"name": row["name"], "about": row.get("about", ""), "limit": limit_text(row), "source": source,
              "worst": "", "where": "", "status": ""}
    open_item = pending.get(f"hormac:spec:{row['name']}")
    if not kept:
        result["status"] = "no figure in this run" + (f"; open item: {open_item}" if open_item else "")
        return result
    lowest = "min" in row
    where, text, unit = (min if lowest else max)(kept, key=lambda item: float(item[1]))
    worst = float(text)
    met = worst >= row["min"] if lowest else worst <= row["max"]
    status = "met" if met else "missed"
    if row.get("stretch"):
        status = "stretch " + status
    if not met and open_item:
        status += ", open item"
    result.update(worst=f"{text} {unit}".strip(), where=where, status=status)

    # The run's own table judges every corner it ran, so only rows without a corner list can be compared.
    printed = table.get(row.get("about", ""))
    if printed and not row.get("corners") and not row.get("at"):
        if not printed_as(printed["Worst"], worst):
            raise RunError(f"row {row['name']}: values.csv gives {text} at {where}, table.md {printed['Worst']}")
    return result


def printed_as(text, value):
    """True if value rounds to the number printed as text, to the last digit that the text shows."""
    try:
        exponent = decimal.Decimal(text.strip()).as_tuple().exponent
        printed = float(text)
    except (decimal.InvalidOperation, ValueError):
        raise RunError(f"can't read the number {text!r}") from None
    return abs(printed - value) <= 0.5 * 10.0 ** exponent * (1 + 1e-9) + 1e-15


def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return "\n".join(lines) + "\n"


def header(folders, what):
    names = ", ".join(f"``{folder}``" for folder in folders)
    return (f".. Generated by {GENERATOR}; edit the generator, not this file.\n\n"
            f"{what}, written by ``{GENERATOR}`` from the run folder{'s' if len(folders) > 1 else ''} {names}.\n\n")


def rows_rst(results, folders):
    body = [[f"{item['name']}: {item['about']}", item["limit"], item["worst"], item["where"], item["source"],
             item["status"]] for item in results]
    return header(folders, "Every row of the specification's table") + rst_table(
        ["Row", "Limit", "Worst", "Corner", "Source", "Status"], body, [34, 14, 9, 10, 9, 24])


# POLES AND ZEROS
def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def mhz(value):
    value = complex(value)
    if abs(value.imag) <= 1e-9 * abs(value):
        return f"{value.real / 1e6:+.4g}"
    return f"{value.real / 1e6:+.4g} {'+' if value.imag > 0 else '-'} {abs(value.imag) / 1e6:.4g}j"


def pole_figures(folder):
    freq, response = ota_ac.read_response(folder / "ota_ac.txt")
    return ota_ac.summarize(freq, response) | {"freq": freq, "response": response}


def check_ratio(corner, figures, values):
    """The recomputed ratio must be the one the run printed for its rhp_zero row."""
    printed = [float(text) for name, where, text, _ in values if name == "rhp_zero" and where.split()[0] == corner]
    if printed and round(figures["rhp_zero_ratio"], RATIO_DIGITS) != round(printed[0], RATIO_DIGITS):
        raise RunError(f"ota_ac at {corner}: the fit gives a ratio of {figures['rhp_zero_ratio']:.{RATIO_DIGITS}f}, "
                       f"the run printed {printed[0]}")


def poles_rst(by_corner, folders):
    summary = []
    for corner, figures in by_corner.items():
        ratio = figures["rhp_zero_ratio"]
        zero = figures["rhp_zero_hz"]
        summary.append([corner, f"{figures['gain_db']:.2f}", f"{figures['ugf_hz'] / 1e6:.2f}",
                        f"{abs(zero) / 1e6:.1f}" if zero is not None else "none below 3 GHz",
                        f"{ratio:.{RATIO_DIGITS}f}", "met" if ratio >= RATIO_LIMIT else "missed"])
    text = header(folders, "Poles and zeros of the amplifier's open-loop response at each corner")
    text += rst_table(["Corner", "DC gain (dB)", "Unity gain (MHz)", "Lowest RHP zero (MHz)", "Ratio",
                       f"At least {RATIO_LIMIT}"], summary)
    met = [corner for corner, figures in by_corner.items() if figures["rhp_zero_ratio"] >= RATIO_LIMIT]
    missed = [corner for corner in by_corner if corner not in met]
    lowest = min(by_corner, key=lambda corner: by_corner[corner]["rhp_zero_ratio"])
    text += "\n"
    if met:
        text += (f"No right-half-plane zero lies below {RATIO_LIMIT} times the unity-gain frequency at "
                 f"{listed(met)}. ")
    if missed:
        text += f"It is missed at {listed(missed)}. "
    text += (f"The lowest ratio is {by_corner[lowest]['rhp_zero_ratio']:.{RATIO_DIGITS}f}, at {lowest}.\n\n")
    text += ("Poles and zeros in MHz, real part and imaginary part, as fitted below 3 GHz; pole-zero pairs that "
             "cancel within the fit's error are merged.\n\n")
    rows = []
    for corner, figures in by_corner.items():
        rows.append([corner, ", ".join(mhz(pole) for pole in figures["poles_hz"]),
                     ", ".join(mhz(zero) for zero in figures["zeros_hz"]),
                     f"{figures['magnitude_error_db']:.3f} dB, {figures['phase_error_deg']:.3f} deg"])
    text += rst_table(["Corner", "Poles (MHz)", "Zeros (MHz)", "Fit error"], rows, [8, 40, 40, 12])
    return text


# RUN FOLDERS
def bench_folders(folders, bench):
    """{corner folder name: path} of the first run folder that ran the bench."""
    for folder in folders:
        base = Path(folder) / "spec" / bench
        if base.is_dir():
            found = {path.name: path for path in sorted(base.iterdir()) if path.is_dir()}
            if found:
                return found
    return {}


def ordered(names, corners):
    return sorted(names, key=lambda name: (corners.index(name.split("_temp")[0]) if name.split("_temp")[0] in corners
                                           else len(corners), name))


def build(folders, out, limits=LIMITS, pending_path=PENDING, plots_too=True):
    rows, corners = read_limits(limits)
    pending = read_pending(pending_path)
    values, table = [], {}
    for folder in folders:
        spec = Path(folder) / "spec"
        values += read_values(spec / "values.csv")
        table |= read_table(spec / "table.md")
    seen = set()
    for name, where, _, _ in values:
        if (name, where) in seen:
            raise RunError(f"row {name} at {where} comes from more than one run folder")
        seen.add((name, where))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    results = [row_result(row, values, pending, table) for row in rows]
    (out / "datasheet_rows.rst").write_text(rows_rst(results, folders))
    written = ["datasheet_rows.rst"]

    runs = bench_folders(folders, "ota_ac")
    if not runs:
        raise RunError(f"no ota_ac bench in {', '.join(map(str, folders))}")
    by_corner = {}
    for corner in ordered(runs, corners):
        by_corner[corner] = pole_figures(runs[corner])
        check_ratio(corner, by_corner[corner], values)
    origin = next(iter(runs.values())).parents[2]
    (out / "datasheet_poles.rst").write_text(poles_rst(by_corner, [origin]))
    written.append("datasheet_poles.rst")
    if not plots_too:
        return written

    worst = min(by_corner, key=lambda corner: by_corner[corner]["rhp_zero_ratio"])
    if "tt" not in by_corner:
        raise RunError("ota_ac has no run at tt")
    plots.ota_bode({corner: by_corner[corner] for corner in dict.fromkeys(["tt", worst])}, out / "ota_bode.png",
                   f"{origin}, {GENERATOR}")
    written.append("ota_bode.png")

    settling = bench_folders(folders, "settling")
    if "tt" not in settling:
        raise RunError("no settling run at tt")
    plots.settling_waveform(settling["tt"], out / "settling.png", f"{settling['tt'].parents[2]}, {GENERATOR}")
    written.append("settling.png")

    noise = bench_folders(folders, "noise")
    typical = [name for name in noise if name == "tt" or name.startswith("tt_")]
    if len(typical) != 1:
        raise RunError(f"no single noise run at tt (found {', '.join(noise) or 'none'})")
    plots.noise_shares(noise[typical[0]] / "post.log", out / "noise_shares.png",
                       f"{noise[typical[0]].parents[2]}, {GENERATOR}")
    written.append("noise_shares.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hormac.datasheet")
    parser.add_argument("folders", nargs="+", help="run folders of signoff run or signoff sim of signoff/hormac.toml")
    parser.add_argument("--out", default="doc", help="folder for the tables and plots (doc)")
    arguments = parser.parse_args(argv)
    try:
        written = build(arguments.folders, arguments.out)
    except (RunError, OSError, ValueError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    for name in written:
        print(f"wrote {Path(arguments.out) / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
