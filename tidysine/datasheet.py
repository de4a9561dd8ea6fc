"""Datasheet generator: writes doc/datasheet.rst and its plots."""

import math
import re
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import conformance, spread as mismatch, toptran
from .fit import MeasurementError, fit_sine, read_columns

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]
CORNER_TEMPERATURE = {"tt": 27, "slow_cold": -40, "fast_hot": 125}
STARTUP_SHOWN_US = 150
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Benches whose deck holds the drawn core, simulated from its extraction
EXTRACTED = {"conformance", "testbus", "top_tran", "powerup", "loop_ac", "vtoi_ac", "vref_sag", "model"}


@dataclass
class Characteristic:
    label: str
    bench: str
    figure: str
    unit: str
    digits: int = 3
    scale: float = 1.0
    corners: tuple = tuple(CORNERS)
    limit: str = ""


CHARACTERISTICS = [
    Characteristic("Law conformance over +-90 deg, after the four-term fit", "conformance", "conformance_pct", "%",
                   limit="at most 1.5"),
    Characteristic("Amplitude at +90 deg, untrimmed", "conformance", "amplitude_v", "V", 4, limit="0.97 to 1.03"),
    Characteristic("Zero crossing, before the fit", "conformance", "zero_cross_deg", "deg", 3,
                   limit="-0.5 to 0.5"),
    Characteristic("Angle scale error", "conformance", "angle_scale_error_pct", "%", limit="at most 1.0"),
    Characteristic("Supply current, bias running, angle at -100 deg", "conformance", "supply_ma", "mA"),
    Characteristic("Test-bus readout error, nine angles", "testbus", "readout_error_pct", "%",
                   limit="at most 0.5"),
    Characteristic("Sine error of the settled 10 kHz output", "top_tran", "sine_error_pct", "%",
                   limit="at most 1.5"),
    Characteristic("Harmonic distortion of the settled 10 kHz output", "top_tran", "thd_db", "dB",
                   limit="at most -50"),
    Characteristic("Power at 3.3 V, 27 C", "top_tran", "power_mw", "mW", corners=("tt",), limit="at most 11"),
    Characteristic("READY after VDD starts", "top_tran", "ready_us", "us"),
    Characteristic("VREF load current", "top_tran", "vref_current_ua", "uA", limit="at most 2"),
    Characteristic("Settled tail current I_E", "top_tran", "settled_ie_ua", "uA"),
    Characteristic("Peak network V_CE, whole transient", "top_tran", "peak_vce_v", "V", limit="at most 1.6"),
    Characteristic("Peak network V_CE, power-up with VREF late", "powerup", "peak_vce_v", "V",
                   limit="at most 1.6"),
    Characteristic("Peak network V_CE, VREF ramped to 0 and back, then a 1 us fall", "vref_sag", "peak_vce_v", "V",
                   limit="at most 1.6"),
    Characteristic("VREF detector trip, VREF falling", "vref_sag", "detector_trip_v", "V", 4, limit="1.0 to 1.1"),
    Characteristic("VREF detector release, VREF rising", "vref_sag", "detector_release_v", "V", 4),
    Characteristic("E_B generator start-up to 1 %", "ebgen_start", "startup_us", "us", limit="at most 20"),
    Characteristic("Amplitude loop phase margin", "loop_ac", "phase_margin_deg", "deg", limit="at least 55"),
    Characteristic("Control amplifier tail, saturation margin", "loop_ac", "ctrlamp_headroom_v", "V",
                   limit="at least 0.1"),
    Characteristic("E_B generator and buffer phase margin", "ebgen_ac", "phase_margin_deg", "deg",
                   limit="at least 45"),
    Characteristic("Output buffer phase margin", "outbuf_ac", "phase_margin_deg", "deg", limit="at least 45"),
    Characteristic("V-to-I servo phase margin", "vtoi_ac", "phase_margin_deg", "deg", limit="at least 45"),
    Characteristic("Model against the transistors, conformance curve", "model", "agreement_pct", "%",
                   limit="at most 0.3"),
    Characteristic("Supply current, transistors, model bench", "model", "transistor_supply_ma", "mA"),
    Characteristic("Supply current, model, model bench", "model", "model_supply_ma", "mA"),
]


