# ==============================================================================
# test_startup.py    Start-up figures from the two decks' logs
# ==============================================================================

import math
import re

import pytest
from support import ROOT

from indigo_vref.startup import (CENTRE, HELD_RUNS, HELD_SPAN, RAMP_RUNS, RAMP_SPANS,
                                 StartupError, farthest, figures, read_settling, waveform_file)
from indigo_vref.trim import TrimError
from indigo_vref.waveform import Settling, WaveformError

HELD = {"pglow": 0.498, "nblow": 0.502, "nklow": 0.501, "ab200": 0.503, "ab300": 0.497,
        "ab400": 0.504, "ab500": 0.496, "ab600": 0.499}
RAMPS = {"ramp10": 0.501, "ramp1m": 0.502}


def ramp_log(ramp10=0.501, ramp1m=0.502, settle=6.0, extra=""):
    lines = [f"ramp10_end = {ramp10}", "overshoot_pct = 12.5", "idd_peak_ua = 72.9",
             f"ramp1m_end = {ramp1m}"]
    if settle is not None:
        lines.append(f"settle_us = {settle}")
    return "\n".join(lines) + "\n" + extra


def held_log(**changes):
    values = {**HELD, **changes}
    return "".join(f"{run}_end = {value}\n" for run, value in values.items())


def settled(held=True, **changes):
    """Settling of every run, at the end values of the logs above."""
    ends = {**RAMPS, **(HELD if held else {})}
    results = {run: Settling(end, 5e-6, 0.5, 0.8) for run, end in ends.items()}
    results.update(changes)
    return results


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
    result = figures(ramp_log(), held_log(), settled())
    assert result["vref_end"] == pytest.approx(0.496)
    assert result["worst_run"] == "ab500"
    assert result["settle_us"] == pytest.approx(6.0)
    assert result["overshoot_pct"] == pytest.approx(0.5)
    assert result["idd_peak_ua"] == pytest.approx(72.9)


@pytest.mark.parametrize("run", ["ramp10", "ramp1m", "pglow", "nblow", "nklow", "ab600"])
def test_stuck_run_sets_vref_end(run):
    stuck = settled(**{run: Settling(0.276, None, 0.0, None)})
    if run.startswith("ramp"):
        settle = None if run == "ramp10" else 6.0
        result = figures(ramp_log(**{run: 0.276}, settle=settle), held_log(), stuck)
    else:
        result = figures(ramp_log(), held_log(**{run: 0.276}), stuck)
    assert result["vref_end"] == pytest.approx(0.276)
    assert result["worst_run"] == run


def test_stuck_ramp_has_no_settle():
    stuck = settled(ramp10=Settling(0.276, None, 0.0, None))
    result = figures(ramp_log(ramp10=0.276, settle=None), held_log(), stuck)
    assert "settle_us" not in result


def test_settle_missing_inside_window_fails():
    with pytest.raises(StartupError):
        figures(ramp_log(settle=None), held_log(), settled())


def test_settle_printed_outside_window_fails():
    with pytest.raises(StartupError):
        figures(ramp_log(ramp10=0.530), held_log(), settled(ramp10=Settling(0.530, None, 0, 1)))


def test_missing_held_run_fails():
    log = held_log().replace("ab400_end", "ab400_lost")
    with pytest.raises(TrimError):
        figures(ramp_log(), log, settled())


def test_garbled_value_fails():
    with pytest.raises(TrimError):
        figures(ramp_log(ramp1m="0.50x"), held_log(), settled())


def test_stuck_ramp_needs_no_held_runs():
    stuck = settled(held=False, ramp10=Settling(0.276, None, 0.0, None))
    result = figures(ramp_log(ramp10=0.276, settle=None), None, stuck)
    assert result["vref_end"] == pytest.approx(0.276)
    assert "settle_us" not in result


def test_held_runs_needed_when_ramps_start():
    with pytest.raises(StartupError):
        figures(ramp_log(), None, settled(held=False))


# ------------------------------------------------------------------------------
# Overshoot and excursion from the waveforms
# ------------------------------------------------------------------------------

def test_figures_of_every_run():
    result = figures(ramp_log(), held_log(), settled())
    for run in RAMP_RUNS + HELD_RUNS:
        assert result[f"{run}_overshoot_pct"] == pytest.approx(0.5)
        assert result[f"{run}_excursion_pct"] == pytest.approx(0.8)
    assert result["excursion_pct"] == pytest.approx(0.8)


@pytest.mark.parametrize("first, second", [("ramp10", "ramp1m"), ("ramp1m", "ramp10")])
def test_worst_overshoot_of_the_ramps_either_order(first, second):
    changes = {first: Settling(settled()[first].end, 5e-6, 12.0, 1.0),
               second: Settling(settled()[second].end, 5e-6, 3.0, 0.9)}
    result = figures(ramp_log(), held_log(), settled(**changes))
    assert result["overshoot_pct"] == pytest.approx(12.0)


