# ==============================================================================
# test_plots.py    Curve readers and datasheet plots
# ==============================================================================

import pytest

from indigo_vref import plots
from indigo_vref.plots import (PlotError, merge_equal, model_error_mv, netlist_blocks,
                               netlist_text, read_loop_gain, read_mismatch, read_model_points,
                               read_noise, read_psrr, read_startup, read_table, read_tempco,
                               worst)

from support import CASES, load_module

PNG = b"\x89PNG\r\n\x1a\n"

# noise curve as the noise deck writes it with wrdata
NOISE = (" frequency         density          \n"
         " 1.0000000000e-01  4.2354387556e-05 \n"
         " 1.0000000000e+01  4.2739640023e-06 \n"
         " 1.0000000000e+03  7.0962334316e-07 \n"
         " 1.0000000000e+05  4.1108166773e-07 \n")


def load_script():
    return load_module("plots_script", "doc/plots.py")


def check_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG)
    assert len(data) < 80 * 1024


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_tempco_curve_read_exactly():
    temps, vrefs = read_tempco(CASES / "plots_tempco.txt")
    assert temps == [-40.0, 27.0, 80.0, 125.0]
    assert vrefs == [0.498325, 0.5, 0.501325, 0.50245]


def test_psrr_curve_read_exactly():
    frequencies, rejection = read_psrr(CASES / "plots_psrr.txt")
    assert frequencies == [10.0, 1000.0, 199526.231, 1e7, 1e8]
    assert rejection == [48.1, 48.37, 16.052, 53.02217, 32.5]


def test_loop_gain_read_exactly():
    frequencies, gain, phase = read_loop_gain(CASES / "plots_loop_gain.txt")
    assert frequencies == [1.0, 1000.0, 318190.0, 1e9]
    assert gain == [62.224, 58.0, 0.0, -80.0]
    assert phase == [-0.2356, -60.0, -98.827, -240.0]


def test_startup_read_exactly_with_repeated_time():
    # A breakpoint may repeat a time step, so time need only not fall
    times, vrefs, supplies = read_startup(CASES / "plots_startup.txt")
    assert times == [0.0, 5e-6, 1e-5, 1e-5, 4e-5]
    assert vrefs == [0.0, 0.12, 0.665, 0.665, 0.502663]
    assert supplies == [0.0, 0.599, 1.198, 1.198, 1.199626]


def noise_file(folder, text=NOISE):
    path = folder / "noise_density.txt"
    path.write_text(text)
    return path


def test_noise_curve_read_exactly_in_nv(tmp_path):
    frequencies, densities = read_noise(noise_file(tmp_path))
    assert frequencies == [0.1, 10.0, 1000.0, 1e5]
    assert densities == pytest.approx([42354.387556, 4273.9640023, 709.62334316, 411.08166773],
                                      rel=1e-12)


@pytest.mark.parametrize("old, new, words", [
    ("7.0962334316e-07", "nan", "not a number"),
    ("7.0962334316e-07", "7.09x", "not a number"),
    (" 7.0962334316e-07 ", " ", "1 fields"),
    ("1.0000000000e+01", "1.0000000000e+04", "does not rise"),
    ("1.0000000000e+03", "1.0000000000e+01", "does not rise"),
    ("1.0000000000e-01", "0.0000000000e+00", "frequency 0 Hz"),
    ("4.2739640023e-06", "-4.2739640023e-06", "density -4.27396e-06"),
    ("4.1108166773e-07", "0.0000000000e+00", "density 0 V/rtHz at 100000 Hz"),
    ("density", "onoise", "no column density"),
])
def test_garbled_noise_curve_fails(old, new, words, tmp_path):
    assert NOISE.count(old) == 1
    with pytest.raises(PlotError, match=words):
        read_noise(noise_file(tmp_path, NOISE.replace(old, new)))


def test_missing_noise_curve_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        read_noise(tmp_path / "noise_density.txt")


