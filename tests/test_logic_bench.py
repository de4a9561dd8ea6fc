"""Tests of the logic bench checks on synthetic records with known answers."""

import numpy as np
import pytest

from tidysine import logic_bench as bench
from tidysine.fit import MeasurementError

LEVEL = 1.2
STEP = 1e-9
PERIOD = bench.PERIOD


def synthetic(duration, clock_from=0.0):
    """VDDD up in 10 ns, the clock's rising edges at clock_from + k * PERIOD, and all else low."""
    time = np.arange(0.0, duration, STEP)
    data = {name: np.zeros_like(time) for name in bench.COLUMNS}
    data["time"] = time
    data["vddd"] = np.clip(time / 10e-9, 0, 1) * LEVEL
    phase = (time - clock_from) % PERIOD
    data["clk"] = np.where((time >= clock_from) & (phase < PERIOD / 2), LEVEL, 0.0)
    return data


def step_up(data, name, at, level=LEVEL):
    data[name] = np.where(data["time"] >= at, level, data[name])


def step_down(data, name, at):
    data[name] = np.where(data["time"] >= at, 0.0, data[name])


def record_of(data):
    return bench.Record([data[name] for name in bench.COLUMNS])


def ready_record(edges_after):
    """BIAS_OK mid-cycle at 1.025 us, READY 3 ns after the given clock edge after it."""
    data = synthetic(1e-6 + (edges_after + 4) * PERIOD, clock_from=0.5e-6)
    bias_ok = 1.025e-6
    step_up(data, "bias_ok", bias_ok)
    step_up(data, "ready", 1.05e-6 + (edges_after - 1) * PERIOD + 3e-9)
    return record_of(data)


def test_crossing_is_interpolated():
    data = synthetic(1e-6)
    data["pd"] = np.clip((data["time"] - 300e-9) / 100e-9, 0, 1) * LEVEL
    assert record_of(data).first("pd", 0.0) == pytest.approx(350e-9, abs=1e-12)


def test_edges_are_counted_once():
    record = record_of(synthetic(1e-6, clock_from=100e-9))
    assert record.edges(0.0, 1e-6) == 18
    assert record.edges(100e-9, 200e-9) == 2


def test_ready_at_the_exact_count_passes():
    assert "edge 1024" in bench.ready_count(ready_record(1024), 0.0)


@pytest.mark.parametrize("edges_after", [1023, 1025])
def test_ready_one_edge_off_fails_either_way(edges_after):
    with pytest.raises(bench.Miss, match=f"edge {edges_after} "):
        bench.ready_count(ready_record(edges_after), 0.0)


def test_ready_already_high_fails():
    data = synthetic(3e-6, clock_from=0.5e-6)
    step_up(data, "bias_ok", 1.025e-6)
    step_up(data, "ready", 0.2e-6)
    with pytest.raises(bench.Miss, match="already high"):
        bench.ready_count(record_of(data), 0.0)


def test_bias_ok_on_a_clock_edge_is_not_counted():
    data = synthetic(3e-6, clock_from=0.5e-6)
    step_up(data, "bias_ok", 1.0e-6 + 1e-9)
    step_up(data, "ready", 2e-6)
    with pytest.raises(bench.Miss, match="too close"):
        bench.ready_count(record_of(data), 0.0)


def change_record(old_off, new_on, extra=None):
    """TSEL 01 to 10 at 1 us through 00; channel 1 off and channel 2 on at the given times."""
    data = synthetic(2e-6, clock_from=0.2e-6)
    step_up(data, "tsel0", 0.0)
    step_down(data, "tsel0", 0.99e-6)
    step_up(data, "tsel1", 1.014e-6)
    step_up(data, "te1", 0.3e-6)
    step_down(data, "te1", old_off)
    step_up(data, "te2", new_on)
    if extra:
        step_up(data, extra[0], extra[1])
        step_down(data, extra[0], extra[1] + PERIOD)
    return record_of(data)


CHANGE = bench.change_check(1.0e-6, 1, 2, 0)


def test_change_with_a_cycle_off_passes():
    assert CHANGE(change_record(1.153e-6, 1.203e-6)).startswith("1 clock edge")


@pytest.mark.parametrize("old_off, new_on", [(1.153e-6, 1.153e-6), (1.203e-6, 1.153e-6)])
def test_change_without_a_cycle_off_fails_either_way(old_off, new_on):
    with pytest.raises(bench.Miss):
        CHANGE(change_record(old_off, new_on))


