"""Tests of the model fit, its agreement figure and the compiled model."""

import json
import math
import shutil
import subprocess
from dataclasses import asdict

import numpy as np
import pytest

from tidysine import model, model_sweeps
from tidysine.fit import MeasurementError
from tidysine.model import Parameters, agreement, fit_blocks, measure, network_law, string_voltage, transfer

ANGLE = np.arange(-100.0, 100.25, 0.5)
VREF = np.full_like(ANGLE, 1.1983)
PLANTED = dict(alpha=2.55, angle_scale=1.012, angle_offset=0.4, amplitude=0.998, output_offset=-0.003)
SUPPLY = 1.43e-3
TAIL = 148e-6


def fold(**changes):
    values = PLANTED | changes
    return transfer(ANGLE, VREF, **values)


def string(eb=0.0751, **changes):
    values = PLANTED | changes
    return string_voltage(ANGLE, VREF, eb, values["angle_scale"], values["angle_offset"])


def write_record(path, columns):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)) + "\n")


def top_record(path, vout_shift=None, vout_gain=1.0):
    """A record of the model bench's transistor deck, made from the law: a hold at -100 deg, then up to
    +100 deg and back."""
    angle = np.concatenate([np.full(20, -1.0), np.arange(-1.0, 1.0, 0.005), np.arange(1.0, -1.0 - 1e-9, -0.005)])
    sweep = np.arange(len(angle)) * 1e-7
    pins = angle * 80.0 / 81.0
    vref = np.full_like(angle, 1.1983)
    vout = vout_gain * transfer(100 * pins, vref, **PLANTED)
    if vout_shift is not None:
        vout = vout + vout_shift(100 * angle)
    folded = transfer(100 * pins, vref, **PLANTED)
    ends = string_voltage(100 * pins, vref, 0.0751, PLANTED["angle_scale"], PLANTED["angle_offset"])
    legs = np.full_like(angle, 8 * 0.075 * 1.1983 / 1.2)
    supply = np.full_like(angle, -SUPPLY)
    tail = np.full_like(angle, 0.148)
    isense = np.full_like(angle, TAIL / 0.148)
    write_record(path, [sweep, angle, pins, vref, vout, folded, ends, legs, supply, tail, isense])
    return path


# The law

def test_law_is_odd_and_crosses_zero_at_whole_multiples():
    x = np.radians(np.array([-150.0, -90.0, -30.0, 0.0, 30.0, 90.0, 150.0]))
    values = network_law(x, 2.6)
    assert values == pytest.approx(-values[::-1], abs=1e-12)
    assert network_law(0.0, 2.6) == pytest.approx(0.0, abs=1e-12)
    assert abs(network_law(math.pi, 2.6)) < 1e-3 * network_law(math.pi / 2, 2.6)


def test_law_is_near_a_sine_at_its_best_alpha():
    x = np.radians(ANGLE)
    shape = network_law(x, 2.6) / network_law(math.pi / 2, 2.6)
    assert np.max(np.abs(shape - np.sin(x))) < 0.01


def test_law_survives_large_exponents():
    assert np.all(np.isfinite(network_law(np.radians(ANGLE), 400.0)))


# The block fit

def test_block_fit_returns_the_planted_parameters():
    parameters = fit_blocks(ANGLE, VREF, fold(), string(), 27.0)
    assert parameters.alpha == pytest.approx(PLANTED["alpha"], rel=1e-6)
    assert parameters.angle_scale == pytest.approx(PLANTED["angle_scale"], rel=1e-7)
    assert parameters.angle_offset == pytest.approx(PLANTED["angle_offset"], abs=1e-6)
    assert parameters.amplitude == pytest.approx(PLANTED["amplitude"], rel=1e-7)
    assert parameters.output_offset == pytest.approx(PLANTED["output_offset"], abs=1e-8)
    assert parameters.eb == pytest.approx(0.0751, rel=1e-7)
    assert parameters.tfit == 27.0