def mismatch_rst(run):
    """The untrimmed spread of the sign-off run's mismatch samples, as a table."""
    names = [figure.name for figure in mismatch.FIGURES]
    try:
        corner, folders = mismatch.sample_folders(run)
        records = [mismatch.read_record(folder / "post.log", names) for folder in folders]
    except mismatch.SpreadError as error:
        raise MeasurementError(str(error)) from None
    rows = []
    for row in mismatch.spread(records):
        figure = row["figure"]
        limits = mismatch.limits_text(figure)
        rows.append((figure.label[0].upper() + figure.label[1:], figure.unit, number(row["mean"], 3),
                     number(row["sigma"], 3), number(row["worst"], 3),
                     f"{row['outside']} of {row['count']} outside {limits}" if limits else ""))
    table = rst_table(("Figure, untrimmed", "Unit", "Mean", "Sigma", "Worst", "Outside the specification"), rows)
    return len(records), corner, table


def read_figures(folder):
    """Every 'name = number' line of a run folder's logs, the post-processor's last."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "command.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"{folder}: no run.log, command.log or post.log")
    values = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return values


def spread(values):
    """Least, typical (the first, tt) and greatest of one figure over the corners."""
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasurementError("a corner has no finite figure")
    return min(values), values[0], max(values)


def source(bench):
    if bench == "model":
        return "model against extracted"
    return "extracted core" if bench in EXTRACTED else "schematic"


def characteristics_table(run):
    rows = []
    for item in CHARACTERISTICS:
        values = []
        for corner in item.corners:
            figures = read_figures(Path(run) / "spec" / item.bench / corner)
            if item.figure not in figures:
                raise MeasurementError(f"{item.bench} at {corner} printed no {item.figure}")
            values.append(item.scale * figures[item.figure])
        least, typical, greatest = spread(values)
        rows.append((item, least, typical, greatest))
    return rows


def number(value, digits):
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.2e}"
    return f"{value:.{max(digits, len(str(int(abs(value)))))}g}"


def wrap(text, width=100):
    """Fill the plain paragraphs of the text; tables, directives and headings stay as they are."""
    import textwrap

    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        plain = all(line and line[0] not in " =.-*" for line in lines) and not (
            len(lines) == 2 and set(lines[1]) <= set("=-"))
        blocks.append(textwrap.fill(" ".join(lines), width, break_on_hyphens=False) if plain else block)
    return "\n\n".join(blocks)


def transfer_records(run):
    curves = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "conformance" / corner / "conformance.txt"
        record = dict(zip(conformance.COLUMNS, read_columns(path, len(conformance.COLUMNS))))
        grid, curve, _ = conformance.sweep_average(record["time"], record["angle"], record["vout"])
        fit = fit_sine(grid, curve)
        inside = np.abs(grid) <= 90
        residual = curve - (fit.amplitude_v * np.sin(np.radians(fit.scale * grid + fit.angle_offset_deg))
                            + fit.offset_v)
        curves[corner] = (grid, curve, inside, 100 * residual / fit.amplitude_v)
    return curves


def startup_records(run):
    records = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "top_tran" / corner / "toptran.txt"
        records[corner] = dict(zip(toptran.COLUMNS, read_columns(path, len(toptran.COLUMNS))))
    return records


def finish_axis(axis, xlabel=None, ylabel=None, legend=True):
    if xlabel:
        axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if legend:
        axis.legend(fontsize=8)
    axis.grid(alpha=0.3)


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_transfer(curves, path):
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, (grid, curve, inside, error) in curves.items():
        label = f"{corner}, {CORNER_TEMPERATURE[corner]} C"
        upper.plot(grid, curve, label=label)
        lower.plot(grid[inside], error[inside], label=label)
    finish_axis(upper, ylabel="OUTP - OUTN (V)")
    finish_axis(lower, "input angle (deg)", "conformance error (% of amplitude)", legend=False)
    save(figure, path)


def plot_startup(records, path):
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, record in records.items():
        time = 1e6 * record["time"]
        shown = time <= STARTUP_SHOWN_US
        upper.plot(time[shown], record["vout"][shown], label=f"{corner}, {CORNER_TEMPERATURE[corner]} C",
                   linewidth=0.8)
        lower.plot(time[shown], record["ready"][shown], label=f"READY, {corner}")
    time = 1e6 * records["tt"]["time"]
    shown = time <= STARTUP_SHOWN_US
    lower.plot(time[shown], records["tt"]["vdd"][shown], "k--", label="VDD, tt", linewidth=0.8)
    finish_axis(upper, ylabel="OUTP - OUTN (V)")
    finish_axis(lower, "time from VDD start (us)", "V")
    save(figure, path)


def run_commit(run):
    """The commit that the sign-off run simulated, as its model bench recorded it."""
    import json

    path = Path(run) / "spec" / "model" / "tt" / "model_params.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    commit = json.loads(path.read_text()).get("commit")
    if not commit or commit == "unknown":
        raise MeasurementError(f"{path} names no commit")
    return commit


PINS = [
    ("VDD, VSS", "supply", "3.0 to 3.6 V", "analog supply and ground"),
    ("VDDD", "supply", "1.08 to 1.32 V", "logic supply, returned to VSS; either supply may come up first"),
    ("VREF", "input", "1.2 V", "reference from the bandgap, through up to 1 kOhm"),
    ("INP, INN", "input", "10 mV/deg differential, common mode 1.0 to 2.0 V",
     "angle; +-0.9 V is +-90 deg, valid to +-180 deg"),
    ("OUTP, OUTN", "output", "1.0 V peak differential, common mode 0.9 V",
     "sine into 10 kOhm in parallel with 5 pF across the pair"),
    ("TBUSP, TBUSN", "output", "analog", "test bus, for a 10 MOhm, 10 pF meter on each line"),
    ("CLK", "input", "1.2 V logic, up to 20 MHz", "logic clock; may stop"),
    ("RST_N", "input", "1.2 V logic", "asynchronous reset, active low; may be tied high"),
    ("PD", "input", "1.2 V logic", "power-down, active high, acts without a clock"),
    ("TEST, TSEL[1:0]", "input", "1.2 V logic", "test mode and test channel"),
    ("READY", "output", "1.2 V logic", "high while the output is valid"),
]

CONDITIONS = [
    ("Analog supply VDD", "3.0", "3.3", "3.6", "V"),
    ("Logic supply VDDD", "1.08", "1.2", "1.32", "V"),
    ("Junction temperature", "-40", "27", "125", "C"),
    ("VREF", "", "1.2", "", "V"),
    ("VREF source resistance", "", "1", "", "kOhm"),
    ("Input common mode", "1.0", "1.5", "2.0", "V"),
    ("Input angle, sine range", "-90", "", "90", "deg"),
    ("Excitation frequency", "1", "10", "20", "kHz"),
    ("Clock frequency", "", "", "20", "MHz"),
]

CHANNELS = [
    ("0", "XA and XB, the fold outputs ahead of the output buffers", "none"),
    ("1", "the X string ends, 5 E_B per 180 deg of network angle", "none"),
    ("2", "VSUM and VREF, the amplitude loop's inputs", "100 kOhm"),
    ("3", "the two ends of one string unit R_u, which carry E_B", "100 kOhm"),
]


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def characteristics_rst(rows):
    table = []
    for item, least, typical, greatest in rows:
        if len(item.corners) == 1:
            table.append((item.label, "", number(typical, item.digits), "", item.unit, item.limit,
                          source(item.bench)))
        else:
            table.append((item.label, number(least, item.digits), number(typical, item.digits),
                          number(greatest, item.digits), item.unit, item.limit, source(item.bench)))
    return rst_table(("Characteristic", "Min", "Typ", "Max", "Unit", "Limit", "Source"), table)


MADE_BY = "``signoff run signoff/tidysine.toml --only spec`` in ``make datasheet``"


def write_datasheet(run, sweeps, output, made_by=MADE_BY):
    """Write doc/datasheet.rst and its plots; run is the sign-off run's folder, sweeps the model's records."""
    run, sweeps, output = Path(run), Path(sweeps), Path(output)
    made = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    state = f"commit {run_commit(run)}"

    # Read the sign-off run
    print(f"datasheet: reading the sign-off run in {run}")
    rows = characteristics_table(run)
    samples, sample_corner, spread_table = mismatch_rst(run)

    # Draw the curves
    print("datasheet: drawing the transfer and start-up curves")
    plot_transfer(transfer_records(run), output / "datasheet_transfer.png")
    plot_startup(startup_records(run), output / "datasheet_startup.png")
    print(f"datasheet: drawing the model's sweeps from {sweeps}")
    sweep_text = model_sweeps(sweeps, output)

    # Write the text
    text = DATASHEET.format(
        state=state, made=made, made_by=made_by,
        pins=rst_table(("Pin", "Direction", "Level", "Function"), PINS),
        conditions=rst_table(("Condition", "Min", "Typ", "Max", "Unit"), CONDITIONS),
        characteristics=characteristics_rst(rows),
        channels=rst_table(("TSEL", "TBUSP and TBUSN carry", "Series resistance"), CHANNELS),
        samples=samples, sample_corner=sample_corner, spread=spread_table,
        sweeps=sweep_text)
    (output / "datasheet.rst").write_text(wrap(text))
    print(f"datasheet: wrote {output / 'datasheet.rst'}")


DATASHEET = """\
.. Generated by tidysine/datasheet.py through make datasheet, from the runs named below. Edit the
   generator, not this file.

