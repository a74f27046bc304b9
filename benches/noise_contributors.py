#!/usr/bin/env python3
# ==============================================================================
# noise_contributors.py    Largest noise contributors at VREF, 1 kHz
# ==============================================================================

import math
import os
import sys
from pathlib import Path

RAW_FILE = "noise_1k.raw"
PLOT_NAME = "Noise Spectral Density Curves"
FREQUENCY = 1e3
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
COUNT = 3

# The squares of a device's parts must add up to its total, and the squares of
# the device totals to the output noise, within this share
TOLERANCE = 1e-6


class NoiseFileError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice ASCII raw file
# ------------------------------------------------------------------------------

def read_raw(text):
    """Names and values of a one-point real plot, in file order."""
    header, marker, body = text.partition("Values:\n")
    if not marker:
        raise NoiseFileError("no Values section")
    fields = {}
    lines = header.split("\n")
    for number, line in enumerate(lines):
        if line == "Variables:":
            variables = lines[number + 1:]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    else:
        raise NoiseFileError("no Variables section")

    if fields.get("Plotname") != PLOT_NAME:
        raise NoiseFileError(f"plot is {fields.get('Plotname')!r}, not {PLOT_NAME!r}")
    if fields.get("Flags") != "real":
        raise NoiseFileError(f"flags are {fields.get('Flags')!r}, not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseFileError("variable or point count missing or garbled") from None
    if points != 1:
        raise NoiseFileError(f"{points} points, expected one")

    # Noise source names may hold spaces, so the columns are split at tabs
    names = []
    for line in variables:
        if not line.strip():
            continue
        columns = line.strip("\n").split("\t")
        if len(columns) != 4 or columns[1].strip() != str(len(names)):
            raise NoiseFileError(f"garbled variable line {line!r}")
        names.append(columns[2])
    if len(names) != count:
        raise NoiseFileError(f"{len(names)} variables listed, header says {count}")

    words = body.split()
    if len(words) != count + 1 or words[0] != "0":
        raise NoiseFileError(f"{len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise NoiseFileError("a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseFileError("a value is not finite")
    return names, values


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def close(first, second, floor=0.0):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second)) + floor


def owners(keys):
    """The device total that each part belongs to, by the longest prefix.

    A name is a device total unless a shorter name followed by an underscore
    starts it. Two devices named r1 and r1_a therefore read as one device and
    its part, which the sums below refuse.
    """
    present = set(keys)
    roots = set()
    for key in present:
        cuts = [index for index, letter in enumerate(key) if letter == "_"]
        if not any(key[:cut] in present for cut in cuts):
            roots.add(key)
    found = {}
    for key in present - roots:
        cuts = [index for index, letter in enumerate(key) if letter == "_"]
        found[key] = max((key[:cut] for cut in cuts if key[:cut] in roots), key=len)
    return roots, found


def device_totals(names, values):
    """Output noise of each device, in V/rtHz, checked against its parts.

    ngspice gives each device a total (onoise_DEVICE) and its parts
    (onoise_DEVICE_PART, flicker and thermal among them, a name sometimes
    twice). Only totals are ranked, so no part is counted twice.
    """
    table = dict(zip(names, values))
    if "frequency" not in table or not close(table["frequency"], FREQUENCY):
        raise NoiseFileError(f"frequency is {table.get('frequency')}, not {FREQUENCY:g} Hz")
    if TOTAL not in table:
        raise NoiseFileError(f"{TOTAL} missing")

    entries = [(name[len(PREFIX):], value) for name, value in zip(names, values)
               if name.startswith(PREFIX) and name != TOTAL]
    if not entries:
        raise NoiseFileError("no device contributions")
    roots, owner = owners(key for key, _ in entries)

    totals = {}
    parts = {key: [] for key in roots}
    for key, value in entries:
        if value < 0:
            raise NoiseFileError(f"{key} is negative")
        if key in roots:
            if key in totals:
                raise NoiseFileError(f"device {key} listed twice")
            totals[key] = value
        else:
            parts[owner[key]].append(value ** 2)

    output = table[TOTAL] ** 2
    for device, value in totals.items():
        if parts[device] and not close(sum(parts[device]), value ** 2, 1e-12 * output):
            raise NoiseFileError(f"parts of {device} do not add up to its total")
    found = sum(value ** 2 for value in totals.values())
    if not close(found, output):
        raise NoiseFileError(f"device totals give {math.sqrt(found):.6g} V/rtHz, "
                             f"{TOTAL} {table[TOTAL]:.6g}")
    return totals


def largest(totals, count=COUNT):
    if len(totals) < count:
        raise NoiseFileError(f"{len(totals)} devices, fewer than {count}")
    ranked = sorted(totals.items(), key=lambda item: (-item[1], item[0]))
    return ranked[:count]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def report(ranked):
    lines = [f"noise_top{place}_nv = {value * 1e9:.6e}"
             for place, (_, value) in enumerate(ranked, 1)]
    names = ", ".join(device for device, _ in ranked)
    lines.append(f"Largest contributors at 1 kHz, first to last: {names}")
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("noise_contributors: SIGNOFF_DIR is not set")
    path = Path(folder) / RAW_FILE
    try:
        names, values = read_raw(path.read_text())
        ranked = largest(device_totals(names, values))
    except OSError as error:
        sys.exit(f"noise_contributors: {error}")
    except NoiseFileError as error:
        sys.exit(f"noise_contributors: {path}: {error}")
    print(report(ranked))


if __name__ == "__main__":
    main()
