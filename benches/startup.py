#!/usr/bin/env python3
# ==============================================================================
# startup.py    Start-up runs on the transistors, two decks
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.bench import signoff_files  # noqa: E402
from indigo_vref.startup import (HELD_RUNS, RAMP_RUNS, figures, held_needed,  # noqa: E402
                                 read_settling)
from indigo_vref.trim import TrimError, check_log  # noqa: E402

# The supply ramps run in a deck of their own, so that nothing forces the
# circuit while it starts by itself.
RAMP_DECK = "startup_ramp"
HELD_DECK = "startup_held"


def deck_text(name, header, netlist, top):
    body = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, rest = body.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {top}", rest])


def run(name, folder, header, netlist, top):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist, top))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text)
    return text


def main():
    folder, header, netlist, top = signoff_files(TrimError)

    ramp_log = run(RAMP_DECK, folder, header, netlist, top)
    held_log = None
    runs = RAMP_RUNS
    if held_needed(ramp_log):
        held_log = run(HELD_DECK, folder, header, netlist, top)
        runs += HELD_RUNS
    else:
        print("a supply ramp ended outside the start-up window, so the held runs "
              "were not run", file=sys.stderr)
    result = figures(ramp_log, held_log, read_settling(folder, runs))
    print(f"worst end value from run {result.pop('worst_run')}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, KeyError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
