import os
import subprocess
import sys

import numpy as np
import pytest

from hormac import settling
from hormac.settling import settling_error

TCLK = 31.25e-9
STEP = 0.25e-9
NAMES = ("time", "v(voutp)", "v(voutn)", "v(ph2_in)", "v(xdut.xota.fp)", "v(xdut.xota.fn)")


def record(path, amplification, taus=28e-9, conversions=11, sign=1.0, dips=(), leak=0.0):
    """A run as the bench writes it: each residue settles from zero with its time constant and is disturbed
    0.3 ns after its phase starts to fall; dips are (conversion, node, level) of the fold nodes, and leak (V/s) shrinks
    every residue in proportion to the time since its phase started."""
    period = amplification + 9 * TCLK
    time = np.arange(0, conversions * period + 20e-9, STEP)
    taus = np.broadcast_to(np.asarray(taus, float), (conversions,))
    control = np.zeros_like(time)
    differential = np.zeros_like(time)
    folds = np.full((2, time.size), 0.3)
    for conversion in range(conversions):
        start = conversion * period + 9 * TCLK
        end = start + amplification
        control = np.maximum(control, np.interp(time, [start, start + 0.2e-9, end, end + 0.2e-9], [0, 1.2, 1.2, 0],
                                                left=0, right=0))
        target = sign * (-0.5 if conversion % 2 == 0 else 0.5)
        inside = (time >= start) & (time < end + 0.3e-9)
        elapsed = time[inside] - start
        differential[inside] = target * (1 - np.exp(-elapsed / taus[conversion])) - np.sign(target) * leak * elapsed
        after = (time >= end + 0.3e-9) & (time < end + 20e-9)
        differential[after] = target + 0.05
        for where, node, level in dips:
            if where == conversion:
                folds[node, (time >= start + 5e-9) & (time < start + 10e-9)] = level
    columns = np.column_stack([time, 0.6 + differential / 2, 0.6 - differential / 2, control, *folds])
    np.savetxt(path, columns, fmt="%.10e", header=" ".join(NAMES), comments="")
    return path


def pair(folder, short_taus=28e-9, long_taus=28e-9, **options):
    return (record(folder / "settling_short.txt", 218.75e-9, short_taus, **options),
            record(folder / "settling_long.txt", 875e-9, long_taus, **options))


def test_known_error_and_worst_in_both_orders():
    assert settling_error([0.5, -0.5], [0.5002, -0.5001]) == pytest.approx(2e-4)
    assert settling_error([-0.5, 0.5], [-0.5001, 0.5002]) == pytest.approx(2e-4)


def test_sign_does_not_hide_an_error():
    assert settling_error([0.4997], [0.5]) == pytest.approx(3e-4)


@pytest.mark.parametrize("short, long", [([0.1], [0.1, 0.2]), ([], []), ([float("nan")], [0.1])])
def test_garbled_input_fails(short, long):
    with pytest.raises(ValueError):
        settling_error(short, long)


def test_known_settling_from_records(tmp_path):
    figures = settling.measure(*pair(tmp_path))
    expected = 0.5 * (np.exp(-218.75 / 28) - np.exp(-875 / 28)) * 1e3
    assert figures["error_mv"] == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(0.202, abs=0.001)
    residues = [figures[f"residue_{index}_mv"] for index in range(1, 6)]
    assert residues == pytest.approx([-499.8, 499.8, -499.8, 499.8, -499.8], abs=0.01)
    assert figures["residue_long_4_mv"] == pytest.approx(500.0, abs=1e-6)
    assert figures["moving_error_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["phase_ns"] == pytest.approx(218.75, abs=0.01)
    assert figures["phase_long_ns"] == pytest.approx(875, abs=0.01)
    assert figures["fold_min_mv"] == pytest.approx(300)


@pytest.mark.parametrize("slow", [6, 9, 10])
def test_worst_step_wherever_it_lies(tmp_path, slow):
    taus = np.full(11, 20e-9)
    taus[slow] = 30e-9
    figures = settling.measure(*pair(tmp_path, short_taus=taus, long_taus=taus))
    assert figures["error_mv"] == pytest.approx(0.5 * np.exp(-218.75 / 30) * 1e3, rel=0.01)


def test_pre_roll_is_not_judged(tmp_path):
    taus = np.full(11, 20e-9)
    taus[5] = 40e-9
    assert settling.measure(*pair(tmp_path, short_taus=taus, long_taus=taus))["error_mv"] < 0.01


@pytest.mark.parametrize("dips, lowest", [(((6, 0, 0.21), (8, 1, 0.19)), 190), (((6, 1, 0.21), (8, 0, 0.19)), 190),
                                          (((10, 1, 0.23), (5, 0, 0.10)), 230)])
def test_lowest_fold_node_in_the_judged_conversions(tmp_path, dips, lowest):
    assert settling.measure(*pair(tmp_path, dips=dips))["fold_min_mv"] == pytest.approx(lowest)


def test_long_run_with_nominal_phases_fails(tmp_path):
    short = record(tmp_path / "short.txt", 218.75e-9)
    with pytest.raises(settling.SettlingError, match="not 875"):
        settling.measure(short, short)


def test_extra_conversions_fail(tmp_path):
    short = record(tmp_path / "short.txt", 218.75e-9)
    with pytest.raises(settling.SettlingError, match="12 amplification phases"):
        settling.measure(short, record(tmp_path / "long.txt", 875e-9, conversions=12))


def test_inverted_residues_fail(tmp_path):
    with pytest.raises(settling.SettlingError, match="expected"):
        settling.measure(*pair(tmp_path, sign=-1.0))


def test_known_droop_and_its_sign():
    assert settling.droop([-0.5, 0.5], [-0.49998, 0.49998], [-0.5, 0.5]) == pytest.approx(2e-5)
    assert settling.droop([0.5, -0.5], [0.50001, -0.50003], [0.5, -0.5]) == pytest.approx(-2e-5)


@pytest.mark.parametrize("short, long, pattern", [([0.5], [0.5, 0.5], [0.5]), ([0.5], [0.5], [0.0]), ([], [], [])])
def test_garbled_droop_input_fails(short, long, pattern):
    with pytest.raises(ValueError):
        settling.droop(short, long, pattern)


def test_droop_from_records(tmp_path):
    figures = settling.measure(*pair(tmp_path, short_taus=5e-9, long_taus=5e-9, leak=30.0))
    assert figures["droop_uv"] == pytest.approx(30.0 * (875 - 218.75) * 1e-9 * 1e6, rel=0.02)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "hormac.post.settling"], env=environment, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    pair(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "error_mv = 0.2" in done.stdout
    assert "fold_min_mv = 300.000000" in done.stdout


def test_post_fails_on_a_missing_or_garbled_record(tmp_path):
    short, long = pair(tmp_path)
    long.unlink()
    assert post(tmp_path).returncode != 0
    long.write_text(short.read_text().replace("e-01", "e-O1", 3))
    assert post(tmp_path).returncode != 0
