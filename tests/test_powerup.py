"""Tests of the power-up figures on synthetic records with known answers."""

import numpy as np
import pytest

from tidysine import powerup
from tidysine.fit import MeasurementError


def record(bias_ok_at=43e-6, ready_at=None, vref_at=40e-6, pd_at=62e-6):
    """VDDD first, VDD ramped from 5 to 15 us, bias enabled at 8 us, VREF applied at vref_at."""
    time = np.linspace(0, 70e-6, 7001)
    data = {name: np.zeros_like(time) for name in powerup.COLUMNS}
    vddd = np.full_like(time, 1.2)
    vdd = np.clip((time - 5e-6) / 10e-6, 0, 1) * 3.3
    data.update(time=time, vdd=vdd, vddd=vddd)
    data["bias_en"] = np.where(time >= 8e-6, 1.2, 0.0)
    data["clk"] = np.where((time < 20e-6) & ((time // 25e-9) % 2 == 0), 1.2, 0.0)
    data["vref"] = np.where(time >= vref_at, 1.2, 0.0)
    data["bias_ok"] = np.where(time >= bias_ok_at, vdd, 0.0)
    data["ready"] = np.zeros_like(time) if ready_at is None else np.where(time >= ready_at, 1.2, 0.0)
    data["pd"] = np.where(time >= pd_at, 1.2, 0.0)
    data["ivdd"] = np.full_like(time, -1e-3)
    data["ivddd"] = np.full_like(time, -1e-6)
    data["isense"] = np.full_like(time, 1 / 1000)
    data["tail"] = np.where((time >= 45e-6) & (time < pd_at), 0.15, 0.0)
    for collector in ("xca", "xcb", "yca", "ycb"):
        data[collector] = np.full_like(time, 2.0)
    data["xe"] = np.full_like(time, 0.8)
    data["ye"] = np.full_like(time, 0.8)
    return data


def test_clean_power_up():
    result = powerup.results(record())
    assert result["reference_absent_high"] == 0
    assert result["bias_ok_rose"] == 1
    assert result["peak_vce_v"] == pytest.approx(1.2)
    assert result["bias_ok_after_vref_us"] == pytest.approx(3.0, abs=0.02)
    assert result["running_ie_ua"] == pytest.approx(150.0)
    assert result["noref_supply_ua"] == pytest.approx(1000.0)


def test_bias_ok_without_reference_is_caught():
    assert powerup.results(record(bias_ok_at=30e-6))["reference_absent_high"] == 1


def test_ready_without_reference_is_caught():
    assert powerup.results(record(ready_at=35e-6))["reference_absent_high"] == 1


def test_bias_ok_that_never_rises_is_caught():
    result = powerup.results(record(bias_ok_at=1.0))
    assert result["bias_ok_rose"] == 0
    assert result["reference_absent_high"] == 0


@pytest.mark.parametrize("first, second", [("xca", "ycb"), ("ycb", "xca")])
def test_peak_vce_takes_the_larger_network(first, second):
    data = record()
    data[first][3000] = 2.5
    data[second][5000] = 2.3
    assert powerup.results(data)["peak_vce_v"] == pytest.approx(1.7)


def test_missing_power_down_fails():
    with pytest.raises(MeasurementError, match="PD"):
        powerup.results(record(pd_at=1.0))


def test_reference_never_applied_fails():
    with pytest.raises(MeasurementError, match="VREF"):
        powerup.results(record(vref_at=1.0))


def test_missing_record_fails(tmp_path, capsys):
    assert powerup.main([str(tmp_path / "powerup.txt")]) == 1
    assert "error:" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    data = record()
    path = tmp_path / "powerup.txt"
    np.savetxt(path, np.column_stack([data[name] for name in powerup.COLUMNS]))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "garbled")
    path.write_text("\n".join(lines))
    assert powerup.main([str(path)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err
