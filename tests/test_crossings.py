# ==============================================================================
# test_crossings.py    Crossing figures, rows and mismatch statistics
# ==============================================================================

import itertools
import tomllib

import pytest

from indigo_vref.crossings import (CrossingError, config_text, crossing_corners, least_figure,
                                   locked_only_rows, parse_figures, parse_rows, read_run,
                                   read_samples, spread, unmet_rows)

from support import CASES, case, load_module


def load_script():
    return load_module("crossings_script", "benches/crossings.py")


# ------------------------------------------------------------------------------
# Figures line
# ------------------------------------------------------------------------------

def test_figures_of_a_vref_run():
    figures = parse_figures(case("crossings_vref_ok.log"), "vref", "fs_bcs_1p08V_125C")
    assert len(figures) == 23
    assert figures["vref"] == (0.51234, 0.51234)
    assert figures["sat_pair"] == (-0.092585, -0.092585)
    assert figures["sat_mirror"] == (0.041144, 0.041144)


def test_ranges_and_scientific_notation():
    figures = parse_figures(case("crossings_psrr_ranges.log"), "psrr", "ss_wcs_1p32V_m40C")
    assert figures["psrr_1k_ac_db"] == (46.1, 46.1)
    assert figures["psrr_10m_db"] == (22.0, 22.0)
    assert figures["psrr_worst_hz"] == (125000.0, 125000.0)
    assert figures["psrr_1k_tran_db"] == (45.2, 46.8)
    assert figures["psrr_1k_db"] == (-0.35, 0.2)
    assert figures["psrr_1k_gap_db"] is None


def test_figures_line_of_another_corner_is_missing():
    with pytest.raises(CrossingError, match="0 figures lines"):
        parse_figures(case("crossings_vref_ok.log"), "vref", "fs_bcs_1p08V_m40C")


@pytest.mark.parametrize("name, bench, corner", [
    ("crossings_psrr_failed.log", "psrr", "fs_bcs_1p08V_125C"),
    ("crossings_no_figures.log", "startup", "tt_wcs_1p08V_125C"),
    ("crossings_value_garbled.log", "stability", "ff_bcs_1p32V_125C"),
])
def test_unreadable_figures_fail(name, bench, corner):
    with pytest.raises(CrossingError):
        parse_figures(case(name), bench, corner)


@pytest.mark.parametrize("line", [
    "vref tt_bcs_1p08V_m40C: vref=0.5..0.4",
    "vref tt_bcs_1p08V_m40C: vref=0.5, vref=0.6",
    "vref tt_bcs_1p08V_m40C: vref=",
    "vref tt_bcs_1p08V_m40C: vref=nan",
    "vref tt_bcs_1p08V_m40C: vref=0.5 V",
    "vref tt_bcs_1p08V_m40C: vref=0.5\nvref tt_bcs_1p08V_m40C: vref=0.5",
])
def test_garbled_values_fail(line):
    with pytest.raises(CrossingError):
        parse_figures(line, "vref", "tt_bcs_1p08V_m40C")


def test_failed_runs_read_as_failed():
    for name, bench, corner in (("crossings_psrr_failed.log", "psrr", "fs_bcs_1p08V_125C"),
                                ("crossings_no_figures.log", "startup", "tt_wcs_1p08V_125C"),
                                ("crossings_row_garbled.log", "stability", "ff_bcs_1p32V_125C")):
        run = read_run(bench, corner, 1, case(name))
        assert run.failed and run.fault

    run = read_run("vref", "fs_bcs_1p08V_125C", 0, case("crossings_vref_ok.log"))
    assert not run.failed


def test_failed_run_shows_in_the_table():
    script = load_script()
    corner = next(corner for corner in crossing_corners() if corner["name"] == "fs_bcs_1p08V_125C")
    runs = {("psrr", corner["name"]): read_run("psrr", corner["name"], 1, case("crossings_psrr_failed.log")),
            ("vref", corner["name"]): read_run("vref", corner["name"], 0, case("crossings_vref_ok.log"))}
    text = script.document(runs, [corner], ["vref", "psrr"], {"vref_untrimmed_typ"}, set(), "make crossings")

    row = text.split("* - ``fs_bcs_1p08V_125C``")[1].split("\n\n")[0]
    cells = [line.strip()[2:] for line in row.strip().splitlines()]
    assert cells[:8] == ["0.5123", "-93 (pair)", "not run", "failed", "failed", "failed",
                         "failed", "not run"]
    assert cells[9] == "at -40 C"
    assert "3. Failed runs" in text and "timestep too small" in text


# ------------------------------------------------------------------------------
# Least margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_in_both_orders(order):
    pairs = [("sat_pair", (-0.092585, -0.092585)), ("sat_tail", (0.016224, 0.016224))]
    figures = dict(pairs if order == 0 else pairs[::-1])
    figures["vref"] = (-1.0, -1.0)
    assert least_figure(figures, "sat_") == ("sat_pair", -0.092585)


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_takes_the_low_end_of_a_range(order):
    pairs = [("sat_load", (0.010, 0.300)), ("sat_tail", (0.020, 0.020)), ("sat_mirror", None)]
    figures = dict(pairs if order == 0 else pairs[::-1])
    assert least_figure(figures, "sat_") == ("sat_load", 0.010)


def test_least_margin_without_figures_fails():
    with pytest.raises(CrossingError):
        least_figure({"vref": (0.5, 0.5), "sat_pair": None}, "sat_")


