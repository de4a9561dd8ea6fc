"""Long sweeps of the behavioural model, from the parameters that the model bench fitted."""

import argparse
import json
import sys
from dataclasses import asdict, fields
from pathlib import Path

import numpy as np

from .fit import MeasurementError, fit_sine, read_columns, zero_crossing_deg
from .model import BENCHES, ROOT, Parameters, conformance_curve, run_ngspice, write_spiceinit
from .toptran import thd_db

CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLIES = (3.0, 3.3, 3.6)
VDDD = {3.0: 1.08, 3.3: 1.2, 3.6: 1.32}
TEMPERATURES = np.arange(-40.0, 125.1, 5.0)
TRIANGLE_DEG = np.arange(80.0, 100.01, 0.5)
FINE_STEP_DEG = 0.05
TRIANGLE_HZ = 10e3

# Limits of the specification that the model's figures are held to
CONFORMANCE_MAX_PCT = 1.5
AMPLITUDE_RANGE_V = (0.97, 1.03)
ANGLE_SCALE_MAX_PCT = 1.0
THD_MAX_DB = -50.0

# Make target of each sweep, named in its outputs
MAKE_TARGETS = {"fits": "model-fit-table", "conformance": "model-conformance", "temperature": "model-temperature",
                "distortion": "model-distortion", "coefficients": "model-coefficients"}

TESTBENCH = BENCHES / "model_testbench.inc"

DECK_HEAD = """tidysine model sweep: {title}
.temp {temp}
.param vdd={vdd}
.param vddd={vddd}
{model_line}
.include '{testbench}'
"""

DC_TAIL = """vangle angle 0 0

.control
set wr_singlescale
dc vangle -1.0 1.0 {step}
wrdata {record} v(angle) v(outp)-v(outn)
.endc
.end
"""

TRAN_TAIL = """* Triangle of {peak:g} deg peak at {hz:g} Hz, starting at its zero crossing
vangle angle 0 pwl(0 0 {quarter} {volts} {three_quarters} {minus} {period} 0 {five_quarters} {volts} {seven_quarters} {minus} {two_periods} 0)

.control
set wr_singlescale
tran {step} {two_periods} 0 {step}
wrdata {record} v(angle) v(outp)-v(outn)
.endc
.end
"""


def load_parameters(path):
    """The parameters that one model bench run kept, with where they came from."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no parameters; run the model bench first")
    try:
        record = json.loads(path.read_text())
        parameters = Parameters(**{field.name: float(record["parameters"][field.name]) for field in fields(Parameters)})
        source = {key: record[key] for key in ("corner", "temp", "vdd", "commit")}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: garbled parameter file ({error})") from None
    source["file"] = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
    return parameters, source, record.get("figures", {})


def model_line(parameters, extra=None):
    line = parameters.model_line()
    for name, value in (extra or {}).items():
        line += f" {name}={value:.9g}"
    return line


def run_dc(folder, name, parameters, temp, vdd, step_deg, extra=None):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK_HEAD.format(title=name, temp=temp, vdd=vdd, vddd=VDDD[vdd],
                                     model_line=model_line(parameters, extra), testbench=TESTBENCH)
                    + DC_TAIL.format(step=step_deg / 100.0, record=f"{name}.txt"))
    run_ngspice(folder, deck.name, f"{name}.txt")
    angle, vout = read_columns(folder / f"{name}.txt", 3)[1:]
    return 100.0 * angle, vout


def run_triangle(folder, name, parameters, temp, vdd, peak_deg):
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / TRIANGLE_HZ
    volts = peak_deg / 100.0
    deck = folder / f"{name}.sp"
    deck.write_text(DECK_HEAD.format(title=name, temp=temp, vdd=vdd, vddd=VDDD[vdd],
                                     model_line=model_line(parameters), testbench=TESTBENCH)
                    + TRAN_TAIL.format(peak=peak_deg, hz=TRIANGLE_HZ, volts=volts, minus=-volts,
                                       quarter=period / 4, three_quarters=3 * period / 4, period=period,
                                       five_quarters=5 * period / 4, seven_quarters=7 * period / 4,
                                       two_periods=2 * period, step=period / 2000, record=f"{name}.txt"))
    run_ngspice(folder, deck.name, f"{name}.txt")
    time, _, vout = read_columns(folder / f"{name}.txt", 3)
    return thd_db(time, vout, period, 2 * period, samples=2048)


def transfer_figures(angle, vout):
    _, curve, fit = conformance_curve(angle, vout)
    return {
        "conformance_pct": fit.conformance_pct,
        "amplitude_v": float(np.interp(90.0, angle, vout)),
        "angle_scale": fit.scale,
        "angle_scale_error_pct": 100.0 * abs(fit.scale - 1.0),
        "zero_cross_deg": zero_crossing_deg(angle, vout),
    }


def limit_misses(figures):
    """The figures of a transfer that miss the specification's limits."""
    misses = []
    if not figures["conformance_pct"] <= CONFORMANCE_MAX_PCT:
        misses.append("conformance")
    if not AMPLITUDE_RANGE_V[0] <= figures["amplitude_v"] <= AMPLITUDE_RANGE_V[1]:
        misses.append("amplitude")
    if not figures["angle_scale_error_pct"] <= ANGLE_SCALE_MAX_PCT:
        misses.append("angle scale")
    return misses


