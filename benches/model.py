#!/usr/bin/env python3
# ==============================================================================
# model.py    Verilog-A model fitted to block runs, against the transistors
# ==============================================================================

import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.bench import ngspice_batch, signoff_files  # noqa: E402
from indigo_vref.model import (CODES, LADDER_CODES, SUPPLIES, TEMPS, TREF, VDD_REF,  # noqa: E402
                               ModelError, core_point, core_units, crossing, fit_drift,
                               fit_dvbe, fit_relative, fit_resistor, fit_vbe, input_offset,
                               interpolate, ladder_steps, model_card, model_deck, output_ratio,
                               read_printed, read_table, temperature_tag,
                               worst_difference)
from indigo_vref.trim import TrimError  # noqa: E402

CARD_NAME = "indigo_vref_fit"

# core sweep, current into each node
CORE_SWEEP = (1.0e-6, 10.0e-6, 5.0e-9)
OFFSET_PROBE = 1.0e-3

# mirror: PG below VDD, and the output drain around VREF
PG_BELOW_VDD = (0.95, 0.05, 1.0e-3)
MIRROR_DRAINS = (0.44, 0.50, 0.56)

# amplifier: coarse, then fine input sweep
AMP_COARSE = (-50e-3, 50e-3, 0.1e-3)
AMP_FINE_HALF = 0.4e-3
AMP_FINE_STEP = 1e-6

# transistor sweep: one transient a temperature, supply and code stepped
RAMP = 10e-6
LOAD = 12e-6
FIRST_END = 70e-6
DWELL = 25e-6
WINDOW = 5e-6
SUPPLY_EDGE = 2e-6
CODE_EDGE = 10e-9
SETTLED_PP = 0.1e-3
VREF_RANGE = (0.25, 0.85)

# EN low from the start, leakage averaged over the last window
OFF_END = 40e-6
OFF_WINDOW = 10e-6
OFF_CODE = 16
OFF_VREF_MAX = 10e-3
OFF_SETTLED = 0.1


class BenchError(RuntimeError):
    pass


def run_deck(folder, name, text, operating_points=False):
    return ngspice_batch(folder, name, text, BenchError, operating_points)


