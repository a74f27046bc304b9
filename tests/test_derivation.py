# ==============================================================================
# test_derivation.py    Model reader, Vbe solver, derivation and log parser
# ==============================================================================

import dataclasses
import importlib.util
import math
import re
from pathlib import Path

import pytest

from indigo_vref import derivation
from indigo_vref.derivation import (DerivationError, DesignPointError, LogError, comparison_deck,
                                    core_resistors, derive, parse_log, read_design_point,
                                    segment_chain, segment_counts, worst_difference)
from indigo_vref.vbic import (ModelError, ModelFileMissing, ParameterMissing, SectionMissing,
                              evaluate, read_vbic)

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "derivation_synthetic.lib"
TYP_LOG = CASES / "derivation_typ.log"

KOVERQ = 1.380662e-23 / 1.602189e-19


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def synthetic(section="syn_typ", subckt="diode13"):
    return read_vbic(SYNTHETIC, SYNTHETIC, section, subckt, f"{subckt}_vbic")


def ideal_vbe(temp_c, current, is_=1e-17, nf=1.02, tnf=1e-4, ea=1.12, xis=3.0):
    """Closed form of the ideal VBIC junction, with the kit's temperature law."""
    kelvin = temp_c + 273.15
    nominal = 300.15
    vt = KOVERQ * kelvin
    ratio = kelvin / nominal
    saturation = is_ * (ratio ** xis * math.exp(-ea * (1.0 - ratio) / vt)) ** (1.0 / nf)
    return nf * (1.0 + (kelvin - nominal) * tnf) * vt * math.log(current / saturation + 1.0)


def ideal_units(temp_c, current, units):
    return ideal_vbe(temp_c, current / (derivation.UNIT_DEVICES * units))


def flat(temp_c):
    return 1.0


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

def test_expression_values():
    names = {"nx": 1.0, "vbic_is": 2.0}
    assert evaluate("4.81E-17*(Nx*0.25)*vbic_is", names) == pytest.approx(2.405e-17)
    assert evaluate("7.13E+00*(4/Nx)**1", names) == pytest.approx(28.52)
    assert evaluate(".00E-04*(Nx*0.25)", names) == 0.0
    assert evaluate("1u + 2meg - 3k", {}) == pytest.approx(1e-6 + 2e6 - 3e3)
    assert evaluate("-2**2", {}) == -4.0
    assert evaluate("(1 > 0)*5 + (1 < 0)*7", {}) == 5.0


def test_expression_rejects_code():
    with pytest.raises(ModelError):
        evaluate("__import__('os').system('true')", {})
    with pytest.raises(ModelError):
        evaluate("1 +", {})
    with pytest.raises(ParameterMissing, match="vbic_cje"):
        evaluate("8.4E-15*vbic_cje", {})


# ------------------------------------------------------------------------------
# Synthetic diode
# ------------------------------------------------------------------------------

def test_synthetic_vbe_at_nominal():
    model = synthetic()
    for current in (1e-7, 1e-6, 1e-4):
        expected = 1.02 * KOVERQ * 300.15 * math.log(current / 1e-17 + 1.0)
        assert model.vbe(27.0, current) == pytest.approx(expected, abs=1e-6)


def test_synthetic_vbe_follows_temperature_law():
    model = synthetic()
    for temp_c in (-40.0, 0.0, 85.0, 125.0):
        assert model.vbe(temp_c, 1e-6) == pytest.approx(ideal_vbe(temp_c, 1e-6), abs=1e-6)
    cold, room, hot = (model.vbe(t, 1e-6) for t in (-40.0, 27.0, 125.0))
    assert cold - room > 0.1 and room - hot > 0.15


def test_saturation_current_factor_of_two():
    single = synthetic("syn_typ").vbe(27.0, 1e-6)
    double = synthetic("syn_double").vbe(27.0, 1e-6)
    shift = 1.02 * KOVERQ * 300.15 * math.log(2.0)
    assert single - double == pytest.approx(shift, abs=1e-5)
    assert shift > 0.018


