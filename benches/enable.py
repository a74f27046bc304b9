#!/usr/bin/env python3
# ==============================================================================
# enable.py    Disable and enable after the supply ramp
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

from indigo_vref.trim import TrimError  # noqa: E402
from indigo_vref.waveform import (END_WINDOW, HIGH, Schedule, fall_time, lead_time,  # noqa: E402
                                  mean, settling)
from restart import DISABLE, ENABLE_EDGE, RAMP, SEGMENT, case_figures, simulate  # noqa: E402

# The ramp's segment only has to reach the running state before EN falls
RAMP_SEGMENT = 100e-6

VREF   = "v(VREF)"
SUPPLY = "v(VDD)"
IDD    = "i(VSUP)"
HOLDB  = "v(xdut.HOLDB)"
BIAS   = "v(xdut.xamp.bs)"


def schedule():
    plan = Schedule()
    plan.edge(RAMP, level=HIGH)
    plan.case("ramp", 0.0, RAMP_SEGMENT)

    plan.edge(ENABLE_EDGE, enabled=False)
    plan.wait(DISABLE - ENABLE_EDGE)
    event = plan.now
    plan.edge(ENABLE_EDGE, enabled=True)
    plan.case("enable", event, SEGMENT)
    return plan


def figures(wave, plan):
    """Figures of the disable and of the enable after it.

    vref_off_us and bias_lead_us are left out when VREF never falls below the
    floor or a release or bias start is missing, so their rows fail.
    """
    ramp, enable = plan.cases
    printed = {}

    # ngspice counts VSUP's current into its positive node, so the supply draws its negative
    printed["idd_off_na"] = -mean(wave, IDD, enable.event - END_WINDOW, enable.event) * 1e9
    fall = fall_time(wave, VREF, ramp.stop, enable.event)
    if fall is not None:
        printed["vref_off_us"] = fall * 1e6

    printed.update(case_figures("enable", settling(wave, VREF, enable.event, enable.stop),
                                settle_name="enable_us"))

    leads = [lead_time(wave, HOLDB, BIAS, SUPPLY, case.event, case.stop) for case in plan.cases]
    if all(lead is not None for lead in leads):
        printed["bias_lead_us"] = min(leads) * 1e6
    else:
        missing = [case.name for case, lead in zip(plan.cases, leads) if lead is None]
        print(f"no hold release or no bias start after {', '.join(missing)}", file=sys.stderr)
    return printed


def main():
    plan = schedule()
    wave = simulate("enable", plan, [VREF, SUPPLY, IDD, HOLDB, BIAS])
    for name, value in figures(wave, plan).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, KeyError, OSError) as error:
        print(f"enable: {error}", file=sys.stderr)
        sys.exit(1)
