#!/usr/bin/env python3
# ==============================================================================
# crossings.py    Block benches at the 40 corner crossings
# ==============================================================================

import argparse
import concurrent.futures
import datetime
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.crossings import (CrossingError, config_text, crossing_corners,  # noqa: E402
                                   least_figure, locked_only_rows, read_run, unmet_rows)

CONFIG = "signoff/indigo_vref.toml"
OUT    = "build/crossings"
DOC    = "doc/crossings.rst"

# ------------------------------------------------------------------------------
# Benches and figures
# ------------------------------------------------------------------------------

BENCHES = ("vref", "stability", "psrr", "startup", "tempco")

# tempco sweeps temperature itself, so one temperature of each crossing is enough
ONE_TEMP = {"tempco": -40}

# A figure ending in * stands for the least of the figures that start with it.
COLUMNS = (
    # heading                      bench        figure            scale  format
    ("VREF (V)",                   "vref",      "vref",           1,     "{:.4f}"),
    ("Least margin (mV)",          "vref",      "sat_*",          1e3,   "{:.0f}"),
    ("Phase margin (deg)",         "stability", "pm_deg",         1,     "{:.1f}"),
    ("PSRR 1 kHz (dB)",            "psrr",      "psrr_1k_db",     1,     "{:.1f}"),
    ("PSRR 10 MHz (dB)",           "psrr",      "psrr_10m_db",    1,     "{:.1f}"),
    ("Worst PSRR (dB)",            "psrr",      "psrr_worst_db",  1,     "{:.1f}"),
    ("Worst PSRR at (Hz)",         "psrr",      "psrr_worst_hz",  1,     "{:.3g}"),
    ("Settling (us)",              "startup",   "settle_us",      1,     "{:.1f}"),
    ("VREF at end (V)",            "startup",   "vref_end",       1,     "{:.4f}"),
    ("Box tempco (ppm/C)",         "tempco",    "box_ppm",        1,     "{:.1f}"),
)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def runs_wanted(benches, corners):
    wanted = []
    for bench in benches:
        for corner in corners:
            if bench in ONE_TEMP and corner["temp"] != ONE_TEMP[bench]:
                continue
            wanted.append((bench, corner["name"]))
    return wanted


def simulate(config, out, bench, corner, schematic):
    folder = out / bench / corner
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)] + ["--schematic"] * schematic
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout)
    return read_run(bench, corner, result.returncode, result.stdout)


def run_all(config, out, wanted, jobs, schematic):
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, config, out, bench, corner, schematic): (bench, corner)
                   for bench, corner in wanted}
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            runs[run.bench, run.corner] = run
            state = "failed" if run.failed else "figures read"
            print(f"{run.bench:<10} {run.corner:<20} exit {run.status}, {state}", flush=True)
    return runs


# ------------------------------------------------------------------------------
# Table cells
# ------------------------------------------------------------------------------

def number(value, scale, form):
    low, high = value
    if low == high:
        return form.format(low * scale)
    return f"{form.format(low * scale)} to {form.format(high * scale)}"


def cell(runs, bench, figure, corner, scale, form):
    run = runs.get((bench, corner["name"]))
    if run is None:
        if bench in ONE_TEMP and corner["temp"] != ONE_TEMP[bench]:
            return f"at {ONE_TEMP[bench]} C"
        return "not run"
    if run.failed:
        return "failed"

    if figure.endswith("*"):
        try:
            name, least = least_figure(run.figures, figure[:-1])
        except CrossingError:
            return "absent"
        return f"{form.format(least * scale)} ({name[len(figure) - 1:]})"

    if figure not in run.figures:
        return "absent"
    if run.figures[figure] is None:
        return "none"
    return number(run.figures[figure], scale, form)


def row_cell(runs, corner, skipped, stretch):
    names = []
    for bench in BENCHES:
        run = runs.get((bench, corner["name"]))
        if run is None:
            continue
        for row, status in unmet_rows(run.rows, skipped):
            names.append(f"``{row}`` ({status}{', stretch' * (row in stretch)})")
    return ", ".join(names)


