# ==============================================================================
# trim.py    Production trim code from one VREF measurement
# ==============================================================================

import math
import re
from dataclasses import dataclass

TARGET = 0.500
STEP = 0.0039
CENTRE = 15.5
MID_CODE = 16
LAST_CODE = 31


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    measured: float
    nominal: float
    code: int
    predicted: float


# ------------------------------------------------------------------------------
# Ladder law
# ------------------------------------------------------------------------------

def ladder_ratio(code):
    return 1.0 + STEP * (code - CENTRE)


def checked_voltage(value, name="VREF"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise TrimError(f"{name} is not a usable voltage: {value!r}")
    return value


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def nominal_from_mid(v16):
    return checked_voltage(v16, "VREF at code 16") / ladder_ratio(MID_CODE)


def pick_code(nominal):
    exact = CENTRE + (TARGET / checked_voltage(nominal, "nominal VREF") - 1.0) / STEP
    # Round half up. The 9-digit rounding first removes float noise, so that
    # an exact half lands on the same code on every platform.
    code = math.floor(round(exact, 9) + 0.5)
    return min(max(code, 0), LAST_CODE)


def predicted_error(nominal, code):
    if code not in range(LAST_CODE + 1):
        raise TrimError(f"code out of range: {code!r}")
    return checked_voltage(nominal, "nominal VREF") * ladder_ratio(code) / TARGET - 1.0


def checked_table(table):
    """A step table, R3 or any quantity proportional to it, for every code."""
    missing = [code for code in range(LAST_CODE + 1) if code not in table]
    if missing:
        raise TrimError(f"step table lacks codes {missing[:5]}")
    for code in range(LAST_CODE + 1):
        checked_voltage(table[code], f"step table entry {code}")
    return table


def pick_code_from_table(v16, table):
    """Code whose VREF, scaled from code 16 by the table, lies nearest TARGET.

    A tie goes to the higher code, as the rounding of pick_code does; the
    12-digit rounding keeps float noise from breaking a tie.
    """
    v16 = checked_voltage(v16, "VREF at code 16")
    table = checked_table(table)
    errors = {code: v16 * table[code] / table[MID_CODE] - TARGET
              for code in range(LAST_CODE + 1)}
    return min(errors, key=lambda code: (round(abs(errors[code]), 12), -code))


def trim(v16, table=None):
    """Code and predicted error at the trim point, by the ideal law or a step table."""
    if table is None:
        nominal = nominal_from_mid(v16)
        code = pick_code(nominal)
        return Trim(float(v16), nominal, code, predicted_error(nominal, code))
    code = pick_code_from_table(v16, table)
    centre = 0.5 * (table[15] + table[16])
    return Trim(float(v16), v16 * centre / table[MID_CODE], code,
                v16 * table[code] / table[MID_CODE] / TARGET - 1.0)


def predicted_worst(v16, model_values, reference):
    """Worst predicted |VREF/0.500 - 1| in percent over a sweep.

    Each point is the measured VREF at code 16 scaled by the model's VREF at
    that point over the model's VREF at the measurement point, code 16.
    """
    v16 = checked_voltage(v16, "VREF at code 16")
    reference = checked_voltage(reference, "model VREF at the trim point")
    if not model_values:
        raise TrimError("no model values in the sweep")
    return max(error_pct(v16 * checked_voltage(value, "model VREF") / reference)
               for value in model_values)


# ------------------------------------------------------------------------------
# Error over a sweep
# ------------------------------------------------------------------------------

def error_pct(vref):
    return abs(checked_voltage(vref) / TARGET - 1.0) * 100.0


def worst_error(values):
    """Worst |VREF/0.500 - 1| in percent, and the index of its point."""
    errors = [error_pct(value) for value in values]
    if not errors:
        raise TrimError("no VREF values in the sweep")
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

FAILURES = re.compile(
    r"error|failed|timestep too small|singular|not available|no such|"
    r"aborted|cannot|can't|unknown|undefined|fatal",
    re.IGNORECASE)


def check_log(text):
    """Raise on any line of ngspice output that reports a failure."""
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if bad:
        raise TrimError("ngspice reported: " + " | ".join(bad[:5]))


def read_figure(text, name):
    """The value printed as 'name = number', which must appear and agree."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(.*?)\s*$", re.IGNORECASE)
    values = []
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        field = match.group(1)
        if not re.fullmatch(NUMBER, field):
            raise TrimError(f"{name} is garbled: {line.strip()!r}")
        value = float(field)
        if not math.isfinite(value):
            raise TrimError(f"{name} is not finite: {line.strip()!r}")
        values.append(value)
    if not values:
        raise TrimError(f"{name} is missing from the ngspice output")
    if any(value != values[0] for value in values):
        raise TrimError(f"{name} is printed with different values: {values}")
    return values[0]


def read_temperature(text):
    """The one analysis temperature that ngspice reports in a block of output."""
    found = {float(value) for value in
             re.findall(r"Doing analysis at TEMP\s*=\s*(" + NUMBER + ")", text)}
    if len(found) != 1:
        raise TrimError(f"expected one analysis temperature, found {sorted(found)}")
    return found.pop()
