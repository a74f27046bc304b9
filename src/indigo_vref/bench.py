# ==============================================================================
# bench.py    Files that signoff hands a command bench
# ==============================================================================

import os
from pathlib import Path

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
