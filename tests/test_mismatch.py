import pytest

from hormac import mismatch


def write_sample(root, bench, sample, figures, post_extra=""):
    folder = root / "spec" / bench / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: ota\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "post.log").write_text(post_extra)


def build(root, loops, currents):
    for sample, (pm, gm) in enumerate(loops, 1):
        write_sample(root, "loop", sample, {}, f"pm_deg = {pm}\ngm_db = {gm}\n")
    for sample, current in enumerate(currents, 1):
        write_sample(root, "ota_ac", sample, {"stage3_ua": current}, "gain_db = 100.0\nrhp_zero_ratio = 20.0\n")


@pytest.mark.parametrize("loops, currents", [
    ([(70.0, 15.0), (60.0, 18.0)], [50.0, 60.0]),
    ([(60.0, 18.0), (70.0, 15.0)], [60.0, 50.0]),
])
def test_worst_margins_and_spread_in_both_orders(tmp_path, capsys, loops, currents):
    build(tmp_path, loops, currents)
    assert mismatch.main([str(tmp_path)]) == 0
    printed = {name.strip(): float(value) for name, _, value in
               (line.partition("=") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert printed["worst_pm_deg"] == 60.0
    assert printed["worst_gm_db"] == 15.0
    assert printed["stage3_spread_pct"] == pytest.approx(100 * 10 / 55, abs=0.05)
    assert printed["samples"] == 2


def test_spread_of_known_values():
    assert mismatch.spread([40.0, 60.0, 50.0]) == pytest.approx(0.4)


def test_sample_without_its_figure_fails(tmp_path):
    build(tmp_path, [(70.0, 15.0)], [50.0])
    (tmp_path / "spec" / "loop" / "tt_sample_1" / "post.log").write_text("loop post failed: no data\n")
    assert mismatch.main([str(tmp_path)]) == 1


def test_garbled_figure_fails(tmp_path):
    build(tmp_path, [(70.0, 15.0)], [50.0])
    (tmp_path / "spec" / "ota_ac" / "tt_sample_1" / "post.log").write_text("gain_db = lots\n")
    assert mismatch.main([str(tmp_path)]) == 1


def test_missing_folder_and_unequal_samples_fail(tmp_path):
    assert mismatch.main([str(tmp_path)]) == 1
    build(tmp_path, [(70.0, 15.0), (60.0, 18.0)], [50.0])
    assert mismatch.main([str(tmp_path)]) == 1


def test_operating_point_failure_is_listed_and_fails(tmp_path, capsys):
    build(tmp_path, [(70.0, 15.0), (60.0, 18.0)], [50.0, 60.0])
    post = tmp_path / "spec" / "ota_ac" / "tt_sample_2" / "post.log"
    post.write_text(post.read_text() + "operating point: input_cm is 322.0 mV, more than 10 mV from 300 mV\n")
    assert mismatch.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "sample 2: ota_ac failed its check: operating point: input_cm is 322.0 mV" in out
    assert "worst_pm_deg = 60.00" in out
