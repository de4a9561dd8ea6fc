"""Behavioural model fit and its agreement with the transistors."""

import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .conformance import sweep_means
from .fit import MeasurementError, fit_sine, read_columns
from .fit import model as sine

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "tidysine.osdi"

NETWORK_SIZE = 6
VREF_NOMINAL = 1.2
DEG_PER_VOLT = 100.0
SPAN_DEG = 90.0
GRID_STEP_DEG = 0.5
LEAST_POINTS = 400
BOLTZMANN_OVER_Q = 8.617333262e-5
LOAD_OHMS = 10e3
LEAST_OUTPUT_OHMS = 0.01

TOP_COLUMNS = ["time", "angle", "pins", "vref", "vout", "fold", "string", "legs", "ivdd", "tail", "isense"]
LAW_COLUMNS = ["sweep", "angle", "pins", "vref", "vout", "ivdd"]
LEG_UNITS = 8
# Each fold draws I_E/2 for its replica and I_E/2 for each of its two sources
TAIL_BRANCHES = 3.0


@dataclass
class Parameters:
    alpha: float
    eb: float
    angle_scale: float
    angle_offset: float
    amplitude: float
    output_offset: float
    tfit: float
    input_resistance: float = 80e3
    vref_resistance: float = 700e3
    output_resistance: float = 20.0
    supply_current: float = 0.9e-3
    tail_supply_current: float = 0.45e-3

    def model_line(self, name="tsm"):
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} tidysine {values}"


# Equation A.9 for the six-position network, normalised by the Y network at 90 deg

def network_law(x_rad, alpha, size=NETWORK_SIZE):
    """Output of the network at angle x (rad), the odd collectors less the even, over the tail current."""
    x = np.asarray(x_rad, float)[..., np.newaxis]
    alpha = np.asarray(alpha, float)[..., np.newaxis]
    n = np.arange(1, size + 1)
    exponent = alpha * (n - 1) * ((size - n) / 2.0 + x / math.pi)
    exponent = exponent - exponent.max(axis=-1, keepdims=True)
    weight = np.exp(exponent)
    sign = np.where(n % 2 == 0, 1.0, -1.0)
    return (weight * sign).sum(axis=-1) / weight.sum(axis=-1)


def network_angle_deg(angle_deg, vref, angle_scale, angle_offset):
    return angle_scale * np.asarray(angle_deg, float) * VREF_NOMINAL / np.asarray(vref, float) + angle_offset


def transfer(angle_deg, vref, alpha, angle_scale, angle_offset, amplitude, output_offset):
    """Differential output of the model for the pin angle (deg) and the VREF pin voltage.

    alpha is E_B/V_T at the nominal VREF; E_B = VREF/16, so the law takes alpha VREF/VREF_NOMINAL.
    """
    x = np.radians(network_angle_deg(angle_deg, vref, angle_scale, angle_offset))
    alpha = alpha * np.asarray(vref, float) / VREF_NOMINAL
    shape = network_law(x, alpha) / network_law(math.pi / 2, alpha)
    return amplitude * np.asarray(vref, float) / VREF_NOMINAL * shape + output_offset


def string_voltage(angle_deg, vref, eb, angle_scale, angle_offset, size=NETWORK_SIZE):
    """XL less XR, which falls by (N - 1) E_B for each 180 deg of network angle."""
    x = network_angle_deg(angle_deg, vref, angle_scale, angle_offset)
    return -(size - 1) * eb * np.asarray(vref, float) / VREF_NOMINAL * x / 180.0


# Block fit

