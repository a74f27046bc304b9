# ==============================================================================
# test_waveform.py    Settling figures of known waveforms
# ==============================================================================

import math
import os
import re
import shutil
import subprocess

import pytest
from support import CASES

from indigo_vref.trim import TrimError
from indigo_vref.waveform import (Settling, WaveformError, end_value, excursion, fall_time,
                                  lead_time, mean, read_wrdata, rising_crossings, settling,
                                  settling_time, worst)

VECTORS = ["v(VREF)", "v(VDD)", "v(HOLDB)", "v(BS)", "i(VSUP)"]
VREF = "v(VREF)"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def signals(tmp_path, **params):
    """The known waveforms of waveform_signals.sp, run by ngspice with params."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    text = (CASES / "waveform_signals.sp").read_text()
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param[ \t]+{name}[ \t]*=[ \t]*)\S+", re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise AssertionError(f".param {name} appears {count} times")
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    return read_wrdata(tmp_path / "waveform_signals.txt", VECTORS)


def write_wave(path, times, values, name="v(VREF)"):
    lines = [f"time {name}"] + [f"{t:.12e} {v:.12e}" for t, v in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ringing(t, tau, ring):
    return 1 - math.exp(-t / tau) * math.cos(2 * math.pi * ring * t)


def dense(function, stop, step=1e-9):
    return [function(index * step) for index in range(int(stop / step) + 1)]


def last_exit(tau, ring, band=0.01, stop=130e-6, step=1e-9):
    deviation = dense(lambda t: abs(ringing(t, tau, ring) - 1) - band, stop, step)
    last = max(index for index, value in enumerate(deviation) if value > 0)
    return (last + 0.5) * step


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reads_every_vector_of_ngspice(tmp_path):
    wave = signals(tmp_path)
    assert wave.time[0] == 0.0
    assert wave.time[-1] == pytest.approx(200e-6)
    assert wave.value_at("v(vdd)", 100e-6) == pytest.approx(1.2, abs=1e-6)
    assert wave.value_at(VREF, 100e-6) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("case", [
    "waveform_truncated.txt",
    "waveform_garbled.txt",
    "waveform_nan.txt",
    "waveform_no_vref.txt",
    "waveform_no_time.txt",
    "waveform_backwards.txt",
    "waveform_repeated.txt",
    "waveform_empty.txt",
    "waveform_header_only.txt",
])
def test_bad_waveform_fails(case):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / case, [VREF])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "restart.txt", [VREF])


def test_bad_waveform_is_a_trim_error():
    # The benches stop on TrimError, so a bad waveform ends a run with an exit code
    with pytest.raises(TrimError):
        read_wrdata(CASES / "waveform_garbled.txt", [VREF])


def test_short_waveform_fails_its_segment():
    # waveform_short.txt stops at 120 us, a row boundary, so only the span shows it
    wave = read_wrdata(CASES / "waveform_short.txt", [VREF])
    assert wave.time[-1] == pytest.approx(120e-6)
    with pytest.raises(WaveformError):
        settling(wave, VREF, 10e-6, 150e-6)
    with pytest.raises(WaveformError):
        end_value(wave, VREF, 150e-6)


def test_unknown_vector_fails():
    wave = read_wrdata(CASES / "waveform_short.txt", [VREF])
    with pytest.raises(WaveformError):
        wave["v(vdd)"]


def test_zero_point_put_back_for_uic(tmp_path):
    path = write_wave(tmp_path / "uic.txt", [1e-9, 2e-9, 1e-6], [0.1, 0.2, 0.4])
    assert read_wrdata(path, [VREF]).time[0] == pytest.approx(1e-9)
    wave = read_wrdata(path, [VREF], from_zero=True)
    assert wave.time[:2] == [0.0, 1e-9]
    assert wave.value_at(VREF, 0.5e-9) == pytest.approx(0.05)


# ------------------------------------------------------------------------------
# Levels and crossings
# ------------------------------------------------------------------------------

def test_end_value_is_the_mean_of_the_last_10_us(tmp_path):
    # Straight line from 0.4 V at 0 to 0.6 V at 200 us: 0.585 V over 180 to 190 us
    path = write_wave(tmp_path / "line.txt", [0.0, 200e-6], [0.4, 0.6])
    wave = read_wrdata(path, [VREF])
    assert end_value(wave, VREF, 190e-6) == pytest.approx(0.585, abs=1e-12)


def test_mean_of_supply_current_over_a_ripple_period(tmp_path):
    # 20 nA with 10 nA of 100 kHz ripple, whose period is the 10 us window
    wave = signals(tmp_path)
    assert mean(wave, "i(VSUP)", 150e-6, 160e-6) == pytest.approx(-20e-9, rel=1e-4)
    assert mean(wave, "i(VSUP)", 150e-6, 155e-6) == pytest.approx(
        -20e-9 - 10e-9 * 2 / math.pi, rel=1e-3)


def test_fall_time_to_10_mv(tmp_path):
    # 0.5 V decaying with 4 us from 150 us: 4 ln 50 us to 10 mV
    wave = signals(tmp_path)
    assert fall_time(wave, VREF, 150e-6, 200e-6) * 1e6 == pytest.approx(4 * math.log(50), abs=0.01)


def test_fall_time_missing_when_vref_stays_up(tmp_path):
    wave = signals(tmp_path, taufall="100u")
    assert fall_time(wave, VREF, 150e-6, 200e-6) is None


def test_rising_crossings_of_half_the_supply(tmp_path):
    # The blip at 5 us crosses during the ramp, the hold at 30.5 us
    wave = signals(tmp_path)
    crossings = rising_crossings(wave, "v(HOLDB)", "v(VDD)", 0.0, 100e-6)
    assert len(crossings) == 2
    assert crossings[0] == pytest.approx(5e-6 - 0.375e-6, abs=0.02e-6)
    assert crossings[1] == pytest.approx(30.5e-6, abs=0.02e-6)


@pytest.mark.parametrize("thold, tbias", [("30u", "25u"), ("25u", "30u")])
def test_lead_time_keeps_its_sign(thold, tbias, tmp_path):
    # Lead is the last hold release less the last bias start, negative when
    # the hold releases first
    wave = signals(tmp_path, thold=thold, tbias=tbias)
    expected = float(thold[:-1]) - float(tbias[:-1])
    lead = lead_time(wave, "v(HOLDB)", "v(BS)", "v(VDD)", 0.0, 100e-6)
    assert lead * 1e6 == pytest.approx(expected, abs=0.02)


def test_lead_time_missing_without_bias_start(tmp_path):
    wave = signals(tmp_path, tbias="150u")
    assert lead_time(wave, "v(HOLDB)", "v(BS)", "v(VDD)", 0.0, 100e-6) is None


def test_start_at_zero_is_no_crossing(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("time v(HOLDB) v(VDD)\n0 0 0\n1e-6 0.6 1.0\n2e-6 1.2 1.2\n")
    wave = read_wrdata(path, ["v(HOLDB)", "v(VDD)"])
    assert rising_crossings(wave, "v(HOLDB)", "v(VDD)", 0.0, 2e-6) == []


# ------------------------------------------------------------------------------
# Settling of a segment
# ------------------------------------------------------------------------------

def test_exponential_settling(tmp_path):
    # 5 us from 10 us: 5 ln 100 us to the band, no overshoot, never leaves it
    wave = signals(tmp_path)
    result = settling(wave, VREF, 10e-6, 140e-6)
    assert result.end == pytest.approx(0.5, abs=1e-9)
    assert result.settle * 1e6 == pytest.approx(5 * math.log(100), abs=0.01)
    assert result.overshoot == pytest.approx(0.0, abs=1e-6)
    assert result.excursion <= 1.0


def test_settling_counts_from_the_event(tmp_path):
    wave = signals(tmp_path)
    result = settling(wave, VREF, 0.0, 140e-6)
    assert result.settle * 1e6 == pytest.approx(10 + 5 * math.log(100), abs=0.01)


def test_ringing_settles_at_its_last_exit(tmp_path):
    # The first entry into the band comes near 2.5 us, the last exit much later
    wave = signals(tmp_path, tau="10u", ring="100k")
    result = settling(wave, VREF, 10e-6, 140e-6)
    expected = last_exit(10e-6, 100e3)
    assert expected > 40e-6
    assert result.settle * 1e6 == pytest.approx(expected * 1e6, abs=0.05)
    peak = (max(dense(lambda t: ringing(t, 10e-6, 100e3), 130e-6)) - 1) * 100
    assert peak > 50
    assert result.overshoot == pytest.approx(peak, abs=0.1)
    assert result.excursion == pytest.approx(peak, abs=0.1)


def test_dip_after_arrival(tmp_path):
    # 3 % deep and flat within 1 us of 80 us, gone 2 us from it: out of the
    # band until 80 + 5/6 of 2 us, no overshoot
    wave = signals(tmp_path, depth=0.03)
    result = settling(wave, VREF, 10e-6, 140e-6)
    assert result.excursion == pytest.approx(3.0, abs=0.01)
    assert result.settle * 1e6 == pytest.approx(80 + 2 * 5 / 6 - 10, abs=0.02)
    assert result.overshoot == pytest.approx(0.0, abs=1e-6)


def test_bump_after_arrival_is_overshoot(tmp_path):
    wave = signals(tmp_path, depth=-0.03)
    result = settling(wave, VREF, 10e-6, 140e-6)
    assert result.overshoot == pytest.approx(3.0, abs=0.01)
    assert result.excursion == pytest.approx(3.0, abs=0.01)


def test_dip_before_the_event_is_not_counted(tmp_path):
    wave = signals(tmp_path, depth=0.03, tdip="40u")
    result = settling(wave, VREF, 60e-6, 140e-6)
    assert result.settle == 0.0
    assert result.excursion < 0.01


@pytest.mark.parametrize("final", [0.3, 0.475, 0.530])
def test_stuck_segment_has_no_settling_time(final, tmp_path):
    wave = signals(tmp_path, final=final)
    result = settling(wave, VREF, 10e-6, 140e-6)
    assert result.end == pytest.approx(final, abs=1e-9)
    assert result.settle is None
    assert result.overshoot == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("final", [0.485, 0.520])
def test_settling_given_inside_window(final, tmp_path):
    wave = signals(tmp_path, final=final)
    result = settling(wave, VREF, 10e-6, 140e-6)
    assert result.settle * 1e6 == pytest.approx(5 * math.log(100), abs=0.01)


def test_end_below_floor_gives_no_relative_figures(tmp_path):
    wave = signals(tmp_path, final=0.005)
    result = settling(wave, VREF, 10e-6, 140e-6)
    assert result == Settling(pytest.approx(0.005, abs=1e-9), None, None, None)


# ------------------------------------------------------------------------------
# Plain lists
# ------------------------------------------------------------------------------

def test_settling_time_interpolates_both_edges():
    # Falls from 2 % above to the band's upper edge half way through 1 us
    assert settling_time([0.0, 1e-6, 2e-6], [0.51, 0.5, 0.5], 0.5) == pytest.approx(0.5e-6)
    assert settling_time([0.0, 1e-6, 2e-6], [0.49, 0.5, 0.5], 0.5) == pytest.approx(0.5e-6)


def test_settling_time_outside_at_the_end():
    assert settling_time([0.0, 1e-6, 2e-6], [0.5, 0.5, 0.52], 0.5) == pytest.approx(2e-6)


def test_swing_across_the_band_counts_as_arrival():
    # From 4 % below straight to 4 % above: arrived, and 4 % out after it
    assert excursion([0.48, 0.52, 0.5], 0.5) == pytest.approx(4.0)


def test_never_arriving_has_no_excursion():
    assert excursion([0.3, 0.35, 0.4], 0.5) is None


def test_arrival_then_exit():
    assert excursion([0.0, 0.499, 0.5, 0.485, 0.5], 0.5) == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_worst_either_order(first, second):
    results = {"a": Settling(0.5, 1e-6, first, first), "b": Settling(0.5, 2e-6, second, second)}
    assert worst(results, "overshoot") == 5.0
    assert worst(results, "excursion") == 5.0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_missing_in_any_case_is_none(order):
    values = {"a": Settling(0.5, 1e-6, 1.0, 1.0), "b": Settling(0.3, None, 1.0, None)}
    results = {name: values[name] for name in order}
    assert worst(results, "settle") is None
    assert worst(results, "excursion") is None
    assert worst(results, "overshoot") == 1.0


def test_worst_of_nothing_is_none():
    assert worst({}, "settle") is None
