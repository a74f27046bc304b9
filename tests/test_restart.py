# ==============================================================================
# test_restart.py    Restart and enable benches on their schedules and a stand-in
# ==============================================================================

import math
import re
import shutil
import sys
from pathlib import Path

import pytest
from support import CASES, ROOT

from indigo_vref.waveform import HIGH, Schedule, Settling, WaveformError

sys.path.insert(0, str(ROOT / "benches"))
import enable  # noqa: E402
import restart  # noqa: E402

VDD = 1.2
TAU = 68e3 * 20e-12
CASES_IN_ORDER = ["ramp", "enable", "pulse", "dip05s", "dip05l", "dip08s", "dip08l"]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def level(points, moment, vdd=VDD):
    """A PWL source's value at a moment, with {vdd} put in."""
    values = [(t, vdd if text == HIGH else float(text)) for t, text in points]
    for (t0, v0), (t1, v1) in zip(values, values[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return values[-1][1]


def cases(plan):
    return {case.name: case for case in plan.cases}


def standin(tmp_path, monkeypatch, **params):
    """Run folder, header and stand-in top for a bench's simulate()."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    text = (CASES / "restart_standin.spice").read_text()
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param[ \t]+{name}[ \t]*=[ \t]*)\S+", re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        assert count == 1, name
    top = tmp_path / "standin.spice"
    top.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f".option method=gear reltol=1e-4\n.param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(restart, "signoff_files",
                        lambda error: (tmp_path, header, netlist, top))


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Restart schedule
# ------------------------------------------------------------------------------

def test_cases_follow_each_other():
    plan = restart.schedule()
    assert [case.name for case in plan.cases] == CASES_IN_ORDER
    for before, after in zip(plan.cases, plan.cases[1:]):
        assert after.event >= before.stop
    for case in plan.cases:
        assert case.stop - case.event == pytest.approx(150e-6)
    assert plan.stop == plan.cases[-1].stop


def test_ramp_and_enable_follow_the_supply():
    plan = restart.schedule()
    assert level(plan.supply, 0.0) == 0.0
    assert level(plan.supply, 5e-6) == pytest.approx(VDD / 2)
    assert level(plan.supply, 10e-6) == pytest.approx(VDD)
    assert level(plan.enable, 5e-6) == pytest.approx(VDD / 2)
    for moment, _ in plan.supply + plan.enable:
        pin = level(plan.enable, moment)
        assert pin == 0.0 or pin == pytest.approx(level(plan.supply, moment))


def test_disable_is_long_and_the_pulse_short():
    plan = restart.schedule()
    named = cases(plan)
    event = named["enable"].event
    assert event - named["ramp"].stop == pytest.approx(40e-6)
    assert level(plan.enable, named["ramp"].stop) == pytest.approx(VDD)
    assert level(plan.enable, named["ramp"].stop + 10e-9) == 0.0
    assert level(plan.enable, event) == 0.0
    assert level(plan.enable, event + 10e-9) == pytest.approx(VDD)
    assert level(plan.supply, event - 20e-6) == pytest.approx(VDD)

    event = named["pulse"].event
    assert event - named["enable"].stop == pytest.approx(1e-6)
    assert level(plan.enable, event - 0.5e-6) == 0.0
    assert level(plan.enable, event + 10e-9) == pytest.approx(VDD)


@pytest.mark.parametrize("name, low, duration", [
    ("dip05s", 0.5, 2e-6), ("dip05l", 0.5, 20e-6), ("dip08s", 0.8, 2e-6), ("dip08l", 0.8, 20e-6),
])
def test_dips(name, low, duration):
    plan = restart.schedule()
    case = cases(plan)[name]
    start = case.event - duration - 100e-9
    assert level(plan.supply, start) == pytest.approx(VDD)
    assert level(plan.supply, start + 50e-9) == pytest.approx((VDD + low) / 2)
    assert level(plan.supply, start + 100e-9) == pytest.approx(low)
    assert level(plan.supply, case.event) == pytest.approx(low)
    assert level(plan.supply, case.event + 100e-9) == pytest.approx(VDD)
    # EN high throughout, at the supply's level
    for moment in (start, start + 50e-9, case.event, case.event + 50e-9, case.stop):
        assert level(plan.enable, moment) == pytest.approx(level(plan.supply, moment))


# ------------------------------------------------------------------------------
# Schedule rules
# ------------------------------------------------------------------------------

def test_schedule_refuses_a_step():
    plan = Schedule()
    with pytest.raises(WaveformError):
        plan.edge(0.0, level=HIGH)


def test_schedule_refuses_overlapping_cases():
    plan = Schedule()
    plan.edge(10e-6, level=HIGH)
    plan.case("ramp", 0.0, 150e-6)
    with pytest.raises(WaveformError):
        plan.case("late", 100e-6, 150e-6)


def test_schedule_refuses_a_repeated_case():
    plan = Schedule()
    plan.case("ramp", 0.0, 150e-6)
    with pytest.raises(WaveformError):
        plan.case("ramp", 150e-6, 150e-6)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_text():
    plan = restart.schedule()
    fixture = (ROOT / "benches" / "restart.sp").read_text()
    text = restart.deck_text(fixture, "h.spice", "n.spice", "t.spice", plan, ["v(VREF)"], "r.txt")
    lines = text.splitlines()
    assert lines[0] == fixture.splitlines()[0]
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".include t.spice"]
    assert lines[-1] == ".end"
    assert "save v(VREF)" in lines
    assert "wrdata r.txt v(VREF)" in lines
    tran = [line for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0].split()[2]) == pytest.approx(plan.stop, rel=1e-9)
    assert tran[0].split()[-1] == "uic"
    for source in ("VSUP  SUP 0 PWL(", "VT4   P4  0 PWL(", "VEN   PEN 0 PWL("):
        assert sum(line.startswith(source) for line in lines) == 1


def test_deck_needs_an_end_line():
    with pytest.raises(restart.RestartError):
        restart.deck_text("* title\nR1 1 0 1k\n", "h", "n", "t", restart.schedule(),
                          ["v(VREF)"], "r.txt")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

GOOD = Settling(0.5017, 12e-6, 0.1, 0.9)


@pytest.mark.parametrize("order", [("ramp", "dip08l"), ("dip08l", "ramp")])
def test_worst_over_cases_either_order(order):
    values = {"ramp": Settling(0.5017, 15e-6, 0.2, 0.8),
              "dip08l": Settling(0.4990, 9e-6, 49.0, 4.1)}
    figures, worst_case = restart.figures({name: values[name] for name in order})
    assert figures["settle_us"] == pytest.approx(15.0)
    assert figures["overshoot_pct"] == pytest.approx(49.0)
    assert figures["excursion_pct"] == pytest.approx(4.1)
    # 0.4990 lies 3.5 mV below the window's centre, 0.5017 only 0.8 mV above
    assert figures["vref_end"] == pytest.approx(0.4990)
    assert worst_case == "dip08l"
    assert figures["dip08l_settle_us"] == pytest.approx(9.0)
    assert figures["ramp_overshoot_pct"] == pytest.approx(0.2)


def test_stuck_case_leaves_no_settle():
    figures, worst_case = restart.figures({"ramp": GOOD, "pulse": Settling(0.276, None, 1.0, 2.0)})
    assert "settle_us" not in figures
    assert "pulse_settle_us" not in figures
    assert figures["pulse_end"] == pytest.approx(0.276)
    assert figures["vref_end"] == pytest.approx(0.276)
    assert worst_case == "pulse"


def test_case_never_arriving_leaves_no_excursion():
    figures, _ = restart.figures({"ramp": GOOD, "dip05s": Settling(0.50, 90e-6, 0.0, None)})
    assert "excursion_pct" not in figures
    assert "dip05s_excursion_pct" not in figures
    assert figures["settle_us"] == pytest.approx(90.0)


# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------

def restart_settle(off):
    """From the event, when the stand-in has been off for the time off.

    The benches' steps of up to 0.25 us leave ngspice about 0.06 us early on
    this time constant, so the runs are compared within 0.1 us.
    """
    start = 0.5 * math.exp(-off / TAU)
    return TAU * math.log((0.5 - start) / 0.5 / 0.01)


def test_restart_on_the_standin(tmp_path, monkeypatch, capsys):
    standin(tmp_path, monkeypatch)
    restart.main()
    figures = printed(capsys.readouterr().out)

    # The stand-in runs above 1.0 V of supply and 0.6 V of EN. A dip's
    # rising edge crosses 1.0 V the time cross after it starts and its
    # falling edge as long before it ends, so the stand-in stays off for the
    # dip and twice that time.
    expected = {"ramp": 10e-6 / 1.2 + TAU * math.log(100),
                "enable": restart_settle(40e-6),
                "pulse": restart_settle(1e-6)}
    for name, low, duration in restart.DIPS:
        cross = 100e-9 * (1.0 - float(low)) / (1.2 - float(low))
        expected[name] = cross + restart_settle(duration + 2 * cross)
    for name, settle in expected.items():
        assert figures[f"{name}_settle_us"] == pytest.approx(settle * 1e6, abs=0.1), name
        assert figures[f"{name}_end"] == pytest.approx(0.5, abs=1e-4)
        assert figures[f"{name}_overshoot_pct"] < 0.01
        assert figures[f"{name}_excursion_pct"] <= 1.0
    assert figures["settle_us"] == pytest.approx(max(expected.values()) * 1e6, abs=0.1)
    assert (tmp_path / "restart.txt").is_file()


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[-5].split()
    lines[-5] = " ".join(fields[:1] + ["0.50x"] + fields[2:])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", [Path.unlink, truncate, garble])
def test_damaged_waveform_stops_the_bench(damage, tmp_path, monkeypatch):
    standin(tmp_path, monkeypatch)
    run = restart.ngspice_batch

    def damaged(folder, name, text, error):
        output = run(folder, name, text, error)
        damage(Path(folder) / f"{name}.txt")
        return output

    monkeypatch.setattr(restart, "ngspice_batch", damaged)
    with pytest.raises(WaveformError):
        restart.main()


def test_failed_simulation_stops_the_bench(tmp_path, monkeypatch):
    standin(tmp_path, monkeypatch)
    (tmp_path / "standin.spice").write_text("* no top cell\n")
    with pytest.raises(restart.RestartError):
        restart.main()


@pytest.mark.parametrize("tau_bias, tau_hold", [("0.5u", "2u"), ("2u", "0.5u")])
def test_enable_on_the_standin(tau_bias, tau_hold, tmp_path, monkeypatch, capsys):
    standin(tmp_path, monkeypatch, tau_bias=tau_bias, tau_hold=tau_hold)
    enable.main()
    figures = printed(capsys.readouterr().out)

    assert figures["idd_off_na"] == pytest.approx(15.0, abs=0.01)
    assert figures["vref_off_us"] == pytest.approx(TAU * math.log(50) * 1e6, abs=0.1)
    assert figures["enable_us"] == pytest.approx(restart_settle(40e-6) * 1e6, abs=0.1)
    assert figures["enable_end"] == pytest.approx(0.5, abs=1e-4)
    assert figures["enable_overshoot_pct"] < 0.01
    assert figures["enable_excursion_pct"] <= 1.0

    # Both cross half the supply at ln 2 of their time constants
    lead = (float(tau_hold[:-1]) - float(tau_bias[:-1])) * math.log(2)
    assert figures["bias_lead_us"] == pytest.approx(lead, abs=0.05)


def test_enable_stuck_prints_no_settling(tmp_path, monkeypatch, capsys):
    standin(tmp_path, monkeypatch, vref_on=0.3)
    enable.main()
    figures = printed(capsys.readouterr().out)
    assert "enable_us" not in figures
    assert figures["enable_end"] == pytest.approx(0.3, abs=1e-4)


def test_enable_without_bias_start_prints_no_lead(tmp_path, monkeypatch, capsys):
    # A bias start 1 s away never crosses inside the segments
    standin(tmp_path, monkeypatch, tau_bias="1")
    enable.main()
    output = capsys.readouterr()
    assert "bias_lead_us" not in printed(output.out)
    assert "no hold release or no bias start after ramp, enable" in output.err
