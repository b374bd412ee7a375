import pytest

from hormac import ngspice

DIVIDER = """divider
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


def test_good_deck_runs_and_keeps_its_log(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    ngspice.run(tmp_path, "divider.sp")
    assert "v(out) = 7.500000e-01" in (tmp_path / "divider.log").read_text()


def test_deck_with_an_error_fails(tmp_path):
    (tmp_path / "broken.sp").write_text(DIVIDER.replace("r2 out 0 3k", "x2 out 0 nosuchcell"))
    with pytest.raises(ngspice.SimulationError, match="broken.log"):
        ngspice.run(tmp_path, "broken.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "absent.sp")