def test_columns_found_by_name_whatever_the_case():
    data = read_table(CASES / "plots_startup.txt", ("V(vdd)", "TIME"))
    assert data["TIME"][-1] == 4e-5
    assert data["V(vdd)"][1] == 0.599


@pytest.mark.parametrize("name", [
    "plots_psrr_garbled.txt",
    "plots_psrr_short_row.txt",
    "plots_psrr_word.txt",
    "plots_psrr_header_only.txt",
    "plots_psrr_falling.txt",
    "no_such_file.txt",
])
def test_garbled_or_missing_psrr_fails(name):
    with pytest.raises(PlotError):
        read_psrr(CASES / name)


def test_missing_column_fails():
    with pytest.raises(PlotError, match="loop_ph"):
        read_loop_gain(CASES / "plots_loop_gain_no_phase.txt")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(PlotError, match="empty"):
        read_psrr(empty)


@pytest.mark.parametrize("name, words", [
    ("plots_tempco_unsettled.txt", "80 C did not settle"),
    ("plots_tempco_failed.txt", "27 C did not settle"),
    ("plots_tempco_narrow.txt", "does not span"),
    ("plots_psrr.txt", "no column temp_c"),
])
def test_tempco_refuses_unsettled_or_short_sweeps(name, words):
    with pytest.raises(PlotError, match=words):
        read_tempco(CASES / name)


# ------------------------------------------------------------------------------
# Model points
# ------------------------------------------------------------------------------

def test_model_points_at_trim_point():
    codes, transistor, model = read_model_points(CASES / "plots_model_points.csv")
    assert codes == [0, 8, 16, 24, 31]
    assert transistor == [0.5312, 0.5156, 0.5, 0.4844, 0.47075]
    assert model == [0.5304, 0.5152, 0.5, 0.4848, 0.4715]


def test_model_points_at_other_corner_of_the_sweep():
    codes, transistor, _ = read_model_points(CASES / "plots_model_points.csv",
                                             temp=125, vdd=1.32)
    assert codes == [0, 8, 16, 24, 31]
    assert transistor[2] == pytest.approx(0.5 + 2e-5 * 98 + 0.0012, abs=1e-9)


def test_model_error_sign_and_scale():
    # model 0.4 mV above at code 0, 0.75 mV below at code 31
    assert model_error_mv([0.5, 0.47], [0.5004, 0.46925]) == \
        pytest.approx([0.4, -0.75], abs=1e-9)
    assert model_error_mv([0.5004, 0.46925], [0.5, 0.47]) == \
        pytest.approx([-0.4, 0.75], abs=1e-9)


def test_model_error_needs_matching_points():
    with pytest.raises(PlotError):
        model_error_mv([0.5, 0.47], [0.5])


@pytest.mark.parametrize("name, words", [
    ("plots_model_missing_code.csv", "code 24"),
    ("plots_model_repeated_code.csv", "appears twice"),
    ("no_such_model_points.csv", "cannot read"),
    ("plots_psrr.txt", "no column"),
])
def test_model_points_missing_or_repeated_fail(name, words):
    with pytest.raises(PlotError, match=words):
        read_model_points(CASES / name)


# ------------------------------------------------------------------------------
# Mismatch samples and worst
# ------------------------------------------------------------------------------

def test_mismatch_samples_in_sample_order():
    values = read_mismatch(CASES / "plots_values.csv", "vref_trimmed", "typ_1p20V_27C")
    assert values == [0.3165, 1.1214, 0.7125]


@pytest.mark.parametrize("name, corner", [
    ("plots_values_garbled.csv", "typ_1p20V_27C"),
    ("plots_values.csv", "fs_1p08V_125C"),
    ("no_such_values.csv", "typ_1p20V_27C"),
])
def test_mismatch_garbled_missing_or_other_corner_fails(name, corner):
    with pytest.raises(PlotError):
        read_mismatch(CASES / name, "vref_trimmed", corner)


