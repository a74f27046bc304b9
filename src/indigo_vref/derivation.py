# ==============================================================================
# derivation.py    Sizing of the Banba core from the npn13G2 model
# ==============================================================================

import argparse
import dataclasses
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from indigo_vref.vbic import (ModelCard, ModelError, ParameterMissing, read_section,
                              read_subckt, read_vbic, spice_number)


# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------

UNIT_DEVICES = 9            # npn13G2 instances (Nx = 1) in one array unit
RATIO        = 8            # node-B units per node-A unit
VREF_TARGET  = 0.500        # V at the ladder's nominal point (code 15.5)
NOMINAL_TEMP = 27.0
TEMP_LOW     = -40.0
TEMP_HIGH    = 125.0
WIDTH        = 1e-6         # rppd width at which lengths are reported

DESIGN_POINT = Path(__file__).resolve().parents[2] / "ip" / "design_point.toml"

FINE_TEMPS = [float(t) for t in range(int(TEMP_LOW), int(TEMP_HIGH) + 1)]
TABLE_TEMPS = sorted({TEMP_LOW + 15.0 * k for k in range(12)} | {NOMINAL_TEMP})


class DerivationError(Exception):
    """The derivation cannot give a valid sizing."""


class DesignPointError(DerivationError):
    """The design-point file is missing, garbled or incomplete."""


# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DesignPoint:
    hbt: str
    res: str
    current: float          # A, diode current at 27 C
    tap: float              # fraction of R1 from ground
    r1_scale: float         # R1 drawn against its zero-slope value
    width: float            # rppd unit segment
    length_grid: float
    r0_units_max: int
    ratio_error: float      # tolerance of R1 / R0 from integer counts


DESIGN_KEYS = {
    "core": {"hbt": "name", "res": "name", "current": "quantity", "tap": "number",
             "r1_scale": "number"},
    "segments": {"width": "quantity", "length_grid": "quantity", "r0_units_max": "count",
                 "ratio_error": "number"},
}


def design_value(path, table, key, kind, value):
    where = f"{path}: [{table}] {key}"
    if kind == "name":
        if not isinstance(value, str) or not re.fullmatch(r"[a-z]+", value):
            raise DesignPointError(f"{where} = {value!r} is not a section name such as 'typ'")
        return value
    if kind == "count":
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignPointError(f"{where} = {value!r} is not a positive integer")
        return value
    if kind == "quantity" and isinstance(value, str):
        try:
            value = parse_quantity(value)
        except ValueError:
            raise DesignPointError(f"{where} = {value!r} is not a number with a SPICE suffix")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0.0:
        raise DesignPointError(f"{where} = {value!r} is not a positive number")
    return float(value)


