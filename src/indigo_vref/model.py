# ==============================================================================
# model.py    Model parameters from block runs
# ==============================================================================

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from indigo_vref.trim import NUMBER

TREF = 27.0
VDD_REF = 1.2
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5

TEMPS = (-40.0, -15.0, 10.0, 27.0, 50.0, 75.0, 100.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
CODES = (0, 8, 16, 24, 31)
BIT_CODES = (1, 2, 4, 8, 16)
LADDER_CODES = (0,) + BIT_CODES + (31,)


class ModelError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def read_table(path, columns, sweep=None):
    """Rows of a wrdata file whose header names the given columns.

    With sweep = (start, stop, step) given, the first column must run from
    start to stop in steps of step with no point missing.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing run output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ModelError(f"{path} is empty")
    header, body = lines[0], lines[1:]
    if len(header) != columns:
        raise ModelError(f"{path}: header has {len(header)} columns, not {columns}")
    rows = []
    for number, fields in enumerate(body, start=2):
        if len(fields) != columns:
            raise ModelError(f"{path} line {number}: {len(fields)} fields, not {columns}")
        if not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ModelError(f"{path} line {number} is garbled: {' '.join(fields)}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path} line {number} is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{path} holds fewer than two points")
    if sweep is not None:
        check_sweep(path, [row[0] for row in rows], *sweep)
    return rows


def check_sweep(path, values, start, stop, step):
    tolerance = 0.01 * abs(step)
    if abs(values[0] - start) > tolerance:
        raise ModelError(f"{path} starts at {values[0]:.6g}, not {start:.6g}")
    if abs(values[-1] - stop) > abs(step) + tolerance:
        raise ModelError(f"{path} ends at {values[-1]:.6g}, short of {stop:.6g}")
    for earlier, later in zip(values, values[1:]):
        if abs(later - earlier - step) > tolerance:
            raise ModelError(f"{path} jumps from {earlier:.6g} to {later:.6g}, "
                             f"not by {step:.6g}")


def read_printed(text, name):
    """The one value printed as 'name = number' in an ngspice log."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", re.IGNORECASE)
    found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not found:
        raise ModelError(f"{name} is missing from the ngspice output")
    if len(found) > 1:
        raise ModelError(f"{name} is printed {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise ModelError(f"{name} is garbled: {found[0]!r}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


@dataclass(frozen=True)
class CoreUnits:
    r0: int
    r1: int
    tap: float
    width: str
    length: str


def core_units(text):
    """Unit counts of R0 and R1A, the tap and the unit size, from vref_core.spice."""
    unit = re.compile(r"^X(R0|R1A)_(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)\s*$",
                      re.IGNORECASE)
    counts = {"R0": 0, "R1A": 0}
    sizes, above_tap = set(), None
    for line in text.splitlines():
        match = unit.match(line.strip())
        if not match:
            continue
        group, index, _, lower, width, length = match.groups()
        counts[group.upper()] += 1
        sizes.add((width, length))
        if group.upper() == "R1A" and lower.upper() == "TA":
            above_tap = int(index)
    if not counts["R0"] or not counts["R1A"]:
        raise ModelError("no R0 or R1A units in the core netlist")
    if len(sizes) != 1:
        raise ModelError(f"core units differ in size: {sorted(sizes)}")
    if above_tap is None:
        raise ModelError("no R1A unit ends at TA")
    width, length = sizes.pop()
    return CoreUnits(counts["R0"], counts["R1A"], (counts["R1A"] - above_tap) / counts["R1A"],
                     width, length)


# ------------------------------------------------------------------------------
# Numerics
# ------------------------------------------------------------------------------

def crossing(xs, ys, target, rising=None):
    """x where y crosses target, by linear interpolation; exactly one crossing.

    With rising set, only crossings where y rises (True) or falls (False) count.
    """
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("a crossing needs two or more points of x and y")
    found = []
    for index in range(len(xs) - 1):
        low, high = ys[index] - target, ys[index + 1] - target
        if rising is not None and (high > low) != rising:
            continue
        if low == 0.0:
            found.append(xs[index])
        elif low * high < 0.0 or high == 0.0 and index == len(xs) - 2:
            share = low / (low - high)
            found.append(xs[index] + share * (xs[index + 1] - xs[index]))
    if not found:
        raise ModelError(f"no crossing of {target:.6g} between {min(ys):.6g} and {max(ys):.6g}")
    if len(found) > 1:
        raise ModelError(f"{len(found)} crossings of {target:.6g}, expected one")
    return found[0]


def interpolate(xs, ys, x):
    """y at x by linear interpolation inside the points, which rise in x."""
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise ModelError("interpolation needs rising x")
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{x:.6g} lies outside {xs[0]:.6g} to {xs[-1]:.6g}")
    for index in range(len(xs) - 1):
        if x <= xs[index + 1]:
            share = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + share * (ys[index + 1] - ys[index])
    return ys[-1]


def least_squares(rows, values):
    """Coefficients c minimising |A c - v|, by the normal equations."""
    if len(rows) != len(values) or not rows:
        raise ModelError("least squares needs one value a row")
    size = len(rows[0])
    if len(rows) < size:
        raise ModelError(f"{len(rows)} points cannot fit {size} coefficients")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]

    # Gaussian elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        scale = max(abs(value) for value in matrix[column]) or 1.0
        if abs(matrix[pivot][column]) < 1e-12 * scale:
            raise ModelError("the fit is singular: the points do not separate the coefficients")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for index in range(column + 1, size):
            factor = matrix[index][column] / matrix[column][column]
            for other in range(column, size):
                matrix[index][other] -= factor * matrix[column][other]
            vector[index] -= factor * vector[column]
    result = [0.0] * size
    for index in reversed(range(size)):
        rest = sum(matrix[index][other] * result[other] for other in range(index + 1, size))
        result[index] = (vector[index] - rest) / matrix[index][index]
    return result


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit_resistor(temps, values):
    """R at TREF and its tc1, tc2 from R over temperature."""
    rows = [[1.0, temp - TREF, (temp - TREF) ** 2] for temp in temps]
    base, linear, square = least_squares(rows, values)
    return base, linear / base, square / base


