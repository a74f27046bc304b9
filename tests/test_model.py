# ==============================================================================
# test_model.py    Model parameter extraction and the Verilog-A model
# ==============================================================================

import math
import shutil
import subprocess

import pytest

from indigo_vref.model import (TEMPS, TREF, ModelError, core_point, core_units, crossing,
                               fit_drift, fit_dvbe, fit_relative, fit_resistor, fit_vbe,
                               input_offset, ladder_resistance, ladder_steps, model_card,
                               model_deck, output_ratio, production_card, read_model_card,
                               read_printed, read_table, thermal_voltage, worst_difference)

from support import ROOT, case, load_module

# ------------------------------------------------------------------------------
# Synthetic core
# ------------------------------------------------------------------------------

# One unit is an ideal diode, Id = IS exp(V / (N UT)), and the B side has
# eight. Both legs take the same current into Vbe in parallel with R1.
IS = 1e-17
N = 1.0
R1 = 286e3
R0 = 36.7e3
TAP = 23 / 39


def diode(current, temp, units=1):
    return N * thermal_voltage(temp) * math.log(current / (units * IS))


def solve(function, low, high):
    for _ in range(60):
        middle = 0.5 * (low + high)
        if function(low) * function(middle) <= 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def node_a(current, temp):
    return solve(lambda v: current - v / R1 - IS * math.exp(v / (N * thermal_voltage(temp))),
                 0.0, 1.2)


def node_b(current, temp):
    def balance(v):
        # diode current of the B side at node voltage v, by its own series R0
        inner = solve(lambda d: d * R0 + diode(d, temp, 8) - v, 1e-15, v / R0)
        return current - v / R1 - inner
    return solve(balance, 0.0, 1.2)


def core_rows(temp, start=2.0e-6, stop=6.0e-6, step=2.5e-8):
    rows = []
    count = round((stop - start) / step)
    for index in range(count + 1):
        current = start + index * step
        va, vb = node_a(current, temp), node_b(current, temp)
        rows.append([current, va, vb, va * TAP, vb * TAP, -2e-6])
    return rows


def test_core_point_finds_the_banba_current():
    # At balance the diode current is N UT ln 8 / R0 in both legs.
    temp = 27.0
    diode_current = N * thermal_voltage(temp) * math.log(8.0) / R0
    expected_va = diode(diode_current, temp)
    expected = diode_current + expected_va / R1
    point = core_point(core_rows(temp), 0.0)
    assert point["i"] == pytest.approx(expected, rel=2e-4)
    assert point["va"] == pytest.approx(expected_va, abs=0.2e-3)
    assert point["ta"] == pytest.approx(expected_va * TAP, abs=0.2e-3)
    assert point["idd"] == pytest.approx(2e-6)


def test_offset_raises_the_core_current():
    # VB above VA by 1 mV needs more current through R0, about (1 + R0/R1 +
    # UT/(Id R1)) / R0 a volt.
    rows = core_rows(27.0)
    balanced = core_point(rows, 0.0)["i"]
    above = core_point(rows, 1e-3)["i"]
    below = core_point(rows, -1e-3)["i"]
    gain = (above - below) / 2e-3 * R0
    assert above > balanced > below
    assert 1.0 < gain < 1.5


def test_vbe_and_dvbe_come_back_from_the_synthetic_core():
    points = [core_point(core_rows(temp), 0.0) for temp in TEMPS]
    vbe, vgap, xti = fit_vbe(TEMPS, [point["va"] for point in points])
    assert vbe == pytest.approx(points[TEMPS.index(TREF)]["va"], abs=0.3e-3)
    dvbe = [(point["i"] - point["va"] / R1) * R0 for point in points]
    ndvbe, ndvbe_tc = fit_dvbe(TEMPS, dvbe)
    assert ndvbe == pytest.approx(N, abs=2e-3)
    assert abs(ndvbe_tc) < 1e-5


