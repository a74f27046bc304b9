#!/usr/bin/env python3
# ==============================================================================
# crossings.py    Block benches and trim at the corner crossings
# ==============================================================================

import argparse
import concurrent.futures
import datetime
import itertools
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.crossings import (TRIM_SUPPLY, TRIM_TEMP, UNMET, CrossingError,  # noqa: E402
                                   config_text, crossing_corners, least_figure,
                                   locked_only_rows, outside, read_run, read_trim,
                                   trim_crossing, trim_pairs, unmet_rows)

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

TRIM_BENCH = "trim"
TRIM_ROWS  = ("vref_trimmed", "vref_trimmed_1pct")
TRIM_TITLE = "Trimmed error at the process and passive pairs"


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


def pair_name(process, passives):
    return f"{process}_{passives}"


def simulate_trim(config, out, process, passives, samples, jobs, schematic):
    pair, corner = pair_name(process, passives), trim_crossing(process, passives)
    folder = out / TRIM_BENCH / pair

    # A folder left from an earlier run must not lend this one its values.
    shutil.rmtree(folder, ignore_errors=True)

    command = ["signoff", "sim", str(config), TRIM_BENCH, "--corner", corner,
               "--samples", str(samples), "-j", str(jobs), "--out", str(folder)]
    command += ["--schematic"] * schematic
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout)
    return read_trim(pair, corner, result.returncode, result.stdout, folder, samples, TRIM_ROWS)


def run_trim(config, out, pairs, samples, jobs, schematic):
    runs = []
    for process, passives in pairs:
        run = simulate_trim(config, out, process, passives, samples, jobs, schematic)
        runs.append(run)
        state = "failed" if run.failed else f"worst error {run.result.error.worst:.4f} %"
        print(f"{TRIM_BENCH:<10} {run.corner:<20} exit {run.status}, {state}", flush=True)
    return runs


# ------------------------------------------------------------------------------
# Table cells
# ------------------------------------------------------------------------------

def number(value, scale, form):
    low, high = (form.format(end * scale) for end in value)
    return low if low == high else f"{low} to {high}"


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


def trim_rows_cell(run, stretch):
    names = []
    for row, status, detail in run.rows:
        if status not in UNMET:
            continue
        words = [status] + ["stretch"] * (row in stretch)
        count = outside(detail)
        if count:
            words.append(f"{count[0]} of {count[1]} samples")
        names.append(f"``{row}`` ({', '.join(words)})")
    return ", ".join(names) or "none"


def trim_line(run, stretch):
    process, passives = run.pair.split("_")
    head = [process, passives, f"``{run.corner}``"]
    tail = [trim_rows_cell(run, stretch), str(run.status)]
    if run.failed:
        return head + ["failed"] * 6 + tail
    error, codes, gap = run.result.error, run.result.codes, run.result.gap
    return head + [str(error.count), f"{error.worst:.3f}", f"{error.mean:.3f}",
                   f"{error.sigma:.3f}", number(codes, 1, "{:d}"),
                   number(gap, 1, "{:.2f}")] + tail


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


