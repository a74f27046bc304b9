#!/usr/bin/env python3
# ==============================================================================
# trim.py    Production trim and temperature sweep on the transistors
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indigo_vref.bench import ngspice_batch, signoff_files  # noqa: E402
from indigo_vref.model import (ModelError, ladder_resistance, model_deck,  # noqa: E402
                               read_model_card, read_printed)
from indigo_vref.trim import (LAST_CODE, MID_CODE, TrimError, check_log,  # noqa: E402
                              predicted_worst, read_figure, read_temperature, trim,
                              worst_error)

# production model card, fitted at the typical corner
CARD = ROOT / "model" / "indigo_vref_typ.lib"
CARD_NAME = "indigo_vref_typ"

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TEMPS = (-40.0, -10.0, 27.0, 60.0, 90.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)

RAMP = 10e-6
LOAD = 12e-6
EDGE = 10e-9
STOP = 100e-6
WINDOW = (90e-6, 100e-6)
SETTLE = (80e-6, 100e-6)
SETTLED_PP = 0.5e-3
SAME_SAMPLE = 10e-6
VREF_RANGE = (0.3, 0.7)

DECK = """\
* trim: one trim at 27 C and 1.2 V, then the sweep
.include {header}
.include {netlist}
.include {top}

VSUP  SUP 0  PWL(0 0 {ramp} {vdd})
RSUP  SUP VDD 10

VT0   P0  0  PWL(0 0)
VT1   P1  0  PWL(0 0)
VT2   P2  0  PWL(0 0)
VT3   P3  0  PWL(0 0)
VT4   P4  0  PWL(0 0)
RT0   P0  T0 1k
RT1   P1  T1 1k
RT2   P2  T2 1k
RT3   P3  T3 1k
RT4   P4  T4 1k

REN   VDD EN 1k
XDUT  VDD 0  VREF EN T0 T1 T2 T3 T4 indigo_vref
CL    VREF 0 20p

.end
"""


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, so the mismatch draw holds throughout."""

    def __init__(self, deck, folder):
        self.count = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.log = open(Path(folder) / "trim.log", "w")

    def run(self, commands):
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as exc:
            raise BenchError("ngspice has exited") from exc
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return "".join(lines)
            lines.append(line)
        raise BenchError("ngspice ended before its output was complete:\n"
                         + "".join(lines[-20:]))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()


# ------------------------------------------------------------------------------
# One operating point
# ------------------------------------------------------------------------------

def pwl(points):
    return "[ " + " ".join(f"{value:.6g}" for point in points for value in point) + " ]"


def measure(session, name, temp, vdd, code):
    """VREF after a transient from zero at one temperature, supply and code.

    Every point starts from zero and runs the start-up, because an operating
    point of the self-biased core can settle in the zero-current state, and a
    failed one silently becomes a transient from an unknown state. The run
    starts by uic with every node at zero, which is the solution with the
    supply at 0 V, so no operating point is solved. The code is loaded by the
    pins after the supply ramp, as the trim register does.
    """
    commands = [f"option temp={temp:g}",
                f"alter @vsup[pwl] = {pwl([(0, 0), (RAMP, vdd)])}"]
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        points = [(0, 0), (LOAD, 0), (LOAD + EDGE, level)]
        commands.append(f"alter @vt{bit}[pwl] = {pwl(points)}")
    commands += [
        f"tran 0.1u {STOP:g} uic",
        f"meas tran m_{name} AVG v(vref) FROM={WINDOW[0]:g} TO={WINDOW[1]:g}",
        f"meas tran m_{name}_pp PP v(vref) FROM={SETTLE[0]:g} TO={SETTLE[1]:g}",
        f"let {name} = m_{name}",
        f"let {name}_pp = m_{name}_pp",
        f"print {name} {name}_pp",
        "destroy all",
    ]
    # meas prints its window beside the value, so a plain copy is printed and
    # read. A name used once, and a fresh plot, keep a failed meas from
    # showing an earlier value.
    text = session.run(commands)

    check_log(text)
    seen = read_temperature(text)
    if abs(seen - temp) > 1e-6:
        raise BenchError(f"{name}: ngspice ran at {seen} C, not {temp} C")
    vref = read_figure(text, name)
    ripple = read_figure(text, f"{name}_pp")
    print(f"{name}: {temp:7.1f} C {vdd:5.2f} V code {code:2d}  "
          f"VREF = {vref:.6f} V  pp = {ripple * 1e3:.3f} mV", file=sys.stderr)
    if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
        raise BenchError(f"{name}: VREF = {vref:.4f} V lies outside "
                         f"{VREF_RANGE[0]} to {VREF_RANGE[1]} V, a stuck or failed state")
    if ripple > SETTLED_PP:
        raise BenchError(f"{name}: VREF moves {ripple * 1e3:.3f} mV over the last "
                         f"{(SETTLE[1] - SETTLE[0]) * 1e6:g} us, so it has not settled")
    return vref


# ------------------------------------------------------------------------------
# Prediction from the model
# ------------------------------------------------------------------------------

def read_card():
    text = CARD.read_text()
    parameters = read_model_card(text)
    steps = [parameters[f"step{bit}"] for bit in range(5)]
    table = {code: ladder_resistance(code, parameters["r3_code0"], steps)
             for code in range(LAST_CODE + 1)}
    return text, table


def predict(folder, card, v16, code):
    """Worst predicted error over the sweep, from the model scaled to the reading."""
    reference = (TRIM_TEMP, TRIM_VDD, MID_CODE)
    sweep = [(temp, vdd, code) for temp in TEMPS for vdd in SUPPLIES]
    text, names = model_deck(card, CARD_NAME, list(dict.fromkeys([reference] + sweep)))
    output = ngspice_batch(folder, "prediction", text, BenchError)
    values = {point: read_printed(output, name) for point, name in names.items()}
    return predicted_worst(v16, [values[point] for point in sweep], values[reference])


# ------------------------------------------------------------------------------
# Trim and sweep
# ------------------------------------------------------------------------------

def main():
    folder, header, netlist, top = signoff_files(BenchError)
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}", file=sys.stderr)

    card, table = read_card()
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, top=top,
                                ramp=f"{RAMP:g}", vdd=TRIM_VDD))
    session = Session(deck, folder)
    try:
        # The initial transient solution lists every node, and a net name must
        # never be read as a failure, so it is not printed.
        check_log(session.run(["option noinit", "save v(vref)"]))

        # measurement at mid code
        v16 = measure(session, "vref_mid", TRIM_TEMP, TRIM_VDD, MID_CODE)
        result = trim(v16, table)
        print(f"picked: V16 = {v16:.6f} V, nominal {result.nominal:.6f} V, code "
              f"{result.code}, predicted error {result.predicted * 100:+.3f} %",
              file=sys.stderr)

        # sweep at the picked code
        values = []
        for index, temp in enumerate(TEMPS):
            for vdd in SUPPLIES:
                name = f"vref_t{index}_{round(vdd * 100)}"
                values.append(measure(session, name, temp, vdd, result.code))

        # same sample to the end
        again = measure(session, "vref_mid_again", TRIM_TEMP, TRIM_VDD, MID_CODE)
        if abs(again - v16) > SAME_SAMPLE:
            raise BenchError(f"VREF at code 16 moved from {v16:.6f} to {again:.6f} V "
                             "during the run, so the circuit or its sample changed")
    finally:
        session.close()

    error, worst = worst_error(values)
    temp, vdd = TEMPS[worst // len(SUPPLIES)], SUPPLIES[worst % len(SUPPLIES)]
    print(f"worst point: {temp:g} C, {vdd:g} V, VREF = {values[worst]:.6f} V",
          file=sys.stderr)
    predicted = predict(folder, card, v16, result.code)
    print(f"predicted worst error {predicted:.4f} %, measured {error:.4f} %", file=sys.stderr)
    print(f"error_pct = {error:.4f}")
    print(f"code = {result.code}")
    print(f"predicted_pct = {predicted:.4f}")
    print(f"prediction_gap_pct = {predicted - error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, ModelError, KeyError, OSError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
