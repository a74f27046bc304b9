# ==============================================================================
# plots.py    Curve readers and datasheet figures
# ==============================================================================

import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

from indigo_vref.crossings import CrossingError, read_samples  # noqa: E402

CONFIG = "indigo_vref"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# settling test of the tempco deck, repeated for each plotted point
SETTLED_VREF  = 0.1
SETTLED_SWING = 0.5e-3
TEMP_RANGE    = (-40.0, 125.0)

MODEL_CODES = (0, 8, 16, 24, 31)
TRIM_TEMP   = 27.0
TRIM_VDD    = 1.2

FIGURE_SIZE = (6.4, 4.0)
PANEL_SIZE  = (6.4, 4.8)
DPI         = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

def read_table(path, columns, separator=None):
    """Named columns of a text table whose first line holds the column names.

    Every field of every row must be a finite number, so a garbled or short
    row anywhere fails, not only in the columns asked for.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")

    header = [name.strip().lower() for name in lines[0][1].split(separator)]
    positions = {}
    for name in columns:
        if name.lower() not in header:
            raise PlotError(f"{path} has no column {name}")
        positions[name] = header.index(name.lower())

    rows = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(separator)]
        if len(fields) != len(header):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields, "
                            f"{len(header)} expected")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise PlotError(f"{path}, line {number}: {field!r} is not a number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise PlotError(f"{path} has a header and no data")

    return {name: [row[position] for row in rows] for name, position in positions.items()}


def check_rising(path, values, name, strict=True):
    for before, after in zip(values, values[1:]):
        if after < before or (strict and after == before):
            raise PlotError(f"{path}: {name} does not rise ({before:g} then {after:g})")


def read_tempco(path):
    """Temperatures and VREF of the tempco deck, every point settled."""
    data = read_table(path, ("temp_c", "vref_v", "vref_pp_v"))
    temps, vrefs, swings = data["temp_c"], data["vref_v"], data["vref_pp_v"]
    check_rising(path, temps, "temp_c")
    if temps[0] > TEMP_RANGE[0] or temps[-1] < TEMP_RANGE[1]:
        raise PlotError(f"{path}: {temps[0]:g} to {temps[-1]:g} C does not span "
                        f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    for temp, vref, swing in zip(temps, vrefs, swings):
        if not (vref > SETTLED_VREF and swing < SETTLED_SWING):
            raise PlotError(f"{path}: VREF at {temp:g} C did not settle "
                            f"({vref:g} V, {swing:g} V peak to peak)")
    return temps, vrefs


def read_psrr(path):
    data = read_table(path, ("frequency", "rejection"))
    check_rising(path, data["frequency"], "frequency")
    return data["frequency"], data["rejection"]


def read_noise(path):
    """Frequencies and output noise density of the noise deck, in nV/rtHz."""
    data = read_table(path, ("frequency", "density"))
    frequencies, densities = data["frequency"], data["density"]
    check_rising(path, frequencies, "frequency")
    if frequencies[0] <= 0:
        raise PlotError(f"{path}: frequency {frequencies[0]:g} Hz is not positive")
    for frequency, density in zip(frequencies, densities):
        if density <= 0:
            raise PlotError(f"{path}: density {density:g} V/rtHz at {frequency:g} Hz "
                            f"is not positive")
    return frequencies, [density * 1e9 for density in densities]


def read_loop_gain(path):
    data = read_table(path, ("frequency", "loop_db", "loop_ph"))
    check_rising(path, data["frequency"], "frequency")
    return data["frequency"], data["loop_db"], data["loop_ph"]


def read_startup(path):
    data = read_table(path, ("time", "v(vref)", "v(vdd)"))
    check_rising(path, data["time"], "time", strict=False)
    return data["time"], data["v(vref)"], data["v(vdd)"]


def read_model_points(path, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """Codes, transistor VREF and model VREF at one temperature and supply."""
    data = read_table(path, ("temp_c", "vdd_v", "code", "transistor_v", "model_v"), ",")
    points = {}
    for row in zip(data["temp_c"], data["vdd_v"], data["code"], data["transistor_v"],
                   data["model_v"]):
        row_temp, row_vdd, code, transistor, model = row
        if abs(row_temp - temp) > 0.01 or abs(row_vdd - vdd) > 1e-4:
            continue
        if code != int(code):
            raise PlotError(f"{path}: code {code:g} is not a whole number")
        if int(code) in points:
            raise PlotError(f"{path}: code {int(code)} appears twice at {temp:g} C, {vdd:g} V")
        points[int(code)] = (transistor, model)
    missing = [code for code in MODEL_CODES if code not in points]
    if missing:
        raise PlotError(f"{path}: no point at {temp:g} C, {vdd:g} V for code "
                        f"{', '.join(str(code) for code in missing)}")
    codes = sorted(points)
    return codes, [points[code][0] for code in codes], [points[code][1] for code in codes]


def read_mismatch(path, row, corner):
    try:
        values = read_samples(path, row, corner)
    except CrossingError as error:
        raise PlotError(str(error)) from None
    if not values:
        raise PlotError(f"{path} has no sample of {row} at {corner}")
    return values


def model_error_mv(transistor, model):
    """Model minus transistor VREF at each point, in mV."""
    if len(transistor) != len(model):
        raise PlotError(f"{len(transistor)} transistor points and {len(model)} model points")
    return [(fit - real) * 1e3 for real, fit in zip(transistor, model)]


def worst(values):
    """Index and value of the largest entry."""
    if not values:
        raise PlotError("no values to pick a worst from")
    index = max(range(len(values)), key=values.__getitem__)
    return index, values[index]


# ------------------------------------------------------------------------------
# Netlist of a run
# ------------------------------------------------------------------------------

BLOCK  = re.compile(r"^\*[ \t]*(\w+)(, extracted by [^\n]*)?$", re.M)
SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)", re.M | re.I)


def netlist_blocks(path):
    """Extracted and schematic blocks named in the cells netlist of a run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    defined = {name.lower() for name in SUBCKT.findall(text)}
    extracted, schematic = [], []
    for name, note in BLOCK.findall(text):
        if name.lower() not in defined or name in extracted or name in schematic:
            continue
        (extracted if note else schematic).append(name)
    if not extracted and not schematic:
        raise PlotError(f"{path} names no block")
    return tuple(extracted), tuple(schematic)


