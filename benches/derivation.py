#!/usr/bin/env python3
# ==============================================================================
# derivation.py    Derivation against ngspice, Vbe of the core units
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.derivation import (DerivationError, LogError, comparison_deck, parse_log,  # noqa: E402
                                    read_design_point, report, size_core, worst_difference)
from indigo_vref.vbic import ModelError  # noqa: E402


def fail(message):
    print(f"derivation bench: error: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def main():
    hbt = environment("SIGNOFF_HBT")
    res = os.environ.get("SIGNOFF_RES") or "typ"
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    if not header.is_file():
        fail(f"header {header} does not exist")

    # Derivation at the design point, with the corner's HBT and resistor sections
    try:
        sizing = size_core(read_design_point(), hbt, res)
    except (ModelError, DerivationError, OSError, ValueError) as error:
        fail(str(error))
    (folder / "derivation.txt").write_text(report(sizing))

    # ngspice at the derived diode currents
    deck = folder / "derivation.sp"
    log = folder / "derivation.log"
    deck.write_text(comparison_deck(header, sizing.table))
    with open(log, "w") as output:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                             stderr=subprocess.STDOUT)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {log}")

    # Comparison
    temps = [point.temp for point in sizing.table]
    try:
        simulated = parse_log(log.read_text(errors="replace"), temps)
        derived = {point.temp: (point.vbe1, point.vbe8) for point in sizing.table}
        error, temp, node = worst_difference(derived, simulated)
    except LogError as problem:
        fail(f"{problem} ({log})")

    lines = ["  T (C)   Vbe1 derived   Vbe1 ngspice   Vbe8 derived   Vbe8 ngspice   (mV)"]
    for point in sizing.table:
        vbe1, vbe8 = simulated[point.temp]
        lines.append(f"  {point.temp:5.0f}   {point.vbe1 * 1e3:12.6f}   {vbe1 * 1e3:12.6f}"
                     f"   {point.vbe8 * 1e3:12.6f}   {vbe8 * 1e3:12.6f}")
    lines.append(f"  worst difference {error * 1e6:.4f} uV in {node} at {temp:g} C")
    (folder / "comparison.txt").write_text("\n".join(lines) + "\n")
    print(f"vbe_error_mv = {error * 1e3:.6f}")


if __name__ == "__main__":
    main()