def test_parallel_devices_share_current():
    model = synthetic()
    assert model.vbe(27.0, 9e-6, 9) == pytest.approx(model.vbe(27.0, 1e-6), abs=1e-9)
    dvbe = model.vbe(125.0, 1e-6, 9) - model.vbe(125.0, 1e-6, 72)
    assert dvbe == pytest.approx(1.02 * (1.0 + 98.0 * 1e-4) * KOVERQ * 398.15 * math.log(8.0), rel=1e-4)


# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

def test_missing_model_file():
    absent = CASES / "derivation_absent.lib"
    with pytest.raises(ModelFileMissing, match="derivation_absent.lib"):
        read_vbic(absent, SYNTHETIC, "syn_typ", "diode13", "diode13_vbic")
    with pytest.raises(ModelFileMissing, match="derivation_absent.lib"):
        read_vbic(SYNTHETIC, absent, "syn_typ", "diode13", "diode13_vbic")


def test_missing_section():
    with pytest.raises(SectionMissing, match="nokit_typ"):
        read_vbic(SYNTHETIC, SYNTHETIC, "nokit_typ", "diode13", "diode13_vbic")
    with pytest.raises(SectionMissing, match="nokit"):
        read_vbic(SYNTHETIC, SYNTHETIC, "syn_typ", "nokit", "nokit_vbic")
    with pytest.raises(SectionMissing, match="other_vbic"):
        read_vbic(SYNTHETIC, SYNTHETIC, "syn_typ", "diode13", "other_vbic")


def test_missing_parameter():
    with pytest.raises(ParameterMissing, match="'is'"):
        synthetic("syn_typ", "noisat")
    with pytest.raises(ParameterMissing, match="vbic_is"):
        synthetic("syn_bare")