@pytest.mark.parametrize("values, index", [
    ([0.3, 1.2, 0.7], 1),
    ([0.7, 1.2, 0.3], 1),
    ([1.2, 0.3], 0),
    ([0.3, 1.2], 1),
])
def test_worst_is_largest_in_either_order(values, index):
    assert worst(values) == (index, 1.2)


def test_equal_curves_share_one_entry():
    flat, bent = ([-40, 125], [0.5, 0.5]), ([-40, 125], [0.5, 0.501])
    merged = merge_equal({"fs_1p08V_125C": flat, "typ_1p20V_27C": bent, "fs_1p08V_m40C": flat})
    assert merged == [("fs_1p08V_125C and fs_1p08V_m40C", flat), ("typ_1p20V_27C", bent)]
    assert merge_equal({"a": bent, "b": flat}) == [("a", bent), ("b", flat)]
    assert merge_equal({"a": flat, "b": bent}) == [("a", flat), ("b", bent)]


def test_worst_of_nothing_fails():
    with pytest.raises(PlotError):
        worst([])


# ------------------------------------------------------------------------------
# Netlist of a run
# ------------------------------------------------------------------------------

def test_extracted_and_schematic_blocks():
    extracted, schematic = netlist_blocks(CASES / "plots_cells.spice")
    assert extracted == ("vref_core", "vref_mirror")
    assert schematic == ("vref_amp", "vref_trim")
    assert netlist_text([CASES / "plots_cells.spice"] * 2) == \
        "vref_core and vref_mirror extracted, other blocks schematic"


def test_all_schematic():
    assert netlist_text([CASES / "plots_cells_schematic.spice"]) == "schematic"


@pytest.mark.parametrize("paths", [
    [CASES / "plots_cells.spice", CASES / "plots_cells_schematic.spice"],
    [CASES / "plots_cells_schematic.spice", CASES / "plots_cells.spice"],
    [CASES / "plots_cells_none.spice"],
    [CASES / "no_such_cells.spice"],
    [],
])
def test_netlists_that_differ_or_are_missing_fail(paths):
    with pytest.raises(PlotError):
        netlist_text(paths)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

CORNERS = ("typ_1p20V_27C", "fs_1p08V_125C")


def test_corner_plots_are_small_pngs(tmp_path):
    netlist = netlist_text([CASES / "plots_cells.spice"])
    tempco = read_tempco(CASES / "plots_tempco.txt")
    psrr = read_psrr(CASES / "plots_psrr.txt")
    loop = read_loop_gain(CASES / "plots_loop_gain.txt")
    startup = read_startup(CASES / "plots_startup.txt")
    plots.plot_vref_temperature(dict.fromkeys(CORNERS, tempco), netlist, tmp_path / "t.png")
    plots.plot_psrr(dict.fromkeys(CORNERS, psrr), netlist, tmp_path / "p.png")
    plots.plot_loop_gain(dict.fromkeys(CORNERS, loop), netlist, tmp_path / "l.png")
    plots.plot_startup(dict.fromkeys(CORNERS, startup), netlist, tmp_path / "s.png", 40)
    for name in ("t", "p", "l", "s"):
        check_png(tmp_path / f"{name}.png")


def test_noise_plot_is_small_png(tmp_path):
    frequencies, densities = read_noise(noise_file(tmp_path))
    curves = {"typ_1p20V_27C": (frequencies, densities),
              "fs_1p08V_125C": (frequencies, [density * 1.5 for density in densities])}
    plots.plot_noise(curves, "schematic", tmp_path / "n.png")
    check_png(tmp_path / "n.png")


def test_trim_error_histogram(tmp_path):
    values = read_mismatch(CASES / "plots_values.csv", "vref_trimmed", "typ_1p20V_27C")
    samples = {"typ_1p20V_27C": values, "fs_1p08V_125C": values[::-1]}
    plots.plot_trim_error(samples, "schematic", tmp_path / "h.png")
    check_png(tmp_path / "h.png")


