# ==============================================================================
# test_startup.py    Start-up figures from the two decks' logs
# ==============================================================================

import pytest

from indigo_vref.startup import CENTRE, StartupError, farthest, figures
from indigo_vref.trim import TrimError

HELD = {"pglow": 0.498, "nblow": 0.502, "ab200": 0.503, "ab300": 0.497, "ab400": 0.504,
        "ab500": 0.496, "ab600": 0.499}


def ramp_log(ramp10=0.501, ramp1m=0.502, settle=6.0, extra=""):
    lines = [f"ramp10_end = {ramp10}", "overshoot_pct = 12.5", "idd_peak_ua = 72.9",
             f"ramp1m_end = {ramp1m}"]
    if settle is not None:
        lines.append(f"settle_us = {settle}")
    return "\n".join(lines) + "\n" + extra


def held_log(**changes):
    values = {**HELD, **changes}
    return "".join(f"{run}_end = {value}\n" for run, value in values.items())


# ------------------------------------------------------------------------------
# Farthest end value
# ------------------------------------------------------------------------------

def test_centre_is_middle_of_window():
    assert CENTRE == pytest.approx(0.5025)


@pytest.mark.parametrize("ends, expected", [
    ({"a": 0.522, "b": 0.486}, "a"),
    ({"a": 0.486, "b": 0.522}, "b"),
    ({"a": 0.512, "b": 0.486}, "b"),
    ({"a": 0.486, "b": 0.512}, "a"),
])
def test_farthest_either_order(ends, expected):
    assert farthest(ends)[0] == expected


def test_farthest_low_does_not_hide_behind_high():
    # 0.484 lies 18.5 mV below the centre, 0.520 only 17.5 mV above
    assert farthest({"high": 0.520, "low": 0.484}) == ("low", 0.484)


def test_farthest_needs_runs():
    with pytest.raises(StartupError):
        farthest({})


# ------------------------------------------------------------------------------
# Figures of a sample
# ------------------------------------------------------------------------------

def test_figures_of_a_good_sample():
    result = figures(ramp_log(), held_log())
    assert result["vref_end"] == pytest.approx(0.496)
    assert result["worst_run"] == "ab500"
    assert result["settle_us"] == pytest.approx(6.0)
    assert result["overshoot_pct"] == pytest.approx(12.5)
    assert result["idd_peak_ua"] == pytest.approx(72.9)


@pytest.mark.parametrize("run", ["ramp10", "ramp1m", "pglow", "nblow", "ab600"])
def test_stuck_run_sets_vref_end(run):
    if run.startswith("ramp"):
        settle = None if run == "ramp10" else 6.0
        result = figures(ramp_log(**{run: 0.276}, settle=settle), held_log())
    else:
        result = figures(ramp_log(), held_log(**{run: 0.276}))
    assert result["vref_end"] == pytest.approx(0.276)
    assert result["worst_run"] == run


def test_stuck_ramp_has_no_settle():
    result = figures(ramp_log(ramp10=0.276, settle=None), held_log())
    assert "settle_us" not in result


def test_settle_missing_inside_window_fails():
    with pytest.raises(StartupError):
        figures(ramp_log(settle=None), held_log())


def test_settle_printed_outside_window_fails():
    with pytest.raises(StartupError):
        figures(ramp_log(ramp10=0.530), held_log())


def test_missing_held_run_fails():
    log = held_log().replace("ab400_end", "ab400_lost")
    with pytest.raises(TrimError):
        figures(ramp_log(), log)


def test_garbled_value_fails():
    with pytest.raises(TrimError):
        figures(ramp_log(ramp1m="0.50x"), held_log())


def test_stuck_ramp_needs_no_held_runs():
    result = figures(ramp_log(ramp10=0.276, settle=None), None)
    assert result["vref_end"] == pytest.approx(0.276)
    assert "settle_us" not in result


def test_held_runs_needed_when_ramps_start():
    with pytest.raises(StartupError):
        figures(ramp_log(), None)