def test_command_line_reports_missing_kit(tmp_path, capsys):
    assert derivation.main(["--models", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Derivation
# ------------------------------------------------------------------------------

def test_derivation_on_ideal_diode():
    sizing = derive(ideal_units, flat, current=1.35e-6, tap=0.6)
    dvbe = ideal_units(27.0, 1.35e-6, 1) - ideal_units(27.0, 1.35e-6, 8)
    assert sizing.r0 == pytest.approx(dvbe / 1.35e-6, rel=1e-12)
    assert dvbe == pytest.approx(1.02 * KOVERQ * 300.15 * math.log(8.0), rel=1e-3)
    assert sizing.r1 > 0.0 and sizing.r1_bottom == pytest.approx(0.6 * sizing.r1)
    leg = ideal_units(27.0, 1.35e-6, 1) / sizing.r1 + 1.35e-6
    assert sizing.r3 == pytest.approx(0.5 / (2.0 * leg), rel=1e-12)

    vref = {point.temp: point.vref for point in sizing.points}
    assert vref[27.0] == pytest.approx(0.5, abs=1e-9)
    assert abs(vref[28.0] - vref[26.0]) / 2.0 < 2e-6
    assert abs(vref[125.0] - vref[124.0]) > 1e-5


def test_derivation_diode_current_tracks_resistor():
    hot = derive(ideal_units, lambda t: 1.0 + 1e-3 * (t - 27.0), 1.35e-6, 0.6,
                 temps=[-40.0, 27.0, 125.0])
    cold = derive(ideal_units, flat, 1.35e-6, 0.6, temps=[-40.0, 27.0, 125.0])
    hot_end = [point for point in hot.points if point.temp == 125.0][0]
    flat_end = [point for point in cold.points if point.temp == 125.0][0]
    assert hot_end.diode == pytest.approx(flat_end.diode / 1.098, rel=2e-3)


def test_derivation_refuses_rising_vbe():
    def reversed_temperature(temp_c, current, units):
        return ideal_units(2.0 * 27.0 - temp_c, current, units)
    with pytest.raises(DerivationError, match="reversed"):
        derive(reversed_temperature, flat, 1.35e-6, 0.6)


def test_derivation_refuses_falling_dvbe():
    def falling_dvbe(temp_c, current, units):
        offset = 0.0 if units == 1 else 0.06 - 1e-4 * (temp_c - 27.0)
        return 0.7 - 2e-3 * (temp_c - 27.0) - offset
    with pytest.raises(DerivationError, match="dVbe"):
        derive(falling_dvbe, flat, 1.35e-6, 0.6)


def test_derivation_refuses_local_reversal():
    def rising_when_hot(temp_c, current, units):
        bend = 1e-4 * max(0.0, temp_c - 90.0) ** 2
        return ideal_units(temp_c, current, units) + bend
    with pytest.raises(DerivationError, match="Vbe1 rises"):
        derive(rising_when_hot, flat, 1.35e-6, 0.6)

    def dvbe_falling_when_cold(temp_c, current, units):
        bend = 2e-5 * max(0.0, -10.0 - temp_c) ** 2 if units > 1 else 0.0
        return ideal_units(temp_c, current, units) - bend
    with pytest.raises(DerivationError, match="dVbe falls"):
        derive(dvbe_falling_when_cold, flat, 1.35e-6, 0.6)


def test_derivation_refuses_bad_inputs():
    with pytest.raises(DerivationError):
        derive(ideal_units, flat, current=0.0, tap=0.6)
    with pytest.raises(DerivationError):
        derive(ideal_units, flat, current=1.35e-6, tap=1.2)


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_kit_unit_matches_recorded_ngspice():
    model = derivation.read_npn13g2("typ")
    # ngspice 45, hbt_typ, nine npn13G2 (Nx=1 selft=0) at 1.35 uA and 27 C
    assert model.vbe(27.0, 1.35e-6, 9) == pytest.approx(0.6151115179856, abs=1e-6)


def test_kit_rppd_matches_recorded_ngspice():
    rppd = derivation.read_rppd("typ")
    # ngspice 45, res_typ, rppd w=1u l=100u at 27 C and 125 C
    assert rppd.resistance(1e-6, 100e-6) == pytest.approx(25761.72, abs=0.1)
    assert rppd.length(1e-6, 25761.72) == pytest.approx(100e-6, rel=1e-5)
    assert rppd.factor(125.0) == pytest.approx(1.0 + 98.0 * 170e-6 + 98.0 ** 2 * 0.4e-6)


def test_kit_unit_drift_matches_recorded_ngspice():
    rppd = derivation.read_rppd("typ")
    # ngspice 45, res_typ, rppd w=1u l=28.29u at -40, 27 and 125 C
    factor = rppd.unit_factor(1e-6, 28.29e-6)
    assert rppd.resistance(1e-6, 28.29e-6) == pytest.approx(7338.20, abs=0.1)
    assert 7338.2 * factor(-40.0) == pytest.approx(7272.93, abs=0.1)
    assert 7338.2 * factor(125.0) == pytest.approx(7480.70, abs=0.1)
    # the heads drift less than the body, so a long unit follows the body
    assert factor(125.0) < rppd.factor(125.0)
    assert rppd.unit_factor(1e-6, 500e-6)(125.0) == pytest.approx(131156.0 / 128528.5, rel=1e-5)


def test_derivation_zero_slope_with_a_steeper_r3():
    def core(temp_c):
        return 1.0 + 150e-6 * (temp_c - 27.0)

    def steeper(temp_c):
        return 1.0 + 170e-6 * (temp_c - 27.0)
    same = derive(ideal_units, core, 1.5e-6, 0.6)
    sizing = derive(ideal_units, core, 1.5e-6, 0.6, factor_r3=steeper)
    # R3 rising faster adds PTAT, so R1 falls to add CTAT
    assert sizing.r1 < same.r1 * 0.998
    vref = {point.temp: point.vref for point in sizing.points}
    assert abs(vref[28.0] - vref[26.0]) / 2.0 < 2e-6
    wrong = [point.vref for point in derive(ideal_units, core, 1.5e-6, 0.6).points]
    assert abs(wrong[-1] - wrong[0]) != pytest.approx(abs(vref[125.0] - vref[-40.0]), abs=1e-5)


def test_kit_sizing_against_recorded_log():
    # the log was recorded at a diode current of 1.35 uA, R0 drifting like its body
    model = derivation.read_npn13g2("typ")
    rppd = derivation.read_rppd("typ")
    sizing = derive(derivation.unit_vbe(model), rppd.factor, 1.35e-6, 0.6)
    assert 6.0 < sizing.r1 / sizing.r0 < 9.0
    temps = [point.temp for point in sizing.table]
    simulated = parse_log(TYP_LOG.read_text(), temps)
    derived = {point.temp: (point.vbe1, point.vbe8) for point in sizing.table}
    assert worst_difference(derived, simulated)[0] < 1e-6


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

TEMPS = [-40.0, 27.0, 125.0]


def log_text(values, done=True):
    lines = ["Note: No compatibility mode selected!", "", "Circuit: * derivation check", ""]
    for temp, (vbe1, vbe8) in values.items():
        lines += [f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000", "",
                  "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 1",
                  f"derivation_point {temp:g}", f"vbe1 = {vbe1:.12e}", f"vbe8 = {vbe8:.12e}"]
    if done:
        lines += ["derivation_done", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


GOOD = {-40.0: (0.713, 0.671), 27.0: (0.615, 0.560), 125.0: (0.464, 0.390)}


def test_log_reads_values():
    assert parse_log(log_text(GOOD), TEMPS) == GOOD
    recorded = parse_log(TYP_LOG.read_text(), derivation.TABLE_TEMPS)
    assert recorded[27.0] == (0.6151115179856, 0.5600667559978)
    assert len(recorded) == 13


def test_log_rejects_truncated_output():
    text = TYP_LOG.read_text()
    cut = text[:text.index("derivation_point 110")]
    with pytest.raises(LogError, match="truncated"):
        parse_log(cut, derivation.TABLE_TEMPS)
    with pytest.raises(LogError, match="truncated"):
        parse_log(log_text(GOOD, done=False), TEMPS)
    with pytest.raises(LogError):
        parse_log("", TEMPS)


def test_log_rejects_missing_temperature():
    partial = {temp: value for temp, value in GOOD.items() if temp != 125.0}
    with pytest.raises(LogError, match="125 C"):
        parse_log(log_text(partial), TEMPS)


def test_log_rejects_garbled_values():
    text = log_text(GOOD)
    with pytest.raises(LogError, match="garbled"):
        parse_log(text.replace("vbe8 = 5.6", "vbe8 = 5.x6"), TEMPS)
    with pytest.raises(LogError):
        parse_log(text.replace("vbe1 = 6.15", "vbe1 = nan"), TEMPS)
    with pytest.raises(LogError, match="lacks"):
        parse_log(text.replace("vbe8 = 5.6", "vbx8 = 5.6"), TEMPS)
    with pytest.raises(LogError, match="garbled"):
        parse_log(text.replace("derivation_point 27", "derivation_point 2#7"), TEMPS)


def test_log_rejects_ngspice_errors():
    text = log_text(GOOD).replace(
        "Circuit: * derivation check",
        "Error: unknown subckt: xa1 a a 0 0 npn13g2 nx=1 selft=0\n"
        "    Simulation interrupted due to error!")
    with pytest.raises(LogError, match="error"):
        parse_log(text, TEMPS)
    aborted = log_text(GOOD).replace("No. of Data Rows : 1", "run simulation(s) aborted", 1)
    with pytest.raises(LogError):
        parse_log(aborted, TEMPS)


def test_log_rejects_repeated_point():
    text = log_text(GOOD)
    block = text[text.index("Doing analysis at TEMP = 27"):text.index("Doing analysis at TEMP = 125")]
    with pytest.raises(LogError, match="twice"):
        parse_log(text.replace(block, block + block), TEMPS)


def test_log_rejects_point_without_its_own_analysis():
    wrong = log_text(GOOD).replace("TEMP = 27.000000 and", "TEMP = 26.000000 and")
    with pytest.raises(LogError, match="27 C"):
        parse_log(wrong, TEMPS)
    text = log_text(GOOD)
    start = text.index("Doing analysis at TEMP = 125")
    stale = text[:start] + text[text.index("derivation_point 125"):]
    with pytest.raises(LogError, match="125 C"):
        parse_log(stale, TEMPS)


def test_worst_difference_both_orders():
    derived = {-40.0: (0.7130, 0.6710), 27.0: (0.6150, 0.5600), 125.0: (0.4640, 0.3900)}

    first = {-40.0: (0.7150, 0.6710), 27.0: (0.6150, 0.5605), 125.0: (0.4640, 0.3890)}
    error, temp, node = worst_difference(derived, first)
    assert (round(error * 1e3, 6), temp, node) == (2.0, -40.0, "vbe1")

    second = {-40.0: (0.7125, 0.6710), 27.0: (0.6150, 0.5600), 125.0: (0.4640, 0.3920)}
    error, temp, node = worst_difference(derived, second)
    assert (round(error * 1e3, 6), temp, node) == (2.0, 125.0, "vbe8")

    error, temp, node = worst_difference(second, derived)
    assert (round(error * 1e3, 6), temp, node) == (2.0, 125.0, "vbe8")


def test_worst_difference_needs_every_temperature():
    with pytest.raises(LogError, match="125 C"):
        worst_difference(GOOD, {temp: GOOD[temp] for temp in (-40.0, 27.0)})


def test_deck_repeats_instances():
    points = [derivation.Point(temp, 1.3e-6, 0.6, 0.55, 3.3e-6, 0.5) for temp in TEMPS]
    deck = comparison_deck(Path("/tmp/header.spice"), points)
    assert deck.count("npn13G2 Nx=1 selft=0") == 81
    assert " m=" not in deck.lower()
    assert ".include /tmp/header.spice" in deck
    assert deck.count("option temp=") == 3 and "option temp=-40" in deck
    assert deck.count("\nop\n") == 3


# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]


def test_design_point_reads_values():
    point = read_design_point(CASES / "design_point_ok.toml")
    assert (point.hbt, point.res) == ("wcs", "bcs")
    assert point.current == pytest.approx(2.5e-6)
    assert (point.tap, point.r1_scale) == (0.55, 0.93)
    assert point.width == pytest.approx(2e-6)
    assert point.length_grid == pytest.approx(5e-9)
    assert (point.r0_units_max, point.ratio_error) == (6, 0.002)


def test_design_point_of_the_project():
    point = read_design_point()
    assert point == read_design_point(ROOT / "ip" / "design_point.toml")
    assert 0.0 < point.tap < 1.0 and 0.5 < point.r1_scale < 1.5


@pytest.mark.parametrize("name, message", [
    ("design_point_absent.toml", "cannot read"),
    ("design_point_garbled.toml", "not valid TOML"),
    ("design_point_missing_key.toml", "lacks 'r1_scale'"),
    ("design_point_unknown_key.toml", "r1_scal"),
    ("design_point_bad_values.toml", "current"),
])
def test_design_point_refuses_bad_files(name, message):
    with pytest.raises(DesignPointError, match=message):
        read_design_point(CASES / name)


def test_command_line_reads_design_point(capsys):
    assert derivation.main(["--design-point", str(CASES / "design_point_missing_key.toml")]) == 1
    assert "r1_scale" in capsys.readouterr().err
    assert derivation.main(["--design-point", str(CASES / "design_point_ok.toml"),
                            "--hbt", "typ", "--res", "typ"]) == 0
    text = capsys.readouterr().out
    assert "Id(27 C) = 2.500 uA" in text and "tap = 0.55" in text
    assert "rppd w = 2 um" in text


# ------------------------------------------------------------------------------
# Segment counts
# ------------------------------------------------------------------------------

def fixed(ratio):
    return lambda r0_units: ratio


def test_counts_fewest_units_within_tolerance():
    assert segment_counts(fixed(7.4019), 0.6, 8, 0.005) == (5, 37, 22)
    assert segment_counts(fixed(7.25), 0.6, 8, 0.005) == (4, 29, 17)
    assert segment_counts(fixed(2.0), 0.5, 8, 0.005) == (1, 2, 1)
    # 7.4019 misses 0.5 % at 1 to 4 units of R0
    assert segment_counts(fixed(7.4019), 0.6, 4, 0.005) == (3, 22, 13)
    assert segment_counts(fixed(7.4019), 0.6, 8, 0.0001) == (5, 37, 22)


def test_counts_follow_the_ratio_of_each_count():
    # a ratio that moves with the count: 2 units meet it exactly, 1 unit does not
    ratios = {1: 7.3, 2: 7.5, 3: 7.0}
    assert segment_counts(ratios.get, 0.6, 3, 0.001) == (2, 15, 9)
    calls = []
    segment_counts(lambda units: calls.append(units) or 7.0, 0.6, 8, 0.001)
    assert calls == [1]


def test_counts_tap_rounds_to_nearest_boundary():
    assert segment_counts(fixed(7.4019), 0.4, 8, 0.005)[2] == 15
    assert segment_counts(fixed(7.4019), 0.62, 8, 0.005)[2] == 23


def test_counts_refuse_bad_inputs():
    with pytest.raises(DerivationError, match="end of R1"):
        segment_counts(fixed(2.0), 0.1, 1, 0.005)
    with pytest.raises(DerivationError):
        segment_counts(fixed(-1.0), 0.6, 8, 0.005)
    with pytest.raises(DerivationError):
        segment_counts(fixed(7.4), 1.0, 8, 0.005)


def test_segments_at_the_project_point():
    point = read_design_point()
    sizing = derivation.size_core(point)
    segments = sizing.segments
    assert abs(segments.ratio_error) < point.ratio_error
    assert segments.ratio_target == pytest.approx(sizing.r1 * point.r1_scale / sizing.r0)
    assert abs(segments.tap_error) <= 0.5 / segments.r1_units
    assert segments.length / point.length_grid == pytest.approx(round(segments.length / point.length_grid))
    rppd = derivation.read_rppd(point.res)
    assert segments.unit == pytest.approx(rppd.resistance(point.width, segments.length))
    assert segments.r0_units * segments.unit == pytest.approx(sizing.r0, rel=point.length_grid / segments.length)


def test_r1_scale_moves_only_r1():
    point = read_design_point()
    plain = derivation.size_core(dataclasses.replace(point, r1_scale=1.0))
    scaled = derivation.size_core(dataclasses.replace(point, r1_scale=0.9))
    assert scaled.r0 == plain.r0
    # the zero-slope R1 moves only with the head drift of other unit lengths
    assert scaled.r1 == pytest.approx(plain.r1, rel=0.01)
    assert scaled.segments.ratio_target == pytest.approx(0.9 * plain.segments.ratio_target, rel=0.01)
    assert scaled.segments.ratio < plain.segments.ratio


def test_r1_scale_out_of_range():
    point = dataclasses.replace(read_design_point(), r1_scale=2.0)
    with pytest.raises(DerivationError):
        derivation.size_core(point)


# ------------------------------------------------------------------------------
# Core netlist against the derivation
# ------------------------------------------------------------------------------

def test_segment_chain_names_and_taps():
    lines = segment_chain("R1A", ["A", "TA", "VSS"], [2, 3], "w=1u l=5u")
    nets = [line.split()[1:3] for line in lines]
    assert nets == [["A", "R1A_1"], ["R1A_1", "TA"], ["TA", "R1A_3"], ["R1A_3", "R1A_4"],
                    ["R1A_4", "VSS"]]
    assert all(line.split()[3:] == ["VSS", "rppd", "w=1u", "l=5u"] for line in lines)


def rppd_segments(text):
    """(first net, second net, w, l) of every rppd in the vref_core subcircuit."""
    body = text[text.index(".subckt vref_core A"):text.index(".ends vref_core\n")]
    segments = []
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 7 and words[4] == "rppd":
            assert words[3] == "VSS", line
            size = dict(word.split("=") for word in words[5:])
            segments.append((words[1], words[2], size["w"], size["l"]))
    return segments


PORTS = {"A", "B", "E", "TA", "TB", "VSS"}


def series_paths(segments):
    """Sorted (end, end, units) of each series path between named nets."""
    uses = {}
    for first, second, _, _ in segments:
        for net in (first, second):
            uses[net] = uses.get(net, 0) + 1
    paths, used = [], set()
    for index, (first, second, _, _) in enumerate(segments):
        if index in used or first not in PORTS:
            continue
        count, net, step = 0, first, index
        while True:
            used.add(step)
            count += 1
            ends = segments[step][:2]
            net = ends[1] if net == ends[0] else ends[0]
            if net in PORTS:
                break
            assert uses[net] == 2, f"net {net} joins {uses[net]} segments"
            step = next(other for other, item in enumerate(segments)
                        if other not in used and net in item[:2])
        paths.append((*sorted((first, net)), count))
    assert len(used) == len(segments), "segments that reach no named net"
    return sorted(paths)


def load_generator():
    spec = importlib.util.spec_from_file_location("vref_core_segments",
                                                  ROOT / "ip" / "vref_core_segments.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_core_netlist_carries_the_derived_segments():
    sizing = derivation.size_core(read_design_point())
    segments = sizing.segments
    text = (ROOT / "ip" / "vref_core.spice").read_text()
    found = rppd_segments(text)
    assert len(found) == segments.r0_units + 2 * segments.r1_units
    width, length = derivation.micro(segments.width), derivation.micro(segments.length)
    assert {(w, l) for _, _, w, l in found} == {(width, length)}

    expected = [("B", "E", segments.r0_units),
                ("A", "TA", segments.top_units), ("TA", "VSS", segments.bottom_units),
                ("B", "TB", segments.top_units), ("TB", "VSS", segments.bottom_units)]
    assert series_paths(found) == sorted(expected)


def test_core_netlist_is_not_stale():
    generator = load_generator()
    text = (ROOT / "ip" / "vref_core.spice").read_text()
    start, stop = generator.written_part(text)
    expected = generator.generated_part(derivation.size_core(read_design_point()))
    assert text[start:stop] == expected, "ip/vref_core.spice is stale: run python3 ip/vref_core_segments.py"


def test_stale_netlist_is_caught():
    generator = load_generator()
    text = (ROOT / "ip" / "vref_core.spice").read_text()
    sizing = derivation.size_core(read_design_point())
    start, stop = generator.written_part(text)
    assert text[start:stop] == generator.generated_part(sizing)
    other = derivation.size_core(dataclasses.replace(read_design_point(), r1_scale=0.9))
    assert generator.generated_part(other) != text[start:stop]
    with pytest.raises(ValueError):
        generator.written_part(text.replace(generator.END, ""))


def test_series_paths_catch_a_missing_unit_or_a_wrong_tap():
    found = rppd_segments((ROOT / "ip" / "vref_core.spice").read_text())
    paths = series_paths(found)
    top = [units for first, second, units in paths if (first, second) == ("A", "TA")][0]
    shorter = [item for item in found if item[:2] != ("A", "R1A_1")]
    shorter = [("A", *item[1:]) if item[0] == "R1A_1" else item for item in shorter]
    assert ("A", "TA", top - 1) in series_paths(shorter)
    below = f"R1A_{top + 1}"
    swap = {"TA": below, below: "TA"}
    moved = [(swap.get(item[0], item[0]), swap.get(item[1], item[1]), *item[2:]) for item in found]
    assert ("A", "TA", top + 1) in series_paths(moved)
    with pytest.raises(AssertionError):
        series_paths([item for item in found if item[0] != "R1A_5"])


def test_report_gives_counts_and_errors():
    sizing = derivation.size_core(read_design_point())
    text = derivation.report(sizing)
    segments = sizing.segments
    assert f"l = {segments.length * 1e6:.2f} um" in text
    assert re.search(rf"R0\s+{segments.r0_units}\s", text)
    assert re.search(rf"R1A, R1B\s+{segments.r1_units}\s", text)
    assert f"error {segments.ratio_error * 100:+.3f} %" in text