# ------------------------------------------------------------------------------
# Fits, known answers
# ------------------------------------------------------------------------------

def test_vbe_fit_returns_its_parameters():
    law = (0.62, 1.17, 3.3)

    def vbe(temp):
        ratio = (temp + 273.15) / (TREF + 273.15)
        return law[1] - (law[1] - law[0]) * ratio - law[2] * thermal_voltage(temp) * math.log(ratio)

    vbe0, vgap, xti = fit_vbe(TEMPS, [vbe(temp) for temp in TEMPS])
    assert vbe0 == pytest.approx(0.62, abs=1e-9)
    assert vgap == pytest.approx(1.17, abs=1e-7)
    assert xti == pytest.approx(3.3, abs=1e-5)


def test_vbe_fit_catches_a_reversed_temperature():
    # The same Vbe read against reversed temperatures rises with heat, which
    # no junction does: the fitted gap falls below the 27 C value.
    values = [0.62 - 1.9e-3 * (temp - TREF) for temp in TEMPS]
    _, vgap, _ = fit_vbe(TEMPS, values)
    _, vgap_reversed, _ = fit_vbe(TEMPS, values[::-1])
    assert vgap > 0.62
    assert vgap_reversed < 0.62


def test_dvbe_fit_returns_ideality_and_drift():
    values = [(1.02 + 4e-5 * (temp - TREF)) * thermal_voltage(temp) * math.log(8.0)
              for temp in TEMPS]
    ndvbe, ndvbe_tc = fit_dvbe(TEMPS, values)
    assert ndvbe == pytest.approx(1.02, abs=1e-9)
    assert ndvbe_tc == pytest.approx(4e-5, abs=1e-12)


def test_resistor_fit_returns_value_and_coefficients():
    values = [7338.0 * (1 + 160e-6 * (temp - TREF) + 0.4e-6 * (temp - TREF) ** 2)
              for temp in TEMPS]
    value, tc1, tc2 = fit_resistor(TEMPS, values)
    assert value == pytest.approx(7338.0, rel=1e-12)
    assert tc1 == pytest.approx(160e-6, rel=1e-9)
    assert tc2 == pytest.approx(0.4e-6, rel=1e-7)


def test_drift_fit_separates_temperature_and_supply():
    points = [(temp, vdd, 0.25e-3 + 1.1e-6 * (temp - TREF) - 0.3e-3 * (vdd - 1.2))
              for temp in TEMPS for vdd in (1.08, 1.2, 1.32)]
    base, linear, square, line = fit_drift(points)
    assert base == pytest.approx(0.25e-3, abs=1e-12)
    assert linear == pytest.approx(1.1e-6, abs=1e-13)
    assert square == pytest.approx(0.0, abs=1e-14)
    assert line == pytest.approx(-0.3e-3, abs=1e-12)


def test_relative_fit_divides_by_the_reference_value():
    points = [(temp, vdd, 2.0 * (1 + 5e-6 * (temp - TREF) + 3.5e-3 * (vdd - 1.2)))
              for temp in TEMPS for vdd in (1.08, 1.2, 1.32)]
    base, linear, _, line = fit_relative(points)
    assert base == pytest.approx(2.0, rel=1e-12)
    assert linear == pytest.approx(5e-6, rel=1e-7)
    assert line == pytest.approx(3.5e-3, rel=1e-9)


def test_output_ratio_and_its_slope():
    spans = [0.25, 0.19, 0.13]
    ratios = [1.996 * (1 + 0.022 * span) for span in spans]
    ratio, slope = output_ratio(spans, ratios)
    assert ratio == pytest.approx(1.996, rel=1e-12)
    assert slope == pytest.approx(0.022, rel=1e-9)
    with pytest.raises(ModelError):
        output_ratio(spans, [-value for value in ratios])