tidysine datasheet
==================

tidysine turns a differential triangle at INP and INN into a differential sine of 1.0 V peak at OUTP
and OUTN, for the resolver and LVDT excitation channel of a position-sensor chip. It is built in IHP
SG13G2 and runs from 3.0 to 3.6 V over -40 to 125 C. A six-position Gilbert network of npn13G2 units
shapes the angle, and an identical network held at 90 deg sets the tail current, so the output amplitude is
VREF R_L/R_A and follows VREF, while the network's efficiency cancels. E_B = VREF/16 sets the angle
scale, so a 10 mV/deg input reaches 90 deg of the network at 0.9 V at every temperature.

The characteristics and the transfer and start-up curves come from one sign-off run of {state},
{made_by}, read on {made}, at the three corners of the specification: tt (typical
process, 3.3 V, 27 C), slow_cold (slow MOS, worst-case passives and HBT, 3.0 V, -40 C) and fast_hot
(fast MOS, best-case passives and HBT, 3.6 V, 125 C). Typical is tt, and min and max are taken over
the three corners. "Extracted core" means the network core was simulated from its drawn and extracted
layout with every other block from its transistor schematic. "Schematic" means the bench holds no part
of the core. "Model" means the Verilog-A model, fitted at each corner to the transistors of the same run.