def fit_vbe(temps, values):
    """vbe, vgap, xti of Vbe(T) = vgap - (vgap - vbe) T/Tref - xti UT ln(T/Tref)."""
    rows = []
    for temp in temps:
        ratio = (temp + KELVIN) / (TREF + KELVIN)
        rows.append([ratio, 1.0 - ratio, -thermal_voltage(temp) * math.log(ratio)])
    vbe, vgap, xti = least_squares(rows, values)
    return vbe, vgap, xti


def fit_dvbe(temps, values):
    """ndvbe and ndvbe_tc of dVbe = (ndvbe + ndvbe_tc dT) UT ln 8."""
    rows, scaled = [], []
    for temp, value in zip(temps, values):
        rows.append([1.0, temp - TREF])
        scaled.append(value / (thermal_voltage(temp) * math.log(8.0)))
    return tuple(least_squares(rows, scaled))


def fit_drift(points):
    """c0, c1, c2, c3 of y = c0 + c1 dT + c2 dT^2 + c3 dVDD over (temp, vdd, y)."""
    rows = [[1.0, temp - TREF, (temp - TREF) ** 2, vdd - VDD_REF] for temp, vdd, _ in points]
    return tuple(least_squares(rows, [value for _, _, value in points]))


def fit_relative(points):
    """y0 and the relative coefficients of y = y0 (1 + a dT + b dT^2 + c dVDD)."""
    base, linear, square, line = fit_drift(points)
    if base == 0.0:
        raise ModelError("the fitted value at the reference point is zero")
    return base, linear / base, square / base, line / base


def core_point(rows, delta):
    """Leg current, VA, taps and start-up supply current where VB - VA = delta."""
    current = crossing([row[0] for row in rows], [row[2] - row[1] for row in rows], delta,
                       rising=True)
    xs = [row[0] for row in rows]
    return {"i": current,
            "va": interpolate(xs, [row[1] for row in rows], current),
            "vb": interpolate(xs, [row[2] for row in rows], current),
            "ta": interpolate(xs, [row[3] for row in rows], current),
            "tb": interpolate(xs, [row[4] for row in rows], current),
            "idd": -interpolate(xs, [row[5] for row in rows], current)}


def output_ratio(spans, ratios):
    """Ratio at equal drain voltages and its relative slope, from ratio against VA - VOUT."""
    intercept, gradient = least_squares([[1.0, span] for span in spans], ratios)
    if intercept <= 0.0:
        raise ModelError(f"output ratio {intercept:.6g} is not positive")
    return intercept, gradient / intercept


def input_offset(inputs, outputs, target):
    """Input voltage at which an amplifier's output crosses target, output rising."""
    return crossing(inputs, outputs, target, rising=True)


def ladder_steps(r3):
    """R3 at code 0 and the five binary steps, from R3 by code at TREF and VDD_REF."""
    missing = [code for code in (0,) + BIT_CODES if code not in r3]
    if missing:
        raise ModelError(f"R3 missing at codes {missing}")
    return r3[0], [r3[code] - r3[0] for code in BIT_CODES]


def ladder_resistance(code, code0, steps):
    return code0 + sum(step for bit, step in enumerate(steps) if (code >> bit) & 1)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

