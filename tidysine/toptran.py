"""Post-processor of the whole-circuit transient: the settled period's fit, power and stresses."""

import sys

import numpy as np

from .fit import MeasurementError, fit_sine, read_columns, record_path, report

COLUMNS = ["time", "angle", "vout", "ready", "vdd", "vddd", "ivdd", "ivddd", "ivref", "isense",
           "tail", "xca", "xcb", "yca", "ycb", "xe", "ye", "bias_ok", "bias_en", "pd", "vref", "vcmi",
           "iinp", "iinn"]
STATE_COLUMNS = COLUMNS[18:]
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


def network_vce(record):
    """The larger V_CE of the two networks at each time point."""
    return np.maximum(np.maximum(record["xca"], record["xcb"]) - record["xe"],
                      np.maximum(record["yca"], record["ycb"]) - record["ye"])


def first_time(time, condition, after=0.0):
    """The first time at or after `after` where condition holds, else None."""
    found = np.nonzero(condition & (time >= after))[0]
    return None if len(found) == 0 else float(time[found[0]])


def other_states(record, fit_end):
    """Figures of the states the record shows besides the fitted period."""
    time = record["time"]
    vdd, vddd = record["vdd"], record["vddd"]
    tail_amps = record["tail"] * record["isense"]
    figures = {}

    # Take VDD up with VDDD absent
    vdd_only = (vdd > 0.99 * vdd.max()) & (vddd < 0.05)
    if vdd_only.sum() >= 10:
        input_amps = -(record["iinp"] + record["iinn"])
        figures["vddd_absent_supply_ua"] = 1e6 * average(time, -record["ivdd"], vdd_only)
        figures["vddd_absent_input_ua"] = 1e6 * average(time, input_amps, vdd_only)
        figures["vddd_absent_vcmi_mv"] = 1e3 * float(np.abs(record["vcmi"][vdd_only]).max())
        figures["vddd_absent_ie_ua"] = 1e6 * float(tail_amps[vdd_only].max())

    # Take the bias start
    enabled = first_time(time, (record["bias_en"] > vddd / 2) & (vddd > 0.8))
    bias_ok = first_time(time, (record["bias_ok"] > vdd / 2) & (vdd > 2.5))
    if enabled is not None and bias_ok is not None:
        figures["bias_ok_after_enable_us"] = 1e6 * (bias_ok - enabled)
        starting = (time >= enabled) & (time < bias_ok)
        if starting.any():
            figures["starting_peak_ie_ua"] = 1e6 * float(tail_amps[starting].max())
            figures["starting_peak_vce_v"] = float(network_vce(record)[starting].max())

    if fit_end is None:
        return figures

    # Take VREF lost with the clock stopped
    lost = first_time(time, record["vref"] < 1.1, after=fit_end)
    if lost is not None:
        ok_fell = first_time(time, record["bias_ok"] < vdd / 2, after=lost)
        ready_fell = first_time(time, record["ready"] < vddd / 2, after=lost)
        figures["vref_lost_bias_ok_fall_us"] = float("nan") if ok_fell is None else 1e6 * (ok_fell - lost)
        figures["vref_lost_ready_fall_us"] = float("nan") if ready_fell is None else 1e6 * (ready_fell - lost)
        figures["vref_lost_ie_ua"] = 1e6 * float(tail_amps[-1])
        figures["vref_lost_supply_ua"] = 1e6 * float(-record["ivdd"][-1])
    return figures


def results(record, fit_end=None):
    time = record["time"]
    stop = time[-1] if fit_end is None else fit_end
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
    vce = network_vce(record)
    tail_amps = record["tail"] * record["isense"]
    biased = tail_amps > BIASED_AMPS
    figures = {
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
    if all(name in record for name in STATE_COLUMNS):
        figures.update(other_states(record, fit_end))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    fit_end = None
    if "--fit-end" in argv:
        at = argv.index("--fit-end")
        fit_end = float(argv[at + 1])
        argv = argv[:at] + argv[at + 2:]

    def measure(path):
        record = dict(zip(COLUMNS, read_columns(path, len(COLUMNS))))
        return results(record, fit_end)

    return report("top_tran", record_path(argv, "toptran.txt"), measure)


if __name__ == "__main__":
    sys.exit(main())
