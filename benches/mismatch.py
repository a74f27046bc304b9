#!/usr/bin/env python3
# ==============================================================================
# mismatch.py    Trimmed error over many mismatch samples
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.crossings import CrossingError, read_samples, spread  # noqa: E402

CONFIG  = "signoff/indigo_vref.toml"
BENCH   = "trim"
ROW     = "vref_trimmed"
CORNERS = ("typ_1p20V_27C", "fs_1p08V_125C")
SAMPLES = 200
OUT     = "build/mismatch"


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summary_text(results, samples):
    lines = [f"{ROW} (trim.error_pct, %) over {samples} samples at each corner, "
             "sigma with n - 1",
             "",
             f"{'corner':<18} {'count':>6} {'worst':>8} {'mean':>8} {'sigma':>8}  signoff sim"]
    for corner, status, result in results:
        exit_word = "read only" if status is None else f"exit {status}"
        if isinstance(result, str):
            lines.append(f"{corner:<18} {'failed':>6} {'':>8} {'':>8} {'':>8}  {exit_word}, {result}")
            continue
        lines.append(f"{corner:<18} {result.count:>6} {result.worst:>8.4f} {result.mean:>8.4f} "
                     f"{result.sigma:>8.4f}  {exit_word}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Trimmed error over mismatch samples.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples at each corner")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, help="cores for signoff (default all)")
    parser.add_argument("--out", default=OUT, help=f"folder of the runs (default {OUT})")
    parser.add_argument("--read-only", action="store_true",
                        help="read the values of an earlier run, and simulate nothing")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("--samples needs two samples or more for a sigma")

    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    out = ROOT / args.out
    results = []
    for corner in corners:
        folder = out / corner
        status = None
        if not args.read_only:
            command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
                       "--samples", str(args.samples), "--out", str(folder)]
            if args.jobs:
                command[2:2] = ["-j", str(args.jobs)]
            status = subprocess.run(command, cwd=ROOT).returncode

        try:
            values = read_samples(folder / "spec" / "values.csv", ROW, corner)
            results.append((corner, status, spread(corner, values, args.samples)))
        except CrossingError as error:
            results.append((corner, status, str(error)))

    text = summary_text(results, args.samples)
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.txt").write_text(text)
    print(text, end="")

    failed = [corner for corner, status, result in results if status or isinstance(result, str)]
    if failed:
        sys.exit(f"mismatch: {', '.join(failed)}: signoff sim ended non-zero, "
                 "or its values are incomplete")


if __name__ == "__main__":
    main()
