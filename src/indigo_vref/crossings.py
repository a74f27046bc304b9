# ==============================================================================
# crossings.py    Corner crossings and mismatch figures from signoff
# ==============================================================================

import csv
import dataclasses
import math
import re
import statistics

from .trim import LAST_CODE

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("bcs", "wcs")
SUPPLIES  = (1.08, 1.32)
TEMPS     = (-40, 125)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"({NUMBER})(?:\.\.({NUMBER}))?")
FIGURE = re.compile(r"[A-Za-z_]\w*")
ROW    = re.compile(r"row (?P<row>[\w.+-]+), (?P<status>not measured|measured|met|missed)"
                    r"(?: on the schematic)?: (?P<detail>.*)")

UNMET = ("missed", "not measured")


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner list
# ------------------------------------------------------------------------------

def corner_name(process, passives, vdd, temp):
    supply = f"{vdd:.2f}".replace(".", "p")
    heat = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{process}_{passives}_{supply}V_{heat}C"


def crossing_corners():
    corners = []
    for process in PROCESSES:
        for passives in PASSIVES:
            for vdd in SUPPLIES:
                for temp in TEMPS:
                    corners.append({
                        "name":    corner_name(process, passives, vdd, temp),
                        "process": process,
                        "vdd":     vdd,
                        "temp":    temp,
                        "res":     passives,
                        "cap":     passives,
                        "hbt":     passives,
                    })
    return corners


# ------------------------------------------------------------------------------
# Configuration text
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\n")
        return f'"{escaped}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def toml_table(header, table):
    width = max((len(key) for key in table), default=0)
    lines = [header] if header else []
    lines += [f"{key:<{width}} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines)


def config_text(config, corners, title):
    """The sign-off configuration as it stands, with the crossings added as corners."""
    for section in ("include", "library", "bench"):
        if section not in config:
            raise CrossingError(f"the sign-off configuration has no {section}")

    tables = {key: value for key, value in config.items() if isinstance(value, dict)}
    arrays = {key: value for key, value in config.items()
              if isinstance(value, list) and value and all(isinstance(item, dict) for item in value)}
    scalars = {key: value for key, value in config.items() if key not in tables and key not in arrays}

    rule = "# " + "=" * 78
    parts = [f"{rule}\n# {title}\n{rule}", toml_table("", scalars)]
    parts += [toml_table(f"[{key}]", table) for key, table in tables.items()]
    for key, entries in arrays.items():
        parts += [toml_table(f"[[{key}]]", entry) for entry in entries]
    parts += [toml_table("[[corner]]", corner) for corner in corners]
    return "\n\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# Rows that do not apply at crossings
# ------------------------------------------------------------------------------

def locked_only_rows(limits):
    """Rows whose corners list names only the locked corners."""
    locked = {corner["name"] for corner in limits.get("corner", [])}
    return {row["name"] for row in limits.get("spec", [])
            if "corners" in row and set(row["corners"]) <= locked}


# ------------------------------------------------------------------------------
# Printed figures and rows
# ------------------------------------------------------------------------------

def parse_figures(text, bench, corner):
    """The figures line of one run, as name: (least, greatest), or None for 'none'."""
    head = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} figures lines for {bench} at {corner}")

    printed = lines[0][len(head):]
    figures = {}
    for item in printed.split(", "):
        name, equals, value = item.strip().partition("=")
        if not equals or not FIGURE.fullmatch(name) or name in figures:
            raise CrossingError(f"unreadable figures line: {printed}")
        if value == "none":
            figures[name] = None
            continue
        match = VALUE.fullmatch(value)
        if not match:
            raise CrossingError(f"unreadable value {item!r} for {bench} at {corner}")
        low = float(match[1])
        high = float(match[2]) if match[2] else low
        if not (math.isfinite(low) and math.isfinite(high)) or high < low:
            raise CrossingError(f"unreadable value {item!r} for {bench} at {corner}")
        figures[name] = (low, high)
    return figures


