#!/usr/bin/env python3
# ==============================================================================
# mismatch_budget.py    VREF spread from each block's mismatch alone
# ==============================================================================

import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.crossings import CrossingError, config_text, read_samples, spread  # noqa: E402

CONFIG  = "signoff/indigo_vref.toml"
TOP     = "ip/indigo_vref.spice"
BENCH   = "trim"
ROW     = "vref_trimmed"
CORNER  = "typ_1p20V_27C"
SAMPLES = 20
JOBS    = 2
OUT     = "build/mismatch_budget"

# Kit devices that draw mismatch. The instance parameter mm_ok=0 turns the
# draw off, and the device then takes the mean of its distribution. It is
# set in the copies under build/ only, never in ip/.
MISMATCH = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
                      "npn13g2", "npn13g2l", "npn13g2v", "rppd", "rhigh", "rsil",
                      "cap_cmim", "cap_rfcmim"})
NO_MISMATCH = frozenset({"cparasitic"})

# block, cell, devices of that cell whose mismatch the block holds
BLOCKS = (
    ("core array",     "vref_core",    frozenset({"npn13g2"})),
    ("core resistors", "vref_core",    frozenset({"rppd"})),
    ("mirror",         "vref_mirror",  MISMATCH),
    ("amplifier",      "vref_amp",     MISMATCH),
    ("ladder",         "vref_trim",    MISMATCH),
    ("start-up",       "vref_startup", MISMATCH),
)
ALL_ON = "every block"

PICKED = re.compile(r"^picked: V16 = (\S+) V", re.M)
PRINTED = re.compile(r"^error_pct = (\S+)$", re.M)


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists with mismatch switched off
# ------------------------------------------------------------------------------

def instances(text):
    """Instance lines as (first line, last line, model), continuation lines joined."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        first = index
        index += 1
        if not lines[first].strip()[:1] in ("X", "x"):
            continue
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            index += 1
        joined = " ".join(line.lstrip().lstrip("+") for line in lines[first:index])
        tokens = re.sub(r"\s*=\s*", "=", joined).split()
        named = [position for position, token in enumerate(tokens) if "=" in token]
        model = named[0] - 1 if named else len(tokens) - 1
        if model < 2 or len(named) != len(tokens) - model - 1:
            raise BudgetError(f"cannot read instance: {joined.strip()}")
        found.append((first, index - 1, tokens[model].lower()))
    return found


def local_subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def mismatch_devices(text, blocks=()):
    """The mismatch devices a netlist holds; any device the kit lists is known."""
    known = NO_MISMATCH | local_subcircuits(text) | {name.lower() for name in blocks}
    models = {model for _, _, model in instances(text)}
    unknown = sorted(models - MISMATCH - known)
    if unknown:
        raise BudgetError(f"device {', '.join(unknown)} is neither a kit device with "
                          "mismatch nor one without")
    return models & MISMATCH


def without_mismatch(text, devices):
    """The netlist with mm_ok=0 on every instance of the given devices, and their count."""
    lines = text.splitlines()
    count = 0
    for first, last, model in instances(text):
        if model not in devices:
            continue
        if re.search(r"\bmm_ok\s*=", " ".join(lines[first:last + 1]), re.I):
            raise BudgetError(f"mm_ok is set already: {lines[first].strip()}")
        lines[last] += " mm_ok=0"
        count += 1
    return "\n".join(lines) + "\n", count


def switched_off(block, present):
    """Devices to switch off in each cell for a run of one block, or of every block."""
    off = {}
    for cell, devices in present.items():
        kept = set(devices) if block == ALL_ON else set()
        for name, owner, owned in BLOCKS:
            if name == block and owner == cell:
                kept |= owned
        off[cell] = devices - kept
    return off


def check_coverage(present):
    """Every mismatch device in exactly one block, and every block with devices."""
    for cell, devices in present.items():
        owners = [owned & devices for _, owner, owned in BLOCKS if owner == cell]
        covered = set().union(*owners)
        if devices - covered:
            raise BudgetError(f"{cell} holds {', '.join(sorted(devices - covered))}, "
                              "which no block of the budget covers")
        if sum(len(owned) for owned in owners) != len(covered):
            raise BudgetError(f"two blocks of the budget share devices of {cell}")
    for name, cell, owned in BLOCKS:
        if not owned & present.get(cell, set()):
            raise BudgetError(f"block {name} finds no {'/'.join(sorted(owned))} in {cell}")


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------

def logged(pattern, name, text, where):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BudgetError(f"{where}: {len(found)} lines of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"{where}: unreadable {name} {found[0]!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {name} = {found[0]}")
    return value


def read_v16(text, where):
    """VREF at code 16 before trim, as the trim bench logs it."""
    value = logged(PICKED, "V16", text, where)
    if value <= 0:
        raise BudgetError(f"{where}: V16 = {value:g}")
    return value


@dataclasses.dataclass(frozen=True)
class Figures:
    block:     str
    mean:      float
    sigma:     float
    sigma_pct: float
    worst:     float


def figures(block, v16, errors, samples):
    """Sigma of V16 (n - 1) and the worst trimmed error of one block's run."""
    try:
        untrimmed = spread(block, v16, samples)
        trimmed = spread(block, errors, samples)
    except CrossingError as error:
        raise BudgetError(str(error)) from None
    return Figures(block, untrimmed.mean, untrimmed.sigma,
                   100 * untrimmed.sigma / untrimmed.mean, trimmed.worst)