def test_vref_code_from_synthetic_points(tmp_path):
    codes, transistor, model = read_model_points(CASES / "plots_model_points.csv")
    plots.plot_vref_code(codes, transistor, model, "schematic", "typ_1p20V_27C",
                         tmp_path / "c.png")
    check_png(tmp_path / "c.png")


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def test_only_takes_known_names():
    script = load_script()
    assert script.chosen("loop_gain, startup") == ["loop_gain", "startup"]
    for text in ("loop_gain,bode", "", ","):
        with pytest.raises(Exception, match="unknown plot"):
            script.chosen(text)


def test_missing_model_points_fail(tmp_path, monkeypatch):
    script = load_script()
    monkeypatch.setattr(script, "OUT", tmp_path)
    monkeypatch.setattr(script, "DOC", tmp_path)
    monkeypatch.setattr(script, "ROOT", tmp_path)
    with pytest.raises(PlotError, match="no model_points.csv"):
        script.make("vref_code", {})
    assert not (tmp_path / "vref_code.png").exists()


def test_failed_run_fails_its_plot(tmp_path, monkeypatch):
    script = load_script()
    monkeypatch.setattr(script, "OUT", tmp_path)
    monkeypatch.setattr(script, "ROOT", tmp_path)
    # the curve file is there, but its run did not end well
    failures = {("psrr", "typ_1p20V_27C"): "signoff sim psrr at typ_1p20V_27C ended with exit 1"}
    folder = tmp_path / "psrr" / "typ_1p20V_27C" / "spec"
    folder.mkdir(parents=True)
    (folder / "psrr_ac.txt").write_text((CASES / "plots_psrr.txt").read_text())
    with pytest.raises(PlotError, match="exit 1"):
        script.make("psrr_frequency", failures)


def test_noise_density_plot_from_corner_runs(tmp_path, monkeypatch):
    script = load_script()
    monkeypatch.setattr(script, "OUT", tmp_path)
    monkeypatch.setattr(script, "DOC", tmp_path)
    monkeypatch.setattr(script, "ROOT", tmp_path)
    for corner in script.CORNERS:
        folder = tmp_path / "noise" / corner / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        noise_file(folder)
        (folder / "cells.spice").write_text((CASES / "plots_cells.spice").read_text())
    assert script.make("noise_density", {}) == tmp_path / "noise_density.png"
    check_png(tmp_path / "noise_density.png")

    # one corner's run ended badly
    failures = {("noise", "fs_1p08V_m40C"): "signoff sim noise at fs_1p08V_m40C ended with exit 1"}
    with pytest.raises(PlotError, match="exit 1"):
        script.make("noise_density", failures)


def test_curve_file_found_once(tmp_path, monkeypatch):
    script = load_script()
    monkeypatch.setattr(script, "OUT", tmp_path)
    monkeypatch.setattr(script, "ROOT", tmp_path)
    first = tmp_path / "tempco" / "typ_1p20V_27C" / "spec" / "tempco" / "typ_1p20V_27C"
    first.mkdir(parents=True)
    (first / "tempco_curve.txt").write_text("temp_c vref_v vref_pp_v\n")
    assert script.curve_file("tempco", "typ_1p20V_27C", "tempco_curve.txt", {}) == \
        first / "tempco_curve.txt"
    second = tmp_path / "tempco" / "typ_1p20V_27C" / "other"
    second.mkdir()
    (second / "tempco_curve.txt").write_text("temp_c vref_v vref_pp_v\n")
    with pytest.raises(PlotError, match="2 files"):
        script.curve_file("tempco", "typ_1p20V_27C", "tempco_curve.txt", {})


def test_missing_mismatch_samples_fail(tmp_path, monkeypatch):
    script = load_script()
    monkeypatch.setattr(script, "MISMATCH", tmp_path)
    monkeypatch.setattr(script, "DOC", tmp_path)
    with pytest.raises(PlotError, match="cannot read"):
        script.make("trim_error", {})
