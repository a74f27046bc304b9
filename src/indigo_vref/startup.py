# ==============================================================================
# startup.py    Start-up figures from the ramp and held runs
# ==============================================================================

from pathlib import Path

from indigo_vref.trim import TrimError, read_figure
from indigo_vref.waveform import WINDOW, read_wrdata, settling, worst

CENTRE = (WINDOW[0] + WINDOW[1]) / 2

RAMP_RUNS = ("ramp10", "ramp1m")
HELD_RUNS = ("pglow", "nblow", "nklow", "ab200", "ab300", "ab400", "ab500", "ab600")

# Event and end of each run's segment, as in the decks' tran lines and trel
RAMP_SPANS = {"ramp10": (0.0, 320e-6), "ramp1m": (0.0, 1.3e-3)}
HELD_SPAN  = (40e-6, 150e-6)

# Waveform and printed end values are two readings of one average
END_AGREEMENT = 1e-6

VREF = "v(VREF)"


class StartupError(TrimError):
    pass


def farthest(ends):
    """Name and end value of the run farthest from the window's centre.

    The centre is used rather than 0.500 V, so that a low end value cannot
    hide behind a high one of the same size.
    """
    if not ends:
        raise StartupError("no start-up runs")
    name = max(ends, key=lambda run: abs(ends[run] - CENTRE))
    return name, ends[name]


def inside(value):
    return WINDOW[0] < value < WINDOW[1]


def ramp_ends(ramp_log):
    return {run: read_figure(ramp_log, f"{run}_end") for run in RAMP_RUNS}


def held_needed(ramp_log):
    """False when a ramp already ended outside the window.

    The farthest end value then lies outside the window whatever the held
    runs give, so they are not run.
    """
    return all(inside(value) for value in ramp_ends(ramp_log).values())


def waveform_file(run):
    return "startup_ramp.txt" if run == "ramp10" else f"startup_{run}.txt"


def run_span(run):
    return RAMP_SPANS.get(run, HELD_SPAN)


def read_settling(folder, runs):
    """Settling of each run from its waveform, after the ramp's start or the release."""
    results = {}
    for run in runs:
        wave = read_wrdata(Path(folder) / waveform_file(run), [VREF], from_zero=True)
        results[run] = settling(wave, VREF, *run_span(run))
    return results


def waveform_figures(ends, settled):
    """Overshoot and excursion of every run, the ramps' worst overshoot and the
    worst excursion.

    A worst figure is left out when a run has none, so its row fails.
    """
    if set(settled) != set(ends):
        raise StartupError(f"waveforms of runs {sorted(settled)} do not match the printed "
                           f"runs {sorted(ends)}")
    result = {}
    for run, end in ends.items():
        if abs(settled[run].end - end) > END_AGREEMENT:
            raise StartupError(f"the waveform of {run} ends at {settled[run].end:.6f} V, "
                               f"the deck printed {end:.6f} V")
        for field in ("overshoot", "excursion"):
            value = getattr(settled[run], field)
            if value is not None:
                result[f"{run}_{field}_pct"] = value
    # A held run starts from a forced state that no supply gives, so its
    # overshoot is the forced level; the worst overshoot is the ramps' alone.
    ramps = {run: settled[run] for run in RAMP_RUNS if run in settled}
    for field, runs in (("overshoot", ramps), ("excursion", settled)):
        value = worst(runs, field)
        if value is not None:
            result[f"{field}_pct"] = value
    return result


def figures(ramp_log, held_log, settled):
    """The figures of one sample from the logs of its two decks and the waveforms.

    held_log may be None only when a ramp ended outside the window. settled
    holds the settling of every run that was simulated.
    """
    ends = ramp_ends(ramp_log)
    if held_log is None:
        if held_needed(ramp_log):
            raise StartupError("the held runs are missing although every ramp ended "
                               "inside the window")
    else:
        ends.update({run: read_figure(held_log, f"{run}_end") for run in HELD_RUNS})
    name, worst_end = farthest(ends)
    result = {"vref_end": worst_end, "worst_run": name,
              "idd_peak_ua": read_figure(ramp_log, "idd_peak_ua")}
    result.update(waveform_figures(ends, settled))

    # The deck prints settle_us only towards an end value inside the window,
    # so a stuck ramp leaves the row without a figure.
    printed = "settle_us" in ramp_log
    if inside(ends["ramp10"]):
        if not printed:
            raise StartupError("settle_us is missing although the 10 us ramp ended "
                               f"at {ends['ramp10']:.4f} V, inside the window")
        result["settle_us"] = read_figure(ramp_log, "settle_us")
    elif printed:
        raise StartupError("settle_us is printed although the 10 us ramp ended "
                           f"at {ends['ramp10']:.4f} V, outside the window")
    return result