def header_lines(header, netlist=None):
    lines = [f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    return lines


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def run_resistor(folder, header, units):
    lines = ["* model: core resistor unit over temperature", *header_lines(header),
             "VUNIT N 0 1",
             f"XUNIT N 0 0 rppd w={units.width} l={units.length}",
             ".control", "option noinit", "option noopiter"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", "op",
                  f"let runit_{temperature_tag(temp)} = -1 / i(vunit)",
                  f"print runit_{temperature_tag(temp)}",
                  "destroy all"]
    lines += [".endc", ".end"]
    log = run_deck(folder, "block_resistor", "\n".join(lines) + "\n",
                   operating_points=True)
    return [read_printed(log, f"runit_{temperature_tag(temp)}") for temp in TEMPS]


def run_core(folder, header, netlist):
    """Node voltages against the leg current, equal in both legs, at each temperature."""
    start, stop, step = CORE_SWEEP
    lines = ["* model: core and start-up sense, equal currents into A and B",
             *header_lines(header, netlist),
             f"VDD   VDD 0 {VDD_REF}",
             "ILEG  0   AS 1u",
             "VLEG  AS  A  0",
             "FLEG  0   B  VLEG 1",
             "XCORE A B TA TB 0 vref_core",
             "XSU   VDD 0 A TA HOLDB VDD vref_startup",
             ".control", "option noinit", "option noopiter", "set wr_singlescale", "set wr_vecnames"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", f"dc ILEG {start:g} {stop:g} {step:g}",
                  f"wrdata core_{temperature_tag(temp)}.txt v(a) v(b) v(ta) v(tb) i(vdd)", "destroy all"]
    lines += [".endc", ".end"]
    run_deck(folder, "block_core", "\n".join(lines) + "\n",
                   operating_points=True)
    return {temp: read_table(folder / f"core_{temperature_tag(temp)}.txt", 6, (start, stop, step))
            for temp in TEMPS}


def run_mirror(folder, header, netlist, points):
    """PG sweep of the mirror with its drains held, at each temperature and supply."""
    lines = ["* model: mirror legs with their drains held",
             *header_lines(header, netlist),
             f"VDD  VDD  0 {VDD_REF}",
             "VPG  PG   0 0.6",
             "VDA  DA   0 0.7",
             "VDB  DB   0 0.7",
             "VDO  DOUT 0 0.5",
             "XMIR VDD 0 PG DA DB DOUT vref_mirror",
             ".control", "option noinit", "option noopiter", "set wr_singlescale", "set wr_vecnames"]
    for (temp, vdd), point in points.items():
        low, high, step = vdd - PG_BELOW_VDD[0], vdd - PG_BELOW_VDD[1], PG_BELOW_VDD[2]
        lines += [f"option temp={temp:g}", f"alter @vdd[dc] = {vdd:g}",
                  f"alter @vda[dc] = {point['va']:.9g}", f"alter @vdb[dc] = {point['vb']:.9g}"]
        for index, drain in enumerate(MIRROR_DRAINS):
            lines += [f"alter @vdo[dc] = {drain:g}", f"dc VPG {low:.6g} {high:.6g} {step:g}",
                      f"wrdata mirror_{temperature_tag(temp)}_{round(vdd * 100)}_{index}.txt i(vda) i(vdo) i(vdd)",
                      "destroy all"]
    lines += [".endc", ".end"]
    run_deck(folder, "block_mirror", "\n".join(lines) + "\n",
                   operating_points=True)


def mirror_point(folder, temp, vdd, point):
    """PG for the leg current, and the output ratio and its VDS slope there."""
    ratios, spans, pg = [], [], None
    for index, drain in enumerate(MIRROR_DRAINS):
        rows = read_table(folder / f"mirror_{temperature_tag(temp)}_{round(vdd * 100)}_{index}.txt", 4,
                          (vdd - PG_BELOW_VDD[0], vdd - PG_BELOW_VDD[1], PG_BELOW_VDD[2]))
        gates = [row[0] for row in rows]
        leg = [row[1] for row in rows]
        gate = crossing(gates, leg, point["i"])
        pg = gate if pg is None else pg
        ratio = [row[2] / row[1] for row in rows]
        ratios.append(interpolate(gates, ratio, gate))
        spans.append(point["va"] - drain)
    ratio, slope = output_ratio(spans, ratios)
    return {"pg": pg, "ratio": ratio, "slope": slope}


def amp_seeds(vdd, start):
    """Running-state voltages that seed the first point of a sweep.

    A railed input leaves N1 at VDD and the output at ground; near balance
    both sit mid-way.
    """
    railed = start < -AMP_FINE_HALF
    return {"xamp.nb": 0.18, "xamp.pb": vdd - 0.55, "xamp.bs": vdd - 0.05, "xamp.nk": 0.52,
            "xamp.nk2": 0.25, "xamp.nbc": 0.34, "xamp.ns": 0.036, "xamp.nt": 0.3,
            "xamp.nd": vdd - 0.5, "xamp.n1": vdd if railed else vdd - 0.5,
            "out": 0.0 if railed else vdd / 2, "xamp.s6": vdd, "xamp.nf": 0.0}


def run_amp(folder, header, netlist, points, name, sweeps):
    # Gmin stepping from zero fails on the first point of some sweeps, because
    # the self-biased loop and the open-loop output leave it many states, so
    # the first point is seeded through .nodeset at the running state.
    names = {node: "seed_" + node.split(".")[-1] for node in amp_seeds(VDD_REF, 0.0)}
    seeds = " ".join(f"{seed}=0" for seed in names.values())
    nodesets = " ".join(f"v({node})={{{seed}}}" for node, seed in names.items())
    lines = ["* model: amplifier, open loop, input swept about the taps",
             *header_lines(header, netlist),
             f"VDD  VDD   0 {VDD_REF}",
             f"VHB  HOLDB 0 {VDD_REF}",
             "REN  VDD   EN 1k",
             "VCM  INN   0 0.4",
             "VIN  INP   INN 0",
             "XAMP VDD 0 INP INN OUT HOLDB EN vref_amp",
             f".param {seeds}",
             f".nodeset {nodesets}",
             ".control", "option noinit", "set wr_singlescale", "set wr_vecnames"]
    for key, point in points.items():
        temp, vdd = key
        start, stop, step = sweeps[key]
        lines += [f"alterparam {names[node]} = {value:.6g}"
                  for node, value in amp_seeds(vdd, start).items()]
        lines += ["reset", f"option temp={temp:g}", "option noopiter", f"alter @vdd[dc] = {vdd:g}",
                  f"alter @vhb[dc] = {vdd:g}", f"alter @vcm[dc] = {point['ta']:.9g}",
                  f"dc VIN {start:.9g} {stop:.9g} {step:g}",
                  f"wrdata {name}_{temperature_tag(temp)}_{round(vdd * 100)}.txt v(out) i(vdd)",
                  "destroy all"]
    lines += [".endc", ".end"]
    run_deck(folder, f"block_{name}", "\n".join(lines) + "\n",
                   operating_points=True)


def amp_offsets(folder, header, netlist, points, gates):
    """Input offset where the amplifier's output sits at the mirror's PG."""
    coarse = {key: AMP_COARSE for key in points}
    run_amp(folder, header, netlist, points, "amp_coarse", coarse)
    fine = {}
    for key in points:
        temp, vdd = key
        rows = read_table(folder / f"amp_coarse_{temperature_tag(temp)}_{round(vdd * 100)}.txt", 3,
                          AMP_COARSE)
        rough = crossing([row[0] for row in rows], [row[1] for row in rows], gates[key])
        fine[key] = (rough - AMP_FINE_HALF, rough + AMP_FINE_HALF, AMP_FINE_STEP)
    run_amp(folder, header, netlist, points, "amp_fine", fine)
    result = {}
    for key in points:
        temp, vdd = key
        rows = read_table(folder / f"amp_fine_{temperature_tag(temp)}_{round(vdd * 100)}.txt", 3,
                          fine[key])
        inputs = [row[0] for row in rows]
        offset = input_offset(inputs, [row[1] for row in rows], gates[key])
        supply = -interpolate(inputs, [row[2] for row in rows], offset)
        result[key] = (offset, supply)
    return result


def run_ladder(folder, header, netlist, currents):
    lines = ["* model: trim ladder at a test current", *header_lines(header, netlist),
             f"VDD   VDD 0 {VDD_REF}",
             "ITEST 0 VREF 7u"]
    lines += [f"VT{bit} T{bit} 0 0" for bit in range(5)]
    lines += ["XTRIM VREF 0 VDD T0 T1 T2 T3 T4 vref_trim", ".control", "option noinit", "option noopiter"]
    names = {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            for code in sorted(set(LADDER_CODES) | set(CODES)):
                name = f"r3_{temperature_tag(temp)}_{round(vdd * 100)}_{code}"
                names[(temp, vdd, code)] = name
                lines += [f"option temp={temp:g}", f"alter @vdd[dc] = {vdd:g}",
                          f"alter @itest[dc] = {currents[temp]:.9g}"]
                lines += [f"alter @vt{bit}[dc] = {vdd if (code >> bit) & 1 else 0:g}"
                          for bit in range(5)]
                lines += ["op", f"let {name} = v(vref) / {currents[temp]:.9g}",
                          f"print {name}", "destroy all"]
    lines += [".endc", ".end"]
    log = run_deck(folder, "block_ladder", "\n".join(lines) + "\n",
                   operating_points=True)
    return {key: read_printed(log, name) for key, name in names.items()}


def run_disabled(folder, header, netlist, top):
    """Supply current with EN low at the corner's supply and temperature."""
    start, middle = OFF_END - OFF_WINDOW, OFF_END - OFF_WINDOW / 2
    lines = ["* model: whole macro on transistors, EN low",
             *header_lines(header, netlist), f".include {top}",
             f"VSUP SUP 0 PWL(0 0 {RAMP:.9g} {{vdd}})", "RSUP SUP VDD 10"]
    for bit in range(5):
        level = f"PWL(0 0 {RAMP:.9g} {{vdd}})" if (OFF_CODE >> bit) & 1 else "0"
        lines += [f"VT{bit} P{bit} 0 {level}", f"RT{bit} P{bit} T{bit} 1k"]
    lines += ["REN 0 EN 1k", "XDUT VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref", "CL VREF 0 20p",
              ".control", "option noinit", "save i(vsup) v(vref)",
              f"tran 0.1u {OFF_END:.9g} uic",
              f"meas tran m_early AVG i(vsup) FROM={start:.9g} TO={middle:.9g}",
              f"meas tran m_late AVG i(vsup) FROM={middle:.9g} TO={OFF_END:.9g}",
              f"meas tran m_vref MAX v(vref) FROM={start:.9g} TO={OFF_END:.9g}",
              "let off_early = -m_early", "let off_late = -m_late", "let off_vref = m_vref",
              "print off_early off_late off_vref", ".endc", ".end"]
    log = run_deck(folder, "transistors_off", "\n".join(lines) + "\n")
    early, late = read_printed(log, "off_early"), read_printed(log, "off_late")
    vref = read_printed(log, "off_vref")
    current = 0.5 * (early + late)
    print(f"EN low: IDD = {current * 1e9:.4f} nA, VREF = {vref * 1e3:.4f} mV", file=sys.stderr)
    if vref > OFF_VREF_MAX:
        raise BenchError(f"VREF is still {vref * 1e3:.3f} mV with EN low")
    if current <= 0.0:
        raise BenchError(f"supply current with EN low is {current:.4g} A, not positive")
    if abs(late - early) > OFF_SETTLED * current:
        raise BenchError(f"supply current with EN low moves from {early * 1e9:.4f} to "
                         f"{late * 1e9:.4f} nA in its window, so it has not settled")
    return current


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_model(folder, header, netlist, top, units):
    parameters = {}

    # resistors of the core
    unit_values = run_resistor(folder, header, units)
    unit, r_tc1, r_tc2 = fit_resistor(TEMPS, unit_values)
    parameters.update(r1=unit * units.r1, r0=unit * units.r0, r_tc1=r_tc1, r_tc2=r_tc2,
                      tap=units.tap)

    def scale(temp):
        dt = temp - TREF
        return 1.0 + r_tc1 * dt + r_tc2 * dt * dt

    # core at zero offset: Vbe1 and dVbe
    core = run_core(folder, header, netlist)
    balanced = {temp: core_point(core[temp], 0.0) for temp in TEMPS}
    vbe, vgap, xti = fit_vbe(TEMPS, [balanced[temp]["va"] for temp in TEMPS])
    dvbe = []
    for temp in TEMPS:
        r1, r0 = parameters["r1"] * scale(temp), parameters["r0"] * scale(temp)
        dvbe.append((balanced[temp]["i"] - balanced[temp]["va"] / r1) * r0)
    ndvbe, ndvbe_tc = fit_dvbe(TEMPS, dvbe)
    parameters.update(vbe=vbe, vgap=vgap, xti=xti, ndvbe=ndvbe, ndvbe_tc=ndvbe_tc)

    # offset gain onto the core current, R0 dI/d(VB - VA)
    gains = []
    for temp in TEMPS:
        above = core_point(core[temp], OFFSET_PROBE)["i"]
        below = core_point(core[temp], -OFFSET_PROBE)["i"]
        gains.append((above - below) / (2 * OFFSET_PROBE) * parameters["r0"] * scale(temp))
    parameters["offset_gain"] = sum(gains) / len(gains)

    # mirror at the balanced point, every supply
    points = {(temp, vdd): balanced[temp] for temp in TEMPS for vdd in SUPPLIES}
    run_mirror(folder, header, netlist, points)
    mirror = {key: mirror_point(folder, *key, point) for key, point in points.items()}
    ratio = fit_relative([(temp, vdd, mirror[(temp, vdd)]["ratio"]) for temp, vdd in points])
    parameters.update(mirror=ratio[0], mirror_tc1=ratio[1], mirror_tc2=ratio[2], line=ratio[3])
    slope = fit_drift([(temp, vdd, mirror[(temp, vdd)]["slope"]) for temp, vdd in points])
    parameters.update(vds_slope=slope[0], vds_slope_tc=slope[1], vds_slope_tc2=slope[2],
                      vds_slope_line=slope[3])

    # amplifier offset where its output holds the mirror's PG
    gates = {key: mirror[key]["pg"] for key in points}
    offsets = amp_offsets(folder, header, netlist, points, gates)
    offset = fit_drift([(temp, vdd, offsets[(temp, vdd)][0]) for temp, vdd in points])
    parameters.update(offset=offset[0], offset_tc1=offset[1], offset_tc2=offset[2],
                      offset_line=offset[3])

    # supply current of the amplifier and start-up at the reference point
    parameters["idd_rest"] = offsets[(TREF, VDD_REF)][1] + balanced[TREF]["idd"]

    # leakage with EN low, at the corner
    parameters["idd_off"] = run_disabled(folder, header, netlist, top)

    # trim ladder at the output current
    currents = {temp: 2 * balanced[temp]["i"] for temp in TEMPS}
    r3 = run_ladder(folder, header, netlist, currents)
    code0, steps = ladder_steps({code: r3[(TREF, VDD_REF, code)] for code in LADDER_CODES})
    parameters["r3_code0"] = code0
    for bit, step in enumerate(steps):
        parameters[f"step{bit}"] = step
    full = [(temp, VDD_REF, r3[(temp, VDD_REF, 31)]) for temp in TEMPS]
    full_value, r3_tc1, r3_tc2, _ = fit_relative(
        full + [(temp, vdd, r3[(temp, vdd, 31)]) for temp in TEMPS for vdd in SUPPLIES
                if vdd != VDD_REF])
    parameters.update(r3_tc1=r3_tc1, r3_tc2=r3_tc2)

    # switch drift: what code 0 moves beyond the rppd drift, a switch
    drift = []
    for temp in TEMPS:
        dt = temp - TREF
        for vdd in SUPPLIES:
            rppd = code0 * (1.0 + r3_tc1 * dt + r3_tc2 * dt * dt)
            drift.append((temp, vdd, (r3[(temp, vdd, 0)] - rppd) / 5.0))
    _, switch_tc1, switch_tc2, switch_line = fit_drift(drift)
    parameters.update(switch_tc1=switch_tc1, switch_tc2=switch_tc2, switch_line=switch_line)
    return parameters, {"balanced": balanced, "mirror": mirror, "offsets": offsets,
                        "r3": r3, "gains": gains}


# ------------------------------------------------------------------------------
# Model and transistors side by side
# ------------------------------------------------------------------------------

def states():
    """Supply and code of each state of the transistor run, with its end time."""
    result = []
    for index in range(len(SUPPLIES) * len(CODES)):
        vdd = SUPPLIES[index // len(CODES)]
        code = CODES[index % len(CODES)]
        start = LOAD if index == 0 else FIRST_END + (index - 1) * DWELL
        end = FIRST_END if index == 0 else start + DWELL
        result.append((vdd, code, start, end))
    return result


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def stimulus():
    """PWL of the supply and of each trim bit over the stepped states."""
    sequence = states()
    supply = [(0.0, 0.0), (RAMP, sequence[0][0])]
    bits = [[(0.0, 0.0), (LOAD, 0.0)] for _ in range(5)]
    previous = None
    for vdd, code, start, _ in sequence:
        old_vdd = previous[0] if previous else 0.0
        old_code = previous[1] if previous else 0
        edge = SUPPLY_EDGE if previous and vdd != old_vdd else CODE_EDGE
        if previous and vdd != old_vdd:
            supply += [(start, old_vdd), (start + edge, vdd)]
        for bit in range(5):
            old = (old_vdd if (old_code >> bit) & 1 else 0.0) if previous else 0.0
            new = vdd if (code >> bit) & 1 else 0.0
            bits[bit] += [(start, old), (start + edge, new)]
        previous = (vdd, code)
    return supply, bits


def run_transistors(folder, header, netlist, top):
    supply, bits = stimulus()
    sequence = states()
    stop = sequence[-1][3]
    lines = ["* model: whole macro on transistors, supply and code stepped",
             *header_lines(header, netlist), f".include {top}",
             f"VSUP SUP 0 {pwl(supply)}", "RSUP SUP VDD 10"]
    for bit in range(5):
        lines += [f"VT{bit} P{bit} 0 {pwl(bits[bit])}", f"RT{bit} P{bit} T{bit} 1k"]
    lines += ["REN VDD EN 1k", "XDUT VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref", "CL VREF 0 20p",
              ".control", "option noinit", "save v(vref)"]
    names = {}
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", f"tran 0.1u {stop:.9g} uic"]
        for index, (vdd, code, _, end) in enumerate(sequence):
            name = f"vt_{temperature_tag(temp)}_{index}"
            names[(temp, vdd, code)] = name
            lines += [f"meas tran m_{name} AVG v(vref) FROM={end - WINDOW:.9g} TO={end:.9g}",
                      f"meas tran p_{name} PP v(vref) FROM={end - WINDOW:.9g} TO={end:.9g}",
                      f"let {name} = m_{name}", f"let {name}_pp = p_{name}",
                      f"print {name} {name}_pp"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    log = run_deck(folder, "transistors", "\n".join(lines) + "\n")
    values = {}
    for key, name in names.items():
        value = read_printed(log, name)
        ripple = read_printed(log, f"{name}_pp")
        if not VREF_RANGE[0] <= value <= VREF_RANGE[1]:
            raise BenchError(f"{name}: VREF = {value:.4f} V, a stuck or failed state")
        if ripple > SETTLED_PP:
            raise BenchError(f"{name}: VREF moves {ripple * 1e3:.3f} mV in its window, "
                             "so it has not settled")
        values[key] = value
    return values


def run_model(folder, header, card):
    points = [(temp, vdd, code) for temp in TEMPS for vdd in SUPPLIES for code in CODES]
    text, names = model_deck(card, CARD_NAME, points, header)
    log = run_deck(folder, "model", text)
    return {key: read_printed(log, name) for key, name in names.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

FIGURES = (
    # name, parameter, scale
    ("vbe_v", "vbe", 1.0),
    ("vgap_v", "vgap", 1.0),
    ("xti", "xti", 1.0),
    ("ndvbe", "ndvbe", 1.0),
    ("ndvbe_tc_ppm", "ndvbe_tc", 1e6),
    ("r1_kohm", "r1", 1e-3),
    ("r0_kohm", "r0", 1e-3),
    ("r_tc1_ppm", "r_tc1", 1e6),
    ("r_tc2_ppm", "r_tc2", 1e6),
    ("offset_mv", "offset", 1e3),
    ("offset_tc1_uv", "offset_tc1", 1e6),
    ("offset_tc2_nv", "offset_tc2", 1e9),
    ("offset_line_mv", "offset_line", 1e3),
    ("offset_gain", "offset_gain", 1.0),
    ("mirror", "mirror", 1.0),
    ("mirror_tc1_ppm", "mirror_tc1", 1e6),
    ("mirror_tc2_ppm", "mirror_tc2", 1e6),
    ("line_pct", "line", 100.0),
    ("vds_slope_pct", "vds_slope", 100.0),
    ("vds_slope_tc1_ppm", "vds_slope_tc", 1e6),
    ("vds_slope_tc2_ppm", "vds_slope_tc2", 1e6),
    ("vds_slope_line_pct", "vds_slope_line", 100.0),
    ("r3_code0_kohm", "r3_code0", 1e-3),
    ("step0_ohm", "step0", 1.0),
    ("step1_ohm", "step1", 1.0),
    ("step2_ohm", "step2", 1.0),
    ("step3_ohm", "step3", 1.0),
    ("step4_ohm", "step4", 1.0),
    ("r3_tc1_ppm", "r3_tc1", 1e6),
    ("r3_tc2_ppm", "r3_tc2", 1e6),
    ("switch_tc1_mohm", "switch_tc1", 1e3),
    ("switch_tc2_uohm", "switch_tc2", 1e6),
    ("switch_line_ohm", "switch_line", 1.0),
    ("idd_rest_ua", "idd_rest", 1e6),
    ("idd_off_na", "idd_off", 1e9),
)


def write_points(path, transistor, model):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vdd_v", "code", "transistor_v", "model_v"])
        for key in sorted(transistor):
            temp, vdd, code = key
            writer.writerow([f"{temp:g}", f"{vdd:g}", code,
                             f"{transistor[key]:.7f}", f"{model[key]:.7f}"])


def main():
    folder, header, netlist, top = signoff_files(BenchError)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"corner {corner}", file=sys.stderr)

    units = core_units((ROOT / "ip" / "vref_core.spice").read_text())
    parameters, runs = fit_model(folder, header, netlist, top, units)
    card = model_card(CARD_NAME, parameters)
    (folder / "indigo_vref_fit.lib").write_text(
        f"* Verilog-A model card at {corner}, written by benches/model.py from block runs\n"
        + card)

    for temp in TEMPS:
        point = runs["balanced"][temp]
        print(f"{temp:7.1f} C  I = {point['i'] * 1e6:.4f} uA  VA = {point['va']:.5f} V  "
              f"offset gain {runs['gains'][TEMPS.index(temp)]:.4f}", file=sys.stderr)

    transistor = run_transistors(folder, header, netlist, top)
    model = run_model(folder, header, card)
    write_points(folder / "model_points.csv", transistor, model)
    error, worst = worst_difference(transistor, model)
    print(f"worst point: {worst[0]:g} C, {worst[1]:g} V, code {worst[2]}, transistors "
          f"{transistor[worst]:.6f} V, model {model[worst]:.6f} V", file=sys.stderr)

    print(f"error_mv = {error * 1e3:.4f}")
    for name, key, factor in FIGURES:
        print(f"{name} = {parameters[key] * factor:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, TrimError, KeyError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