def netlist_text(paths):
    """One phrase for the netlists of several runs, which must agree."""
    seen = {netlist_blocks(path) for path in paths}
    if not seen:
        raise PlotError("no cells netlist to describe")
    if len(seen) > 1:
        raise PlotError("the runs simulated different netlists")
    extracted, schematic = seen.pop()
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    names = extracted[0] if len(extracted) == 1 else \
        f"{', '.join(extracted[:-1])} and {extracted[-1]}"
    return f"{names} extracted, other blocks schematic"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def title(subject, netlist):
    return f"{subject}\n{CONFIG}, {netlist}"


def merge_equal(curves):
    """Label and curve of each distinct curve, with the corners that share it.

    The tempco deck sets its own temperatures, so two corners that differ
    only in temperature give the same curve, and one would hide the other.
    """
    merged = []
    for corner, curve in curves.items():
        for names, seen in merged:
            if seen == curve:
                names.append(corner)
                break
        else:
            merged.append(([corner], curve))
    return [(" and ".join(names), curve) for names, curve in merged]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_vref_temperature(curves, netlist, path):
    """curves maps a corner to its temperatures and VREF values."""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for label, (temps, vrefs) in merge_equal(curves):
        axes.plot(temps, [vref * 1e3 for vref in vrefs], marker="o", markersize=3,
                  label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_xlim(*TEMP_RANGE)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.15))
    axes.set_title(title("VREF over temperature, code 16", netlist), fontsize="medium")
    save(figure, path)