def parse_rows(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.fullmatch(line)
        if not match:
            raise CrossingError(f"unreadable row line {line!r}")
        rows.append((match["row"], match["status"], match["detail"]))
    return rows


def unmet_rows(rows, skipped=()):
    return [(row, status) for row, status, _ in rows
            if status in UNMET and row not in skipped]


def least_figure(figures, prefix):
    """The figure under prefix with the least value, as (name, value)."""
    found = [(name, value[0]) for name, value in figures.items()
             if name.startswith(prefix) and value is not None]
    if not found:
        raise CrossingError(f"no figure starting with {prefix} has a value")
    return min(found, key=lambda pair: pair[1])


@dataclasses.dataclass
class Run:
    bench:   str
    corner:  str
    status:  int
    figures: dict = None
    rows:    list = dataclasses.field(default_factory=list)
    fault:   str = ""

    @property
    def failed(self):
        return self.figures is None


def read_run(bench, corner, status, text):
    """One signoff run. It counts as failed when no figures line can be read."""
    run = Run(bench, corner, status)
    try:
        run.rows = parse_rows(text)
        run.figures = parse_figures(text, bench, corner)
    except CrossingError as error:
        run.figures = None
        run.fault = str(error)
    return run


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Spread:
    corner: str
    count:  int
    worst:  float
    mean:   float
    sigma:  float


def numbered_samples(path, row, corner):
    """The values of one row at one corner, keyed by sample number."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}") from error

    where = re.compile(rf"{re.escape(corner)} sample (\d+)")
    samples = {}
    with handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise CrossingError(f"{path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            if line["row"] != row:
                continue
            match = where.fullmatch(line["where"] or "")
            if not match:
                raise CrossingError(f"{path}: {row} at {line['where']!r}, not a sample of {corner}")
            number = int(match[1])
            if number in samples:
                raise CrossingError(f"{path}: sample {number} of {corner} appears twice")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: unreadable value {line['value']!r} "
                                    f"for sample {number}") from None
            if not math.isfinite(value):
                raise CrossingError(f"{path}: value {line['value']!r} for sample {number}")
            samples[number] = value
    return samples


def read_samples(path, row, corner):
    """The values of one row at one corner, one for each sample, in sample order."""
    samples = numbered_samples(path, row, corner)
    return [samples[number] for number in sorted(samples)]


def spread(corner, values, expected):
    """Count, worst, mean and sample sigma (n - 1) of a magnitude such as error_pct."""
    if len(values) != expected:
        raise CrossingError(f"{corner}: {len(values)} samples, {expected} asked for")
    if len(values) < 2:
        raise CrossingError(f"{corner}: a sigma needs two samples or more")
    if any(value < 0 for value in values):
        raise CrossingError(f"{corner}: a negative error, which is a magnitude")
    return Spread(corner, len(values), max(values), statistics.fmean(values),
                  statistics.stdev(values))


# ------------------------------------------------------------------------------
# Trim at the process and passive pairs
# ------------------------------------------------------------------------------

# The trim bench sweeps supply and temperature itself, so one crossing stands
# for each pair of MOS process and passives.
TRIM_SUPPLY = 1.08
TRIM_TEMP   = 125
TRIM_ROW    = "vref_trimmed"
TRIM_NAMES  = ("error_pct", "code", "predicted_pct")


def trim_pairs():
    return [(process, passives) for process in PROCESSES for passives in PASSIVES]


def trim_crossing(process, passives):
    return corner_name(process, passives, TRIM_SUPPLY, TRIM_TEMP)


def read_trim_log(text, where):
    """error_pct, code and predicted_pct of one sample, as the trim bench prints them."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if name not in TRIM_NAMES or not equals:
            continue
        if name in found:
            raise CrossingError(f"{where}: {name} printed twice")
        if not re.fullmatch(NUMBER, value.strip()):
            raise CrossingError(f"{where}: unreadable {name} {value!r}")
        found[name] = float(value)
        if not math.isfinite(found[name]):
            raise CrossingError(f"{where}: {name} = {value}")

    missing = [name for name in TRIM_NAMES if name not in found]
    if missing:
        raise CrossingError(f"{where}: no {', '.join(missing)} printed")
    code = found["code"]
    if code != int(code) or not 0 <= code <= LAST_CODE:
        raise CrossingError(f"{where}: code {code:g} is not one of 0 to {LAST_CODE}")
    found["code"] = int(code)
    return found


@dataclasses.dataclass
class TrimSpread:
    error: Spread
    codes: tuple
    gap:   tuple


def read_trim_run(folder, corner, samples, bench="trim", row=TRIM_ROW):
    """Trimmed error, codes and prediction gap over the samples of one run folder.

    The error of each sample comes from spec/values.csv and must equal the one
    that the sample's own log printed, so that a log is never paired with
    another sample's value.
    """
    errors = numbered_samples(folder / "spec" / "values.csv", row, corner)
    if sorted(errors) != list(range(1, samples + 1)):
        numbers = ", ".join(str(number) for number in sorted(errors)) or "none"
        raise CrossingError(f"{corner}: samples {numbers} of {row}, 1 to {samples} asked for")

    codes, gaps = [], []
    for number, error in sorted(errors.items()):
        log = folder / "spec" / bench / f"{corner}_sample_{number}" / "command.log"
        try:
            text = log.read_text()
        except OSError as fault:
            raise CrossingError(f"cannot read {log}: {fault.strerror}") from fault
        printed = read_trim_log(text, f"{corner} sample {number}")
        if abs(printed["error_pct"] - error) > 1e-6:
            raise CrossingError(f"{corner} sample {number}: the log prints error_pct = "
                                f"{printed['error_pct']:g}, values.csv holds {error:g}")
        codes.append(printed["code"])
        gaps.append(printed["predicted_pct"] - printed["error_pct"])

    result = spread(corner, [errors[number] for number in sorted(errors)], samples)
    return TrimSpread(result, (min(codes), max(codes)), (min(gaps), max(gaps)))


@dataclasses.dataclass
class TrimRun:
    pair:   str
    corner: str
    status: int
    result: TrimSpread = None
    rows:   list = dataclasses.field(default_factory=list)
    fault:  str = ""

    @property
    def failed(self):
        return self.result is None


def read_trim(pair, corner, status, text, folder, samples, wanted=(TRIM_ROW,)):
    """One trim run. It counts as failed when its rows or samples cannot all be read."""
    run = TrimRun(pair, corner, status)
    try:
        run.rows = parse_rows(text)
        printed = [row for row, _, _ in run.rows]
        for row in wanted:
            if printed.count(row) != 1:
                raise CrossingError(f"{printed.count(row)} row lines for {row}")
        run.result = read_trim_run(folder, corner, samples)
    except CrossingError as error:
        run.result = None
        run.fault = str(error)
    return run


def outside(detail):
    """(outside, values): how many values signoff counts outside the limit in a row line."""
    match = re.search(r"; (\d+) values from .*, (\d+) outside$", detail)
    return (int(match[2]), int(match[1])) if match else None