Pins
----

{pins}

Operating conditions
--------------------

{conditions}

Characteristics
---------------

The sine error of the settled output is a four-term fit of the output against the input angle at the
same instant, over one period of the 10 kHz triangle. It therefore holds the delay through the IP as
well as the shape of the sine. Because the output lags the triangle, the rising and falling ramps lie
on either side of the static transfer, and this part of the error grows in proportion to the
excitation frequency. It is most of the figure, as the law conformance row (the static transfer) and
the distortion row show. At 20 kHz this part doubles, which puts the sine error above 1.5 % at every
corner while the shape of the sine and the law conformance still hold. No bench of the sign-off runs
at 20 kHz, and none of its runs gives the delay as a figure. If you take the triangle as a phase
reference, allow for this delay.

{characteristics}

The amplitude and the angle scale follow VREF. The amplitude goes as VREF and the angle scale as
1/VREF, so a bandgap error reaches both one to one.

Mismatch, untrimmed
-------------------

The same sign-off run simulated {samples} mismatch samples of the conformance bench at {sample_corner},
with the kit's mismatch models and fixed seeds, and the extracted core. No trim is applied. The kit's
npn13G2 area spread (10 % an instance) sets most of the spread of the amplitude, the zero crossing
and the output offset, so an untrimmed die misses the amplitude and zero-crossing limits, which the
nominal die meets at every corner. Conformance after the four-term fit holds on every sample.

{spread}

Power-up, power-down and test
-----------------------------

You can bring up VDD and VDDD in either order. While VDDD is absent the IP holds itself in power-down.
Once both are up, the logic enables the bias on the third clock edge after RST_N, PD and VDDD_OK are
all released. The E_B generator then starts, and BIAS_OK rises once both bias currents pass
90 % of their values and VREF is present. READY rises on the 1024th rising clock edge after BIAS_OK
(51.2 us at 20 MHz), or on the 1025th, because BIAS_OK is not synchronous to CLK. The amplitude loop starts only when BIAS_OK rises, so the output shows a short transient
before READY and must be used only while READY is high.

PD acts without a clock. It stops every current and takes the output to its power-down level, and it
clears READY at once. The tails and the fold sources turn off first, and the string bias about 2 us
later. VREF is watched by a detector with its own bandgap threshold. On the nominal die at the three
corners it trips as VREF falls within the band that the characteristics give and releases about
35 mV higher. A trip, like a loss of VREF, drops BIAS_OK and READY without a clock and turns the
tails off, and at those corners the network stays within its V_CE limit while VREF sags. With slow
MOS, best-case passives and 125 C, a crossing that the operating conditions allow, the detector's own
bandgap sags to 0.913 V. The detector then trips only at 0.884 V, below that band, and the network
V_CE reaches 1.691 V while VREF falls, above its 1.6 V limit. This is an open item of the sign-off
(extracted core, the vref_sag bench of ``make crossings`` on the circuit of commit e29176e, which is
the circuit of the sign-off run). The trip's spread over mismatch has not been simulated.

With TEST high and READY high, TSEL selects one channel onto the test bus. A new TSEL is taken after
two equal samples and one clock cycle with every channel off. PD, RST_N and a missing VDDD turn every
channel off at once. If READY falls while CLK is stopped, the selected channel stays on until the next
clock edge.

{channels}

Curves
------

