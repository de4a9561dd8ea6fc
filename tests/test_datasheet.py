"""Tests of the datasheet's reading of a sign-off run."""

import pytest

from tidysine import datasheet
from tidysine.fit import MeasurementError


def write_logs(folder, run_lines, post_lines=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(run_lines) + "\n")
    if post_lines is not None:
        (folder / "post.log").write_text("\n".join(post_lines) + "\n")
    return folder


def test_figures_come_from_both_logs(tmp_path):
    folder = write_logs(tmp_path / "tt", ["supply_ma = 1.408", "No. of Data Rows : 1021"],
                        ["conformance: reading x", "conformance_pct = 0.0221805", "amplitude_v = 1.00213"])
    figures = datasheet.read_figures(folder)
    assert figures == {"supply_ma": 1.408, "conformance_pct": 0.0221805, "amplitude_v": 1.00213}


def test_post_processor_wins_over_the_deck(tmp_path):
    folder = write_logs(tmp_path / "tt", ["thd_db = -10"], ["thd_db = -63.7"])
    assert datasheet.read_figures(folder)["thd_db"] == -63.7


@pytest.mark.parametrize("values, least, greatest", [([0.2, 0.9, 0.6], 0.2, 0.9), ([0.2, 0.6, 0.9], 0.2, 0.9),
                                                     ([-51.2, -63.7, -55.3], -63.7, -51.2),
                                                     ([-63.7, -51.2, -55.3], -63.7, -51.2)])
def test_spread_in_either_order(values, least, greatest):
    assert datasheet.spread(values) == (least, values[0], greatest)


def test_spread_of_nothing_fails():
    with pytest.raises(MeasurementError):
        datasheet.spread([])
    with pytest.raises(MeasurementError):
        datasheet.spread([1.0, float("nan")])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_figures(tmp_path / "absent")


def test_garbled_figure_is_missing(tmp_path, monkeypatch):
    run = tmp_path / "run"
    for corner in datasheet.CORNERS:
        write_logs(run / "spec" / "ebgen_start" / corner, ["startup_us = ten"])
    monkeypatch.setattr(datasheet, "CHARACTERISTICS",
                        [datasheet.Characteristic("start-up", "ebgen_start", "startup_us", "us")])
    with pytest.raises(MeasurementError, match="printed no startup_us"):
        datasheet.characteristics_table(run)


def test_run_commit_comes_from_the_model_record(tmp_path):
    record = tmp_path / "spec" / "model" / "tt"
    record.mkdir(parents=True)
    (record / "model_params.json").write_text('{"commit": "43ec24d"}')
    assert datasheet.run_commit(tmp_path) == "43ec24d"
    (record / "model_params.json").write_text('{"commit": "unknown"}')
    with pytest.raises(MeasurementError):
        datasheet.run_commit(tmp_path)


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.run_commit(tmp_path)


def sample_logs(run, amplitudes):
    for number, amplitude in enumerate(amplitudes, 1):
        folder = run / "spec" / "conformance" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"conformance_pct = 0.1\namplitude_v = {amplitude}\nzero_cross_deg = {number - 2.0}\n"
            f"fit_angle_offset_deg = 0.5\nfit_offset_mv = -3\nangle_scale_error_pct = 1.5\n")


def test_mismatch_table_counts_the_samples_outside(tmp_path):
    sample_logs(tmp_path, [1.0, 1.1, 0.95])
    samples, corner, table = datasheet.mismatch_rst(tmp_path)
    assert (samples, corner) == (3, "tt")
    amplitude = next(line for line in table.splitlines() if line.startswith("Amplitude"))
    assert "2 of 3 outside 0.97 to 1.03 V" in amplitude
    assert " 1.1 " in amplitude
    crossing = next(line for line in table.splitlines() if line.startswith("Zero crossing"))
    assert "2 of 3 outside -0.5 to 0.5 deg" in crossing


def test_mismatch_table_refuses_a_short_record(tmp_path):
    sample_logs(tmp_path, [1.0, 1.1, 0.95])
    path = tmp_path / "spec" / "conformance" / "tt_sample_2" / "post.log"
    path.write_text(path.read_text().replace("amplitude_v", "amplitude"))
    with pytest.raises(MeasurementError, match="short record"):
        datasheet.mismatch_rst(tmp_path)
