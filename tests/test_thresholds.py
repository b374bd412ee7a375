import subprocess
import sys

import pytest

from hormac import thresholds

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def bisect(true_hi, true_lo, window=0.080, steps=7):
    """Rows as the bench writes them, for comparators with these thresholds."""
    rows = []
    for centre, name in ((0.125, "hi"), (-0.125, "lo")):
        below, above = centre - window, centre + window
        for _ in range(steps):
            vd = (below + above) / 2
            hi, lo = float(vd > true_hi), float(vd > true_lo)
            rows.append((vd, hi, lo, hi, lo, 0.4e-9, 0.5e-9))
            if (hi if name == "hi" else lo):
                above = vd
            else:
                below = vd
    return rows


def write(path, rows):
    lines = [" ".join(thresholds.COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_thresholds(tmp_path):
    figures = thresholds.measure(write(tmp_path / "t.txt", bisect(0.1312, -0.1187)))
    assert figures["threshold_hi_mv"] == pytest.approx(131.2, abs=0.7)
    assert figures["threshold_lo_mv"] == pytest.approx(-118.7, abs=0.7)
    assert figures["error_mv"] == pytest.approx(6.3, abs=0.7)
    assert figures["bracket_mv"] == pytest.approx(1.25, abs=1e-6)
    assert figures["slowest_decision_ns"] == pytest.approx(0.5)


@pytest.mark.parametrize("hi, lo, worst", [(0.140, -0.120, 15.0), (0.120, -0.140, 15.0),
                                           (0.110, -0.128, 15.0), (0.128, -0.110, 15.0)])
def test_error_is_the_worst_of_both(hi, lo, worst):
    assert thresholds.error_mv(hi, lo) == pytest.approx(worst)


def test_bench_table_from_a_run():
    figures = thresholds.measure(CASES / "thresholds_trials.txt")
    assert figures["threshold_hi_mv"] == pytest.approx(115.625)
    assert figures["threshold_lo_mv"] == pytest.approx(-121.875)
    assert figures["error_mv"] == pytest.approx(9.375)
    assert figures["slowest_decision_ns"] == pytest.approx(1.0155, abs=1e-3)


@pytest.mark.parametrize("hi, lo", [(0.210, -0.125), (0.125, -0.030), (0.020, -0.125)])
def test_threshold_outside_the_window_fails(tmp_path, hi, lo):
    with pytest.raises(thresholds.ThresholdError, match="outside the searched window"):
        thresholds.measure(write(tmp_path / "t.txt", bisect(hi, lo)))


def test_non_monotonic_decisions_fail(tmp_path):
    rows = bisect(0.130, -0.120)
    rows.append((0.150, 0.0, 1.0, 0.0, 1.0, 0.4e-9, 0.4e-9))
    with pytest.raises(thresholds.ThresholdError, match="decided 1"):
        thresholds.measure(write(tmp_path / "t.txt", rows))


def test_coarse_search_fails(tmp_path):
    with pytest.raises(thresholds.ThresholdError, match="wider"):
        thresholds.measure(write(tmp_path / "t.txt", bisect(0.130, -0.120, steps=5)))


def test_decision_lost_in_reset_fails(tmp_path):
    rows = bisect(0.130, -0.120)
    vd, hi, lo, _, lo_hold, hi_delay, lo_delay = rows[3]
    rows[3] = (vd, hi, lo, 1.0 - hi, lo_hold, hi_delay, lo_delay)
    with pytest.raises(thresholds.ThresholdError, match="reset"):
        thresholds.measure(write(tmp_path / "t.txt", rows))


def test_undecided_output_fails(tmp_path):
    rows = bisect(0.130, -0.120)
    rows[2] = (rows[2][0], 0.5) + rows[2][2:]
    with pytest.raises(thresholds.ThresholdError, match="between the rails"):
        thresholds.measure(write(tmp_path / "t.txt", rows))


@pytest.mark.parametrize("text", ["", "vd hi lo\n0.1 1 1\n0.2 1 1\n", " ".join(thresholds.COLUMNS) + "\n0.1 1 1 1 1 1e-9 abc\n",
                                  " ".join(thresholds.COLUMNS) + "\n0.1 1 1 1 1 1e-9\n0.2 1 1 1 1 1e-9\n",
                                  " ".join(thresholds.COLUMNS) + "\n0.1 1 1 1 1 1e-9 1e-9\n",
                                  " ".join(thresholds.COLUMNS) + "\n0.1 1 1 1 1 1e-9 nan\n0.2 1 1 1 1 1e-9 1e-9\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(thresholds.ThresholdError):
        thresholds.measure(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(thresholds.ThresholdError, match="missing"):
        thresholds.measure(tmp_path / "none.txt")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "hormac.post.thresholds"], env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True, cwd=CASES.parent.parent)


def test_post_prints_figures(tmp_path):
    write(tmp_path / "trials.txt", bisect(0.1312, -0.1187))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["error_mv"]) == pytest.approx(6.3, abs=0.7)
    assert float(printed["threshold_hi_mv"]) == pytest.approx(131.2, abs=0.7)


def test_post_fails_without_a_table(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_post_fails_outside_the_window(tmp_path):
    write(tmp_path / "trials.txt", bisect(0.125, -0.250))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "outside" in done.stderr