def amplifier(offset, gain=3000.0, centre=0.7):
    """Open-loop output against input, rising, saturating at the rails."""
    inputs = [index * 1e-5 - 5e-3 for index in range(1001)]
    outputs = [centre + 0.6 * math.tanh(gain * (vin - offset) / 0.6) for vin in inputs]
    return inputs, outputs


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3, 2.1e-3])
def test_input_offset_keeps_its_sign(offset):
    inputs, outputs = amplifier(offset)
    assert input_offset(inputs, outputs, 0.7) == pytest.approx(offset, abs=1e-7)


def test_input_offset_reads_the_output_target():
    # The output at 0.8 V is reached 0.1 / 3000 V above the offset.
    inputs, outputs = amplifier(0.5e-3)
    found = input_offset(inputs, outputs, 0.8)
    assert found == pytest.approx(0.5e-3 + 0.6 * math.atanh(0.1 / 0.6) / 3000.0, abs=1e-7)


def test_input_offset_refuses_a_falling_output():
    inputs, outputs = amplifier(0.3e-3)
    with pytest.raises(ModelError):
        input_offset(inputs, [1.4 - value for value in outputs], 0.7)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_interpolates():
    assert crossing([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0], 0.5) == pytest.approx(0.75)


def test_crossing_needs_exactly_one():
    with pytest.raises(ModelError):
        crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 0.0)
    with pytest.raises(ModelError):
        crossing([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0], 0.0)


def test_crossing_by_direction():
    xs, ys = [0.0, 1.0, 2.0, 3.0], [0.0, -2.0, -1.0, 1.0]
    assert crossing(xs, ys, -0.5, rising=True) == pytest.approx(2.25)
    assert crossing(xs, ys, -0.5, rising=False) == pytest.approx(0.25)


# ------------------------------------------------------------------------------
# Ladder and comparison
# ------------------------------------------------------------------------------

def test_ladder_steps_rebuild_every_code():
    steps = [266.0, 531.0, 1063.0, 2125.0, 4250.0]
    table = {code: ladder_resistance(code, 64000.0, steps) for code in (0, 1, 2, 4, 8, 16)}
    code0, found = ladder_steps(table)
    assert code0 == 64000.0
    assert found == pytest.approx(steps)
    assert ladder_resistance(31, code0, found) == pytest.approx(64000.0 + sum(steps))
    assert ladder_resistance(24, code0, found) == pytest.approx(64000.0 + 2125.0 + 4250.0)
    with pytest.raises(ModelError):
        ladder_steps({0: 64000.0, 1: 64266.0})


def test_worst_difference_in_both_orders():
    transistor = {"a": 0.500, "b": 0.501, "c": 0.499}
    model = {"a": 0.5005, "b": 0.5030, "c": 0.4980}
    assert worst_difference(transistor, model) == (pytest.approx(2.0e-3), "b")
    assert worst_difference(model, transistor) == (pytest.approx(2.0e-3), "b")
    model["b"], model["c"] = 0.5000, 0.4960
    assert worst_difference(transistor, model) == (pytest.approx(3.0e-3), "c")


def test_worst_difference_needs_the_same_points():
    with pytest.raises(ModelError):
        worst_difference({"a": 0.5}, {"b": 0.5})
    with pytest.raises(ModelError):
        worst_difference({}, {})


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

