"""Post-processor of the whole-circuit transient: the settled period's fit, power and stresses."""

import sys

import numpy as np

from .fit import MeasurementError, fit_sine, read_columns, record_path, report

COLUMNS = ["time", "angle", "vout", "ready", "vdd", "vddd", "ivdd", "ivddd", "ivref", "isense",
           "tail", "xca", "xcb", "yca", "ycb", "xe", "ye", "bias_ok"]
PERIOD = 100e-6
BIASED_AMPS = 10e-6
VOLTS_PER_DEG = 0.01


def window(time, start, stop):
    inside = (time >= start - 1e-12) & (time <= stop + 1e-12)
    if inside.sum() < 100:
        raise MeasurementError(f"only {inside.sum()} points between {start * 1e6:g} and {stop * 1e6:g} us")
    return inside


def average(time, values, inside):
    """Time average over the window, for the simulator's uneven steps."""
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def thd_db(time, values, start, stop, samples=1024, highest=29):
    """Total harmonic distortion of one period, harmonics 2 to highest against the fundamental, in dB.

    The simulator's uneven steps are resampled onto a uniform grid of one whole period, so every
    harmonic falls on its own bin.
    """
    if samples < 2 * (highest + 1):
        raise MeasurementError(f"{samples} samples cannot resolve harmonic {highest}")
    grid = start + (stop - start) * np.arange(samples) / samples
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError("the record does not cover the period")
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, values))) ** 2
    if spectrum[1] <= 0:
        raise MeasurementError("the period has no fundamental")
    return float(10 * np.log10(np.sum(spectrum[2:highest + 1]) / spectrum[1]))


def ready_time(time, ready, supply, least):
    """When a logic output first crossed half its supply, once the supply is above least volts."""
    high = np.nonzero((ready > supply / 2) & (supply > least))[0]
    return None if len(high) == 0 else float(time[high[0]])


def results(record):
    time = record["time"]
    stop = time[-1]
    start = stop - PERIOD
    inside = window(time, start, stop)
    ready = ready_time(time, record["ready"], record["vddd"], 0.8)
    if ready is None:
        raise MeasurementError("READY never rose")
    if ready > start:
        raise MeasurementError(f"READY rose at {ready * 1e6:.1f} us, inside the fitted period")
    if np.any(record["ready"][inside] < record["vddd"][inside] / 2):
        raise MeasurementError("READY fell during the fitted period")
    fit = fit_sine(record["angle"][inside] / VOLTS_PER_DEG, record["vout"][inside])
    power = record["vdd"] * -record["ivdd"] + record["vddd"] * -record["ivddd"]
    vce = np.maximum(np.maximum(record["xca"], record["xcb"]) - record["xe"],
                     np.maximum(record["yca"], record["ycb"]) - record["ye"])
    tail_amps = record["tail"] * record["isense"]
    biased = tail_amps > BIASED_AMPS
    return {
        "sine_error_pct": fit.conformance_pct,
        "sine_amplitude_v": fit.amplitude_v,
        "thd_db": thd_db(time, record["vout"], start, stop),
        "power_mw": 1e3 * average(time, power, inside),
        "ready_us": 1e6 * ready,
        "peak_ie_ua": 1e6 * float(tail_amps.max()),
        "settled_ie_ua": 1e6 * average(time, tail_amps, inside),
        "peak_vce_v": float(vce.max()),
        "peak_vce_biased_v": float(vce[biased].max()) if biased.any() else float("nan"),
        "vref_current_ua": 1e6 * average(time, -record["ivref"], inside),
    }


def without_reference(record):
    """With VREF at 0: whether READY or BIAS_OK ever rose, and the stresses meanwhile."""
    vce = np.maximum(np.maximum(record["xca"], record["xcb"]) - record["xe"],
                     np.maximum(record["yca"], record["ycb"]) - record["ye"])
    return {
        "ready_rose": int(ready_time(record["time"], record["ready"], record["vddd"], 0.8) is not None),
        "bias_ok_rose": int(ready_time(record["time"], record["bias_ok"], record["vdd"], 2.5) is not None),
        "peak_ie_ua": 1e6 * float((record["tail"] * record["isense"]).max()),
        "peak_vce_v": float(vce.max()),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    reference = "--no-reference" not in argv
    argv = [word for word in argv if word != "--no-reference"]

    def measure(path):
        record = dict(zip(COLUMNS, read_columns(path, len(COLUMNS))))
        return results(record) if reference else without_reference(record)

    return report("top_tran", record_path(argv, "toptran.txt"), measure)


if __name__ == "__main__":
    sys.exit(main())
