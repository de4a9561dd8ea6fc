"""Tests of the conformance post-processor's untrimmed figures on a planted record."""

import numpy as np
import pytest

from tidysine import conformance, spread


def write_record(path, scale=1.0, offset_deg=0.0, amplitude=1.0, offset=0.0):
    """A bench record of a sine with planted errors, swept as the bench sweeps, with quiet headroom columns."""
    time = np.linspace(0, 210e-6, 4201)
    angle = np.where(time < 10e-6, -100.0, np.where(time < 110e-6, -100 + (time - 10e-6) * 2e6, 100 - (time - 110e-6) * 2e6))
    vout = amplitude * np.sin(np.radians(scale * angle + offset_deg)) + offset
    columns = {name: np.zeros_like(time) for name in conformance.COLUMNS}
    columns.update(time=time, angle=0.01 * angle, vout=vout, xa=np.full_like(time, 0.9), xb=np.full_like(time, 0.9))
    columns.update(xca=np.full_like(time, 2.0), xcb=np.full_like(time, 2.0), yca=np.full_like(time, 2.0),
                   ycb=np.full_like(time, 2.0), xe=np.full_like(time, 0.8), ye=np.full_like(time, 0.8),
                   xl=np.full_like(time, 1.4), xr=np.full_like(time, 1.4), xn3=np.full_like(time, 1.6),
                   xn4=np.full_like(time, 1.6))
    np.savetxt(path, np.column_stack([columns[name] for name in conformance.COLUMNS]), fmt="%.9e")
    return path


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("scale, offset_deg, offset", [(1.02, 1.5, -0.04), (0.97, -2.0, 0.03)])
def test_untrimmed_figures_are_printed(tmp_path, capsys, scale, offset_deg, offset):
    print(f"planted scale {scale}, angle offset {offset_deg} deg, output offset {offset} V")
    path = write_record(tmp_path / "conformance.txt", scale, offset_deg, 1.01, offset)
    assert conformance.main([str(path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["amplitude_v"] == pytest.approx(1.01 * np.sin(np.radians(90 * scale + offset_deg)) + offset, abs=2e-4)
    zero = -(np.degrees(np.arcsin(offset / 1.01)) + offset_deg) / scale
    assert figures["zero_cross_deg"] == pytest.approx(zero, abs=0.01)
    assert figures["fit_angle_offset_deg"] == pytest.approx(offset_deg, abs=0.01)
    assert figures["fit_offset_mv"] == pytest.approx(1e3 * offset, abs=0.1)
    assert figures["angle_scale_error_pct"] == pytest.approx(100 * abs(scale - 1), abs=0.01)
    assert figures["angle_scale_deviation_pct"] == pytest.approx(100 * (scale - 1), abs=0.01)


def test_every_figure_the_spread_reads_is_printed(tmp_path, capsys):
    print("names the spread tool reads against the post-processor's output")
    assert conformance.main([str(write_record(tmp_path / "conformance.txt"))]) == 0
    figures = printed(capsys.readouterr().out)
    assert {figure.name for figure in spread.FIGURES} <= set(figures)