def source_text(source):
    return f"``{source['file']}`` (corner {source['corner']}, {source['vdd']:g} V, {source['temp']:g} C, commit {source['commit']})"


def spans(peaks, step=0.5):
    """Runs of neighbouring grid values as text, such as '88.5 to 91 deg'."""
    if not peaks:
        return "none"
    runs, first, last = [], peaks[0], peaks[0]
    for peak in peaks[1:]:
        if peak - last > step + 1e-9:
            runs.append((first, last))
            first = peak
        last = peak
    runs.append((first, last))
    return ", ".join(f"{a:g} deg" if a == b else f"{a:g} to {b:g} deg" for a, b in runs)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def generator(sweep):
    return f"python3 -m tidysine.model_sweeps {sweep} (make {MAKE_TARGETS[sweep]})"


def write_outputs(out, name, sweep, record, table, sources):
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.json").write_text(json.dumps({"generated_by": generator(sweep)} | record, indent=1) + "\n")
    notes = "".join(f"Parameters: {source_text(source)}.\n\n" for source in sources)
    (out / f"{name}.rst").write_text(f".. Generated by {generator(sweep)}; do not edit.\n\n" + notes + table)
    print(f"model sweeps: wrote {out / name}.json and {out / name}.rst")


def bench_figure(figures, name, source):
    """A figure that the model bench kept, which must be a finite number."""
    try:
        value = float(figures[name])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{source['file']}: no usable {name} among the bench's figures") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{source['file']}: {name} is {value}")
    return value


# Fitted parameters

def fit_table(parameter_files, out):
    record, rows, sources = {}, [], []
    for name, path in parameter_files.items():
        parameters, source, figures = load_parameters(path)
        conformance = bench_figure(figures, "transistor_conformance_pct", source)
        agreement = bench_figure(figures, "agreement_pct", source)
        sources.append(source)
        record[name] = {"source": source, "parameters": asdict(parameters), "figures": figures}
        rows.append([f"``{name}``", f"{parameters.alpha:.4f}", f"{1e3 * parameters.eb:.2f} mV", f"{parameters.angle_scale:.5f}",
                     f"{parameters.angle_offset:.4f} deg", f"{parameters.amplitude:.4f} V",
                     f"{1e3 * parameters.output_offset:.3f} mV",
                     f"{conformance:.4f} %", f"{agreement:.4f} %"])
    table = rst_table(["Fit", "alpha", "eb", "angle_scale", "angle_offset", "amplitude", "output_offset",
                       "Transistor conformance", "agreement_pct"], rows)
    write_outputs(out, "model_fits", "fits", record, table, sources)


# Conformance in fine steps

