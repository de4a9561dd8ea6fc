"""Tests of the angle scale error and the harmonic distortion on signals with known answers."""

import numpy as np
import pytest

from tidysine import conformance, toptran
from tidysine.fit import MeasurementError

PERIOD = 100e-6


def triangle(time):
    """Unit triangle of period PERIOD, 0 at t = 0 and +1 a quarter period later."""
    phase = (time / PERIOD) % 1.0
    return np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))


def sine_of_triangle(time, scale):
    return np.sin(np.pi / 2 * scale * triangle(time))


def reference_thd_db(scale, harmonics=29, points=400000):
    """The same figure by direct quadrature of the Fourier coefficients, independent of the FFT."""
    time = np.arange(points) * PERIOD / points
    values = sine_of_triangle(time, scale)
    power = [abs(np.mean(values * np.exp(-2j * np.pi * k * time / PERIOD))) ** 2 for k in range(1, harmonics + 1)]
    return 10 * np.log10(sum(power[1:]) / power[0])


def uneven_time(stop=3 * PERIOD, points=30000, seed=7):
    return np.sort(np.random.default_rng(seed).uniform(0, stop, points))


@pytest.mark.parametrize("scale, expected_db", [(1.005, -57.39), (1.01, -51.34), (1.05, -37.11), (0.95, -37.74)])
def test_thd_of_a_scaled_triangle(scale, expected_db):
    time = uneven_time()
    got = toptran.thd_db(time, sine_of_triangle(time, scale), 2 * PERIOD, 3 * PERIOD)
    assert got == pytest.approx(expected_db, abs=0.02)
    assert got == pytest.approx(reference_thd_db(scale), abs=0.02)


def test_thd_of_an_exact_sine_is_negligible():
    time = uneven_time()
    assert toptran.thd_db(time, sine_of_triangle(time, 1.0), 2 * PERIOD, 3 * PERIOD) < -100


@pytest.mark.parametrize("third, expected_db", [(0.01, -40.0), (0.02, -33.98)])
def test_thd_follows_the_harmonic_amplitude(third, expected_db):
    time = uneven_time()
    values = 0.5 + np.sin(2 * np.pi * time / PERIOD) - third * np.sin(6 * np.pi * time / PERIOD)
    assert toptran.thd_db(time, values, 2 * PERIOD, 3 * PERIOD) == pytest.approx(expected_db, abs=0.01)


def test_thd_ignores_harmonics_above_29():
    time = uneven_time(points=60000)
    values = np.sin(2 * np.pi * time / PERIOD) + 0.1 * np.sin(2 * np.pi * 31 * time / PERIOD)
    assert toptran.thd_db(time, values, 2 * PERIOD, 3 * PERIOD) < -60


def test_thd_outside_the_record_fails():
    time = uneven_time(stop=2.5 * PERIOD)
    with pytest.raises(MeasurementError, match="cover"):
        toptran.thd_db(time, np.sin(2 * np.pi * time / PERIOD), 2 * PERIOD, 3 * PERIOD)


def test_thd_of_a_flat_record_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="fundamental"):
        toptran.thd_db(time, np.zeros_like(time), 2 * PERIOD, 3 * PERIOD)


def conformance_record(path, scale):
    """A conformance record whose output is a sine of the angle times scale."""
    time = np.linspace(0, 410e-6, 8201)
    angle = np.where(time < 10e-6, -100.0, np.where(time < 210e-6, -100 + (time - 10e-6) * 1e6, 100 - (time - 210e-6) * 1e6))
    columns = {name: np.full_like(time, 1.0) for name in conformance.COLUMNS}
    columns.update(time=time, angle=0.01 * angle, vout=np.sin(np.radians(scale * angle)))
    np.savetxt(path, np.column_stack([columns[name] for name in conformance.COLUMNS]))
    return path


@pytest.mark.parametrize("scale, expected_pct", [(1.02, 2.0), (0.99, 1.0), (1.004, 0.4)])
def test_angle_scale_error_of_a_scaled_sine(tmp_path, scale, expected_pct):
    result = conformance.measure(conformance_record(tmp_path / "conformance.txt", scale))
    assert result["angle_scale_error_pct"] == pytest.approx(expected_pct, abs=1e-3)


def test_angle_scale_of_a_garbled_record_fails(tmp_path, capsys):
    path = conformance_record(tmp_path / "conformance.txt", 1.0)
    lines = path.read_text().splitlines()
    lines[4000] = "1.0e-4 0.5 garbled"
    path.write_text("\n".join(lines))
    assert conformance.main([str(path)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_thd_missing_from_a_garbled_top_record_fails(tmp_path, capsys):
    path = tmp_path / "toptran.txt"
    path.write_text("0 0 0\n1e-6 nan 0\n")
    assert toptran.main([str(path)]) == 1
    assert "error:" in capsys.readouterr().err