def test_table_reads_its_numbers(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text(case("model_core_ok.txt"))
    rows = read_table(path, 6)
    assert rows[0] == [1.0e-06, 0.28618818839, 0.2861586204, 0.16877761844, 0.16876018091,
                       -1.3226638899e-09]
    assert len(rows) == 3


@pytest.mark.parametrize("name", ["model_core_garbled.txt", "model_core_short.txt",
                                  "model_core_header_only.txt"])
def test_table_refuses_a_bad_file(tmp_path, name):
    path = tmp_path / "core.txt"
    path.write_text(case(name))
    with pytest.raises(ModelError):
        read_table(path, 6)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        read_table(tmp_path / "absent.txt", 6)


def test_printed_value_must_be_there_once_and_clean():
    assert read_printed("r3_p27_120_0 = 6.4166e+04\n", "r3_p27_120_0") == 64166.0
    with pytest.raises(ModelError):
        read_printed("other = 1\n", "r3_p27_120_0")
    with pytest.raises(ModelError):
        read_printed("x = 1\nx = 1\n", "x")
    with pytest.raises(ModelError):
        read_printed("x = 6.58Note: gmin\n", "x")


def test_core_units_of_the_design():
    units = core_units((ROOT / "ip" / "vref_core.spice").read_text())
    assert (units.r0, units.r1) == (5, 39)
    assert units.tap == pytest.approx(23 / 39)
    assert (units.width, units.length) == ("1u", "28.29u")


def test_core_units_refuse_mixed_sizes():
    text = ("XR0_1 B R0_1 VSS rppd w=1u l=28.29u\n"
            "XR1A_1 A TA VSS rppd w=1u l=20u\n")
    with pytest.raises(ModelError):
        core_units(text)
    with pytest.raises(ModelError):
        core_units("* no units\n")


# ------------------------------------------------------------------------------
# Model card and the compiled model
# ------------------------------------------------------------------------------

CARD = {
    "vbe": 0.62, "vgap": 1.0, "xti": 3.0, "ndvbe": 1.0, "ndvbe_tc": 0.0,
    "r1": 286e3, "r0": 36.7e3, "r_tc1": 0.0, "r_tc2": 0.0,
    "offset": 0.0, "offset_tc1": 0.0, "offset_tc2": 0.0, "offset_line": 0.0,
    "tap": 23 / 39, "offset_gain": 1.25,
    "mirror": 2.0, "mirror_tc1": 0.0, "mirror_tc2": 0.0, "line": 0.0,
    "vds_slope": 0.0, "vds_slope_tc": 0.0, "vds_slope_tc2": 0.0, "vds_slope_line": 0.0,
    "r3_code0": 64e3, "step0": 250.0, "step1": 500.0, "step2": 1000.0, "step3": 2000.0,
    "step4": 4000.0, "r3_tc1": 0.0, "r3_tc2": 0.0,
    "switch_tc1": 0.0, "switch_tc2": 0.0, "switch_line": 0.0, "idd_rest": 10e-6,
    "idd_off": 7e-9,
}


def test_model_card_round_trip():
    parameters = read_model_card(model_card("fit", CARD))
    assert parameters == pytest.approx(CARD)
    card = model_card("fit", CARD).replace("+ vbe", "+ vbx")
    with pytest.raises(ModelError):
        read_model_card(card)
    with pytest.raises(ModelError):
        model_card("fit", {key: value for key, value in CARD.items() if key != "offset"})
    with pytest.raises(ModelError):
        model_card("fit", {key: value for key, value in CARD.items() if key != "idd_off"})


@pytest.mark.parametrize("name", ["model_card_no_idd_off.lib", "model_card_garbled.lib",
                                  "model_card_split.lib", "model_card_repeated.lib"])
def test_model_card_reader_refuses_a_bad_card(name):
    with pytest.raises(ModelError):
        read_model_card(case(name))
    with pytest.raises(ModelError):
        production_card(case(name))


def core_current(card, temp, offset=0.0):
    """Leg current of the model's own equation with no drift terms."""
    ut = thermal_voltage(temp)
    ratio = (temp + 273.15) / (TREF + 273.15)
    vbe = card["vgap"] - (card["vgap"] - card["vbe"]) * ratio - card["xti"] * ut * math.log(ratio)
    return vbe / card["r1"] + (card["ndvbe"] * ut * math.log(8.0)
                               + card["offset_gain"] * offset / card["tap"]) / card["r0"]


def expected_r3(card, code):
    return ladder_resistance(code, card["r3_code0"], [card[f"step{bit}"] for bit in range(5)])


def expected_vref(card, temp, code, offset=0.0):
    """The model's own equation at VDD = 1.2 V with no VDS or drift terms."""
    return card["mirror"] * core_current(card, temp, offset) * expected_r3(card, code)


def expected_supply(card, temp):
    """Supply current with EN high: both legs, the output leg and the rest."""
    return (2.0 + card["mirror"]) * core_current(card, temp) + card["idd_rest"]


def run_model(tmp_path, card, code, enable, circuit, analysis):
    """ngspice output of the compiled model at 1.2 V with EN driven by its own source."""
    osdi = tmp_path / "indigo_vref.osdi"
    if not osdi.exists():
        subprocess.run(["openvaf", str(ROOT / "model" / "indigo_vref.va"), "-o", str(osdi)],
                       check=True, capture_output=True)
    bits = [f"VT{bit} T{bit} 0 {1.2 if (code >> bit) & 1 else 0}" for bit in range(5)]
    deck = "\n".join([
        "* model alone", model_card("card", card).strip(), "VDD VDD 0 1.2", *bits,
        f"VEN EN 0 {enable}", "NDUT VDD 0 VREF EN T0 T1 T2 T3 T4 card", *circuit,
        ".control", f"pre_osdi {osdi}", *analysis, ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def operating_point(tmp_path, card, temp, code, load=None, enable=1.2):
    """VREF and the supply current of the model alone."""
    output = run_model(tmp_path, card, code, enable, [f"RLOAD VREF 0 {load}"] if load else [],
                       [f"option temp={temp}", "op", "print v(vref)", "let idd = -i(vdd)",
                        "print idd"])
    return read_printed(output, "v(vref)"), read_printed(output, "idd")


def simulate(tmp_path, card, temp, code, load=None):
    return operating_point(tmp_path, card, temp, code, load)[0]


def test_tools_are_installed():
    assert shutil.which("openvaf"), "openvaf is needed to compile the model"
    assert shutil.which("ngspice"), "ngspice is needed to run the model"


@pytest.mark.parametrize("temp, code", [(27.0, 16), (-40.0, 0), (125.0, 31)])
def test_compiled_model_follows_its_equation(tmp_path, temp, code):
    assert simulate(tmp_path, CARD, temp, code) == pytest.approx(
        expected_vref(CARD, temp, code), rel=1e-6)


def test_compiled_model_offset_and_load(tmp_path):
    card = dict(CARD, offset=1e-3)
    assert simulate(tmp_path, card, 27.0, 16) == pytest.approx(
        expected_vref(card, 27.0, 16, offset=1e-3), rel=1e-6)

    # A load on VREF sees R3 as the output resistance.
    open_circuit = simulate(tmp_path, CARD, 27.0, 16)
    r3 = ladder_resistance(16, CARD["r3_code0"], [CARD[f"step{bit}"] for bit in range(5)])
    loaded = simulate(tmp_path, CARD, 27.0, 16, load=1e6)
    assert loaded == pytest.approx(open_circuit * 1e6 / (1e6 + r3), rel=1e-6)


# ------------------------------------------------------------------------------
# Enable
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [27.0, 125.0])
def test_enabled_model_draws_its_legs_and_the_rest(tmp_path, temp):
    vref, supply = operating_point(tmp_path, CARD, temp, 16)
    assert vref == pytest.approx(expected_vref(CARD, temp, 16), rel=1e-6)
    assert supply == pytest.approx(expected_supply(CARD, temp), rel=1e-6)


def test_idd_off_leaves_the_enabled_model_alone(tmp_path):
    # Six orders of magnitude apart, so any share of idd_off would show.
    base = operating_point(tmp_path, CARD, 27.0, 16)
    other = operating_point(tmp_path, dict(CARD, idd_off=1e-3), 27.0, 16)
    assert other == pytest.approx(base, rel=1e-9)


@pytest.mark.parametrize("temp, code", [(27.0, 16), (125.0, 31)])
def test_disabled_model_draws_idd_off_alone(tmp_path, temp, code):
    vref, supply = operating_point(tmp_path, CARD, temp, code, enable=0.0)
    assert abs(vref) < 1e-9
    assert supply == pytest.approx(CARD["idd_off"], rel=1e-6)


def test_disabled_model_holds_no_load_up(tmp_path):
    # A 1 MOhm load to VDD then meets R3 alone.
    output = run_model(tmp_path, CARD, 16, 0.0, ["RUP VDD VREF 1Meg"],
                       ["op", "print v(vref)"])
    r3 = expected_r3(CARD, 16)
    assert read_printed(output, "v(vref)") == pytest.approx(1.2 * r3 / (r3 + 1e6), rel=1e-6)


@pytest.mark.parametrize("enable, on", [(0.65, True), (0.55, False)])
def test_enable_reads_half_the_supply(tmp_path, enable, on):
    vref, supply = operating_point(tmp_path, CARD, 27.0, 16, enable=enable)
    if on:
        assert vref == pytest.approx(expected_vref(CARD, 27.0, 16), rel=1e-6)
        assert supply == pytest.approx(expected_supply(CARD, 27.0), rel=1e-6)
    else:
        assert abs(vref) < 1e-9
        assert supply == pytest.approx(CARD["idd_off"], rel=1e-6)


def test_vref_falls_through_r3_once_disabled(tmp_path):
    # EN falls at 1 us and crosses half the supply 0.5 ns later.
    load = 20e-12
    tau = expected_r3(CARD, 16) * load
    edge = 1.0005e-6
    output = run_model(
        tmp_path, CARD, 16, "PWL(0 1.2 1u 1.2 1.001u 0)", [f"CL VREF 0 {load:g}"],
        ["tran 5n 6u", "meas tran before FIND v(vref) AT=0.9u",
         f"meas tran one FIND v(vref) AT={edge + tau:.6g}",
         f"meas tran three FIND v(vref) AT={edge + 3 * tau:.6g}",
         "let start = before", "let ratio_one = one / before", "let ratio_three = three / before",
         "print start ratio_one ratio_three"])
    assert read_printed(output, "start") == pytest.approx(expected_vref(CARD, 27.0, 16), rel=1e-6)
    assert read_printed(output, "ratio_one") == pytest.approx(math.exp(-1.0), rel=0.01)
    assert read_printed(output, "ratio_three") == pytest.approx(math.exp(-3.0), rel=0.02)


# ------------------------------------------------------------------------------
# Sweeps, decks and the production card
# ------------------------------------------------------------------------------

def sweep_file(tmp_path, values):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(out) i(vdd)\n"
                    + "".join(f" {value:.10e} 0.5 -1e-6\n" for value in values))
    return path


def test_sweep_must_cover_its_range(tmp_path):
    values = [index * 1e-3 for index in range(11)]
    assert len(read_table(sweep_file(tmp_path, values), 3, (0.0, 0.01, 1e-3))) == 11
    with pytest.raises(ModelError):
        read_table(sweep_file(tmp_path, values[:5] + values[6:]), 3, (0.0, 0.01, 1e-3))
    with pytest.raises(ModelError):
        read_table(sweep_file(tmp_path, values[:8]), 3, (0.0, 0.01, 1e-3))
    with pytest.raises(ModelError):
        read_table(sweep_file(tmp_path, values[1:]), 3, (0.0, 0.01, 1e-3))


def test_model_deck_names_each_point_once():
    text, names = model_deck(model_card("fit", CARD), "fit", [(27.0, 1.2, 16), (-40.0, 1.08, 0)])
    assert names == {(27.0, 1.2, 16): "vm_p27_120_16", (-40.0, 1.08, 0): "vm_m40_108_0"}
    assert "NDUT VDD 0 VREF EN T0 T1 T2 T3 T4 fit" in text.splitlines()
    assert "REN VDD EN 1k" in text.splitlines()
    assert "alter @vt4[dc] = 1.2" in text
    assert "alter @vt0[dc] = 0" in text
    with pytest.raises(ModelError):
        model_deck(model_card("fit", CARD), "fit", [(27.0, 1.2, 16), (27.0, 1.2, 16)])


def test_production_card_renames_and_keeps_values():
    text = production_card(model_card("indigo_vref_fit", CARD))
    assert ".model indigo_vref_typ indigo_vref" in text
    assert read_model_card(text) == pytest.approx(CARD)
    with pytest.raises(ModelError):
        production_card("* empty\n")


def test_committed_card_is_complete():
    parameters = read_model_card((ROOT / "model" / "indigo_vref_typ.lib").read_text())
    assert 0.5 < parameters["vbe"] < 0.8
    assert 0.0 < parameters["idd_off"] < 1e-6


# ------------------------------------------------------------------------------
# Supply current with EN low, from the bench's own deck
# ------------------------------------------------------------------------------

bench = load_module("model_bench", "benches/model.py")

HEADER = ".param vdd=1.2\n.temp 27\n"


def disabled_run(tmp_path, body):
    """run_disabled of the model bench on a stand-in top cell of the given lines."""
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "top.spice").write_text(
        ".subckt indigo_vref VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4\n"
        + "\n".join(body) + "\n.ends indigo_vref\n")
    return bench.run_disabled(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                              tmp_path / "top.spice")