def fit_blocks(angle_deg, vref, fold, string, temperature_c):
    """Fit alpha, the angle scale and offset, the amplitude and the offset to the fold output, then E_B
    to the string ends against the fitted network angle."""
    angle_deg, vref, fold, string = (np.asarray(values, float) for values in (angle_deg, vref, fold, string))
    if not (len(angle_deg) == len(vref) == len(fold) == len(string)) or len(angle_deg) < 20:
        raise MeasurementError("the block sweep is too short or its columns differ in length")
    if angle_deg.min() > -SPAN_DEG or angle_deg.max() < SPAN_DEG:
        raise MeasurementError(f"the block sweep covers {angle_deg.min():.1f} to {angle_deg.max():.1f} deg, "
                               f"not +-{SPAN_DEG:g}")
    if np.any(vref < 0.5 * VREF_NOMINAL):
        raise MeasurementError(f"VREF reads {vref.min():.3f} V in the block sweep")

    # Start from the projection on a sine and alpha near E_B/V_T
    basis = np.sin(np.radians(angle_deg))
    amplitude = float(np.dot(fold - fold.mean(), basis) / np.dot(basis, basis))
    if amplitude <= 1e-3 * (1 + np.max(np.abs(fold))):
        raise MeasurementError(f"the fold output does not rise with the angle (projected amplitude {amplitude:.4g} V)")
    thermal = BOLTZMANN_OVER_Q * (temperature_c + 273.15)
    start = [0.075 / thermal, 1.0, 0.0, amplitude, float(fold.mean())]
    lower = [0.3, 0.5, -30.0, 0.1 * amplitude, -abs(amplitude)]
    upper = [20.0, 2.0, 30.0, 10.0 * amplitude, abs(amplitude)]

    def residual(p):
        return transfer(angle_deg, vref, *p) - fold

    result = least_squares(residual, start, bounds=(lower, upper), x_scale=[0.1, 0.01, 0.1, 0.01, 0.001],
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=5000)
    if not result.success:
        raise MeasurementError(f"the block fit did not converge: {result.message}")
    alpha, angle_scale, angle_offset, amplitude, output_offset = result.x
    if np.any(np.isclose(result.x, lower, rtol=1e-6)) or np.any(np.isclose(result.x, upper, rtol=1e-6)):
        raise MeasurementError(f"the block fit ended on a bound: {result.x}")

    # Take E_B from the string ends
    unit = string_voltage(angle_deg, vref, 1.0, angle_scale, angle_offset)
    eb = float(np.dot(unit, string) / np.dot(unit, unit))
    if eb <= 0:
        raise MeasurementError(f"the string ends move the wrong way with the angle (E_B {eb:.4g} V)")
    return Parameters(float(alpha), eb, float(angle_scale), float(angle_offset), float(amplitude),
                      float(output_offset), float(temperature_c))


# Conformance curves

def conformance_curve(angle_deg, volts, span_deg=SPAN_DEG):
    """The error after the four-term fit over +-span_deg, % of the fitted amplitude, and the fit."""
    fit = fit_sine(angle_deg, volts, span_deg)
    inside = np.abs(np.asarray(angle_deg)) <= span_deg + 1e-9
    x = np.asarray(angle_deg, float)[inside]
    error = np.asarray(volts, float)[inside] - sine((fit.scale, fit.angle_offset_deg, fit.amplitude_v, fit.offset_v), x)
    return x, 100.0 * error / fit.amplitude_v, fit


def agreement(angle_deg, transistors, model):
    """Largest difference between the two conformance curves over +-90 deg, % of amplitude."""
    x, transistor_curve, transistor_fit = conformance_curve(angle_deg, transistors)
    _, model_curve, model_fit = conformance_curve(angle_deg, model)
    worst = int(np.argmax(np.abs(model_curve - transistor_curve)))
    return {
        "agreement_pct": float(abs(model_curve[worst] - transistor_curve[worst])),
        "agreement_at_deg": float(x[worst]),
        "transistor_conformance_pct": transistor_fit.conformance_pct,
        "model_conformance_pct": model_fit.conformance_pct,
    }


# Records

def source_load(pin, source, source_ohms=1e3):
    """The load that divides the source down to the pin through the bench's 1 kOhm."""
    pin, source = np.broadcast_arrays(np.asarray(pin, float), np.asarray(source, float))
    ratio = float(np.dot(pin, source) / np.dot(source, source))
    if not 0.5 < ratio < 1.0:
        raise MeasurementError(f"the pins carry {ratio:.4f} of the source")
    return source_ohms * ratio / (1.0 - ratio)


