#!/usr/bin/env python3
# ==============================================================================
# vref_core_segments.py    Writes the resistor segments of vref_core.spice
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.derivation import (DerivationError, core_resistors, read_design_point,  # noqa: E402
                                    size_core)
from indigo_vref.vbic import ModelError  # noqa: E402

NETLIST = ROOT / "ip" / "vref_core.spice"
BEGIN = "* ---- begin of the part written by ip/vref_core_segments.py from ip/design_point.toml"
END = "* ---- end of the written part"


def generated_part(sizing):
    return "\n".join([BEGIN, *core_resistors(sizing), END])


def written_part(text):
    """The written part of a netlist, from its begin line to its end line."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"the netlist must hold the lines '{BEGIN}' and '{END}' once each")
    start = text.index(BEGIN)
    stop = text.index(END) + len(END)
    if stop < start:
        raise ValueError("the end line comes before the begin line")
    return start, stop


def main():
    try:
        sizing = size_core(read_design_point())
        text = NETLIST.read_text()
        start, stop = written_part(text)
    except (DerivationError, ModelError, OSError, ValueError) as error:
        print(f"vref_core_segments: error: {error}", file=sys.stderr)
        return 1
    NETLIST.write_text(text[:start] + generated_part(sizing) + text[stop:])
    segments = sizing.segments
    print(f"{NETLIST.relative_to(ROOT)}: R0 {segments.r0_units} units, R1A and R1B "
          f"{segments.r1_units} units tapped above {segments.bottom_units}, "
          f"l = {segments.length * 1e6:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