def test_disabled_run_returns_the_idle_current(tmp_path):
    # 24 MOhm across the supply draws 50 nA.
    current = disabled_run(tmp_path, ["RIDLE VDD VSS 24Meg", "RLADDER VREF VSS 68k"])
    assert current == pytest.approx(50e-9, rel=1e-4)
    deck = (tmp_path / "transistors_off.sp").read_text().splitlines()
    assert "REN 0 EN 1k" in deck
    assert "XDUT VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref" in deck


def test_disabled_run_recovers_idd_off_of_the_model(tmp_path):
    osdi = tmp_path / "indigo_vref.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "indigo_vref.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    current = disabled_run(tmp_path, [
        model_card("card", CARD).strip(),
        "NMODEL VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 card"])
    assert current == pytest.approx(CARD["idd_off"], rel=1e-4)


@pytest.mark.parametrize("body", [
    # VREF held up
    ["RIDLE VDD VSS 24Meg", "RUP VDD VREF 68k", "RLADDER VREF VSS 68k"],
    # current fed back into the supply
    ["IBACK VSS VDD 50n", "RLADDER VREF VSS 68k"],
    # still charging through 1 MOhm into 20 pF, 20 us
    ["RCHARGE VDD C 1Meg", "CCHARGE C VSS 20p", "RIDLE VDD VSS 24Meg", "RLADDER VREF VSS 68k"],
])
def test_disabled_run_refuses_a_macro_that_is_not_off(tmp_path, body):
    with pytest.raises(bench.BenchError):
        disabled_run(tmp_path, body)


# ------------------------------------------------------------------------------
# Batch runs of the benches
# ------------------------------------------------------------------------------

from indigo_vref.bench import SINGULAR, ngspice_batch  # noqa: E402
from indigo_vref.trim import TrimError  # noqa: E402


class RunError(RuntimeError):
    pass


def test_batch_run_returns_printed_values(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 3k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = ngspice_batch(tmp_path, "divider", deck, RunError)
    assert read_printed(output, "v(b)") == pytest.approx(0.25)


def test_batch_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises((RunError, TrimError)):
        ngspice_batch(tmp_path, "broken", deck, RunError)


def test_only_the_singular_matrix_warning_is_let_through():
    assert SINGULAR.match("Warning: singular matrix:  check node xcore.net_105_n0_43")
    assert SINGULAR.match("Warning: singular matrix:  check nodes xcore.a and xcore.b")
    assert not SINGULAR.match("Error: singular matrix:  check node a")
    assert not SINGULAR.match("Warning: singular matrix:  check node a, timestep too small")