def output_load(fold, vout, load_ohms=LOAD_OHMS):
    """The output resistance a side that gives the buffers' gain from the fold output into the load."""
    basis = np.column_stack([fold, np.ones_like(fold)])
    gain = float(np.linalg.lstsq(basis, vout, rcond=None)[0][0])
    if not 0.5 < gain < 1.5:
        raise MeasurementError(f"the buffers' gain reads {gain:.4f}")
    return max(load_ohms * (1.0 / gain - 1.0) / 2.0, LEAST_OUTPUT_OHMS)


def read_record(path, names, least=LEAST_POINTS):
    return dict(zip(names, read_columns(path, len(names), least=least)))


def measure(top_path, law_path=None, temperature_c=27.0):
    """Figures of the transistor record, and with the model's record, their agreement."""
    top = read_record(top_path, TOP_COLUMNS)
    grid, (pins, vref, vout, fold, string, legs), differences = sweep_means(
        top["time"], top["angle"], [top[name] for name in ("pins", "vref", "vout", "fold", "string", "legs")],
        GRID_STEP_DEG)
    parameters = fit_blocks(DEG_PER_VOLT * pins, vref, fold, string, temperature_c)

    # Match the model's pin loads to the circuit's, as the bench drives both through 1 kOhm and loads
    # them with 10 kOhm
    parameters.input_resistance = source_load(DEG_PER_VOLT * pins, grid)
    parameters.vref_resistance = source_load(vref, VREF_NOMINAL)
    parameters.output_resistance = output_load(fold, vout)

    # Split the supply current into a fixed share and the share that follows I_E
    supply = -float(np.mean(top["ivdd"]))
    tail = float(np.mean(top["tail"] * top["isense"]))
    if not 0 < TAIL_BRANCHES * tail < supply:
        raise MeasurementError(f"the tail current ({1e6 * tail:.4g} uA) does not fit the supply current "
                               f"({1e3 * supply:.4g} mA)")
    parameters.tail_supply_current = TAIL_BRANCHES * tail
    parameters.supply_current = supply - parameters.tail_supply_current

    # Compare the fitted law with the fold output
    fold_model = transfer(DEG_PER_VOLT * pins, vref, parameters.alpha, parameters.angle_scale,
                          parameters.angle_offset, parameters.amplitude, parameters.output_offset)
    results = {
        "block_fit_error_pct": float(100 * np.max(np.abs(fold_model - fold)) / parameters.amplitude),
        "eb_ru_v": float(np.mean(legs * VREF_NOMINAL / vref)) / LEG_UNITS,
        "tail_ua": 1e6 * tail,
        "transistor_supply_ma": 1e3 * supply,
        "transfer_amplitude_v": float(np.interp(90.0, grid, vout)),
        "sweep_difference_pct": float(100 * np.max(np.abs(differences[2])) / parameters.amplitude),
    }
    if law_path is not None:
        law = read_record(law_path, LAW_COLUMNS)
        law_grid, (law_vout,), _ = sweep_means(law["sweep"], law["angle"], [law["vout"]], GRID_STEP_DEG)
        if not np.allclose(law_grid, grid):
            raise MeasurementError("the model's sweep does not match the transistors'")
        results |= agreement(grid, vout, law_vout)
        results["model_supply_ma"] = -1e3 * float(np.mean(law["ivdd"]))
    return parameters, results


# Decks

