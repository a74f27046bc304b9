# ==============================================================================
# test_mismatch_budget.py    Mismatch switching and budget arithmetic
# ==============================================================================

import math
import shutil

import pytest

from support import CASES, case, load_module

budget = load_module("mismatch_budget", "benches/mismatch_budget.py")
BudgetError = budget.BudgetError
ALL_ON = budget.ALL_ON
CORNER = "typ_1p20V_27C"


def result(block, sigma, mean=0.5, worst=0.5):
    return budget.Figures(block, mean, sigma, 100 * sigma / mean, worst)


# ------------------------------------------------------------------------------
# Mismatch switched off
# ------------------------------------------------------------------------------

def test_devices_of_a_netlist():
    devices = budget.mismatch_devices(case("mismatch_budget_block.spice"))
    assert devices == {"npn13g2", "rppd", "sg13_lv_pmos", "cap_cmim"}


def test_mm_ok_on_the_chosen_devices_only():
    text, count = budget.without_mismatch(case("mismatch_budget_block.spice"), {"npn13g2"})
    assert count == 2
    assert "XQ1 C C VSS VSS npn13G2 Nx=1 selft=0 mm_ok=0" in text
    assert "XR1  A B VSS rppd w=1u l=28.29u\n" in text
    assert text.count("mm_ok=0") == 2


def test_mm_ok_after_a_continuation_line():
    text, count = budget.without_mismatch(case("mismatch_budget_block.spice"),
                                          {"sg13_lv_pmos", "cap_cmim"})
    assert count == 2
    assert "XM1  A B VDD VDD sg13_lv_pmos w=22u\n+ l=6u mm_ok=0\n" in text
    assert "XCB  B VDD cap_cmim w=36u l=36u mm_ok=0" in text
    assert "cparasitic c=10f\n" in text


def test_mm_ok_set_already_fails():
    with pytest.raises(BudgetError, match="set already"):
        budget.without_mismatch(case("mismatch_budget_set.spice"), {"rppd"})


def test_unknown_device_fails():
    with pytest.raises(BudgetError, match="nokit_res"):
        budget.mismatch_devices(case("mismatch_budget_unknown.spice"))


def test_garbled_instance_fails():
    with pytest.raises(BudgetError, match="cannot read instance"):
        budget.mismatch_devices(case("mismatch_budget_garbled.spice"))


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