@dataclass
class Figure:
    name: str
    value: float
    scale: float = 1.0
    printed: str = ""


PARAMETER_ORDER = (
    "vbe", "vgap", "xti", "ndvbe", "ndvbe_tc", "r1", "r0", "r_tc1", "r_tc2",
    "offset", "offset_tc1", "offset_tc2", "offset_line", "tap", "offset_gain",
    "mirror", "mirror_tc1", "mirror_tc2", "line", "vds_slope", "vds_slope_tc", "vds_slope_tc2", "vds_slope_line",
    "r3_code0", "step0", "step1", "step2", "step3", "step4", "r3_tc1", "r3_tc2",
    "switch_tc1", "switch_tc2", "switch_line", "idd_rest", "idd_off",
)


def model_card(name, parameters):
    """A .model line for ngspice, with every parameter of the model."""
    missing = [key for key in PARAMETER_ORDER if key not in parameters]
    if missing:
        raise ModelError(f"model card lacks {', '.join(missing)}")
    for key in PARAMETER_ORDER:
        if not math.isfinite(parameters[key]):
            raise ModelError(f"parameter {key} is not finite")
    lines = [f".model {name} indigo_vref"]
    for key in PARAMETER_ORDER:
        lines.append(f"+ {key:<14} = {parameters[key]:.10g}")
    return "\n".join(lines) + "\n"


def read_model_card(text):
    """Parameters of a model card written by model_card."""
    parameters = {}
    for line in text.splitlines():
        if not line.startswith("+"):
            continue
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"card line is garbled: {line.strip()!r}")
        key, field = match.groups()
        if not re.fullmatch(NUMBER, field):
            raise ModelError(f"parameter {key} is garbled: {field!r}")
        if key in parameters:
            raise ModelError(f"parameter {key} is given twice")
        parameters[key] = float(field)
        if not math.isfinite(parameters[key]):
            raise ModelError(f"parameter {key} is not finite")
    missing = [key for key in PARAMETER_ORDER if key not in parameters]
    if missing:
        raise ModelError(f"model card lacks {', '.join(missing)}")
    return parameters


# ------------------------------------------------------------------------------
# Model deck
# ------------------------------------------------------------------------------

def temperature_tag(temp):
    return f"{'m' if temp < 0 else 'p'}{abs(temp):.0f}"


def point_name(prefix, temp, vdd, code):
    return f"{prefix}_{temperature_tag(temp)}_{round(vdd * 100)}_{code}"


def model_deck(card, card_name, points, header=None):
    """An ngspice deck of the model at (temp, vdd, code) points, and the printed names."""
    lines = ["* model: Verilog-A model at given points"]
    if header:
        lines.append(f".include {header}")
    lines += [card.strip(), "VDD VDD 0 1.2", "REN VDD EN 1k"]
    lines += [f"VT{bit} T{bit} 0 0" for bit in range(5)]
    lines += [f"NDUT VDD 0 VREF EN T0 T1 T2 T3 T4 {card_name}", ".control", "option noinit"]
    names = {}
    for temp, vdd, code in points:
        name = point_name("vm", temp, vdd, code)
        if name in names.values():
            raise ModelError(f"point {temp:g} C, {vdd:g} V, code {code} is listed twice")
        names[(temp, vdd, code)] = name
        lines += [f"option temp={temp:g}", f"alter @vdd[dc] = {vdd:g}"]
        lines += [f"alter @vt{bit}[dc] = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(5)]
        lines += ["op", f"let {name} = v(vref)", f"print {name}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def worst_difference(transistor, model):
    """Largest |model - transistor| over common points, and its key."""
    if set(transistor) != set(model):
        only = sorted(set(transistor) ^ set(model))
        raise ModelError(f"model and transistor runs differ in their points: {only[:4]}")
    if not transistor:
        raise ModelError("no points to compare")
    key = max(transistor, key=lambda point: abs(model[point] - transistor[point]))
    return abs(model[key] - transistor[key]), key


# ------------------------------------------------------------------------------
# Production card
# ------------------------------------------------------------------------------

PRODUCTION_NAME = "indigo_vref_typ"


def production_card(text):
    """The fitted card of the typical corner under its production name."""
    parameters = read_model_card(text)
    return ("* indigo_vref_typ.lib    Verilog-A model card, typical corner\n"
            "* Written by make model-card from the model bench at typ_1p20V_27C;\n"
            "* do not edit.\n" + model_card(PRODUCTION_NAME, parameters))


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m indigo_vref.model FITTED_CARD PRODUCTION_CARD", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text = production_card(source.read_text())
    except (ModelError, OSError) as exc:
        print(f"model card: {exc}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
