"""Post-processor of the conformance bench: the transfer curve's figures and the network's headroom."""

import sys

import numpy as np

from .fit import MeasurementError, figures, read_columns, record_path, report
from .toptran import network_vce

COLUMNS = ["time", "angle", "vout", "xca", "xcb", "yca", "ycb", "xe", "ye", "xa", "xb", "xl", "xr", "xn3", "xn4", "vsum"]
R_L = 20e3
VOLTS_PER_DEG = 0.01
STEP_DEG = 1.0


def sweep_times(time, angle_volts):
    """When the up sweep starts (the last sample at the lowest angle) and turns (the first at the highest)."""
    angle = np.asarray(angle_volts)
    turn = int(np.argmax(angle))
    start = int(np.nonzero(angle[:turn + 1] <= angle[:turn + 1].min())[0][-1])
    return time[start], time[turn]


def sweep_means(sweep, angle_volts, columns, step_deg=STEP_DEG):
    """The mean of the up and the down sweep on a grid for each column, and the largest difference of each.

    The bench holds the lowest angle, sweeps up and comes back down; averaging the two directions cancels the
    path's delay to first order. The sweep variable (time, or a dc sweep source) must rise at every point,
    and the hold before the up sweep is left out.
    """
    sweep = np.asarray(sweep, float)
    angle = np.asarray(angle_volts, float) / VOLTS_PER_DEG
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError("the sweep variable does not rise at every point")
    turn = int(np.argmax(angle))
    start = int(np.nonzero(angle[:turn + 1] <= angle[:turn + 1].min())[0][-1])
    up, down = slice(start, turn + 1), slice(turn, len(angle))
    if turn + 1 - start < 50 or len(angle) - turn < 50:
        raise MeasurementError("the record does not hold both sweeps")
    if np.any(np.diff(angle[up]) <= 0) or np.any(np.diff(angle[down]) >= 0):
        raise MeasurementError("the angle does not rise to the turn and fall after it")
    low = max(angle[up].min(), angle[down].min())
    high = min(angle[up].max(), angle[down].max())
    if low > -99.5 or high < 99.5:
        raise MeasurementError(f"the sweeps cover {low:.1f} to {high:.1f} deg, not -100 to +100")
    grid = np.arange(-100.0, 100.0 + step_deg / 2, step_deg)
    means, differences = [], []
    for values in columns:
        values = np.asarray(values, float)
        rising = np.interp(grid, angle[up], values[up])
        falling = np.interp(grid, angle[down][::-1], values[down][::-1])
        means.append((rising + falling) / 2)
        differences.append(rising - falling)
    return grid, means, differences


def sweep_average(time, angle_volts, vout):
    """The transfer curve on a 1 deg grid, the mean of the up and the down sweep, and their difference."""
    grid, (curve,), (difference,) = sweep_means(time, angle_volts, [vout])
    return grid, curve, difference


def headroom(record):
    """Peak V_CE, least collector-to-base voltage and least fold current over the sweep."""
    vce = network_vce(record)
    base = np.max([record[name] for name in ("xl", "xr", "xn3", "xn4")], axis=0)
    vcb = np.minimum(record["xca"], record["xcb"]) - base
    fold = np.minimum(record["xa"], record["xb"]) / R_L
    return {"vce_max_v": float(vce.max()), "vcb_min_v": float(vcb.min()), "fold_min_ua": float(1e6 * fold.min())}


def measure(path):
    record = dict(zip(COLUMNS, read_columns(path, len(COLUMNS))))
    grid, curve, difference = sweep_average(record["time"], record["angle"], record["vout"])
    start, _ = sweep_times(record["time"], record["angle"])
    settled = {name: values[record["time"] >= start] for name, values in record.items()}
    results = figures(grid, curve) | headroom(settled)
    results["sweep_difference_pct"] = float(100 * np.max(np.abs(difference)) / results["fit_amplitude_v"])
    results["angle_scale_error_pct"] = float(100 * abs(results["fit_scale"] - 1))
    results["angle_scale_deviation_pct"] = float(100 * (results["fit_scale"] - 1))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return report("conformance", record_path(argv, "conformance.txt"), measure)


if __name__ == "__main__":
    sys.exit(main())