@pytest.mark.parametrize("alpha", [2.0, 2.9, 3.5])
def test_block_fit_follows_alpha(alpha):
    assert fit_blocks(ANGLE, VREF, fold(alpha=alpha), string(), -40.0).alpha == pytest.approx(alpha, rel=1e-6)


def test_block_fit_catches_a_factor_of_two():
    doubled = fit_blocks(ANGLE, VREF, 2 * fold(), 2 * string(), 27.0)
    assert doubled.amplitude == pytest.approx(2 * PLANTED["amplitude"], rel=1e-7)
    assert doubled.eb == pytest.approx(2 * 0.0751, rel=1e-7)
    with pytest.raises(MeasurementError, match="covers"):
        fit_blocks(ANGLE / 2, VREF, fold(), string(), 27.0)


def test_block_fit_refuses_a_wrong_sign():
    with pytest.raises(MeasurementError, match="does not rise"):
        fit_blocks(ANGLE, VREF, -fold(), string(), 27.0)
    with pytest.raises(MeasurementError, match="string ends move the wrong way"):
        fit_blocks(ANGLE, VREF, fold(), -string(), 27.0)


def test_block_fit_refuses_a_flat_output():
    with pytest.raises(MeasurementError):
        fit_blocks(ANGLE, VREF, np.full_like(ANGLE, 0.01), string(), 27.0)


def test_block_fit_refuses_a_short_sweep():
    inside = np.abs(ANGLE) < 60
    with pytest.raises(MeasurementError, match="covers"):
        fit_blocks(ANGLE[inside], VREF[inside], fold()[inside], string()[inside], 27.0)


# The agreement figure

def test_agreement_of_the_law_with_itself_is_nil():
    result = agreement(ANGLE, fold(), fold(amplitude=1.1, output_offset=0.01))
    assert result["agreement_pct"] < 1e-6


def test_agreement_sees_another_alpha():
    result = agreement(ANGLE, fold(), fold(alpha=4.0))
    assert result["agreement_pct"] > 0.3


def test_agreement_sees_a_planted_bump():
    bumped = fold() + 0.005 * np.exp(-((ANGLE - 40.0) / 3.0) ** 2)
    result = agreement(ANGLE, bumped, fold())
    assert result["agreement_pct"] == pytest.approx(0.5, abs=0.05)
    assert result["agreement_at_deg"] == pytest.approx(40.0, abs=1.0)


# Records

def test_measure_fits_a_record_of_the_law(tmp_path):
    parameters, results = measure(top_record(tmp_path / "top.txt"))
    assert parameters.alpha == pytest.approx(PLANTED["alpha"], rel=1e-5)
    assert parameters.angle_scale == pytest.approx(PLANTED["angle_scale"], rel=1e-6)
    assert results["block_fit_error_pct"] < 1e-4
    assert results["eb_ru_v"] == pytest.approx(0.075, rel=1e-9)
    assert parameters.input_resistance == pytest.approx(80e3, rel=1e-6)
    assert parameters.vref_resistance == pytest.approx(1e3 * 1.1983 / (1.2 - 1.1983), rel=1e-6)
    assert parameters.output_resistance == model.LEAST_OUTPUT_OHMS
    assert results["transistor_supply_ma"] == pytest.approx(1.43, rel=1e-9)
    assert results["tail_ua"] == pytest.approx(148.0, rel=1e-9)
    assert parameters.tail_supply_current == pytest.approx(3 * TAIL, rel=1e-9)
    assert parameters.supply_current == pytest.approx(SUPPLY - 3 * TAIL, rel=1e-9)


def test_measure_refuses_a_tail_current_beyond_the_supply(tmp_path):
    path = top_record(tmp_path / "top.txt")
    rows = np.loadtxt(path)
    rows[:, 8] = -2.0 * TAIL
    write_record(path, rows.T)
    with pytest.raises(MeasurementError, match="does not fit the supply current"):
        measure(path)
    rows[:, 8] = +SUPPLY
    write_record(path, rows.T)
    with pytest.raises(MeasurementError, match="does not fit the supply current"):
        measure(path)