def test_least_margin_of_a_real_line():
    figures = parse_figures(case("crossings_vref_ok.log"), "vref", "fs_bcs_1p08V_125C")
    assert least_figure(figures, "sat_") == ("sat_pair", -0.092585)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_missed_and_unmeasured_rows():
    rows = parse_rows(case("crossings_psrr_ranges.log") + case("crossings_psrr_failed.log")
                      + case("crossings_vref_ok.log"))
    assert len(rows) == 8
    assert unmet_rows(rows) == [
        ("psrr_1k", "missed"), ("psrr_10m", "missed"), ("psrr_10m_35db", "missed"),
        ("psrr_1k", "not measured"), ("psrr_10m", "not measured"),
        ("psrr_10m_35db", "not measured")]
    assert unmet_rows(rows, {"psrr_10m_35db"}) == [
        ("psrr_1k", "missed"), ("psrr_10m", "missed"),
        ("psrr_1k", "not measured"), ("psrr_10m", "not measured")]


def test_met_rows_are_not_collected():
    rows = parse_rows(case("crossings_vref_ok.log"))
    assert [status for _, status, _ in rows] == ["met", "met"]
    assert unmet_rows(rows) == []


def test_unreadable_row_line_fails():
    with pytest.raises(CrossingError, match="unreadable row line"):
        parse_rows(case("crossings_row_garbled.log"))


def test_rows_held_to_locked_corners():
    limits = {
        "corner": [{"name": "typ_1p20V_27C"}, {"name": "slow_1p08V_m40C"}],
        "spec": [
            {"name": "vref_untrimmed_typ", "corners": ["typ_1p20V_27C"]},
            {"name": "startup_time", "corners": ["typ_1p20V_27C", "slow_1p08V_m40C"]},
            {"name": "vref_untrimmed_corners"},
            {"name": "at_a_crossing", "corners": ["typ_1p20V_27C", "tt_bcs_1p08V_m40C"]},
        ],
    }
    assert locked_only_rows(limits) == {"vref_untrimmed_typ", "startup_time"}


# ------------------------------------------------------------------------------
# Corner list and configuration
# ------------------------------------------------------------------------------

def test_forty_crossings():
    corners = crossing_corners()
    assert len(corners) == 40
    assert len({corner["name"] for corner in corners}) == 40
    for corner in corners:
        assert corner["res"] == corner["cap"] == corner["hbt"]
        assert corner["name"].startswith(f"{corner['process']}_{corner['res']}_")

    combinations = {(corner["process"], corner["res"], corner["vdd"], corner["temp"]) for corner in corners}
    assert combinations == set(itertools.product(("tt", "ss", "ff", "sf", "fs"), ("bcs", "wcs"),
                                                 (1.08, 1.32), (-40, 125)))


def test_crossing_names():
    names = {corner["name"]: corner for corner in crossing_corners()}
    assert names["tt_bcs_1p08V_m40C"]["temp"] == -40
    assert names["fs_wcs_1p32V_125C"]["vdd"] == 1.32
    assert names["fs_wcs_1p32V_125C"]["hbt"] == "wcs"


def test_configuration_reads_back():
    config = {
        "include": "signoff/indigo_vref.limits.toml",
        "library": {"cells": ["vref_core", "vref_trim"], "schematic": "ip/{cell}.spice"},
        "spice": {"options": "method=gear reltol=1e-4"},
        "cell": [{"name": "vref_mirror", "layout": "build/gds/vref_mirror.gds"}],
        "bench": [{"name": "vref", "deck": "benches/vref.sp"},
                  {"name": "trim", "command": "python3 benches/trim.py", "minutes": 20,
                   "may_fail": ["a \"quoted\" name"]}],
    }
    text = config_text(config, crossing_corners(), "crossings.toml    test")
    read = tomllib.loads(text)
    assert {key: read[key] for key in config} == config
    assert read["corner"] == crossing_corners()


def test_configuration_without_benches_fails():
    with pytest.raises(CrossingError, match="bench"):
        config_text({"include": "x.toml", "library": {}}, crossing_corners(), "title")


# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------

def test_spread_known_answer():
    # 0.3 0.9 0.1 0.5 0.7: mean 0.5, squares 0.40, so the sample sigma (n - 1)
    # is sqrt(0.1) = 0.31623, where the population sigma would be 0.28284.
    values = read_samples(CASES / "mismatch_ok.csv", "vref_trimmed", "typ_1p20V_27C")
    assert values == [0.30, 0.90, 0.10, 0.50, 0.70]
    result = spread("typ_1p20V_27C", values, 5)
    assert result.count == 5
    assert result.worst == pytest.approx(0.90, abs=1e-12)
    assert result.mean == pytest.approx(0.50, abs=1e-12)
    assert result.sigma == pytest.approx(0.316228, abs=1e-5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    values = [0.2, 1.4] if order == 0 else [1.4, 0.2]
    assert spread("typ_1p20V_27C", values, 2).worst == 1.4


def test_wrong_count_fails():
    values = read_samples(CASES / "mismatch_short.csv", "vref_trimmed", "typ_1p20V_27C")
    with pytest.raises(CrossingError, match="4 samples, 5 asked for"):
        spread("typ_1p20V_27C", values, 5)


def test_negative_error_fails():
    values = read_samples(CASES / "mismatch_negative.csv", "vref_trimmed", "typ_1p20V_27C")
    with pytest.raises(CrossingError, match="negative"):
        spread("typ_1p20V_27C", values, 5)


@pytest.mark.parametrize("name", ["mismatch_garbled.csv", "mismatch_other_corner.csv",
                                  "mismatch_repeated.csv", "mismatch_missing.csv"])
def test_unreadable_samples_fail(name):
    with pytest.raises(CrossingError):
        read_samples(CASES / name, "vref_trimmed", "typ_1p20V_27C")


def test_samples_of_another_corner_fail():
    with pytest.raises(CrossingError, match="not a sample of fs_1p08V_125C"):
        read_samples(CASES / "mismatch_ok.csv", "vref_trimmed", "fs_1p08V_125C")
