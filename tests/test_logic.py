from pathlib import Path

import pytest

from hormac import logic

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_passing_bench():
    assert logic.bench(read("logic_bench_pass.log"), 0) == (0, 36, pytest.approx(0.0072))


def test_short_window_is_reported():
    failures, conversions, _ = logic.bench(read("logic_bench_short_window.log"), 0)
    assert (failures, conversions) == (70, 36)


@pytest.mark.parametrize("text, status", [
    ("conversions = 36\nresidue_error_mv = 0.0072\n", 0),
    ("conversions = 36\nresidue_error_mv = 0.0072\nfailures = 0\n", 1),
    ("conversions = 36\nresidue_error_mv = 0.0072\nfailures = 2\nFAIL conversion 3: ph2\n", 0),
    ("conversions = 0\nresidue_error_mv = 0.0\nfailures = 0\n", 0),
    ("conversions = 36\nconversions = 36\nresidue_error_mv = 0.0072\nfailures = 0\n", 0),
    ("%Error: hormac_stage: a DAC half had no select\n", 134),
    ("", 0),
])
def test_broken_bench_output_fails(text, status):
    with pytest.raises(logic.LogicError):
        logic.bench(text, status)


def test_clean_reset():
    assert logic.reset(read("reset_pass.log"), 0) == (0, 10)


def test_unreset_register_is_counted():
    assert logic.reset(read("reset_code_unknown.log"), 1) == (2, 10)


@pytest.mark.parametrize("change, status", [
    (lambda text: text, 0),
    (lambda text: text.replace("releases = 10\n", ""), 1),
    (lambda text: text.replace("release point 9: rst_n high at 14515.375 ns\n", ""), 1),
    (lambda text: text.replace("UNKNOWN code[0] is x at the falling clock edge at 93.750 ns, release point 0\n", ""), 1),
    (lambda text: text.split("release point 4")[0], 1),
])
def test_broken_reset_output_fails(change, status):
    with pytest.raises(logic.LogicError):
        logic.reset(change(read("reset_code_unknown.log")), status)


def test_reset_test_that_fails_without_unknowns_fails():
    with pytest.raises(logic.LogicError):
        logic.reset(read("reset_pass.log"), 1)