def test_measure_finds_the_buffers_loss(tmp_path):
    parameters, _ = measure(top_record(tmp_path / "top.txt", vout_shift=lambda angle: 0.0, vout_gain=0.996))
    assert parameters.output_resistance == pytest.approx(5e3 * (1 / 0.996 - 1), rel=1e-6)


def test_measure_compares_with_the_model_record(tmp_path):
    top = top_record(tmp_path / "top.txt", vout_shift=lambda angle: 0.004 * np.exp(-((angle + 50.0) / 4.0) ** 2))
    law = tmp_path / "law.txt"
    columns = model.read_columns(top_record(tmp_path / "plain.txt"), 11)
    write_record(law, list(columns[:5]) + [np.full_like(columns[0], -1.5e-3)])
    _, results = measure(top, law)
    assert results["agreement_pct"] == pytest.approx(0.4, abs=0.05)
    assert results["model_supply_ma"] == pytest.approx(1.5, rel=1e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        measure(tmp_path / "absent.txt")


def test_garbled_record_fails(tmp_path):
    path = top_record(tmp_path / "top.txt")
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        measure(path)


def test_truncated_record_fails(tmp_path):
    path = top_record(tmp_path / "top.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:300]) + "\n")
    with pytest.raises(MeasurementError, match="fewer than"):
        measure(path)
    path = top_record(tmp_path / "top.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:600]) + "\n")
    with pytest.raises(MeasurementError, match="both sweeps|not -100 to \\+100"):
        measure(path)


def test_record_out_of_time_order_fails(tmp_path):
    path = top_record(tmp_path / "top.txt")
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="does not rise at every point"):
        measure(path)


def test_record_with_too_few_columns_fails(tmp_path):
    path = top_record(tmp_path / "top.txt")
    path.write_text("\n".join(" ".join(line.split()[:5]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(MeasurementError, match="expected 11 finite numbers"):
        measure(path)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# The compiled model

def run_compiled_model(folder, parameters, vref=1.2, temp=27.0):
    """Sweep the OSDI model over +-100 deg and return the pin angle, the output, the string readout and the
    supply current."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    assert model.OSDI.is_file(), f"{model.OSDI} is missing; run make model"
    deck = folder / "law.sp"
    deck.write_text("\n".join([
        "tidysine model check: the compiled law over +-100 deg",
        f".temp {temp:g}",
        parameters.model_line(),
        "vvdd VDD 0 3.3",
        "vvddd VDDD 0 1.2",
        f"vref VREF 0 {vref:g}",
        "vinp INP 0 1.5",
        "einn INN 0 vol='3 - v(INP)'",
        "vte1 TE1 0 1.2",
        "ven BIAS_EN 0 1.2",
        "rte0 TE0 0 1k",
        "rte2 TE2 0 1k",
        "rte3 TE3 0 1k",
        "ndut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L tsm",
        ".control",
        f"pre_osdi {model.OSDI}",
        "set wr_singlescale",
        "dc vinp 1.0 2.0 0.0625",
        "wrdata law.txt v(INP)-v(INN) v(OUTP)-v(OUTN) v(TBUSP)-v(TBUSN) i(vvdd)",
        ".endc",
        ".end",
    ]) + "\n")
    (folder / ".spiceinit").write_text("set ng_nomodcheck\n")
    print(f"running {deck} at VREF {vref:g} V and {temp:g} C")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = np.loadtxt(folder / "law.txt", ndmin=2)
    assert rows.shape == (17, 5), done.stdout
    return 100 * rows[:, 1], rows[:, 2], rows[:, 3], -rows[:, 4]


def test_compiled_model_matches_the_python_law(tmp_path):
    """Run the OSDI model at a few angles and compare its output and string readout with the law."""
    parameters = Parameters(alpha=2.7, eb=0.0752, angle_scale=1.01, angle_offset=0.7, amplitude=1.003,
                            output_offset=0.002, tfit=27.0)
    angles, output, readout, _ = run_compiled_model(tmp_path, parameters)
    vref = np.full(len(angles), 1.2)
    law = transfer(angles, vref, parameters.alpha, parameters.angle_scale, parameters.angle_offset,
                   parameters.amplitude, parameters.output_offset)
    ends = string_voltage(angles, vref, parameters.eb, parameters.angle_scale, parameters.angle_offset)
    assert output == pytest.approx(law, abs=1e-6)
    assert readout == pytest.approx(ends, abs=1e-6)


@pytest.mark.parametrize("vref", [1.08, 1.32])
def test_compiled_model_takes_alpha_from_vref(tmp_path, vref):
    """E_B = VREF/16, so the compiled model must follow equation A.9 at alpha VREF/1.2."""
    parameters = Parameters(alpha=3.7, eb=0.075, angle_scale=1.0, angle_offset=0.0, amplitude=1.0,
                            output_offset=0.0, tfit=27.0)
    angles, output, _, _ = run_compiled_model(tmp_path, parameters, vref=vref)
    x = np.radians(angles * 1.2 / vref)
    alpha = parameters.alpha * vref / 1.2
    expected = vref / 1.2 * network_law(x, alpha) / network_law(math.pi / 2, alpha)
    assert output == pytest.approx(expected, abs=1e-6)

    # Alpha left at its nominal value would be caught
    fixed = vref / 1.2 * network_law(x, parameters.alpha) / network_law(math.pi / 2, parameters.alpha)
    assert np.max(np.abs(output - fixed)) > 1e-3


def test_compiled_model_supply_follows_the_tail(tmp_path):
    """The tail share of the supply current goes as VREF over the Y network's efficiency."""
    parameters = Parameters(alpha=2.9, eb=0.075, angle_scale=1.0, angle_offset=0.0, amplitude=1.0,
                            output_offset=0.0, tfit=27.0, supply_current=0.9e-3, tail_supply_current=0.45e-3)
    _, _, _, supply = run_compiled_model(tmp_path, parameters)
    assert supply == pytest.approx(np.full(len(supply), 1.35e-3), rel=1e-6)

    _, _, _, hot = run_compiled_model(tmp_path, parameters, vref=1.32, temp=125.0)
    alpha_hot = parameters.alpha * 1.32 / 1.2 * 300.15 / 398.15
    eta = float(network_law(math.pi / 2, parameters.alpha))
    eta_hot = float(network_law(math.pi / 2, alpha_hot))
    assert eta_hot < 0.75 * eta
    expected = 0.9e-3 + 0.45e-3 * 1.32 / 1.2 * eta / eta_hot
    assert hot == pytest.approx(np.full(len(hot), expected), rel=1e-6)


# Parameter files of the long sweeps

def test_sweeps_read_the_kept_parameters(tmp_path):
    path = tmp_path / "model_params.json"
    kept = Parameters(alpha=2.5, eb=0.075, angle_scale=1.008, angle_offset=0.0, amplitude=1.003, output_offset=0.0,
                      tfit=27.0)
    path.write_text(json.dumps({"corner": "tt", "temp": 27.0, "vdd": 3.3, "commit": "abc1234",
                                "parameters": asdict(kept), "figures": {}}))
    parameters, source, _ = model_sweeps.load_parameters(path)
    assert parameters == kept
    assert source["commit"] == "abc1234"


def test_sweeps_refuse_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(MeasurementError, match="run the model bench first"):
        model_sweeps.load_parameters(tmp_path / "absent.json")
    path = tmp_path / "model_params.json"
    path.write_text('{"corner": "tt", "parameters": {"alpha": 2.5}}')
    with pytest.raises(MeasurementError, match="garbled"):
        model_sweeps.load_parameters(path)
    path.write_text("alpha = 2.5\n")
    with pytest.raises(MeasurementError, match="garbled"):
        model_sweeps.load_parameters(path)


def test_sweep_figures_of_an_ideal_sine():
    angle = np.arange(-100.0, 100.01, 0.05)
    figures = model_sweeps.transfer_figures(angle, np.sin(np.radians(1.004 * angle)))
    assert figures["conformance_pct"] < 1e-6
    assert figures["angle_scale_error_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["zero_cross_deg"] == pytest.approx(0.0, abs=1e-9)


def kept_parameter_file(path, figures):
    kept = Parameters(alpha=2.5, eb=0.075, angle_scale=1.008, angle_offset=0.0, amplitude=1.003, output_offset=0.0,
                      tfit=27.0)
    path.write_text(json.dumps({"corner": "tt", "temp": 27.0, "vdd": 3.3, "commit": "abc1234",
                                "parameters": asdict(kept), "figures": figures}))
    return path


def test_fit_table_refuses_a_missing_or_garbled_figure(tmp_path):
    good = {"transistor_conformance_pct": 0.0227, "agreement_pct": 0.001}
    for name in good:
        for figures in ({key: value for key, value in good.items() if key != name}, good | {name: "n/a"},
                        good | {name: float("nan")}, good | {name: None}):
            path = kept_parameter_file(tmp_path / "model_params.json", figures)
            with pytest.raises(MeasurementError, match=name):
                model_sweeps.fit_table({"tt": path}, tmp_path / "out")
            assert not (tmp_path / "out").exists()
    path = kept_parameter_file(tmp_path / "model_params.json", {"agreement_pct": 0.001})
    assert model_sweeps.main(["fits", f"tt={path}", "--work", str(tmp_path / "work"),
                              "--out", str(tmp_path / "out")]) == 1


def test_conformance_sweep_refuses_a_missing_figure_before_it_runs(tmp_path):
    path = kept_parameter_file(tmp_path / "model_params.json", {"agreement_pct": 0.001})
    with pytest.raises(MeasurementError, match="transistor_conformance_pct"):
        model_sweeps.conformance_sweep({"tt": path}, tmp_path / "work", tmp_path / "out")


def test_fit_table_names_its_generator(tmp_path):
    path = kept_parameter_file(tmp_path / "model_params.json", {"transistor_conformance_pct": 0.0227,
                                                                "agreement_pct": 0.001})
    model_sweeps.fit_table({"tt": path}, tmp_path)
    generator = "python3 -m tidysine.model_sweeps fits (make model-fit-table)"
    assert (tmp_path / "model_fits.rst").read_text().startswith(f".. Generated by {generator}; do not edit.\n\n")
    record = json.loads((tmp_path / "model_fits.json").read_text())
    assert record["generated_by"] == generator
    assert record["tt"]["figures"]["agreement_pct"] == 0.001


def test_committed_sweep_outputs_name_their_generator():
    folder = model.ROOT / "doc" / "model"
    names = sorted(path.stem for path in folder.glob("*.rst"))
    assert names == sorted(path.stem for path in folder.glob("*.json"))
    assert len(names) == len(model_sweeps.MAKE_TARGETS)
    for name in names:
        first = (folder / f"{name}.rst").read_text().splitlines()[0]
        assert first.startswith(".. Generated by python3 -m tidysine.model_sweeps "), name
        assert first.endswith("; do not edit."), name
        generated_by = json.loads((folder / f"{name}.json").read_text())["generated_by"]
        assert first == f".. Generated by {generated_by}; do not edit.", name


@pytest.mark.parametrize("changes, misses", [
    ({}, []),
    ({"conformance_pct": 1.6}, ["conformance"]),
    ({"conformance_pct": float("nan")}, ["conformance"]),
    ({"amplitude_v": 1.031}, ["amplitude"]),
    ({"amplitude_v": 0.969}, ["amplitude"]),
    ({"angle_scale_error_pct": 1.01}, ["angle scale"]),
    ({"conformance_pct": 2.0, "amplitude_v": 0.9, "angle_scale_error_pct": 3.0}, ["conformance", "amplitude", "angle scale"]),
])
def test_sweep_lists_every_figure_that_misses_its_limit(changes, misses):
    figures = {"conformance_pct": 0.02, "amplitude_v": 1.002, "angle_scale_error_pct": 0.8} | changes
    assert model_sweeps.limit_misses(figures) == misses