def cell_names(netlist):
    return {match.group(1).lower() for match in
            re.finditer(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace"), re.M | re.I)}


def expand(path, skip_cells, seen=None):
    """The deck's lines with its includes read in, less the subcircuits that the sign-off netlist holds."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise MeasurementError(f"{path}: included twice")
    seen.add(path)
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            lines += expand(path.parent / words[1].strip("'\""), skip_cells, seen)
        elif keyword == ".subckt" and words[1].lower() in skip_cells:
            skipping = True
        elif keyword == ".ends" and skipping:
            skipping = False
        elif keyword in (".lib", ".end") or skipping:
            continue
        else:
            lines.append(line)
    return lines


def corner_lines(header):
    """The header's temperature, parameters and options, without the kit's model libraries."""
    keep = (".temp", ".param", ".option", ".options")
    return [line for line in Path(header).read_text().splitlines() if line.split()[:1] and line.split()[0].lower() in keep]


def write_spiceinit(folder, kit=True):
    """Write the start-up file that loads the kit's compiled models and the behavioural model.

    The kit is named here rather than taken from PDK, which may name another kit in the shell.
    """
    models = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    names = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi") if kit else ()
    osdi = [models / name for name in names] + [OSDI]
    missing = [str(path) for path in osdi if not path.is_file()]
    if missing:
        raise MeasurementError(f"missing compiled models: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck, record):
    """Run one deck in batch mode; fail unless it exits cleanly and writes its record."""
    folder = Path(folder)
    (folder / record).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")
    began = time.monotonic()
    try:
        status = subprocess.run(["ngspice", "-b", "-o", log.name, Path(deck).name], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on the path") from None
    seconds = time.monotonic() - began
    text = log.read_text(errors="replace") if log.is_file() else ""
    fatal = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if status != 0 or fatal or not (folder / record).is_file():
        detail = fatal[0] if fatal else f"exit status {status}"
        raise MeasurementError(f"{deck}: the simulation failed ({detail}); log in {log}")
    return seconds


def law_deck(folder, header, parameters):
    folder = Path(folder)
    (folder / "model_params.inc").write_text(parameters.model_line() + "\n")
    testbench = f".include '{BENCHES / 'model_testbench.inc'}'"
    lines = [testbench if line.strip() == ".include model_testbench.inc" else line
             for line in (BENCHES / "model_law.sp").read_text().splitlines()]
    deck = [lines[0]] + corner_lines(header) + lines[1:]
    (folder / "model_law.sp").write_text("\n".join(deck) + "\n")
    return folder / "model_law.sp"


def top_deck(folder, header, netlist):
    lines = expand(BENCHES / "model_top.sp", cell_names(netlist))
    deck = [lines[0], f".include '{header}'", f".include '{netlist}'"] + lines[1:] + [".end"]
    path = Path(folder) / "model_top.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def provenance():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        return "unknown"
    return f"{commit}{' with local changes' if dirty else ''}" if commit else "unknown"


def bench(folder, header, netlist, corner, temperature_c, vdd):
    """Simulate the transistors and the model at one corner, print the figures and keep the parameters."""
    folder = Path(folder)
    write_spiceinit(folder)

    # Sweep the transistors
    print(f"model: {corner}: simulating the analog top over +-100 deg")
    seconds = run_ngspice(folder, top_deck(folder, header, netlist), "model_top.txt")
    print(f"model: {corner}: transistor sweep took {seconds:.0f} s")

    # Fit the model to the blocks, then sweep it
    parameters, _ = measure(folder / "model_top.txt", temperature_c=temperature_c)
    print(f"model: {corner}: fitted {parameters.model_line()}")
    model_seconds = run_ngspice(folder, law_deck(folder, header, parameters), "model_law.txt")
    parameters, results = measure(folder / "model_top.txt", folder / "model_law.txt", temperature_c)

    # Keep the parameters for the long sweeps
    record = {"corner": corner, "temp": temperature_c, "vdd": vdd, "commit": provenance(),
              "parameters": asdict(parameters), "figures": results}
    (folder / "model_params.json").write_text(json.dumps(record, indent=2) + "\n")
    for name, value in list(asdict(parameters).items()) + list(results.items()):
        print(f"{name} = {value:.6g}")
    print(f"transistor_seconds = {seconds:.1f}")
    print(f"model_seconds = {model_seconds:.2f}")
    return 0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            # Refit a kept record: python3 -m tidysine.model TOP_RECORD [LAW_RECORD] [TEMP]
            temperature = float(argv[2]) if len(argv) > 2 else 27.0
            parameters, results = measure(argv[0], argv[1] if len(argv) > 1 else None, temperature)
            for name, value in list(asdict(parameters).items()) + list(results.items()):
                print(f"{name} = {value:.6g}")
            return 0
        return bench(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                     environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_TEMP")),
                     float(environment("SIGNOFF_VDD")))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