def test_unselected_channel_fails():
    with pytest.raises(bench.Miss, match="unselected channel 0"):
        CHANGE(change_record(1.103e-6, 1.253e-6, extra=("te0", 1.153e-6)))


def test_unknown_output_fails():
    data = synthetic(1e-6)
    data["ready"] = np.where((data["time"] > 0.5e-6) & (data["time"] < 0.52e-6), LEVEL / 2, 0.0)
    with pytest.raises(bench.Miss, match="ready between levels"):
        bench.outputs_never_unknown(record_of(data))


def test_short_edge_is_not_unknown():
    data = synthetic(1e-6)
    data["ready"] = np.clip((data["time"] - 0.5e-6) / 2e-9, 0, 1) * LEVEL
    assert bench.outputs_never_unknown(record_of(data)).startswith("no output")


def test_judge_names_each_failure(capsys):
    def passes(record):
        return "fine"

    def misses(record):
        raise bench.Miss("broken")

    assert bench.judge(None, [("first", passes), ("second", misses)]) == ["second"]
    assert "check second: FAIL, broken" in capsys.readouterr().out


def test_missing_record_prints_no_figure(tmp_path, capsys):
    assert bench.main(["--record", str(tmp_path / "logic_bench.txt")]) == 1
    captured = capsys.readouterr()
    assert "no such record" in captured.err
    assert "failures =" not in captured.out


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "logic_bench.txt"
    rows = ["  ".join(["0"] * len(bench.COLUMNS))] * 2000
    rows[700] = rows[700].replace("0", "nan", 1)
    path.write_text("\n".join(rows))
    with pytest.raises(MeasurementError):
        bench.read_record(path)


def test_short_rows_fail(tmp_path):
    path = tmp_path / "logic_bench.txt"
    path.write_text("\n".join(["1e-9 0 0"] * 2000))
    with pytest.raises(MeasurementError, match="expected"):
        bench.read_record(path)


@pytest.mark.parametrize("line, fault", [
    ("Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.", True),
    ("build/tidysine_ctrl.vvp: Unable to open input file.", True),
    ("Error: no such vector tbusp", True),
    ("Total analysis time (seconds) = 42.1", False),
])
def test_simulator_faults_are_read_from_the_log(line, fault):
    assert bool(bench.LOG_FAULTS.search(line)) == fault


def short_drop_record(edges_after, clock_in_drop=False, ready_kept=False):
    """BIAS_OK low from 2.5 to 3 us with the clock stopped from 1.4 to 4.5 us, then READY 3 ns
    after the given clock edge after the restart."""
    restart = 4.5e-6
    data = synthetic(restart + (edges_after + 4) * PERIOD, clock_from=0.5e-6)
    if not clock_in_drop:
        data["clk"] = np.where((data["time"] >= 1.4e-6) & (data["time"] < restart), 0.0, data["clk"])
    step_up(data, "bias_ok", 0.525e-6)
    step_down(data, "bias_ok", 2.5e-6)
    step_up(data, "bias_ok", 3e-6)
    step_up(data, "ready", 1e-6)
    if not ready_kept:
        step_down(data, "ready", 2.5e-6 + 3e-9)
    step_up(data, "ready", restart + (edges_after - 1) * PERIOD + 3e-9)
    return record_of(data)


@pytest.fixture
def short_drop_at(monkeypatch):
    monkeypatch.setattr(bench, "SHORT_DROP", 2.5e-6)


def test_short_drop_with_the_exact_count_passes(short_drop_at):
    record = short_drop_record(1024)
    assert "READY low" in bench.ready_cleared_by_short_drop(record)
    assert "edge 1024" in bench.ready_after_short_drop(record)


def test_short_drop_counted_from_a_stale_synchroniser_fails(short_drop_at):
    with pytest.raises(bench.Miss, match="edge 1022 "):
        bench.ready_after_short_drop(short_drop_record(1022))


def test_short_drop_with_the_clock_running_fails(short_drop_at):
    with pytest.raises(bench.Miss, match="clock runs"):
        bench.ready_cleared_by_short_drop(short_drop_record(1024, clock_in_drop=True))


def test_short_drop_keeping_ready_fails(short_drop_at):
    with pytest.raises(bench.Miss, match="ready at"):
        bench.ready_cleared_by_short_drop(short_drop_record(1024, ready_kept=True))