def conformance_sweep(parameter_files, work, out):
    rows, record, sources = [], {}, []
    for corner, path in parameter_files.items():
        parameters, source, bench = load_parameters(path)
        transistors = bench_figure(bench, "transistor_conformance_pct", source)
        sources.append(source)
        print(f"model sweeps: conformance at {corner} in {FINE_STEP_DEG} deg steps")
        angle, vout = run_dc(work / "conformance", f"conformance_{corner}", parameters, parameters.tfit,
                             source["vdd"], FINE_STEP_DEG)
        inside, curve, fit = conformance_curve(angle, vout)
        figures = transfer_figures(angle, vout)
        worst = float(inside[int(np.argmax(np.abs(curve)))])
        misses = limit_misses(figures)
        record[corner] = {"source": source, "figures": figures, "worst_deg": worst, "misses": misses,
                          "bench_transistor_conformance_pct": transistors,
                          "curve": {"angle_deg": inside.round(3).tolist(), "error_pct": curve.round(6).tolist()}}
        rows.append([corner, f"{figures['conformance_pct']:.4f} %", f"{worst:.2f} deg", f"{transistors:.4f} %",
                     f"{figures['amplitude_v']:.4f} V", f"{figures['angle_scale_error_pct']:.3f} %",
                     ", ".join(misses) or "none"])
    table = rst_table(["Corner", "Model conformance, 0.05 deg steps", "Largest error at",
                       "Transistors, 0.5 deg steps (model bench)", "Amplitude at +90 deg", "Angle scale error",
                       "Misses"], rows)
    write_outputs(out, "model_conformance", "conformance", record, table, sources)


# Temperature and supply

def temperature_sweep(parameter_files, work, out, tc_file=None):
    extra = {}
    if tc_file:
        extra = {key: float(value) for key, value in json.loads(Path(tc_file).read_text())["coefficients"].items()}
    record, rows, sources = {"coefficients": extra, "supplies": {}}, [], []
    for vdd, path in parameter_files.items():
        parameters, source, _ = load_parameters(path)
        sources.append(source)
        print(f"model sweeps: {TEMPERATURES[0]:g} to {TEMPERATURES[-1]:g} C at {vdd:g} V")
        points = []
        for temp in TEMPERATURES:
            angle, vout = run_dc(work / "temperature", f"temp_{vdd:g}_{temp:g}", parameters, temp, vdd, 0.5, extra)
            figures = transfer_figures(angle, vout)
            misses = limit_misses(figures)
            points.append({"temp": float(temp), **figures, "misses": misses})
        record["supplies"][f"{vdd:g}"] = {"source": source, "points": points}
        for name, label, unit, digits, miss in (("conformance_pct", "Conformance", "%", 4, "conformance"),
                                                ("amplitude_v", "Amplitude at +90 deg", "V", 4, "amplitude"),
                                                ("angle_scale_error_pct", "Angle scale error", "%", 3, "angle scale")):
            values = np.array([point[name] for point in points])
            worst = points[int(np.argmax(np.abs(values - 1.0) if name == "amplitude_v" else values))]
            missed = [f"{point['temp']:g} C" for point in points if miss in point["misses"]]
            rows.append([f"{vdd:g} V", label, f"{values.min():.{digits}f} to {values.max():.{digits}f} {unit}",
                         f"{worst['temp']:g} C", ", ".join(missed) or "none"])
    table = rst_table(["Supply", "Figure", "Range over -40 to 125 C", "Worst at", "Misses"], rows)
    write_outputs(out, "model_temperature", "temperature", record, table, sources)


# Distortion against the triangle's amplitude

def distortion_sweep(parameter_files, work, out):
    record, rows, sources = {}, [], []
    for corner, path in parameter_files.items():
        parameters, source, _ = load_parameters(path)
        sources.append(source)
        print(f"model sweeps: distortion at {corner}, triangles of {TRIANGLE_DEG[0]:g} to {TRIANGLE_DEG[-1]:g} deg")
        values = [run_triangle(work / "distortion", f"thd_{corner}_{peak:g}", parameters, parameters.tfit,
                               source["vdd"], peak) for peak in TRIANGLE_DEG]
        best = int(np.argmin(values))
        under = [peak for peak, value in zip(TRIANGLE_DEG, values) if value <= THD_MAX_DB]
        record[corner] = {"source": source, "peak_deg": TRIANGLE_DEG.tolist(), "thd_db": values,
                          "under_limit_deg": under}
        at = dict(zip(TRIANGLE_DEG, values))
        rows.append([corner] + [f"{at[peak]:.1f} dB" for peak in (80.0, 85.0, 90.0, 95.0, 100.0)]
                    + [f"{values[best]:.1f} dB at {TRIANGLE_DEG[best]:g} deg", spans(under)])
    table = rst_table(["Corner", "80 deg", "85 deg", "90 deg", "95 deg", "100 deg", "Lowest",
                       f"At most {THD_MAX_DB:g} dB"], rows)
    write_outputs(out, "model_distortion", "distortion", record, table, sources)