def title():
    name = "Indigo-vref at the corner crossings"
    return ["=" * len(name), name, "=" * len(name)]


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

    text = title() + heading("1. Crossings") + [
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


def trim_document(runs, first, samples, limits, stretch, command, schematic=False):
    bars = {spec["name"]: spec.get("max") for spec in limits.get("spec", [])}
    header = ["MOS", "Passives", "Crossing", "Samples", "Worst error (%)", "Mean (%)",
              "Sigma (%)", "Codes", "Predicted less measured (%)",
              "Rows missed or not measured", "Exit"]
    text = heading(f"{first}. {TRIM_TITLE}")[1:] + [
        paragraph(
            "The trim bench trims each sample once at 27 C and 1.2 V and then measures VREF "
            "at the picked code over -40 to 125 C and 1.08 to 1.32 V. It sets supply and "
            "temperature itself, so of a crossing only the MOS process and the passives bear "
            f"on it. Each of the {len(trim_pairs())} pairs of process and passives therefore "
            f"runs at its crossing at {TRIM_SUPPLY:.2f} V and {TRIM_TEMP} C "
            f"(``{trim_crossing('fs', 'bcs')}`` for fs MOS with bcs passives), whose supply "
            f"and temperature play no part. Every pair runs {samples} mismatch samples with "
            f"the fixed seeds 1 to {samples}."),
        "",
        paragraph(
            f"The worst error of each sample is the ``{TRIM_ROWS[0]}`` value (figure "
            "trim.error_pct) in the run's ``spec/values.csv``, and the picked code and the "
            "predicted worst error come from the sample's own log, where the error printed "
            "must agree with it. "
            f"The runs were made {commit()}, "
            + ("on the schematics of every block, " if schematic else
               "with every block taken from the netlist that the sign-off configuration "
               "names for it, ")
            + f"on {datetime.date.today().isoformat()} by the command below."),
        "", f"    {command}", "",
        paragraph(
            "The table below gives the spread of the worst error after trim over the "
            f"samples of each pair, against the {bars[TRIM_ROWS[0]]:g} % row "
            f"``{TRIM_ROWS[0]}`` and the {bars[TRIM_ROWS[1]]:g} % stretch row "
            f"``{TRIM_ROWS[1]}``."),
        "", list_table([5, 6, 14, 6, 7, 6, 6, 6, 9, 25, 4], header,
                       [trim_line(run, stretch) for run in runs]), "",
        paragraph(
            "The mean and sigma are taken over the worst errors of the samples, sigma with "
            "n - 1. The codes column gives the least and the greatest code picked, and the "
            "prediction column the range of the model's predicted worst error less the "
            "measured one. The rows are those that ``signoff sim`` printed as missed or not "
            "measured, with the number of samples outside the limit, and the exit is its "
            "status, which is non-zero when a binding row is missed or a run fails. A pair "
            "reads failed when its row lines, its values or a sample's log cannot all be "
            "read."),
    ]

    failed = [run for run in runs if run.failed]
    if failed:
        text += heading(f"{first + 1}. Failed trim runs") + [
            paragraph("The table below lists the trim runs whose figures could not all be "
                      f"read. Each run's output is in ``{OUT}/{TRIM_BENCH}/PAIR/signoff.log``."),
            "", list_table([10, 20, 6, 64], ["Pair", "Crossing", "Exit", "Output"],
                           [[run.pair, f"``{run.corner}``", run.status, escaped(run.fault)]
                            for run in failed]),
        ]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Sections of a written document
# ------------------------------------------------------------------------------

SECTION = re.compile(r"^(\d+)\. (.+)\n=+$", re.M)


def sections(text):
    return len(SECTION.findall(text))


def renumbered(text, first):
    count = itertools.count(first)

    def numbered(match):
        line = f"{next(count)}. {match[2]}"
        return f"{line}\n{'=' * len(line)}"

    return SECTION.sub(numbered, text)


def split_document(text):
    """The title and block sections, and the trim sections, of a written document."""
    match = re.search(rf"^\d+\. {re.escape(TRIM_TITLE)}\n=+$", text, re.M)
    if not match:
        return text, ""
    return text[:match.start()], text[match.start():]


def joined(blocks, trim):
    blocks = blocks.strip("\n") or "\n".join(title())
    if not trim.strip():
        return blocks + "\n"
    return blocks + "\n\n" + renumbered(trim.strip("\n"), sections(blocks) + 1) + "\n"


def failures(runs, trim_runs):
    words = []
    failed = [run for run in runs.values() if run.failed]
    if failed:
        words.append(f"{len(failed)} of {len(runs)} block runs printed no readable figures line")
    failed = [run.pair for run in trim_runs if run.failed]
    if failed:
        words.append(f"the trim runs of {', '.join(failed)} could not all be read")
    return "crossings: " + ", and ".join(words) if words else ""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def main():
    parser = argparse.ArgumentParser(description="Block benches and trim at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=6,
                        help="runs at a time, and samples at a time in a trim run")
    parser.add_argument("--section", choices=("blocks", "trim"),
                        help="this section alone; the document keeps the other as written")
    parser.add_argument("--only", type=names, help="these benches, with commas between them")
    parser.add_argument("--crossings", type=names, help="these crossings, with commas between them")
    parser.add_argument("--pairs", type=names,
                        help="these trim pairs (such as fs_bcs), with commas between them")
    parser.add_argument("--samples", type=int, help="samples of each trim run (default the rows' own)")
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

    # sections
    block_options = args.only or args.crossings
    trim_options = args.pairs or args.samples is not None
    section = args.section or ("blocks" if block_options else "trim" if trim_options else None)
    if block_options and section == "trim" or trim_options and section == "blocks":
        parser.error("--only and --crossings belong to the block benches, "
                     "--pairs and --samples to the trim section")
    with_blocks = section != "trim"
    with_trim = section != "blocks"

    # block selection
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
    wanted = runs_wanted(benches, corners) if with_blocks else []
    if with_blocks and not wanted:
        parser.error("the selection holds no run")

    # trim selection
    pairs = trim_pairs()
    if args.pairs:
        known = {pair_name(*pair) for pair in pairs}
        unknown = sorted(set(args.pairs) - known)
        if unknown:
            parser.error(f"no trim pair {', '.join(unknown)}; they are {', '.join(sorted(known))}")
        pairs = [pair for pair in pairs if pair_name(*pair) in args.pairs]
    counts = {spec.get("samples") for spec in limits["spec"] if spec["name"] in TRIM_ROWS}
    if len(counts) != 1 or None in counts:
        sys.exit(f"crossings: the rows {', '.join(TRIM_ROWS)} need one sample count in the limits")
    row_samples = counts.pop()
    samples = row_samples if args.samples is None else args.samples
    if samples < 2:
        parser.error("--samples needs two samples or more for a sigma")

    # configuration
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    path = out / "crossings.toml"
    path.write_text(config_text(config, crossing_corners(),
                                f"crossings.toml    {CONFIG} at the corner crossings"))
    check = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT)
    if check.returncode != 0:
        sys.exit(f"crossings: signoff cannot read {path}")

    runs = run_all(path, out, wanted, args.jobs, args.schematic) if with_blocks else {}
    trim_runs = run_trim(path, out, pairs, samples, args.jobs, args.schematic) if with_trim else []

    # document
    stretch = {spec["name"] for spec in limits.get("spec", []) if spec.get("stretch")}
    command = shlex.join(["python3", "benches/crossings.py", *sys.argv[1:]])
    partial = bool(block_options or args.pairs or samples != row_samples)
    target = ROOT / (args.doc or (f"{OUT}/partial.rst" if partial else DOC))
    target.parent.mkdir(parents=True, exist_ok=True)

    blocks = trim = ""
    if with_blocks:
        figures = {bench: {spec["name"] for spec in limits.get("spec", [])
                           if spec.get("figure", "").split(".")[0] == bench} for bench in benches}
        used = set().union(*figures.values())
        skipped = locked_only_rows(limits) & used
        blocks = document(runs, corners, benches, skipped, stretch, command, args.schematic)
    if with_trim:
        trim = trim_document(trim_runs, 1, samples, limits, stretch, command, args.schematic)

    # The section left out keeps the text that the document already holds.
    if section and not partial and target.is_file():
        kept_blocks, kept_trim = split_document(target.read_text())
        blocks = blocks or kept_blocks
        trim = trim or kept_trim
    text = joined(blocks, trim)
    target.write_text(text)
    print(text)
    print(f"crossings: wrote {target}")

    message = failures(runs, trim_runs)
    if message:
        sys.exit(message)


if __name__ == "__main__":
    main()