@pytest.mark.parametrize("first, second", [("ramp10", "nklow"), ("nklow", "ramp10")])
def test_worst_excursion_either_run(first, second):
    changes = {first: Settling(settled()[first].end, 5e-6, 0.5, 1.0),
               second: Settling(settled()[second].end, 5e-6, 0.5, 19.0)}
    result = figures(ramp_log(), held_log(), settled(**changes))
    assert result["excursion_pct"] == pytest.approx(19.0)
    assert result[f"{second}_excursion_pct"] == pytest.approx(19.0)


def test_held_run_overshoot_is_recorded_but_not_the_worst():
    # a held run is released from a forced level, which is not an overshoot
    result = figures(ramp_log(), held_log(), settled(pglow=Settling(0.498, 5e-6, 90.0, 0.9)))
    assert result["pglow_overshoot_pct"] == pytest.approx(90.0)
    assert result["overshoot_pct"] == pytest.approx(0.5)


def test_ramp_overshoot_is_the_worst_not_the_ramp_log():
    # The ramp deck's own overshoot_pct is the 10 us ramp's alone
    result = figures(ramp_log(), held_log(), settled(ramp1m=Settling(0.502, 5e-6, 30.0, 1.0)))
    assert result["overshoot_pct"] == pytest.approx(30.0)


def test_run_never_arriving_leaves_no_worst_excursion():
    result = figures(ramp_log(), held_log(), settled(pglow=Settling(0.498, 5e-6, 90.0, None)))
    assert "excursion_pct" not in result
    assert "pglow_excursion_pct" not in result
    assert result["pglow_overshoot_pct"] == pytest.approx(90.0)


def test_waveform_of_another_run_fails():
    # The waveform's end value must be the deck's printed one
    with pytest.raises(StartupError):
        figures(ramp_log(), held_log(), settled(ab500=Settling(0.4965, 5e-6, 0.5, 0.8)))


def test_missing_waveform_run_fails():
    results = settled()
    del results["nklow"]
    with pytest.raises(StartupError):
        figures(ramp_log(), held_log(), results)


def test_waveforms_without_held_log_fail():
    with pytest.raises(StartupError):
        figures(ramp_log(ramp10=0.276, settle=None), None,
                settled(ramp10=Settling(0.276, None, 0.0, None)))


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def write_run(folder, run, final=0.5, tau=5e-6):
    """VREF rising from zero at the run's event, as uic writes it."""
    event, stop = RAMP_SPANS.get(run, HELD_SPAN)
    times = [k * 0.05e-6 for k in range(1, int(stop / 0.05e-6) + 1)]
    values = [final * (1 - math.exp(-max(t - event, 0) / tau)) for t in times]
    rows = [f" {t:.10e}  {v:.10e} " for t, v in zip(times, values)]
    (folder / waveform_file(run)).write_text("\n".join([" time  v(VREF) "] + rows) + "\n")


def test_read_settling_counts_from_each_event(tmp_path):
    for run in RAMP_RUNS + HELD_RUNS:
        write_run(tmp_path, run)
    results = read_settling(tmp_path, RAMP_RUNS + HELD_RUNS)
    assert set(results) == set(RAMP_RUNS + HELD_RUNS)
    for result in results.values():
        assert result.end == pytest.approx(0.5, abs=1e-9)
        assert result.settle * 1e6 == pytest.approx(5 * math.log(100), abs=0.01)


def test_read_settling_of_a_missing_run_fails(tmp_path):
    write_run(tmp_path, "ramp10")
    with pytest.raises(WaveformError):
        read_settling(tmp_path, RAMP_RUNS)


def test_read_settling_of_a_short_run_fails(tmp_path):
    write_run(tmp_path, "pglow")
    path = tmp_path / waveform_file("pglow")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    with pytest.raises(WaveformError):
        read_settling(tmp_path, ["pglow"])


# ------------------------------------------------------------------------------
# Decks against the spans
# ------------------------------------------------------------------------------

def seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def run_blocks(deck):
    """Each tran line of a deck with the lines up to the next one."""
    text = (ROOT / "benches" / deck).read_text()
    return re.split(r"^(?=tran )", text, flags=re.M)[1:]


def test_ramp_deck_matches_the_spans():
    blocks = run_blocks("startup_ramp.sp")
    assert len(blocks) == len(RAMP_RUNS)
    for run, block in zip(RAMP_RUNS, blocks):
        assert seconds(block.split()[2]) == pytest.approx(RAMP_SPANS[run][1])
        assert re.search(rf"^wrdata {waveform_file(run)} v\(VREF\)", block, re.M)


def test_held_deck_matches_the_spans():
    text = (ROOT / "benches" / "startup_held.sp").read_text()
    release = re.search(r"^\.param trel\s*=\s*(\S+)", text, re.M).group(1)
    assert seconds(release) == pytest.approx(HELD_SPAN[0])
    blocks = run_blocks("startup_held.sp")
    assert len(blocks) == len(HELD_RUNS)
    for run, block in zip(HELD_RUNS, blocks):
        assert seconds(block.split()[2]) == pytest.approx(HELD_SPAN[1])
        assert re.search(rf"^wrdata {waveform_file(run)} v\(VREF\)$", block, re.M)
        assert re.search(rf"^print {run}_end$", block, re.M)
