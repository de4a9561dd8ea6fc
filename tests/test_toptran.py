"""Tests of the whole-circuit transient's figures on a synthetic record."""

import numpy as np
import pytest

from tidysine import toptran
from tidysine.fit import MeasurementError


def triangle(time):
    phase = ((time - 25e-6) / 100e-6) % 1.0
    return 0.9 * np.where(phase < 0.5, 1 - 4 * phase, -3 + 4 * phase)


def record(ready_at=110e-6, bump=0.0):
    time = np.sort(np.concatenate([np.linspace(0, 300e-6, 6001), np.linspace(250e-6, 251e-6, 50)]))
    angle = triangle(time)
    vout = np.sin(np.radians(angle / 0.01))
    vout[np.argmin(np.abs(time - 240e-6))] += bump
    data = {name: np.zeros_like(time) for name in toptran.COLUMNS}
    data.update(time=time, angle=angle, vout=vout, vdd=np.full_like(time, 3.3), vddd=np.full_like(time, 1.2))
    data.update(ready=np.where(time >= ready_at, 1.2, 0.0), ivdd=np.full_like(time, -1e-3), ivddd=np.full_like(time, -1e-6))
    data.update(ivref=np.full_like(time, -0.5e-6), isense=np.full_like(time, 1 / 2000), tail=np.full_like(time, 0.28))
    data.update(xca=np.full_like(time, 2.0), xcb=np.full_like(time, 2.0), yca=np.full_like(time, 2.0),
                ycb=np.full_like(time, 2.0), xe=np.full_like(time, 0.8), ye=np.full_like(time, 0.8))
    return data


def test_clean_record():
    result = toptran.results(record())
    assert result["sine_error_pct"] < 0.01
    assert result["sine_amplitude_v"] == pytest.approx(1.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(3.3 + 1.2e-3, rel=1e-6)
    assert result["ready_us"] == pytest.approx(110.0, abs=0.1)
    assert result["peak_ie_ua"] == pytest.approx(140.0)
    assert result["vref_current_ua"] == pytest.approx(0.5)


def test_bump_shows_in_the_error():
    assert toptran.results(record(bump=0.01))["sine_error_pct"] == pytest.approx(1.0, abs=0.05)


def test_bump_before_the_window_is_ignored():
    data = record()
    data["vout"][np.argmin(np.abs(data["time"] - 150e-6))] += 0.05
    assert toptran.results(data)["sine_error_pct"] < 0.01


@pytest.mark.parametrize("network", ["xca", "ycb"])
def test_peak_vce_takes_either_network(network):
    data = record()
    data[network][np.argmin(np.abs(data["time"] - 60e-6))] = 2.3
    assert toptran.results(data)["peak_vce_v"] == pytest.approx(1.5)


def test_ready_never_rising_fails():
    with pytest.raises(MeasurementError, match="never rose"):
        toptran.results(record(ready_at=1.0))


def test_ready_inside_the_window_fails():
    with pytest.raises(MeasurementError, match="inside the fitted period"):
        toptran.results(record(ready_at=250e-6))


def test_missing_record_fails(tmp_path, capsys):
    assert toptran.main([str(tmp_path / "toptran.txt")]) == 1
    assert "error:" in capsys.readouterr().err


def test_peak_vce_while_biased_skips_the_unbiased_start():
    data = record()
    early = data["time"] < 40e-6
    data["tail"] = np.where(early, 0.0, data["tail"])
    data["xca"] = np.where(early, 2.4, data["xca"])
    result = toptran.results(data)
    assert result["peak_vce_v"] == pytest.approx(1.6)
    assert result["peak_vce_biased_v"] == pytest.approx(1.2)


def vref_lost_record(bias_ok_fall=0.4e-6, ready_fall=0.5e-6):
    """VREF falls at 250 us, after a period fitted up to 240 us; BIAS_OK and READY follow."""
    data = record()
    time = data["time"]
    lost = 250e-6
    data["vref"] = np.where(time < lost, 1.2, 0.0)
    data["bias_ok"] = np.where(time < lost + bias_ok_fall, 3.3, 0.0)
    data["ready"] = np.where((time >= 110e-6) & (time < lost + ready_fall), 1.2, 0.0)
    return data


def test_fit_end_moves_the_fitted_period():
    data = vref_lost_record()
    result = toptran.results(data, fit_end=240e-6)
    assert result["sine_error_pct"] < 0.01
    with pytest.raises(MeasurementError, match="READY fell"):
        toptran.results(data)


@pytest.mark.parametrize("bias_ok_fall, ready_fall", [(0.4e-6, 0.6e-6), (0.6e-6, 0.8e-6)])
def test_vref_lost_times_follow_the_record(bias_ok_fall, ready_fall):
    result = toptran.results(vref_lost_record(bias_ok_fall, ready_fall), fit_end=240e-6)
    assert result["vref_lost_bias_ok_fall_us"] == pytest.approx(1e6 * bias_ok_fall, abs=0.06)
    assert result["vref_lost_ready_fall_us"] == pytest.approx(1e6 * ready_fall, abs=0.06)