# Temperature coefficients from extra block runs

def fit_coefficients(reference, others, out):
    """Fit tc_angle_scale and tc_amplitude, linear in temperature about the reference fit, and tc_alpha and
    tc2_alpha, which correct alpha's 1/T law."""
    base, source, _ = load_parameters(reference)
    temps, scales, amplitudes, alphas, sources = [], [], [], [], [source]
    for path in others:
        parameters, other, _ = load_parameters(path)
        sources.append(other)
        temps.append(parameters.tfit - base.tfit)
        scales.append(parameters.angle_scale / base.angle_scale - 1.0)
        amplitudes.append(parameters.amplitude / base.amplitude - 1.0)
        alphas.append(parameters.alpha / (base.alpha * (base.tfit + 273.15) / (parameters.tfit + 273.15)) - 1.0)
    temps = np.array(temps)
    coefficients = {"tc_angle_scale": float(np.dot(temps, scales) / np.dot(temps, temps)),
                    "tc_amplitude": float(np.dot(temps, amplitudes) / np.dot(temps, temps))}

    # Correct alpha's 1/T law by a quadratic through the fits, or a line through one
    powers = np.column_stack([temps, temps ** 2])[:, :min(2, len(temps))]
    alpha_terms = np.linalg.lstsq(powers, np.array(alphas), rcond=None)[0]
    coefficients["tc_alpha"] = float(alpha_terms[0])
    coefficients["tc2_alpha"] = float(alpha_terms[1]) if len(alpha_terms) > 1 else 0.0
    record = {"reference": source, "others": sources[1:], "coefficients": coefficients,
              "alpha_against_inverse_t_pct": [100 * value for value in alphas]}
    rows = [[f"{other['temp']:g} C", f"{100 * alpha:+.2f} %", f"{100 * scale:+.3f} %", f"{100 * amplitude:+.3f} %"]
            for other, alpha, scale, amplitude in zip(sources[1:], alphas, scales, amplitudes)]
    table = rst_table(["Block fit at", "Alpha against 1/T from 27 C", "Angle scale against 27 C",
                       "Amplitude against 27 C"], rows)
    table += "\n" + rst_table(["Coefficient", "Value"], [[f"``{name}``", f"{value:.4g} /K" if name[2] != "2"
                                                           else f"{value:.4g} /K^2"] for name, value in coefficients.items()])
    write_outputs(out, "model_coefficients", "coefficients", record, table, sources)
    for name, value in coefficients.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidysine.model_sweeps")
    parser.add_argument("sweep", choices=["fits", "conformance", "temperature", "distortion", "coefficients"])
    parser.add_argument("parameters", nargs="+", help="NAME=model_params.json of a model bench run")
    parser.add_argument("--work", default="build/model/sweeps", help="folder for the decks and logs")
    parser.add_argument("--out", default="doc/model", help="folder for the records and tables")
    parser.add_argument("--coefficients", help="model_coefficients.json to apply in the temperature sweep")
    args = parser.parse_args(argv)
    try:
        files = dict(item.split("=", 1) for item in args.parameters)
        work, out = Path(args.work).resolve(), Path(args.out)
        work.mkdir(parents=True, exist_ok=True)
        for folder in ("conformance", "temperature", "distortion"):
            (work / folder).mkdir(exist_ok=True)
            write_spiceinit(work / folder, kit=False)
        if args.sweep == "fits":
            fit_table(files, out)
        elif args.sweep == "conformance":
            conformance_sweep(files, work, out)
        elif args.sweep == "temperature":
            temperature_sweep({float(key): value for key, value in files.items()}, work, out, args.coefficients)
        elif args.sweep == "distortion":
            distortion_sweep(files, work, out)
        else:
            fit_coefficients(files.pop("reference"), list(files.values()), out)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
