# ==============================================================================
# test_crossings.py    Crossing figures, rows, mismatch and trim spreads
# ==============================================================================

import itertools
import tomllib

import pytest

from indigo_vref.crossings import (CrossingError, config_text, crossing_corners, least_figure,
                                   locked_only_rows, outside, parse_figures, parse_rows,
                                   read_run, read_samples, read_trim, read_trim_log,
                                   read_trim_run, spread, trim_crossing, trim_pairs, unmet_rows)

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


# ------------------------------------------------------------------------------
# Trim at the process and passive pairs
# ------------------------------------------------------------------------------

TRIM_CORNER = "fs_bcs_1p08V_125C"

# 0.1 to 2.0 %: mean 1.05, squares 6.65, so the sample sigma (n - 1) is
# sqrt(0.35) = 0.59161, where the population sigma would be 0.57663.
KNOWN_ERRORS = [round(0.1 * number, 4) for number in range(1, 21)]


def trim_log(error, code, predicted):
    return (f"corner {TRIM_CORNER}, seed 1\n"
            "picked: V16 = 0.502202 V, nominal 0.501245 V, code 15, predicted error +0.058 %\n"
            f"predicted worst error {predicted:.4f} %, measured {error:.4f} %\n"
            f"error_pct = {error:.4f}\n"
            f"code = {code}\n"
            f"predicted_pct = {predicted:.4f}\n"
            f"prediction_gap_pct = {predicted - error:.4f}\n")


