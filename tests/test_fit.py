"""Tests of the four-term fit and its figures on sines with known answers."""

import numpy as np
import pytest

from tidysine import conformance
from tidysine.fit import MeasurementError, figures, fit_sine, read_columns, zero_crossing_deg

ANGLE = np.arange(-100.0, 100.5, 1.0)


def sine(scale=1.0, offset_deg=0.0, amplitude=1.0, offset=0.0):
    return amplitude * np.sin(np.radians(scale * ANGLE + offset_deg)) + offset


@pytest.mark.parametrize("scale", [0.9, 1.1])
@pytest.mark.parametrize("offset_deg", [-2.0, 2.0])
@pytest.mark.parametrize("offset", [-0.03, 0.03])
def test_fit_recovers_planted_errors(scale, offset_deg, offset):
    fit = fit_sine(ANGLE, sine(scale, offset_deg, 0.8, offset))
    assert fit.scale == pytest.approx(scale, abs=1e-6)
    assert fit.angle_offset_deg == pytest.approx(offset_deg, abs=1e-4)
    assert fit.amplitude_v == pytest.approx(0.8, abs=1e-6)
    assert fit.offset_v == pytest.approx(offset, abs=1e-6)
    assert fit.conformance_pct < 1e-4


def test_fit_gives_negative_curve_a_positive_amplitude():
    fit = fit_sine(ANGLE, -sine())
    assert fit.amplitude_v == pytest.approx(1.0, abs=1e-6)
    assert abs(abs(fit.angle_offset_deg) - 180.0) < 1e-4


def test_conformance_of_a_planted_bump():
    volts = sine()
    volts[np.searchsorted(ANGLE, 30.0)] += 0.005
    assert fit_sine(ANGLE, volts).conformance_pct == pytest.approx(0.5, abs=0.02)


def test_conformance_scales_with_the_bump():
    small, large = sine(), sine()
    small[np.searchsorted(ANGLE, -45.0)] -= 0.004
    large[np.searchsorted(ANGLE, -45.0)] -= 0.008
    ratio = fit_sine(ANGLE, large).conformance_pct / fit_sine(ANGLE, small).conformance_pct
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_figures_before_the_fit():
    result = figures(ANGLE, sine(1.0, 0.3, 1.02, 0.0))
    assert result["zero_cross_deg"] == pytest.approx(-0.3, abs=0.01)
    assert result["amplitude_v"] == pytest.approx(1.02 * np.sin(np.radians(90.3)), abs=1e-4)
    assert figures(ANGLE, sine(1.0, -0.3))["zero_cross_deg"] == pytest.approx(0.3, abs=0.01)


def test_zero_crossing_sign_follows_the_offset():
    assert zero_crossing_deg(ANGLE, sine(offset=0.01)) < 0
    assert zero_crossing_deg(ANGLE, sine(offset=-0.01)) > 0


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        fit_sine(ANGLE[:50], sine()[:50])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        read_columns(tmp_path / "absent.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    lines = [f"{a:.3f} {v:.6f}" for a, v in zip(ANGLE, sine())]
    lines[40] = "-60.000 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=":41:"):
        read_columns(path)
    lines[40] = "-60.000 1.2.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        read_columns(path)


def test_post_script_fails_without_record(tmp_path, capsys):
    assert conformance.main([str(tmp_path / "conformance.txt")]) == 1
    assert "error:" in capsys.readouterr().err


def headroom_record(x_high):
    record = {name: np.zeros(3) for name in conformance.COLUMNS if name != "time"}
    record.update(xe=np.full(3, 0.8), ye=np.full(3, 0.8), xa=np.array([0.5, 0.9, 1.3]), xb=np.array([1.3, 0.9, 0.4]))
    record.update(xca=np.full(3, 2.0), xcb=np.full(3, 2.0), yca=np.full(3, 2.0), ycb=np.full(3, 2.0))
    record.update(xl=np.full(3, 1.4), xr=np.full(3, 1.4), xn3=np.full(3, 1.6), xn4=np.full(3, 1.65))
    record["xca" if x_high else "ycb"] = np.array([2.0, 2.3, 2.0])
    return record


@pytest.mark.parametrize("x_high", [True, False])
def test_headroom_takes_the_worse_network(x_high):
    result = conformance.headroom(headroom_record(x_high))
    assert result["vce_max_v"] == pytest.approx(1.5)
    assert result["vcb_min_v"] == pytest.approx(0.35)
    assert result["fold_min_ua"] == pytest.approx(20.0)


def sweep_record(delay_deg=0.0):
    """Up from -100 to +100 deg from 10 to 210 us, then down by 410 us, with the output lagging."""
    time = np.linspace(0, 410e-6, 8201)
    angle = np.where(time < 10e-6, -100.0, np.where(time < 210e-6, -100 + (time - 10e-6) * 1e6, 100 - (time - 210e-6) * 1e6))
    lag = np.where(time < 210e-6, -delay_deg, delay_deg)
    return time, angle * 0.01, np.sin(np.radians(angle + lag))


def test_sweep_average_cancels_a_delay():
    grid, curve, difference = conformance.sweep_average(*sweep_record(delay_deg=0.2))
    assert len(grid) == 201
    assert fit_sine(grid, curve).conformance_pct < 0.01
    assert np.max(np.abs(difference)) == pytest.approx(2 * np.sin(np.radians(0.2)), rel=0.01)


def test_sweep_times_follow_the_record():
    time, angle, _ = sweep_record()
    start, turn = conformance.sweep_times(time, angle)
    assert start == pytest.approx(10e-6) and turn == pytest.approx(210e-6)
    later = time + 40e-6
    assert conformance.sweep_times(later, angle)[1] == pytest.approx(250e-6)


def test_sweep_without_the_return_fails():
    time, angle, vout = sweep_record()
    keep = time < 210e-6
    with pytest.raises(MeasurementError):
        conformance.sweep_average(time[keep], angle[keep], vout[keep])
