"""Tests of the untrimmed spread over planted sample records."""

import statistics

import pytest

from tidysine import spread

NAMES = [figure.name for figure in spread.FIGURES]


def record(**values):
    figures = {name: 0.0 for name in NAMES} | {"amplitude_v": 1.0} | values
    lines = ["conformance: reading conformance.txt"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append("vce_max_v = 1.25")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, texts, corner="tt"):
    bench = tmp_path / "spec" / "conformance"
    (bench / corner).mkdir(parents=True)
    (bench / corner / "post.log").write_text(record(amplitude_v=5.0))
    for number, text in enumerate(texts, 1):
        folder = bench / f"{corner}_sample_{number}"
        folder.mkdir()
        if text is not None:
            (folder / "post.log").write_text(text)
    return tmp_path


def rows_by_name(tmp_path, texts):
    _, folders = spread.sample_folders(run_folder(tmp_path, texts))
    records = [spread.read_record(folder / "post.log", NAMES) for folder in folders]
    return {row["figure"].name: row for row in spread.spread(records)}


def test_known_values_give_known_mean_sigma_and_worst(tmp_path):
    print("spread of three planted samples")
    amplitudes = [0.96, 1.00, 1.02]
    crossings = [0.2, -0.7, 0.4]
    rows = rows_by_name(tmp_path, [record(amplitude_v=a, zero_cross_deg=z) for a, z in zip(amplitudes, crossings)])
    assert rows["amplitude_v"]["mean"] == pytest.approx(statistics.fmean(amplitudes))
    assert rows["amplitude_v"]["sigma"] == pytest.approx(0.030550504633, rel=1e-9)
    assert rows["amplitude_v"]["worst"] == pytest.approx(0.96)
    assert rows["amplitude_v"]["outside"] == 1
    assert rows["zero_cross_deg"]["mean"] == pytest.approx(-0.033333333333, rel=1e-9)
    assert rows["zero_cross_deg"]["sigma"] == pytest.approx(statistics.stdev(crossings))
    assert rows["zero_cross_deg"]["worst"] == pytest.approx(-0.7)
    assert rows["zero_cross_deg"]["outside"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(tmp_path, order):
    print(f"worst of unequal values, order {order}")
    offsets = [-3.0, 1.0, 2.5][::order]
    scales = [0.4, 1.7, 0.9][::order]
    amplitudes = [1.025, 0.98, 1.01][::order]
    texts = [record(fit_angle_offset_deg=o, angle_scale_error_pct=s, amplitude_v=a)
             for o, s, a in zip(offsets, scales, amplitudes)]
    rows = rows_by_name(tmp_path, texts)
    assert rows["fit_angle_offset_deg"]["worst"] == pytest.approx(-3.0)
    assert rows["angle_scale_error_pct"]["worst"] == pytest.approx(1.7)
    assert rows["amplitude_v"]["worst"] == pytest.approx(1.025)
    assert rows["amplitude_v"]["outside"] == 0


def test_main_prints_the_table(tmp_path, capsys):
    print("table of a whole run folder")
    folder = run_folder(tmp_path, [record(amplitude_v=1.1), record(amplitude_v=0.9)])
    assert spread.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert "reading 2 samples at tt" in out
    assert "untrimmed amplitude at +90 deg" in out
    assert "2 of 2 outside 0.97 to 1.03 V" in out


def test_missing_record_fails(tmp_path, capsys):
    print("a sample folder without its post.log")
    folder = run_folder(tmp_path, [record(), None, record()])
    assert spread.main([str(folder)]) == 1
    assert "tt_sample_2/post.log: no such record" in capsys.readouterr().err


def test_missing_sample_folder_fails(tmp_path):
    print("a gap in the sample numbers")
    folder = run_folder(tmp_path, [record(), record(), record()])
    (folder / "spec" / "conformance" / "tt_sample_2" / "post.log").unlink()
    (folder / "spec" / "conformance" / "tt_sample_2").rmdir()
    with pytest.raises(spread.SpreadError, match="missing for samples 2"):
        spread.sample_folders(folder)


@pytest.mark.parametrize("bad, message", [("zero_cross_deg = 0.1.2", "not a number"),
                                          ("zero_cross_deg = nan", "not finite")])
def test_garbled_record_fails(tmp_path, capsys, bad, message):
    print(f"garbled line {bad!r}")
    garbled = record().replace("zero_cross_deg = 0", bad)
    folder = run_folder(tmp_path, [record(), garbled])
    assert spread.main([str(folder)]) == 1
    assert message in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    print("a post.log cut short by a failed fit")
    short = "conformance: reading conformance.txt\nerror: the output never crosses zero\n"
    folder = run_folder(tmp_path, [record(), short])
    assert spread.main([str(folder)]) == 1
    assert "short record" in capsys.readouterr().err


def test_folder_without_samples_fails(tmp_path, capsys):
    print("a run folder of the nominal run alone")
    assert spread.main([str(run_folder(tmp_path, []))]) == 1
    assert "no conformance sample folders" in capsys.readouterr().err