def plot_frequency(curves, netlist, path, label_y, subject, log_y=False):
    """curves maps a corner to its frequencies and one value at each."""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    draw = axes.loglog if log_y else axes.semilogx
    for label, (frequencies, values) in merge_equal(curves):
        draw(frequencies, values, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(label_y)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    axes.set_title(title(subject, netlist), fontsize="medium")
    save(figure, path)


def plot_psrr(curves, netlist, path):
    """curves maps a corner to its frequencies and rejection in dB."""
    plot_frequency(curves, netlist, path, "PSRR (dB)",
                   "Supply rejection at VREF, 20 pF cap_cmim, code 16")


def plot_noise(curves, netlist, path):
    """curves maps a corner to its frequencies and density in nV/rtHz."""
    plot_frequency(curves, netlist, path, "Noise density (nV/rtHz)",
                   "Output noise density at VREF, 20 pF cap_cmim, code 16", log_y=True)


def plot_loop_gain(curves, netlist, path):
    """curves maps a corner to its frequencies, gain in dB and phase in degrees."""
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=PANEL_SIZE)
    for label, (frequencies, gain, phase) in merge_equal(curves):
        gain_axes.semilogx(frequencies, gain, label=label)
        phase_axes.semilogx(frequencies, phase, label=label)
    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8, linestyle="--")
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize="small")
    gain_axes.set_title(title("Loop gain broken at PG, 20 pF load, code 16", netlist),
                        fontsize="medium")
    save(figure, path)


def plot_startup(curves, netlist, path, window_us):
    """curves maps a corner to its times, VREF and VDD."""
    figure, (supply_axes, vref_axes) = plt.subplots(
        2, 1, sharex=True, figsize=PANEL_SIZE, gridspec_kw={"height_ratios": [1, 2]})
    for label, (times, vrefs, supplies) in merge_equal(curves):
        micro = [time * 1e6 for time in times]
        supply_axes.plot(micro, supplies, label=label)
        vref_axes.plot(micro, [vref * 1e3 for vref in vrefs], label=label)
    supply_axes.set_ylabel("VDD (V)")
    vref_axes.set_ylabel("VREF (mV)")
    vref_axes.set_xlabel("Time (us)")
    vref_axes.set_xlim(0, window_us)
    for axes in (supply_axes, vref_axes):
        axes.grid(True, alpha=0.3)
    vref_axes.legend(fontsize="small")
    supply_axes.set_title(title("Start-up after a 10 us supply ramp, 20 pF cap_cmim",
                                netlist), fontsize="medium")
    save(figure, path)


def plot_trim_error(samples, netlist, path):
    """samples maps a corner to the worst trimmed error of each sample, in %."""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    everything = [value for values in samples.values() for value in values]
    top = max(everything)
    bins = [top * 1.05 * index / 30 for index in range(31)]
    for corner, values in samples.items():
        _, largest = worst(values)
        lines = axes.hist(values, bins=bins, histtype="step", linewidth=1.5,
                          label=f"{corner}, worst {largest:.2f} %")
        axes.axvline(largest, color=lines[2][0].get_edgecolor(), linestyle="--",
                     linewidth=1)
    counts = sorted({len(values) for values in samples.values()})
    axes.set_xlabel("Worst |VREF / 0.500 V - 1| after trim, -40 to 125 C, 1.08 to 1.32 V (%)")
    axes.set_ylabel("Samples")
    axes.set_xlim(0, bins[-1])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    size = " or ".join(str(count) for count in counts)
    axes.set_title(title(f"Trimmed error over {size} mismatch samples at each corner", netlist),
                   fontsize="medium")
    save(figure, path)


def plot_vref_code(codes, transistor, model, netlist, corner, path):
    figure, (vref_axes, gap_axes) = plt.subplots(
        2, 1, sharex=True, figsize=PANEL_SIZE, gridspec_kw={"height_ratios": [2, 1]})
    vref_axes.plot(codes, [value * 1e3 for value in transistor], marker="o",
                   label="transistors")
    vref_axes.plot(codes, [value * 1e3 for value in model], marker="x", linestyle="--",
                   label="Verilog-A model")
    gap_axes.plot(codes, model_error_mv(transistor, model), marker="o", color="tab:red")
    gap_axes.axhline(0, color="black", linewidth=0.8)
    vref_axes.set_ylabel("VREF (mV)")
    gap_axes.set_ylabel("Model error (mV)")
    gap_axes.set_xlabel("Trim code")
    gap_axes.set_xticks(codes)
    for axes in (vref_axes, gap_axes):
        axes.grid(True, alpha=0.3)
    vref_axes.legend(fontsize="small")
    subject = f"VREF against trim code, {corner} at {TRIM_TEMP:g} C and {TRIM_VDD:g} V"
    vref_axes.set_title(title(subject, netlist), fontsize="medium")
    save(figure, path)
