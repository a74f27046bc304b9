# ==============================================================================
# startup.py    Start-up figures from the ramp and held runs
# ==============================================================================

from indigo_vref.trim import TrimError, read_figure

WINDOW = (0.480, 0.525)
CENTRE = (WINDOW[0] + WINDOW[1]) / 2

RAMP_RUNS = ("ramp10", "ramp1m")
HELD_RUNS = ("pglow", "nblow", "ab200", "ab300", "ab400", "ab500", "ab600")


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


def figures(ramp_log, held_log):
    """The figures of one sample from the logs of its two decks.

    held_log may be None only when a ramp ended outside the window.
    """
    ends = ramp_ends(ramp_log)
    if held_log is None:
        if held_needed(ramp_log):
            raise StartupError("the held runs are missing although every ramp ended "
                               "inside the window")
    else:
        ends.update({run: read_figure(held_log, f"{run}_end") for run in HELD_RUNS})
    name, worst = farthest(ends)
    result = {"vref_end": worst, "worst_run": name,
              "overshoot_pct": read_figure(ramp_log, "overshoot_pct"),
              "idd_peak_ua": read_figure(ramp_log, "idd_peak_ua")}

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
