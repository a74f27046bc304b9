# ==============================================================================
# bench.py    Files and ngspice runs of a command bench
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

from indigo_vref.trim import check_log

ROOT = Path(__file__).resolve().parents[2]


def signoff_files(error):
    """Run folder, corner header, cell netlist and top cell of this run.

    error is the exception class the calling bench raises for a missing file.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    top = ROOT / "ip" / "indigo_vref.spice"
    for path in (header, netlist, top):
        if not path.is_file():
            raise error(f"missing {path}")
    return folder, header, netlist, top


SINGULAR = re.compile(r"^Warning: singular matrix:\s+check nodes?\s+\S+(\s+and\s+\S+)?\s*$")


def ngspice_batch(folder, name, text, error, operating_points=False):
    """Run one ngspice deck in batch mode and return its output.

    Notes go to stderr and would break printed lines, so the two streams are
    kept in files of their own and both are checked. KLU reports a singular
    matrix on the first Newton step of some DC operating points, after which
    gmin stepping converges; with operating_points set, that warning alone is
    let through, and the callers then require every point of every sweep.
    """
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    notes = Path(folder) / f"{name}.err"
    deck.write_text(text)
    with open(log, "w") as output, open(notes, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=errors)
    text = log.read_text()
    if result.returncode != 0:
        raise error(f"ngspice stopped on {deck.name} (exit {result.returncode}), see {log}")
    check_log(text)
    lines = notes.read_text().splitlines()
    if operating_points:
        lines = [line for line in lines if not SINGULAR.match(line.strip())]
    check_log("\n".join(lines))
    return text