PRESENT = {
    "vref_core":    {"npn13g2", "rppd"},
    "vref_mirror":  {"sg13_lv_pmos", "rppd", "cap_cmim"},
    "vref_amp":     {"sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "cap_cmim"},
    "vref_trim":    {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"},
    "vref_startup": {"sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "rhigh"},
}


def test_one_block_keeps_its_mismatch():
    off = budget.switched_off("core resistors", PRESENT)
    assert off["vref_core"] == {"npn13g2"}
    assert off["vref_amp"] == PRESENT["vref_amp"]
    off = budget.switched_off("mirror", PRESENT)
    assert off["vref_mirror"] == set()
    assert off["vref_core"] == {"npn13g2", "rppd"}
    off = budget.switched_off(ALL_ON, PRESENT)
    assert all(devices == set() for devices in off.values())


def test_coverage_of_the_blocks():
    budget.check_coverage(PRESENT)


def test_uncovered_device_fails():
    present = dict(PRESENT, vref_core={"npn13g2", "rppd", "cap_cmim"})
    with pytest.raises(BudgetError, match="vref_core holds cap_cmim"):
        budget.check_coverage(present)


def test_block_without_devices_fails():
    present = dict(PRESENT, vref_core={"npn13g2"})
    with pytest.raises(BudgetError, match="core resistors finds no rppd"):
        budget.check_coverage(present)


# ------------------------------------------------------------------------------
# Readings of a run
# ------------------------------------------------------------------------------

def test_v16_from_the_log():
    assert budget.read_v16(case("mismatch_budget_trim.log"), "s1") == pytest.approx(0.514467)


@pytest.mark.parametrize("name, message", [
    ("mismatch_budget_no_v16.log", "0 lines of V16"),
    ("mismatch_budget_garbled.log", "unreadable"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_v16(case(name), "s1")


def test_repeated_v16_fails():
    text = case("mismatch_budget_trim.log")
    with pytest.raises(BudgetError, match="2 lines of V16"):
        budget.read_v16(text + text, "s1")


def test_zero_v16_fails():
    text = case("mismatch_budget_trim.log").replace("V16 = 0.514467", "V16 = 0")
    with pytest.raises(BudgetError, match="V16 = 0"):
        budget.read_v16(text, "s1")


def run_folder(root, logs):
    folder = root / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "mismatch_budget_values.csv", folder / "spec" / "values.csv")
    for number, text in enumerate(logs, start=1):
        sample = folder / "spec" / "trim" / f"{CORNER}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(text)
    return folder


def second_log():
    text = case("mismatch_budget_trim.log")
    return text.replace("0.514467", "0.494467").replace("error_pct = 0.2877", "error_pct = 0.5002")


def test_run_read_in_sample_order(tmp_path):
    folder = run_folder(tmp_path, [case("mismatch_budget_trim.log"), second_log()])
    figures = budget.read_run("mirror", folder, CORNER, 2)
    assert figures.mean == pytest.approx(0.504467)
    assert figures.sigma == pytest.approx(0.02 / math.sqrt(2))
    assert figures.worst == pytest.approx(0.5002)


def test_logs_of_other_samples_fail(tmp_path):
    folder = run_folder(tmp_path, [second_log(), case("mismatch_budget_trim.log")])
    with pytest.raises(BudgetError, match="sample 1: the log prints error_pct = 0.5002"):
        budget.read_run("mirror", folder, CORNER, 2)


def test_log_without_error_fails(tmp_path):
    text = case("mismatch_budget_trim.log").replace("error_pct = 0.2877\n", "")
    folder = run_folder(tmp_path, [text, second_log()])
    with pytest.raises(BudgetError, match="0 lines of error_pct"):
        budget.read_run("mirror", folder, CORNER, 2)


def test_run_without_a_sample_log_fails(tmp_path):
    folder = run_folder(tmp_path, [case("mismatch_budget_trim.log")])
    with pytest.raises(BudgetError, match="no log"):
        budget.read_run("mirror", folder, CORNER, 2)


# ------------------------------------------------------------------------------
# Arithmetic, known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("v16, errors", [
    ([0.49, 0.51], [0.2, 0.9]),
    ([0.51, 0.49], [0.9, 0.2]),
])
def test_sigma_and_worst_either_order(v16, errors):
    figures = budget.figures("ladder", v16, errors, 2)
    # sample sigma of 0.49 and 0.51 is 0.01 sqrt(2), 2.83 % of 0.5
    assert figures.mean == pytest.approx(0.5)
    assert figures.sigma == pytest.approx(0.014142136)
    assert figures.sigma_pct == pytest.approx(2.8284271)
    assert figures.worst == pytest.approx(0.9)


def test_count_unlike_samples_fails():
    with pytest.raises(BudgetError, match="3 samples, 2 asked"):
        budget.figures("ladder", [0.49, 0.50, 0.51], [0.2, 0.9], 2)
    with pytest.raises(BudgetError, match="1 samples, 2 asked"):
        budget.figures("ladder", [0.49, 0.51], [0.2], 2)


def test_negative_error_fails():
    with pytest.raises(BudgetError, match="negative"):
        budget.figures("ladder", [0.49, 0.51], [0.2, -0.9], 2)


def test_shares_of_the_variance():
    results = {ALL_ON: result(ALL_ON, 0.002), "mirror": result("mirror", 0.001),
               "ladder": result("ladder", 0.0015)}
    parts = budget.shares(results)
    assert parts["mirror"] == pytest.approx(25.0)
    assert parts["ladder"] == pytest.approx(56.25)
    assert parts[ALL_ON] == pytest.approx(100.0)


def test_shares_without_the_whole_run_fail():
    with pytest.raises(BudgetError, match="no run"):
        budget.shares({"mirror": result("mirror", 0.001)})


def test_shares_of_a_steady_whole_run_fail():
    with pytest.raises(BudgetError, match="does not vary"):
        budget.shares({ALL_ON: result(ALL_ON, 0.0), "mirror": result("mirror", 0.001)})


def test_summary_rows():
    results = {ALL_ON: result(ALL_ON, 0.002, worst=0.81),
               "mirror": result("mirror", 0.001, worst=0.30)}
    text = budget.summary_text(results, {"ladder": "exit 1"}, 20, CORNER)
    lines = text.splitlines()
    assert lines[3].split() == ["mirror", "0.2000", "25.0", "0.3000", "exit", "0"]
    assert lines[4].split() == ["ladder", "failed", "exit", "1"]
    assert lines[5].split() == ["every", "block", "0.4000", "100.0", "0.8100", "exit", "0"]
    assert "sum of blocks" not in text
