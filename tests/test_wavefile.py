import numpy as np
import pytest

from hormac import wavefile

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_transient_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) i(v1)\n 0 0.5 1e-6\n 1e-9 0.6 2e-6\n")
    table = wavefile.read(path, ["v(a)"])
    assert table["v(a)"][1] == pytest.approx(0.6) and table["i(v1)"][0] == pytest.approx(1e-6)


def test_ac_table_is_complex():
    table = wavefile.read(CASES / "ac_table.txt", ["v(out)"])
    assert table["v(out)"][0] == pytest.approx(2 - 1j)
    assert table["frequency"][1] == pytest.approx(1e4)


def test_crossings_find_edges_in_their_direction():
    time = np.linspace(0, 4, 401)
    wave = np.sin(2 * np.pi * time / 2)
    assert wavefile.crossings(time, wave, 0.0, rising=True) == pytest.approx([2.0], abs=1e-6)
    assert wavefile.crossings(time, wave, 0.0, rising=False) == pytest.approx([1.0, 3.0], abs=1e-6)


def test_sampling_outside_the_record_fails():
    with pytest.raises(wavefile.WaveError):
        wavefile.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


@pytest.mark.parametrize("text", ["", "garbage here\n1 2\n", " time v(a)\n 0 0.5\n 1e-9 abc\n", " time v(a)\n 0 0.5 7\n",
                                  " time v(a)\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(wavefile.WaveError):
        wavefile.read(path)


def test_missing_table_and_missing_vector_fail(tmp_path):
    with pytest.raises(wavefile.WaveError):
        wavefile.read(tmp_path / "none.txt")
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 0.5\n")
    with pytest.raises(wavefile.WaveError):
        wavefile.read(path, ["v(b)"])


def test_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("cm_in = 3.000000e-01\n\ncm_out = 6.05e-01\n")
    values = wavefile.read_values(path, ["cm_in"])
    assert values == {"cm_in": pytest.approx(0.3), "cm_out": pytest.approx(0.605)}


@pytest.mark.parametrize("text", ["cm_in 0.3\n", "cm_in = abc\n", " = 0.3\n"])
def test_garbled_printed_values_fail(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(wavefile.WaveError):
        wavefile.read_values(path)


def test_common_mode_check_both_sides():
    wavefile.check_common_mode({"cm": 0.309}, {"cm": 0.300})
    for wrong in (0.311, 0.289):
        with pytest.raises(wavefile.WaveError):
            wavefile.check_common_mode({"cm": wrong}, {"cm": 0.300})