def shares(results):
    """Each block's variance of V16 in % of the run with every block on."""
    if ALL_ON not in results:
        raise BudgetError(f"no run with {ALL_ON}'s mismatch on")
    total = results[ALL_ON].sigma ** 2
    if total <= 0:
        raise BudgetError(f"V16 does not vary with {ALL_ON}'s mismatch on")
    return {block: 100 * result.sigma ** 2 / total for block, result in results.items()}


def summary_text(results, failures, samples, corner, read_only=False):
    parts = shares(results) if ALL_ON in results else {}
    lines = [f"VREF at code 16 before trim (sigma with n - 1, share of the variance with "
             f"{ALL_ON} on) and {ROW} (trim.error_pct, worst), "
             f"{samples} samples at {corner}",
             "",
             f"{'block':<16} {'sigma %':>9} {'share %':>9} {'worst %':>9}  signoff sim"]
    for block in [name for name, _, _ in BLOCKS] + [ALL_ON]:
        if block in failures:
            lines.append(f"{block:<16} {'failed':>9} {'':>9} {'':>9}  {failures[block]}")
        elif block in results:
            result = results[block]
            share = f"{parts[block]:9.1f}" if block in parts else f"{'-':>9}"
            run = "read only" if read_only else "exit 0"
            lines.append(f"{block:<16} {result.sigma_pct:9.4f} {share} {result.worst:9.4f}  {run}")
    blocks = [name for name, _, _ in BLOCKS]
    if parts and all(block in parts for block in blocks):
        lines.append(f"{'sum of blocks':<16} {'':>9} {sum(parts[block] for block in blocks):9.1f}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Scratch configurations
# ------------------------------------------------------------------------------

def slug(block):
    return re.sub(r"[^a-z0-9]+", "_", block.lower()).strip("_")


def project_path(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def netlists(config, out):
    """Schematic and simulated netlist of every cell, as texts."""
    schematic = config["library"]["schematic"]
    drawn = {entry["name"]: entry for entry in config.get("cell", [])}
    texts = {}
    for cell in config["library"]["cells"]:
        source = ROOT / schematic.format(cell=cell)
        texts[cell] = {"schematic": source.read_text()}
        if cell not in drawn:
            continue
        if "extracted" in drawn[cell]:
            extracted = ROOT / drawn[cell]["extracted"]
        else:
            # signoff extracts this cell itself in a run, so its own extraction is copied
            command = ["signoff", "extract", CONFIG, cell, "--out", str(out / "extract"),
                       "--to", str(out / "extracted")]
            if subprocess.run(command, cwd=ROOT).returncode != 0:
                raise BudgetError(f"signoff extract of {cell} failed")
            extracted = out / "extracted" / f"{cell}.spice"
        texts[cell]["extracted"] = extracted.read_text()
    return texts


def scratch_config(config, texts, block, out):
    """A configuration under out whose netlists draw mismatch in one block only.

    The run with every block on takes copies too, so that all runs simulate
    the netlists as they were read at the start.
    """
    present = {cell: set().union(*(mismatch_devices(text) for text in kinds.values()))
               for cell, kinds in texts.items()}
    check_coverage(present)
    folder = out / slug(block)
    for cell, devices in switched_off(block, present).items():
        for kind, text in texts[cell].items():
            path = folder / ("ip" if kind == "schematic" else "extracted") / f"{cell}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            written, count = without_mismatch(text, devices)
            path.write_text(written)
            print(f"{project_path(path)}: mm_ok=0 on {count} devices")

    scratch = dict(config)
    scratch["library"] = dict(config["library"])
    scratch["library"]["schematic"] = project_path(folder / "ip") + "/{cell}.spice"
    if "cell" in config:
        scratch["cell"] = [dict(entry, extracted=project_path(folder / "extracted" /
                                                              f"{entry['name']}.spice"))
                           for entry in config["cell"]]
    path = folder / "indigo_vref.toml"
    path.write_text(config_text(scratch, [], f"indigo_vref.toml    {CONFIG}, mismatch "
                                             f"in {block}" + " only" * (block != ALL_ON)))
    if subprocess.run(["signoff", "validate", str(path)], cwd=ROOT).returncode != 0:
        raise BudgetError(f"signoff cannot read {path}")
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(config, folder, corner, samples, jobs):
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "-j", str(jobs), str(config), BENCH, "--corner", corner,
               "--samples", str(samples), "--out", str(folder)]
    return subprocess.run(command, cwd=ROOT).returncode


def read_run(block, folder, corner, samples):
    errors = read_samples(folder / "spec" / "values.csv", ROW, corner)
    v16 = []
    for number in range(1, samples + 1):
        log = folder / "spec" / BENCH / f"{corner}_sample_{number}" / "command.log"
        if not log.is_file():
            raise BudgetError(f"{block}: no log {log}")
        text, where = log.read_text(), f"{block} sample {number}"
        v16.append(read_v16(text, where))

        # the log's own error pairs it with its row in values.csv
        printed = logged(PRINTED, "error_pct", text, where)
        if number > len(errors) or abs(printed - errors[number - 1]) > 1e-6:
            raise BudgetError(f"{where}: the log prints error_pct = {printed:g}, "
                              "values.csv holds another value or none")
    return figures(block, v16, errors, samples)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    names = [name for name, _, _ in BLOCKS] + [ALL_ON]
    parser = argparse.ArgumentParser(description="VREF spread from each block's mismatch alone.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples of each run")
    parser.add_argument("--corner", default=CORNER, help=f"corner (default {CORNER})")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"samples simulated at a time (default {JOBS})")
    parser.add_argument("--blocks", default=",".join(names),
                        help="runs, with commas between them: " + ", ".join(names))
    parser.add_argument("--out", default=OUT, help=f"folder of the runs (default {OUT})")
    parser.add_argument("--read-only", action="store_true",
                        help="read the runs of an earlier call, and simulate nothing")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("--samples needs two samples or more for a sigma")
    if args.jobs < 1:
        parser.error("--jobs needs at least one")
    chosen = [name.strip() for name in args.blocks.split(",") if name.strip()]
    unknown = sorted(set(chosen) - set(names))
    if unknown or not chosen:
        parser.error(f"no run {', '.join(unknown) or 'chosen'}; they are {', '.join(names)}")

    out = (ROOT / args.out).resolve()
    config = tomllib.loads((ROOT / CONFIG).read_text())
    try:
        if mismatch_devices((ROOT / TOP).read_text(), config["library"]["cells"]):
            raise BudgetError(f"{TOP} holds devices with mismatch outside every block")
        texts = None if args.read_only else netlists(config, out)
    except (BudgetError, OSError, KeyError) as error:
        sys.exit(f"mismatch_budget: {error}")

    results, failures = {}, {}
    for block in [name for name in names if name in chosen]:
        folder = out / slug(block) / "run"
        status = 0
        try:
            if not args.read_only:
                path = scratch_config(config, texts, block, out)
                status = simulate(path, folder, args.corner, args.samples, args.jobs)
            results[block] = read_run(block, folder, args.corner, args.samples)
            if status:
                failures[block] = f"exit {status}"
        except (BudgetError, CrossingError, OSError) as error:
            failures[block] = f"exit {status}, {error}"
        print(f"mismatch_budget: {block}, {failures.get(block, 'figures read')}", flush=True)

    try:
        text = summary_text({name: result for name, result in results.items()
                             if name not in failures}, failures, args.samples, args.corner,
                            args.read_only)
    except BudgetError as error:
        sys.exit(f"mismatch_budget: {error}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.txt").write_text(text)
    print(text, end="")
    if failures:
        sys.exit(f"mismatch_budget: {', '.join(failures)}: signoff sim ended non-zero, "
                 "or its values are incomplete")


if __name__ == "__main__":
    main()
