#!/usr/bin/env python3
# ==============================================================================
# restart.py    Restart cases on one transient per sample
# ==============================================================================

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.bench import ngspice_batch, signoff_files  # noqa: E402
from indigo_vref.startup import farthest  # noqa: E402
from indigo_vref.trim import TrimError  # noqa: E402
from indigo_vref.waveform import (HIGH, Schedule, pwl, read_wrdata, settling,  # noqa: E402
                                  worst)

FIXTURE = ROOT / "benches" / "restart.sp"

RAMP        = 10e-6
SEGMENT     = 150e-6
DISABLE     = 40e-6
PULSE       = 1e-6
ENABLE_EDGE = 10e-9
SUPPLY_EDGE = 100e-9
STEP        = 0.1e-6
MAX_STEP    = 0.25e-6

DIPS = (("dip05s", "0.5", 2e-6),
        ("dip05l", "0.5", 20e-6),
        ("dip08s", "0.8", 2e-6),
        ("dip08l", "0.8", 20e-6))

VREF = "v(VREF)"


class RestartError(TrimError):
    pass


# ------------------------------------------------------------------------------
# Schedule and deck
# ------------------------------------------------------------------------------

def schedule():
    plan = Schedule()
    plan.edge(RAMP, level=HIGH)
    plan.case("ramp", 0.0, SEGMENT)

    plan.edge(ENABLE_EDGE, enabled=False)
    plan.wait(DISABLE - ENABLE_EDGE)
    event = plan.now
    plan.edge(ENABLE_EDGE, enabled=True)
    plan.case("enable", event, SEGMENT)

    plan.edge(ENABLE_EDGE, enabled=False)
    plan.wait(PULSE - ENABLE_EDGE)
    event = plan.now
    plan.edge(ENABLE_EDGE, enabled=True)
    plan.case("pulse", event, SEGMENT)

    for name, level, duration in DIPS:
        plan.edge(SUPPLY_EDGE, level=level)
        plan.wait(duration)
        event = plan.now
        plan.edge(SUPPLY_EDGE, level=HIGH)
        plan.case(name, event, SEGMENT)
    return plan


def deck_text(fixture, header, netlist, top, plan, vectors, output):
    """The fixture with its includes, sources and control block.

    Every node starts at zero by uic, which is the solution with the supply at
    0 V, so no operating point is solved.
    """
    title, _, body = fixture.partition("\n")
    ends = list(re.finditer(r"^\.end[ \t]*$", body, re.M | re.I))
    if not ends:
        raise RestartError("the fixture has no .end line")
    cut = ends[-1].start()
    names = " ".join(vectors)
    lines = [
        f"VSUP  SUP 0 {pwl(plan.supply)}",
        f"VT4   P4  0 {pwl(plan.supply)}",
        f"VEN   PEN 0 {pwl(plan.enable)}",
        "",
        ".control",
        f"save {names}",
        f"tran {STEP:g} {plan.stop:.9g} 0 {MAX_STEP:g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} {names}",
        ".endc",
    ]
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {top}",
                      body[:cut].rstrip("\n"), "", *lines, body[cut:]])


def simulate(name, plan, vectors):
    """Run one transient in the signoff run folder and read its waveform."""
    folder, header, netlist, top = signoff_files(RestartError)
    output = f"{name}.txt"
    text = deck_text(FIXTURE.read_text(), header, netlist, top, plan, vectors, output)
    ngspice_batch(folder, name, text, RestartError)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{name}: ngspice took {usage.ru_utime + usage.ru_stime:.1f} s of CPU",
          file=sys.stderr)
    return read_wrdata(folder / output, vectors, from_zero=True)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def case_figures(name, result, settle_name=None):
    figures = {}
    if result.settle is not None:
        figures[settle_name or f"{name}_settle_us"] = result.settle * 1e6
    figures[f"{name}_end"] = result.end
    if result.overshoot is not None:
        figures[f"{name}_overshoot_pct"] = result.overshoot
    if result.excursion is not None:
        figures[f"{name}_excursion_pct"] = result.excursion
    return figures


def figures(results):
    """Per-case figures and the worst over the cases.

    An aggregate is printed only when every case has its figure, so a stuck
    or never arriving case leaves its row without one.
    """
    printed = {}
    for name, result in results.items():
        printed.update(case_figures(name, result))
    settle = worst(results, "settle")
    if settle is not None:
        printed["settle_us"] = settle * 1e6
    worst_case, printed["vref_end"] = farthest({name: result.end
                                                for name, result in results.items()})
    for field in ("overshoot", "excursion"):
        value = worst(results, field)
        if value is not None:
            printed[f"{field}_pct"] = value
    return printed, worst_case


def main():
    plan = schedule()
    wave = simulate("restart", plan, [VREF])
    results = {case.name: settling(wave, VREF, case.event, case.stop) for case in plan.cases}
    printed, worst_case = figures(results)
    print(f"end value farthest from the window's centre in case {worst_case}", file=sys.stderr)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, KeyError, OSError) as error:
        print(f"restart: {error}", file=sys.stderr)
        sys.exit(1)