def trim_folder(root, errors, codes=None, predicted=None, logs=None):
    """A run folder as signoff sim leaves it, with values.csv and one log a sample."""
    codes = codes or [16] * len(errors)
    predicted = predicted or [error - 0.3 for error in errors]
    spec = root / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row in ("vref_trimmed", "vref_trimmed_1pct"):
        lines += [f"{row},{TRIM_CORNER} sample {number},{error},%,schematic"
                  for number, error in enumerate(errors, 1)]
    lines += [f"trim_prediction,{TRIM_CORNER} sample {number},{guess - error:.4f},%,schematic"
              for number, (error, guess) in enumerate(zip(errors, predicted), 1)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for number, (error, code, guess) in enumerate(zip(errors, codes, predicted), 1):
        folder = spec / "trim" / f"{TRIM_CORNER}_sample_{number}"
        folder.mkdir(parents=True)
        text = logs[number] if logs and number in logs else trim_log(error, code, guess)
        (folder / "command.log").write_text(text)
    return root


def trim_output(worst, outside_1pct=0):
    count = len(KNOWN_ERRORS)
    word = "missed" if outside_1pct else "met"
    tail = f", {outside_1pct} outside" if outside_1pct else ""
    return (f"trim {TRIM_CORNER} mismatch: error_pct=0.1..{worst}\n"
            f"row vref_trimmed, met on the schematic: {worst} % (at most 2) at {TRIM_CORNER} "
            f"sample 20; {count} values from 0.1 to {worst}\n"
            f"row vref_trimmed_1pct, {word} on the schematic: {worst} % (at most 1) at "
            f"{TRIM_CORNER} sample 20; {count} values from 0.1 to {worst}{tail}\n"
            "Not a sign-off.\n")


def test_ten_pairs_at_one_crossing_each():
    pairs = trim_pairs()
    assert len(pairs) == len(set(pairs)) == 10
    names = {corner["name"] for corner in crossing_corners()}
    crossings = [trim_crossing(*pair) for pair in pairs]
    assert set(crossings) <= names and len(set(crossings)) == 10
    assert trim_crossing("fs", "bcs") == TRIM_CORNER
    assert trim_crossing("ss", "wcs") == "ss_wcs_1p08V_125C"


def test_trim_run_known_answer(tmp_path):
    codes = [12 + number % 8 for number in range(20)]
    predicted = [error - 0.3 for error in KNOWN_ERRORS]
    predicted[6] = KNOWN_ERRORS[6] + 0.2
    result = read_trim_run(trim_folder(tmp_path, KNOWN_ERRORS, codes, predicted), TRIM_CORNER, 20)
    assert result.error.count == 20
    assert result.error.worst == pytest.approx(2.0, abs=1e-9)
    assert result.error.mean == pytest.approx(1.05, abs=1e-9)
    assert result.error.sigma == pytest.approx(0.591608, abs=1e-5)
    assert result.codes == (12, 19)
    assert result.gap == pytest.approx((-0.3, 0.2), abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_trim_worst_in_both_orders(tmp_path, order):
    errors = [0.2] * 20
    codes = [16] * 20
    predicted = [0.0] * 20
    errors[0], codes[0], predicted[0] = 1.4, 9, 0.5
    errors[19], codes[19], predicted[19] = 0.3, 23, 0.1
    if order:
        errors, codes, predicted = errors[::-1], codes[::-1], predicted[::-1]
    result = read_trim_run(trim_folder(tmp_path, errors, codes, predicted), TRIM_CORNER, 20)
    assert result.error.worst == pytest.approx(1.4)
    assert result.codes == (9, 23)
    assert result.gap == pytest.approx((-0.9, -0.2), abs=1e-6)


def test_trim_run_short_of_samples_fails(tmp_path):
    folder = trim_folder(tmp_path, KNOWN_ERRORS[:19])
    with pytest.raises(CrossingError, match="1 to 20 asked for"):
        read_trim_run(folder, TRIM_CORNER, 20)


def test_trim_run_with_a_sample_missing_fails(tmp_path):
    folder = trim_folder(tmp_path, KNOWN_ERRORS)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(f"{TRIM_CORNER} sample 7,", f"{TRIM_CORNER} sample 21,"))
    with pytest.raises(CrossingError, match="1 to 20 asked for"):
        read_trim_run(folder, TRIM_CORNER, 20)


def test_trim_run_without_values_fails(tmp_path):
    folder = trim_folder(tmp_path, KNOWN_ERRORS)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(CrossingError, match="cannot read"):
        read_trim_run(folder, TRIM_CORNER, 20)


@pytest.mark.parametrize("old, new", [
    (",0.7,%", ",0.7x,%"),
    (",0.7,%", ",nan,%"),
    ("row,where,value", "row,place,value"),
])
def test_trim_run_with_garbled_values_fails(tmp_path, old, new):
    folder = trim_folder(tmp_path, KNOWN_ERRORS)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(CrossingError):
        read_trim_run(folder, TRIM_CORNER, 20)


@pytest.mark.parametrize("log, message", [
    (trim_log(0.5, 16, 0.2).replace("code = 16\n", ""), "no code"),
    (trim_log(0.5, 16, 0.2).replace("predicted_pct", "predicted"), "no predicted_pct"),
    (trim_log(0.5, 33, 0.2), "code 33"),
    (trim_log(0.5, 16, 0.2).replace("code = 16", "code = 16.5"), "code 16.5"),
    (trim_log(0.5, 16, 0.2).replace("error_pct = 0.5000", "error_pct = 0.5 %"), "unreadable"),
    (trim_log(0.5, 16, 0.2) + "code = 16\n", "twice"),
    ("Traceback (most recent call last):\n", "no error_pct, code, predicted_pct"),
])
def test_garbled_trim_log_fails(log, message):
    with pytest.raises(CrossingError, match=message):
        read_trim_log(log, "sample 1")


def test_trim_log_of_the_bench():
    assert read_trim_log(trim_log(0.4216, 14, 0.0909), "sample 1") == {
        "error_pct": 0.4216, "code": 14, "predicted_pct": 0.0909}


def test_trim_run_with_a_log_missing_fails(tmp_path):
    folder = trim_folder(tmp_path, KNOWN_ERRORS)
    (folder / "spec" / "trim" / f"{TRIM_CORNER}_sample_4" / "command.log").unlink()
    with pytest.raises(CrossingError, match="cannot read"):
        read_trim_run(folder, TRIM_CORNER, 20)


def test_log_of_another_sample_fails(tmp_path):
    folder = trim_folder(tmp_path, KNOWN_ERRORS, logs={3: trim_log(KNOWN_ERRORS[4], 16, 0.1)})
    with pytest.raises(CrossingError, match="sample 3: the log prints error_pct = 0.5"):
        read_trim_run(folder, TRIM_CORNER, 20)


def test_outside_count_of_a_row_line():
    rows = parse_rows(trim_output(2.0, 10))
    assert [outside(detail) for _, _, detail in rows] == [None, (10, 20)]


def test_read_trim_needs_both_row_lines(tmp_path):
    folder = trim_folder(tmp_path, KNOWN_ERRORS)
    wanted = ("vref_trimmed", "vref_trimmed_1pct")
    good = read_trim("fs_bcs", TRIM_CORNER, 0, trim_output(2.0), folder, 20, wanted)
    assert not good.failed and good.result.error.worst == pytest.approx(2.0)

    text = "\n".join(line for line in trim_output(2.0).splitlines()
                     if not line.startswith("row vref_trimmed_1pct"))
    run = read_trim("fs_bcs", TRIM_CORNER, 0, text, folder, 20, wanted)
    assert run.failed and "0 row lines for vref_trimmed_1pct" in run.fault


def test_read_trim_short_run_reads_failed(tmp_path):
    folder = trim_folder(tmp_path, KNOWN_ERRORS[:12])
    run = read_trim("fs_bcs", TRIM_CORNER, 1, trim_output(1.2), folder, 20,
                    ("vref_trimmed", "vref_trimmed_1pct"))
    assert run.failed and "1 to 20 asked for" in run.fault


def trim_runs(tmp_path):
    wanted = ("vref_trimmed", "vref_trimmed_1pct")
    good = read_trim("fs_bcs", TRIM_CORNER, 0, trim_output(2.0, 10),
                     trim_folder(tmp_path / "good", KNOWN_ERRORS), 20, wanted)
    bad = read_trim("ss_wcs", "ss_wcs_1p08V_125C", 1, "Traceback\n",
                    tmp_path / "bad", 20, wanted)
    return good, bad


LIMITS = {"spec": [{"name": "vref_trimmed", "max": 2.0, "samples": 20},
                   {"name": "vref_trimmed_1pct", "max": 1.0, "samples": 20, "stretch": True}]}


def table_cells(text, corner):
    row = text.split(f"     - ``{corner}``")[1].split("\n   * - ")[0].split("\n\n")[0]
    return [line.strip()[2:] for line in row.strip().splitlines()]


def test_trim_table(tmp_path):
    script = load_script()
    good, bad = trim_runs(tmp_path)
    text = script.trim_document([good, bad], 3, 20, LIMITS, {"vref_trimmed_1pct"}, "make crossings")
    assert text.startswith("3. Trimmed error at the process and passive pairs\n")
    assert table_cells(text, TRIM_CORNER) == [
        "20", "2.000", "1.050", "0.592", "16", "-0.30",
        "``vref_trimmed_1pct`` (missed, stretch, 10 of 20 samples)", "0"]
    assert table_cells(text, "ss_wcs_1p08V_125C") == ["failed"] * 6 + ["none", "1"]
    assert "4. Failed trim runs" in text and "0 row lines for vref\\_trimmed" in text


def test_failed_trim_run_ends_non_zero(tmp_path):
    script = load_script()
    good, bad = trim_runs(tmp_path)
    assert script.failures({}, [good]) == ""
    assert "ss_wcs" in script.failures({}, [good, bad])
    assert "fs_bcs" not in script.failures({}, [good, bad])


def test_trim_section_keeps_the_block_table(tmp_path):
    script = load_script()
    corner = next(corner for corner in crossing_corners() if corner["name"] == TRIM_CORNER)
    good, bad = trim_runs(tmp_path)
    runs = {("vref", TRIM_CORNER): read_run("vref", TRIM_CORNER, 0, case("crossings_vref_ok.log")),
            ("psrr", TRIM_CORNER): read_run("psrr", TRIM_CORNER, 1, case("crossings_psrr_failed.log"))}
    blocks = script.document(runs, [corner], ["vref", "psrr"], set(), set(), "make crossings")
    assert script.sections(blocks) == 3

    first = script.joined(blocks, script.trim_document([good], 1, 20, LIMITS, set(), "old"))
    assert "\n4. Trimmed error at the process and passive pairs\n" in first

    # a trim run alone rewrites the trim sections and leaves the rest as it was
    kept, old = script.split_document(first)
    assert kept.strip("\n") == blocks.strip("\n") and "    old" in old
    second = script.joined(kept, script.trim_document([good, bad], 1, 20, LIMITS, set(), "new"))
    assert second.startswith(blocks.strip("\n") + "\n\n4. Trimmed error")
    assert "\n5. Failed trim runs\n" in second and "    old" not in second

    # a block run alone keeps the trim sections
    blocks_only = script.document({}, [corner], ["vref"], set(), set(), "make crossings")
    third = script.joined(blocks_only, script.split_document(second)[1])
    assert "\n3. Trimmed error" in third and "\n4. Failed trim runs\n" in third
    assert "    new" in third


def test_document_without_a_trim_section():
    script = load_script()
    text = case("crossings_vref_ok.log")
    assert script.split_document(text) == (text, "")

