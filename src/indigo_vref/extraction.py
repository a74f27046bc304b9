# ==============================================================================
# extraction.py    Extracted core netlist with the schematic's npn13G2 setting
# ==============================================================================

import re
import sys
from pathlib import Path

# npn13G2 instance line, four nodes
NPN = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b)(.*)$", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


def without_self_heating(text):
    """The netlist with selft=0 on every npn13G2 instance, and their count.

    A layout cannot carry the schematic's selft=0, so the extraction falls
    back to the kit's default of 1, which stalls the solver cold.
    """
    lines = text.splitlines()
    count = 0
    for index, line in enumerate(lines):
        match = NPN.match(line)
        if not match:
            continue
        if re.search(r"\bselft\s*=", match.group(2), re.IGNORECASE):
            raise ExtractionError(f"selft is set already: {line.strip()}")
        lines[index] = f"{match.group(1)}{match.group(2)} selft=0"
        count += 1
    if count == 0:
        raise ExtractionError("no npn13G2 instance in the netlist")
    return "\n".join(lines) + "\n", count


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: extraction.py EXTRACTED.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"extraction.py: no file {source}")
    try:
        text, count = without_self_heating(source.read_text())
    except ExtractionError as error:
        sys.exit(f"extraction.py: {error}")
    target.write_text(f"* {target.name}: {source.name} with selft=0 on {count} npn13G2, "
                      "written by src/indigo_vref/extraction.py\n" + text)
    print(f"{target}: selft=0 on {count} npn13G2")


if __name__ == "__main__":
    main(sys.argv)
