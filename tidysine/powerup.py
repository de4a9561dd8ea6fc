"""Post-processor of the power-up transient: the figures of each power-up state."""

import sys

import numpy as np

from .fit import MeasurementError, read_columns, record_path, report
from .toptran import average, first_time, network_vce

COLUMNS = ["time", "angle", "vout", "ready", "vdd", "vddd", "ivdd", "ivddd", "ivref", "isense",
           "tail", "xca", "xcb", "yca", "ycb", "xe", "ye", "bias_ok", "bias_en", "clk", "vref", "vddd_ok", "pd"]
REFERENCE_ABSENT_V = 0.3
REFERENCE_PRESENT_V = 1.1
SUPPLY_LEAST_V = 1.0
BIASED_AMPS = 10e-6
SETTLED_SPAN = 5e-6


def results(record):
    time = record["time"]
    vdd, vddd = record["vdd"], record["vddd"]
    tail_amps = record["tail"] * record["isense"]
    vce = network_vce(record)
    bias_ok_high = (record["bias_ok"] > vdd / 2) & (vdd > SUPPLY_LEAST_V)
    ready_high = (record["ready"] > vddd / 2) & (vddd > SUPPLY_LEAST_V / 2)
    absent = record["vref"] < REFERENCE_ABSENT_V

    # Find the bias enable and the last clock edge
    enabled = first_time(time, (record["bias_en"] > vddd / 2) & (vddd > SUPPLY_LEAST_V / 2))
    if enabled is None:
        raise MeasurementError("BIAS_EN never rose")
    clock_high = np.nonzero(record["clk"] > vddd / 2)[0]
    last_clock = float(time[clock_high[-1]]) if len(clock_high) else float("nan")

    # Take the span with VREF absent, after VDD is up
    vdd_up = first_time(time, vdd > 0.99 * vdd.max())
    applied = first_time(time, record["vref"] > REFERENCE_PRESENT_V)
    if vdd_up is None or applied is None:
        raise MeasurementError("VDD or VREF never came up")
    waiting = absent & (time > vdd_up) & (time < applied)
    if waiting.sum() < 10:
        raise MeasurementError("no settled span with VREF absent")

    # Take BIAS_OK once VREF is present
    bias_ok = first_time(time, bias_ok_high, after=applied)
    powered_down = first_time(time, record["pd"] > vddd / 2)
    if powered_down is None:
        raise MeasurementError("PD was never asserted")
    settled = (time >= powered_down - SETTLED_SPAN) & (time < powered_down)
    down = time >= time[-1] - SETTLED_SPAN / 2
    ready_seen = first_time(time, ready_high, after=applied)
    vddd_first = (vddd > 0.99 * vddd.max()) & (vdd < 0.01)
    return {
        "reference_absent_high": int(bool(np.any((bias_ok_high | ready_high) & absent))),
        "bias_ok_rose": int(bias_ok is not None),
        "peak_vce_v": float(vce.max()),
        "peak_vce_unbiased_v": float(vce[tail_amps < BIASED_AMPS].max()),
        "peak_ie_ua": 1e6 * float(tail_amps.max()),
        "vddd_first_current_ua": 1e6 * average(time, -record["ivddd"], vddd_first) if vddd_first.sum() > 10
        else float("nan"),
        "bias_en_us": 1e6 * enabled,
        "vdd_at_bias_en_v": float(np.interp(enabled, time, vdd)),
        "clock_stopped_us": 1e6 * last_clock,
        "bias_en_before_clock_stop": int(enabled < last_clock),
        "noref_supply_ua": 1e6 * average(time, -record["ivdd"], waiting),
        "noref_peak_ie_ua": 1e6 * float(tail_amps[waiting].max()),
        "noref_bias_ok_max_v": float(record["bias_ok"][waiting].max()),
        "bias_ok_after_vref_us": float("nan") if bias_ok is None else 1e6 * (bias_ok - applied),
        "running_supply_ua": 1e6 * average(time, -record["ivdd"], settled),
        "running_ie_ua": 1e6 * average(time, tail_amps, settled),
        "ready_rose": int(ready_seen is not None),
        "powerdown_supply_ua": 1e6 * average(time, -record["ivdd"], down),
        "powerdown_ie_ua": 1e6 * float(tail_amps[down].max()),
        "powerdown_output_mv": 1e3 * float(np.abs(record["vout"][down]).max()),
        "powerdown_bias_en": int(record["bias_en"][down].max() > vddd[-1] / 2),
        "powerdown_bias_ok": int(record["bias_ok"][down].max() > vdd[-1] / 2),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def measure(path):
        return results(dict(zip(COLUMNS, read_columns(path, len(COLUMNS)))))

    return report("powerup", record_path(argv, "powerup.txt"), measure)


if __name__ == "__main__":
    sys.exit(main())