def exit_cell(runs, corner):
    return ", ".join(f"{bench} (exit {runs[bench, corner['name']].status})" for bench in BENCHES
                     if (bench, corner["name"]) in runs and runs[bench, corner["name"]].status)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def list_table(widths, header, lines):
    text = [".. list-table::", "   :header-rows: 1",
            "   :widths: " + " ".join(str(width) for width in widths), ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {entry}" for entry in line[1:]]
    return "\n".join(text)


def heading(title):
    return ["", title, "=" * len(title), ""]


def paragraph(text):
    return textwrap.fill(text, width=78, break_on_hyphens=False)


def series(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " * (len(items) > 1) + items[-1]


def escaped(text):
    return re.sub(r"([\\*`|_<>\[\]])", r"\\\1", text)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"at commit {head}" + " with uncommitted changes" * bool(changed)


def document(runs, corners, benches, skipped, stretch, command, schematic=False):
    header = ["Crossing", *(column[0] for column in COLUMNS),
              "Rows missed or not measured", "Non-zero exits"]
    lines = []
    for corner in corners:
        lines.append([f"``{corner['name']}``",
                      *(cell(runs, bench, figure, corner, scale, form)
                        for _, bench, figure, scale, form in COLUMNS),
                      row_cell(runs, corner, skipped, stretch) or "none",
                      exit_cell(runs, corner) or "none"])

    title = "Indigo-vref at the corner crossings"
    text = ["=" * len(title), title, "=" * len(title)]

    text += heading("1. Crossings") + [
        paragraph(
            "Each block's shortest bench runs once on the nominal sample at every crossing "
            "of MOS process (tt, ss, ff, sf, fs), passives (res, cap and hbt all bcs or all "
            "wcs), supply (1.08 and 1.32 V) and temperature (-40 and 125 C), which makes 40 "
            "crossings. A crossing is named by process, passives, supply and temperature, so "
            "``fs_bcs_1p08V_125C`` is fs MOS with bcs passives at 1.08 V and 125 C. The tempco "
            "bench sweeps temperature itself and runs at the -40 C crossings only."),
        "",
        paragraph(
            f"The figures are those that ``signoff sim`` printed for the {series(benches)} "
            f"{'benches' if len(benches) > 1 else 'bench'}, {commit()}, "
            + ("on the schematics of every block. " if schematic else
               "with every block taken from the netlist that the sign-off configuration "
               "names for it. ")
            + "They were "
            f"made on {datetime.date.today().isoformat()} by the command below."),
        "", f"    {command}",
    ]

    notes = (
        "The least margin is the smallest of the vref bench's ``sat_`` figures "
        "(VDS - VDSAT - 50 mV), with its device group in brackets. A cell reading failed "
        "belongs to a run that printed no readable figures line. ``signoff sim`` ends with "
        "a non-zero status when it misses a row or when a run fails, and the last column "
        "names those runs with their status.")
    if skipped:
        notes += (
            f" The {series(f'``{name}``' for name in sorted(skipped))} "
            f"{'rows are' if len(skipped) > 1 else 'row is'} restricted by the limits to "
            "locked corners, which leaves "
            f"{'them' if len(skipped) > 1 else 'it'} out at crossings.")
    text += heading("2. Figures") + [
        paragraph("The table below gives the figures at each crossing, with the rows that "
                  "signoff printed as missed or not measured."),
        "", list_table([12, *([5] * len(COLUMNS)), 14, 8], header, lines), "",
        paragraph(notes),
    ]

    failed = sorted((run for run in runs.values() if run.failed),
                    key=lambda run: (run.bench, run.corner))
    if failed:
        text += heading("3. Failed runs") + [
            paragraph("The table below lists the runs that gave no readable figures line. "
                      f"Each run's output is in ``{OUT}/BENCH/CROSSING/signoff.log``."),
            "", list_table([10, 20, 6, 64], ["Bench", "Crossing", "Exit", "Output"],
                           [[run.bench, f"``{run.corner}``", run.status, escaped(run.fault)]
                            for run in failed]),
        ]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def main():
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=6, help="runs at a time")
    parser.add_argument("--only", type=names, help="these benches, with commas between them")
    parser.add_argument("--crossings", type=names, help="these crossings, with commas between them")
    parser.add_argument("--schematic", action="store_true",
                        help="the schematics of every block, also where there is a layout")
    parser.add_argument("--doc", help=f"document to write (default {DOC}, "
                        f"or {OUT}/partial.rst for a partial run)")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs needs at least one")

    config = tomllib.loads((ROOT / CONFIG).read_text())
    if "include" not in config:
        sys.exit(f"crossings: {CONFIG} includes no limits file")
    included = config["include"] if isinstance(config["include"], list) else [config["include"]]
    limits = {"corner": [], "spec": []}
    for name in included:
        part = tomllib.loads((ROOT / name).read_text())
        limits["corner"] += part.get("corner", [])
        limits["spec"] += part.get("spec", [])

    # selection
    corners = crossing_corners()
    benches = list(BENCHES)
    if args.only:
        unknown = sorted(set(args.only) - set(BENCHES))
        if unknown:
            parser.error(f"no crossing bench {', '.join(unknown)}; they are {', '.join(BENCHES)}")
        benches = [bench for bench in BENCHES if bench in args.only]
    if args.crossings:
        known = {corner["name"] for corner in corners}
        unknown = sorted(set(args.crossings) - known)
        if unknown:
            parser.error(f"no crossing {', '.join(unknown)}")
        corners = [corner for corner in corners if corner["name"] in args.crossings]
    wanted = runs_wanted(benches, corners)
    if not wanted:
        parser.error("the selection holds no run")

    # configuration
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    path = out / "crossings.toml"
    path.write_text(config_text(config, crossing_corners(),
                                f"crossings.toml    {CONFIG} at the corner crossings"))
    check = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT)
    if check.returncode != 0:
        sys.exit(f"crossings: signoff cannot read {path}")

    runs = run_all(path, out, wanted, args.jobs, args.schematic)

    # document
    figures = {bench: {spec["name"] for spec in limits.get("spec", [])
                       if spec.get("figure", "").split(".")[0] == bench} for bench in benches}
    used = set().union(*figures.values())
    skipped = locked_only_rows(limits) & used
    stretch = {spec["name"] for spec in limits.get("spec", []) if spec.get("stretch")}
    command = shlex.join(["python3", "benches/crossings.py", *sys.argv[1:]])
    partial = args.only or args.crossings
    target = ROOT / (args.doc or (f"{OUT}/partial.rst" if partial else DOC))
    target.parent.mkdir(parents=True, exist_ok=True)
    text = document(runs, corners, benches, skipped, stretch, command, args.schematic)
    target.write_text(text)
    print(text)
    print(f"crossings: wrote {target}")

    failed = [run for run in runs.values() if run.failed]
    if failed:
        sys.exit(f"crossings: {len(failed)} of {len(runs)} runs printed no readable figures line")


if __name__ == "__main__":
    main()