Transfer and conformance error at -40, 27 and 125 C (extracted core, the sign-off run's conformance
bench, the mean of an up and a down sweep at 2 deg/us):

.. image:: datasheet_transfer.png

Start-up of the whole circuit with the 10 kHz triangle live from the start (extracted core, the
sign-off run's top_tran bench). VDD and VREF ramp from 0 in 10 us, VDDD from 20 to 30 us, RST_N is
released at 35 us and PD at 40 us, with a 20 MHz clock:

.. image:: datasheet_startup.png

{sweeps}

Layout of the core (built by ``make gds``, drawn by ``make layout-png``):

.. image:: core_layout.png
"""


def source_name(source):
    return f"{source['corner']} at {source['vdd']:g} V and {source['temp']:g} C, commit {source['commit']}"


def model_sweeps(sweeps, output):
    """Plot the model's temperature and distortion sweeps and return their part of the text."""
    import json

    import matplotlib.pyplot as plt

    temperature_path, distortion_path = sweeps / "model_temperature.json", sweeps / "model_distortion.json"
    for path in (temperature_path, distortion_path):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such record (run make model-fits model-sweeps)")
    temperature = json.loads(temperature_path.read_text())
    distortion = json.loads(distortion_path.read_text())

    # Draw amplitude and angle scale against temperature
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    fits = []
    for supply, sweep in sorted(temperature["supplies"].items(), key=lambda item: float(item[0])):
        points = sweep["points"]
        if not points:
            raise MeasurementError(f"the temperature sweep at {supply} V has no points")
        temps = [point["temp"] for point in points]
        upper.plot(temps, [point["amplitude_v"] for point in points], label=f"{float(supply):g} V")
        lower.plot(temps, [100 * (point["angle_scale"] - 1) for point in points], label=f"{float(supply):g} V")
        fits.append(source_name(sweep["source"]))
    finish_axis(upper, ylabel="amplitude at +90 deg (V)")
    finish_axis(lower, "temperature (C)", "angle scale - 1 (%)", legend=False)
    save(figure, output / "datasheet_temperature.png")

    # Draw distortion against the triangle's peak
    figure, axis = plt.subplots(figsize=(6, 3.2))
    corners, under = [], []
    for corner in CORNERS:
        if corner not in distortion:
            raise MeasurementError(f"the distortion sweep has no {corner}")
        sweep = distortion[corner]
        axis.plot(sweep["peak_deg"], sweep["thd_db"], label=f"{corner}, {CORNER_TEMPERATURE[corner]} C")
        corners.append(source_name(sweep["source"]))
        under.append(set(sweep["under_limit_deg"]))
    axis.axhline(-50, color="k", linestyle="--", linewidth=0.8, label="-50 dB")
    finish_axis(axis, "triangle peak (deg)", "THD, harmonics 2 to 29 (dB)")
    save(figure, output / "datasheet_distortion.png")

    common = sorted(set.intersection(*under))
    if common:
        window = f"the triangle's peak must lie from {common[0]:g} to {common[-1]:g} deg"
    else:
        window = "no triangle peak of the sweep's grid reaches it"
    return MODEL_CURVES.format(temperature_fits="; ".join(fits), distortion_fits="; ".join(corners),
                               window=window, step=distortion_step(distortion))


def distortion_step(distortion):
    peaks = np.asarray(distortion["tt"]["peak_deg"], float)
    steps = np.diff(peaks)
    if len(steps) == 0 or np.any(steps <= 0):
        raise MeasurementError("the distortion sweep's peaks are not rising")
    return f"{steps.min():g}"


MODEL_CURVES = """\
Amplitude and angle scale against temperature at 3.0, 3.3 and 3.6 V (model, ``make model-sweeps``).
Each supply uses the model fitted at tt and that supply, with the temperature coefficients fitted at
tt from -40 to 125 C (fits: {temperature_fits}). Process corners are not swept here. The angle scale
is the four-term fit's, so it shows how far the network's own law departs from a sine of the input
angle as alpha moves with temperature.

.. image:: datasheet_temperature.png

Harmonic distortion of the output for a 10 kHz triangle against the triangle's peak angle (model,
``make model-sweeps``; fits: {distortion_fits}). The distortion is lowest where the triangle reaches
the network's 90 deg. For -50 dB at all three corners {window} (the sweep's grid is {step} deg), so
the triangle's amplitude must be set to 0.9 V peak differential with little tolerance.

.. image:: datasheet_distortion.png"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print("usage: python3 -m tidysine.datasheet SIGNOFF_RUN MODEL_SWEEPS OUTPUT [MADE_BY]", file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    try:
        write_datasheet(*argv)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
