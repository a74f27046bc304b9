#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet plots from the bench runs
# ==============================================================================

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref import plots  # noqa: E402
from indigo_vref.plots import PlotError  # noqa: E402

CONFIG   = "signoff/indigo_vref.toml"
CORNERS  = ("typ_1p20V_27C", "slow_1p08V_m40C", "fast_1p32V_125C", "fs_1p08V_125C",
            "fs_1p08V_m40C")
TYPICAL  = "typ_1p20V_27C"
OUT      = ROOT / "build" / "plots"
DOC      = ROOT / "doc"
JOBS     = 2

MISMATCH         = ROOT / "build" / "mismatch"
MISMATCH_ROW     = "vref_trimmed"
MISMATCH_CORNERS = ("typ_1p20V_27C", "fs_1p08V_125C")

STARTUP_WINDOW_US = 60

# plot: bench, its corners and the curve file that its deck writes
PLOTS = {
    "vref_temperature": ("tempco",    CORNERS,     "tempco_curve.txt"),
    "psrr_frequency":   ("psrr",      CORNERS,     "psrr_ac.txt"),
    "noise_density":    ("noise",     CORNERS,     "noise_density.txt"),
    "loop_gain":        ("stability", CORNERS,     "loop_gain.txt"),
    "startup":          ("startup",   CORNERS,     "startup_ramp.txt"),
    "trim_error":       (None,        (),          None),
    "vref_code":        ("model",     (TYPICAL,),  "model_points.csv"),
}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def shown(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def run_folder(bench, corner):
    return OUT / bench / corner


def simulate(bench, corner):
    folder = run_folder(bench, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(shown(folder))]
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        return f"signoff sim {bench} at {corner} ended with exit {status}, see {log}"
    return None


def simulate_all(runs, jobs):
    failures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, *run): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            message = future.result()
            if message:
                failures[futures[future]] = message
            print(f"{' at '.join(futures[future])}: {message or 'done'}", file=sys.stderr)
    return failures


def curve_file(bench, corner, name, failures):
    if (bench, corner) in failures:
        raise PlotError(failures[(bench, corner)])
    folder = run_folder(bench, corner)
    found = sorted(folder.glob(f"**/{name}"))
    if not found:
        raise PlotError(f"no {name} under {shown(folder)}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} files {name} under {shown(folder)}")
    return found[0]


def corner_curves(plot, reader, failures):
    bench, corners, name = PLOTS[plot]
    curves, cells = {}, []
    for corner in corners:
        path = curve_file(bench, corner, name, failures)
        curves[corner] = reader(path)
        cells.append(path.parent / "cells.spice")
    return curves, plots.netlist_text(cells)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def make(plot, failures):
    target = DOC / f"{plot}.png"
    if plot == "vref_temperature":
        curves, netlist = corner_curves(plot, plots.read_tempco, failures)
        plots.plot_vref_temperature(curves, netlist, target)
    elif plot == "psrr_frequency":
        curves, netlist = corner_curves(plot, plots.read_psrr, failures)
        plots.plot_psrr(curves, netlist, target)
    elif plot == "noise_density":
        curves, netlist = corner_curves(plot, plots.read_noise, failures)
        plots.plot_noise(curves, netlist, target)
    elif plot == "loop_gain":
        curves, netlist = corner_curves(plot, plots.read_loop_gain, failures)
        plots.plot_loop_gain(curves, netlist, target)
    elif plot == "startup":
        curves, netlist = corner_curves(plot, plots.read_startup, failures)
        plots.plot_startup(curves, netlist, target, STARTUP_WINDOW_US)
    elif plot == "trim_error":
        samples, cells = {}, []
        for corner in MISMATCH_CORNERS:
            folder = MISMATCH / corner / "spec"
            samples[corner] = plots.read_mismatch(folder / "values.csv", MISMATCH_ROW, corner)
            found = sorted(folder.glob(f"trim/{corner}_sample_*/cells.spice"))
            if not found:
                raise PlotError(f"no sample netlist under {shown(folder)}")
            cells.extend(found)
        plots.plot_trim_error(samples, plots.netlist_text(cells), target)
    elif plot == "vref_code":
        path = curve_file("model", TYPICAL, "model_points.csv", failures)
        codes, transistor, model = plots.read_model_points(path)
        netlist = plots.netlist_text([path.parent / "cells.spice"])
        plots.plot_vref_code(codes, transistor, model, netlist, TYPICAL, target)
    return target


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def chosen(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(
            f"unknown plot {', '.join(unknown) or '(none)'}, choose from {', '.join(PLOTS)}")
    return names


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the bench runs.")
    parser.add_argument("--only", type=chosen, default=list(PLOTS),
                        help="plots to make, with commas between them (default all)")
    parser.add_argument("--read-only", action="store_true",
                        help="read the curves of earlier runs in build/plots, and simulate "
                             "nothing")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1),
                        help=f"simulations at a time (default {JOBS})")
    args = parser.parse_args()

    runs = []
    for plot in args.only:
        bench, corners, _ = PLOTS[plot]
        runs.extend((bench, corner) for corner in corners if bench)
    failures = {} if args.read_only else simulate_all(runs, args.jobs)

    # The trimmed error is read from the samples that make mismatch-200 leaves
    # in build/mismatch, and never rerun here, because that is a long run.
    missed = []
    for plot in args.only:
        try:
            target = make(plot, failures)
        except PlotError as error:
            missed.append(plot)
            print(f"{plot}: {error}", file=sys.stderr)
            continue
        print(f"{shown(target)}: {target.stat().st_size / 1024:.0f} kB")

    if missed:
        sys.exit(f"plots: not made: {', '.join(missed)}")


if __name__ == "__main__":
    main()