def read_design_point(path=None):
    """The design point from ip/design_point.toml (or another file)."""
    path = Path(path) if path else DESIGN_POINT
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignPointError(f"cannot read the design point {path}: {error.strerror}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignPointError(f"{path} is not valid TOML: {error}")

    values = {}
    for table, keys in DESIGN_KEYS.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise DesignPointError(f"{path} has no [{table}] table")
        unknown = sorted(set(section) - set(keys))
        if unknown:
            raise DesignPointError(f"{path}: unknown key(s) in [{table}]: {', '.join(unknown)}")
        for key, kind in keys.items():
            if key not in section:
                raise DesignPointError(f"{path}: [{table}] lacks '{key}'")
            values[key] = design_value(path, table, key, kind, section[key])
    unknown = sorted(set(data) - set(DESIGN_KEYS))
    if unknown:
        raise DesignPointError(f"{path}: unknown table(s) {', '.join(unknown)}")
    return DesignPoint(**values)


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's model files cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def read_npn13g2(hbt, models=None):
    models = Path(models) if models else models_dir()
    return read_vbic(models / "sg13g2_hbt_mod.lib", models / "cornerHBT.lib", f"hbt_{hbt}")


class RppdModel:
    """Resistance of the kit's rppd subcircuit (R3 CMC body plus two end contacts)."""

    def __init__(self, subcircuit, globals_):
        self.subcircuit = subcircuit
        self.globals = globals_
        card = self.card(WIDTH, 10e-6)
        self.tc1 = card.value("tc1")
        self.tc2 = card.value("tc2")
        self.tnom = card.get("tnom", 27.0)

    def card(self, width, length):
        return ModelCard(self.subcircuit, self.globals, {"w": width, "l": length})

    def resistance(self, width, length):
        card = self.card(width, length)
        for name in ("weff", "leff"):
            if name not in card.environment:
                raise ParameterMissing(f"parameter '{name}' missing from .subckt "
                                       f"{self.subcircuit.name} in {self.subcircuit.source}")
        weff = card.environment["weff"] + 1e-6 * card.get("xw", 0.0)
        leff = card.environment["leff"] + 1e-6 * card.get("xl", 0.0)
        return card.value("rsh") * leff / weff + 2.0 * card.get("rc", 0.0)

    def length(self, width, resistance):
        short, long = 10e-6, 100e-6
        low = self.resistance(width, short)
        high = self.resistance(width, long)
        return short + (resistance - low) * (long - short) / (high - low)

    def factor(self, temp_c):
        """Body resistance relative to 27 C, which a long resistor follows."""
        dt = temp_c - self.tnom
        return 1.0 + dt * (self.tc1 + dt * self.tc2)

    def unit_factor(self, width, length):
        """Resistance of one segment relative to 27 C, heads (tc1rc) included."""
        card = self.card(width, length)
        heads = 2.0 * card.get("rc", 0.0)
        tc_heads = card.get("tc1rc", 0.0)
        total = self.resistance(width, length)
        body = total - heads

        def factor(temp_c):
            dt = temp_c - self.tnom
            return (body * self.factor(temp_c) + heads * (1.0 + tc_heads * dt)) / total
        return factor


def read_rppd(res, models=None):
    models = Path(models) if models else models_dir()
    globals_ = read_section(models / "cornerRES.lib", f"res_{res}")
    subcircuit = read_subckt(models / "resistors_mod.lib", "rppd", "res_rppd")
    return RppdModel(subcircuit, globals_)


# ------------------------------------------------------------------------------
# Derivation
# ------------------------------------------------------------------------------

@dataclass
class Point:
    temp: float
    diode: float            # A, in each core diode
    vbe1: float
    vbe8: float
    leg: float              # A, each core leg of the mirror
    vref: float

    @property
    def dvbe(self):
        return self.vbe1 - self.vbe8


@dataclass
class Sizing:
    current: float
    tap: float
    r0: float
    r1: float
    r3: float
    slope_vbe1: float       # V/K at 27 C
    slope_dvbe: float
    points: list
    table: list
    tempco_ppm: float
    hbt: str = ""
    res: str = ""
    r1_scale: float = 1.0
    segments: object = None
    r3_drawn: float = 0.0   # R3 for VREF at the nominal point with the drawn segments

    @property
    def r1_top(self):
        return (1.0 - self.tap) * self.r1

    @property
    def r1_bottom(self):
        return self.tap * self.r1

    def tap_voltage(self, temp_c):
        point = min(self.points, key=lambda item: abs(item.temp - temp_c))
        return self.tap * point.vbe1


def unit_vbe(model):
    """vbe(temp_c, current, units) of array units from a VBIC model."""
    def vbe(temp_c, current, units):
        return model.vbe(temp_c, current, UNIT_DEVICES * units)
    return vbe


def diode_current(vbe, r0, factor, temp_c, start):
    """Self-consistent Id = dVbe(T, Id) / R0(T)."""
    current = start
    for _ in range(50):
        dvbe = vbe(temp_c, current, 1) - vbe(temp_c, current, RATIO)
        if dvbe <= 0.0:
            raise DerivationError(f"dVbe is {dvbe * 1e3:.3f} mV at {temp_c:g} C, not positive")
        updated = dvbe / (r0 * factor(temp_c))
        if abs(updated - current) < 1e-10 * current:
            return updated
        current = updated
    raise DerivationError(f"diode current did not settle at {temp_c:g} C")


def check_signs(points):
    for before, after in zip(points, points[1:]):
        if after.vbe1 >= before.vbe1:
            raise DerivationError(
                f"Vbe1 rises from {before.vbe1 * 1e3:.3f} mV at {before.temp:g} C to "
                f"{after.vbe1 * 1e3:.3f} mV at {after.temp:g} C, so the temperature sign is reversed")
        if after.dvbe <= before.dvbe:
            raise DerivationError(
                f"dVbe falls from {before.dvbe * 1e3:.3f} mV at {before.temp:g} C to "
                f"{after.dvbe * 1e3:.3f} mV at {after.temp:g} C, so the temperature sign is reversed")


def operating_point(vbe, r0, factor, current, temp_c):
    """Diode current, Vbe1 and Vbe8 at a temperature, for Id = current at 27 C."""
    start = current * (temp_c + 273.15) / (NOMINAL_TEMP + 273.15)
    diode = diode_current(vbe, r0, factor, temp_c, start)
    return diode, vbe(temp_c, diode, 1), vbe(temp_c, diode, RATIO)


def zero_slope(vbe, factor, current, factor_r3=None):
    """R0 for the diode current and R1 for zero slope of VREF at 27 C.

    Returns (r0, r1, slope of Vbe1, slope of dVbe), slopes in V/K.
    """
    factor_r3 = factor_r3 or factor
    if current <= 0.0:
        raise DerivationError(f"diode current {current:g} A is not positive")

    # R0 from dVbe at 27 C
    dvbe_nominal = vbe(NOMINAL_TEMP, current, 1) - vbe(NOMINAL_TEMP, current, RATIO)
    if dvbe_nominal <= 0.0:
        raise DerivationError(f"dVbe at 27 C is {dvbe_nominal * 1e3:.3f} mV, not positive")
    r0 = dvbe_nominal / current

    # Slopes about 27 C
    step = 0.5
    _, vbe1_low, vbe8_low = operating_point(vbe, r0, factor, current, NOMINAL_TEMP - step)
    _, vbe1_high, vbe8_high = operating_point(vbe, r0, factor, current, NOMINAL_TEMP + step)
    slope_vbe1 = (vbe1_high - vbe1_low) / (2.0 * step)
    slope_dvbe = ((vbe1_high - vbe8_high) - (vbe1_low - vbe8_low)) / (2.0 * step)
    if slope_vbe1 >= 0.0:
        raise DerivationError(f"Vbe1 slope at 27 C is {slope_vbe1 * 1e3:+.4f} mV/K, so the "
                              "temperature sign is reversed")
    if slope_dvbe <= 0.0:
        raise DerivationError(f"dVbe slope at 27 C is {slope_dvbe * 1e3:+.4f} mV/K, so the "
                              "temperature sign is reversed")

    # A coefficient of R3 above that of R0 and R1 adds its own PTAT share
    vbe1_nominal = vbe(NOMINAL_TEMP, current, 1)
    excess = ((factor_r3(NOMINAL_TEMP + step) - factor_r3(NOMINAL_TEMP - step))
              - (factor(NOMINAL_TEMP + step) - factor(NOMINAL_TEMP - step))) / (2.0 * step)
    r1 = -(slope_vbe1 + vbe1_nominal * excess) * r0 / (slope_dvbe + dvbe_nominal * excess)
    if not r1 > 0.0:
        raise DerivationError("no positive R1 gives zero slope")
    return r0, r1, slope_vbe1, slope_dvbe


def derive(vbe, factor, current, tap, temps=None, factor_r3=None):
    """Sizes R0, R1 and R3 for a diode current at 27 C.

    vbe(temp_c, current, units) gives the node voltage of `units` array units,
    factor(temp_c) the resistance of R0 and R1 relative to 27 C, and factor_r3
    that of R3 (default: factor).
    """
    factor_r3 = factor_r3 or factor
    if current <= 0.0:
        raise DerivationError(f"diode current {current:g} A is not positive")
    if not 0.0 < tap < 1.0:
        raise DerivationError(f"tap fraction {tap:g} is not between 0 and 1")
    temps = sorted(set(temps or FINE_TEMPS) | set(TABLE_TEMPS))
    r0, r1, slope_vbe1, slope_dvbe = zero_slope(vbe, factor, current, factor_r3)
    vbe1_nominal = vbe(NOMINAL_TEMP, current, 1)

    # R3 for VREF at the nominal point
    leg_nominal = vbe1_nominal / r1 + current
    r3 = VREF_TARGET / (2.0 * leg_nominal)

    # Sweep
    points = []
    for temp_c in temps:
        diode, vbe1, vbe8 = operating_point(vbe, r0, factor, current, temp_c)
        leg = vbe1 / (r1 * factor(temp_c)) + diode
        points.append(Point(temp_c, diode, vbe1, vbe8, leg, 2.0 * r3 * factor_r3(temp_c) * leg))
    check_signs(points)

    nominal = min(points, key=lambda item: abs(item.temp - NOMINAL_TEMP))
    vrefs = [point.vref for point in points]
    tempco = (max(vrefs) - min(vrefs)) / (nominal.vref * (temps[-1] - temps[0])) * 1e6
    table = [point for point in points if point.temp in TABLE_TEMPS]
    return Sizing(current, tap, r0, r1, r3, slope_vbe1, slope_dvbe, points, table, tempco)


@dataclass
class Segments:
    """R0, R1A and R1B as equal rppd units; R1 is split at the tap."""
    width: float
    length: float           # drawn unit length, on the grid
    unit: float             # Ohm of one unit at 27 C
    r0_units: int
    r1_units: int           # each of R1A and R1B
    bottom_units: int       # R1 from the tap to ground
    ratio_target: float     # R1 / R0 of the derivation after the R1 scale
    tap_target: float

    @property
    def top_units(self):
        return self.r1_units - self.bottom_units

    @property
    def ratio(self):
        return self.r1_units / self.r0_units

    @property
    def ratio_error(self):
        return self.ratio / self.ratio_target - 1.0

    @property
    def tap(self):
        return self.bottom_units / self.r1_units

    @property
    def tap_error(self):
        return self.tap - self.tap_target


def segment_counts(ratio_of, tap, r0_units_max, tolerance):
    """Unit counts (R0, R1, R1 below the tap) for R1 / R0 and a tap.

    ratio_of(r0_units) gives the derived R1 / R0 for units of that count, which
    drift with their heads. R0 takes the fewest units that bring the ratio
    within the tolerance, or the count with the least error when none does.
    """
    if not 0.0 < tap < 1.0:
        raise DerivationError(f"tap fraction {tap:g} is not between 0 and 1")
    best = None
    for r0_units in range(1, r0_units_max + 1):
        ratio = ratio_of(r0_units)
        if not ratio > 0.0:
            raise DerivationError(f"R1 / R0 of {ratio:g} is not positive")
        r1_units = max(1, round(ratio * r0_units))
        error = abs(r1_units / r0_units / ratio - 1.0)
        if best is None or error < best[0] - 1e-12:
            best = (error, r0_units, r1_units)
        if error <= tolerance:
            break
    _, r0_units, r1_units = best
    bottom_units = round(tap * r1_units)
    if not 0 < bottom_units < r1_units:
        raise DerivationError(f"a tap at {tap:g} of {r1_units} units falls on an end of R1")
    return r0_units, r1_units, bottom_units


def size_core(point, hbt=None, res=None, models=None):
    """The derived sizes at a design point, with R1 drawn at its r1_scale.

    hbt and res replace the design point's sections, as the derivation bench
    does at each corner.
    """
    if not 0.5 < point.r1_scale < 1.5:
        raise DerivationError(f"R1 scale {point.r1_scale:g} is not between 0.5 and 1.5")
    hbt = hbt or point.hbt
    res = res or point.res
    vbe = unit_vbe(read_npn13g2(hbt, models))
    rppd = read_rppd(res, models)
    r0 = zero_slope(vbe, rppd.factor, point.current)[0]

    # R0 and R1 drift with their heads, R3 like a long resistor, so the
    # derived ratio depends on the unit length.
    def unit_length(r0_units):
        exact = rppd.length(point.width, r0 / r0_units)
        length = round(exact / point.length_grid) * point.length_grid
        if length <= 0.0:
            raise DerivationError(f"unit length {exact * 1e6:.3f} um does not fit the grid")
        return length

    def ratio_of(r0_units):
        factor = rppd.unit_factor(point.width, unit_length(r0_units))
        r1 = zero_slope(vbe, factor, point.current, rppd.factor)[1]
        return r1 * point.r1_scale / r0

    r0_units, r1_units, bottom_units = segment_counts(ratio_of, point.tap, point.r0_units_max,
                                                      point.ratio_error)
    length = unit_length(r0_units)
    sizing = derive(vbe, rppd.unit_factor(point.width, length), point.current, point.tap,
                    factor_r3=rppd.factor)
    sizing.hbt, sizing.res, sizing.r1_scale = hbt, res, point.r1_scale
    segments = Segments(point.width, length, rppd.resistance(point.width, length), r0_units,
                        r1_units, bottom_units, sizing.r1 * point.r1_scale / sizing.r0, point.tap)
    sizing.segments = segments
    nominal = min(sizing.points, key=lambda item: abs(item.temp - NOMINAL_TEMP))
    leg = (nominal.vbe1 / (segments.r1_units * segments.unit)
           + nominal.dvbe / (segments.r0_units * segments.unit))
    sizing.r3_drawn = VREF_TARGET / (2.0 * leg)
    return sizing


# ------------------------------------------------------------------------------
# Core netlist
# ------------------------------------------------------------------------------

def micro(value):
    return f"{round(value * 1e6, 6):g}u"


def segment_chain(prefix, nets, units, size):
    """Instances of `prefix` in series through `nets`, with units[k] between nets k and k+1."""
    lines = []
    index = 0
    for start, end, count in zip(nets, nets[1:], units):
        for step in range(count):
            index += 1
            left = start if step == 0 else f"{prefix}_{index - 1}"
            right = end if step == count - 1 else f"{prefix}_{index}"
            lines.append(f"{'X' + prefix + '_' + str(index):<9} {left:<6} {right:<6} VSS rppd {size}")
    return lines


def core_resistors(sizing):
    """SPICE lines of R0, R1A and R1B as unit segments in series."""
    segments = sizing.segments
    size = f"w={micro(segments.width)} l={micro(segments.length)}"
    unit = segments.unit / 1e3
    lines = [f"* Unit segment {segments.unit / 1e3:.4f} kOhm at 27 C, res_{sizing.res}",
             "",
             f"* R0, {segments.r0_units} units, {segments.r0_units * unit:.2f} kOhm for "
             f"{sizing.current * 1e6:g} uA of diode current at 27 C"]
    lines += segment_chain("R0", ["B", "E"], [segments.r0_units], size)
    for name, top, tap in (("R1A", "A", "TA"), ("R1B", "B", "TB")):
        lines += ["",
                  f"* {name}, {segments.r1_units} units, {segments.r1_units * unit:.2f} kOhm "
                  f"({sizing.r1_scale:g} of zero slope), {tap} above {segments.bottom_units} units"]
        lines += segment_chain(name, [top, tap, "VSS"],
                               [segments.top_units, segments.bottom_units], size)
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(sizing):
    lines = [f"Banba core sizing    hbt_{sizing.hbt}    res_{sizing.res}    "
             f"Id(27 C) = {sizing.current * 1e6:.3f} uA    tap = {sizing.tap:.2f}", ""]

    lines.append("  T (C)    Id (uA)   Vbe1 (mV)   Vbe8 (mV)   dVbe (mV)   I leg (uA)   VREF (mV)")
    for point in sizing.table:
        lines.append(f"  {point.temp:5.0f}   {point.diode * 1e6:8.4f}   {point.vbe1 * 1e3:9.3f}"
                     f"   {point.vbe8 * 1e3:9.3f}   {point.dvbe * 1e3:9.4f}   {point.leg * 1e6:10.4f}"
                     f"   {point.vref * 1e3:9.3f}")
    lines.append("")

    scale = sizing.r1_scale
    lines.append("  Resistor            Value (kOhm)")
    rows = [("R0", sizing.r0), ("R1 zero slope", sizing.r1), ("R1 drawn", sizing.r1 * scale),
            ("R1 top", sizing.r1_top * scale), ("R1 bottom", sizing.r1_bottom * scale),
            ("R3, zero-slope R1", sizing.r3)]
    if sizing.r3_drawn:
        rows.append(("R3, drawn R1", sizing.r3_drawn))
    for name, value in rows:
        lines.append(f"  {name:<18}{value / 1e3:12.3f}")
    lines.append("")

    segments = sizing.segments
    if segments is not None:
        lines.append(f"  Unit segment: rppd w = {segments.width * 1e6:g} um, "
                     f"l = {segments.length * 1e6:.2f} um, {segments.unit / 1e3:.4f} kOhm at 27 C")
        lines.append("  Resistor      Units   Value (kOhm)")
        rows = [("R0", segments.r0_units), ("R1A, R1B", segments.r1_units),
                ("  top", segments.top_units), ("  bottom", segments.bottom_units)]
        for name, units in rows:
            lines.append(f"  {name:<12}{units:7d}   {units * segments.unit / 1e3:12.3f}")
        lines.append(f"  R1 / R0 drawn {segments.ratio:10.4f}   derived {segments.ratio_target:.4f}"
                     f"   error {segments.ratio_error * 100:+.3f} %")
        lines.append(f"  Tap drawn     {segments.tap:10.4f}   derived {segments.tap_target:.4f}"
                     f"   error {segments.tap_error:+.4f}")
        lines.append("")

    lines.append(f"  R1 / R0 zero slope         {sizing.r1 / sizing.r0:10.4f}")
    lines.append(f"  Vbe1 slope at 27 C         {sizing.slope_vbe1 * 1e3:10.4f} mV/K")
    lines.append(f"  dVbe slope at 27 C         {sizing.slope_dvbe * 1e3:10.4f} mV/K")
    lines.append(f"  Tap voltage at -40 C       {sizing.tap_voltage(TEMP_LOW) * 1e3:10.1f} mV")
    lines.append(f"  Tap voltage at 125 C       {sizing.tap_voltage(TEMP_HIGH) * 1e3:10.1f} mV")
    vrefs = [point.vref for point in sizing.points]
    lines.append(f"  VREF spread -40 to 125 C   {(max(vrefs) - min(vrefs)) * 1e3:10.3f} mV")
    lines.append(f"  VREF box tempco            {sizing.tempco_ppm:10.2f} ppm/C")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice comparison
# ------------------------------------------------------------------------------

POINT_TAG = "derivation_point"
DONE_TAG = "derivation_done"

ERROR_LINE = re.compile(r"\berror\b|\baborted\b|\bfatal\b|singular matrix|timestep too small"
                        r"|no convergence|iteration limit", re.IGNORECASE)
ANALYSIS_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
VALUE_LINE = re.compile(r"^\s*(vbe1|vbe8)\s*=\s*(.*?)\s*$", re.IGNORECASE)


class LogError(Exception):
    """An ngspice log cannot be read as a complete derivation run."""


def comparison_deck(header, points):
    """ngspice deck driving one and eight units at each point's diode current."""
    first = points[0].diode
    lines = ["* derivation check: npn13G2 units at the derived diode current",
             f".include {header}",
             "",
             "* Tight tolerances, so that ngspice's own convergence error stays in the nanovolts",
             ".option reltol=1e-7 abstol=1e-16 vntol=1e-10",
             "",
             f"IA 0 A DC {first:.9e}",
             f"IB 0 B DC {first:.9e}"]
    for index in range(UNIT_DEVICES):
        lines.append(f"XA{index + 1} A A 0 0 npn13G2 Nx=1 selft=0")
    for index in range(UNIT_DEVICES * RATIO):
        lines.append(f"XB{index + 1} B B 0 0 npn13G2 Nx=1 selft=0")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    for point in points:
        lines += [f"option temp={point.temp:g}",
                  f"alter IA dc={point.diode:.9e}",
                  f"alter IB dc={point.diode:.9e}",
                  "op",
                  f"echo {POINT_TAG} {point.temp:g}",
                  "let vbe1 = v(a)",
                  "let vbe8 = v(b)",
                  "print vbe1 vbe8"]
    lines += [f"echo {DONE_TAG}", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text, temps):
    """Vbe1 and Vbe8 at each temperature from the comparison run's log."""
    results = {}
    analysis_temp = None
    current = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise LogError(f"ngspice reported an error at log line {number}: {line.strip()}")
        match = ANALYSIS_LINE.search(line)
        if match:
            try:
                analysis_temp = float(match.group(1))
            except ValueError:
                raise LogError(f"unreadable analysis temperature at log line {number}: {line.strip()}")
            continue
        words = line.split()
        if words and words[0] == POINT_TAG:
            if len(words) != 2:
                raise LogError(f"garbled point line {number}: {line.strip()}")
            try:
                temp = float(words[1])
            except ValueError:
                raise LogError(f"garbled point line {number}: {line.strip()}")
            if current is not None and len(results[current]) != 2:
                raise LogError(f"point {current:g} C lacks a value before log line {number}")
            if temp in results:
                raise LogError(f"point {temp:g} C appears twice in the log")
            if analysis_temp is None or abs(analysis_temp - temp) > 1e-6:
                raise LogError(f"point {temp:g} C at log line {number} has no operating point "
                               f"at that temperature")
            current = temp
            results[temp] = {}
            continue
        if words and words[0] == DONE_TAG:
            done = True
            continue
        match = VALUE_LINE.match(line)
        if match:
            if current is None:
                raise LogError(f"value before any point at log line {number}: {line.strip()}")
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise LogError(f"garbled value at log line {number}: {line.strip()}")
            if not math.isfinite(value) or not 0.0 < value < 2.0:
                raise LogError(f"implausible {name} = {match.group(2)} at log line {number}")
            if name in results[current]:
                raise LogError(f"{name} given twice for {current:g} C")
            results[current][name] = value
    if not done:
        raise LogError("the log ends before the run finished (truncated output)")
    missing = [temp for temp in temps if temp not in results]
    if missing:
        raise LogError(f"no result for {', '.join(f'{temp:g} C' for temp in missing)}")
    extra = sorted(set(results) - set(temps))
    if extra:
        raise LogError(f"unexpected points in the log: {', '.join(f'{temp:g} C' for temp in extra)}")
    for temp, values in results.items():
        if set(values) != {"vbe1", "vbe8"}:
            raise LogError(f"point {temp:g} C lacks {', '.join(sorted({'vbe1', 'vbe8'} - set(values)))}")
    return {temp: (values["vbe1"], values["vbe8"]) for temp, values in results.items()}


def worst_difference(derived, simulated):
    """Largest |derived - simulated| over temperatures and both nodes: (volts, temp, node)."""
    worst = (-1.0, None, None)
    for temp, (vbe1, vbe8) in derived.items():
        if temp not in simulated:
            raise LogError(f"no simulated value at {temp:g} C")
        for name, mine, theirs in (("vbe1", vbe1, simulated[temp][0]), ("vbe8", vbe8, simulated[temp][1])):
            difference = abs(mine - theirs)
            if difference > worst[0]:
                worst = (difference, temp, name)
    if worst[1] is None:
        raise LogError("nothing to compare")
    return worst


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_quantity(text):
    match = re.fullmatch(r"\s*((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)\s*", text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return spice_number(match.group(1), match.group(2))


def parse_current(text):
    try:
        return parse_quantity(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a current")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="indigo_vref.derivation",
                                     description="Size the Banba core from the kit's npn13G2 model.")
    parser.add_argument("--design-point", help="design-point file (default ip/design_point.toml); "
                        "the options below replace its values")
    parser.add_argument("--hbt", help="HBT section of cornerHBT.lib: typ, bcs or wcs")
    parser.add_argument("--res", help="resistor section of cornerRES.lib: typ, bcs or wcs")
    parser.add_argument("--current", type=parse_current, help="diode current at 27 C, such as 1.5u")
    parser.add_argument("--tap", type=float,
                        help="amplifier tap on R1 as a fraction from ground")
    parser.add_argument("--r1-scale", type=float,
                        help="R1 as drawn, a fraction of its zero-slope value")
    parser.add_argument("--models", help="kit model folder (default from PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        point = read_design_point(arguments.design_point)
        changes = {name: getattr(arguments, name)
                   for name in ("hbt", "res", "current", "tap", "r1_scale")
                   if getattr(arguments, name) is not None}
        point = dataclasses.replace(point, **changes)
        sizing = size_core(point, models=arguments.models)
    except (ModelError, DerivationError, OSError, ValueError) as error:
        print(f"derivation: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
