# ==============================================================================
# test_bench_measurements.py    Control blocks of the benches on known circuits
# ==============================================================================

import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)[ \t]*=[ \t]*(\S*)", re.M)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.M | re.S | re.I)
END = re.compile(r"^\.end[ \t]*$", re.M | re.I)


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def control_block(text):
    blocks = CONTROL.findall(text)
    if len(blocks) != 1:
        raise MeasurementError(f"expected one .control block, found {len(blocks)}")
    return blocks[0]


def with_params(text, **values):
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param[ \t]+{name}[ \t]*=[ \t]*)\S+", re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise MeasurementError(f".param {name} appears {count} times")
    return text


def assemble(circuit, control):
    ends = list(END.finditer(circuit))
    if not ends:
        raise MeasurementError("circuit has no .end line")
    cut = ends[-1].start()
    return circuit[:cut] + control + "\n" + circuit[cut:]


def simulate(bench, case, workdir, osdi=False, **params):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")

    init = ["set num_threads=1"]
    if osdi:
        kit = os.environ.get("PDK_ROOT")
        model = Path(kit or "", "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "psp103.osdi")
        if not kit or not model.is_file():
            pytest.fail(f"PSP model not found at {model}")
        init.append(f"osdi {model}")
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")

    circuit = with_params((CASES / case).read_text(), **params)
    control = control_block((BENCHES / f"{bench}.sp").read_text())
    (workdir / "deck.sp").write_text(assemble(circuit, control))

    # Timeout only guards against a hung process. Every run here takes well
    # under a second.
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=workdir, capture_output=True,
                            text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(workdir)})
    return result.stdout + result.stderr


def figure(log, name):
    values = [match.group(2) for match in FIGURE.finditer(log) if match.group(1) == name]
    if not values:
        raise MeasurementError(f"{name} not printed")
    if len(values) > 1:
        raise MeasurementError(f"{name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {values[0]} is not finite")
    return value


def errors(log):
    pattern = re.compile(r"\berror\b|\bfailed\b|aborted", re.I)
    return [line for line in log.splitlines() if pattern.search(line)]


def clean(log):
    assert errors(log) == [], "\n".join(errors(log))
    return log


def assert_failed(log, name):
    """A run that failed reports an error and prints no figure name."""
    assert errors(log)
    with pytest.raises(MeasurementError):
        figure(log, name)


# ------------------------------------------------------------------------------
# Figure reader and deck assembly
# ------------------------------------------------------------------------------

def test_figure_reads_print_and_measure_lines():
    log = ("box_ppm = 5.000000e+01\n"
           "vref_max            =  5.024500e-01 at=  1.250000e+02\n"
           "v(vref)[0] = 0.000000e+00\n")
    assert figure(log, "box_ppm") == 50.0
    assert figure(log, "vref_max") == pytest.approx(0.50245)


@pytest.mark.parametrize("log", [
    "",
    "pm_deg\n",
    "pm_deg = \nugf_hz = 1e5\n",
    "pm_deg = nan\n",
    "pm_deg = inf\n",
    "pm_deg = 6.0e+01x\n",
    "pm_deg = 60\npm_deg = 61\n",
    "Error: RHS \"180 + ph_ugf\" invalid\n",
])
def test_figure_rejects_missing_or_garbled(log):
    with pytest.raises(MeasurementError):
        figure(log, "pm_deg")


def test_control_block_must_exist_once():
    with pytest.raises(MeasurementError):
        control_block("* no control\n.end\n")
    with pytest.raises(MeasurementError):
        control_block(".control\nop\n.endc\n.control\nop\n.endc\n.end\n")


def test_circuit_must_end():
    with pytest.raises(MeasurementError):
        assemble("* title\nR1 1 0 1k\n", ".control\nop\n.endc\n")


def test_unknown_param_is_refused():
    with pytest.raises(MeasurementError):
        with_params((CASES / "bench_tempco.sp").read_text(), nothing=1)


FIGURES = {
    "tempco": ["box_ppm"],
    "psrr": ["vref_op", "psrr_1k_db", "psrr_1k_ac_db", "psrr_1k_tran_db", "psrr_1k_gap_db",
             "psrr_10m_db", "psrr_dc_db", "line_reg_pct_v", "psrr_worst_db", "psrr_worst_hz",
             "psrr_worst_tran_db", "psrr_worst_gap_db"],
    "idd": ["idd_ua"],
    "stability": ["vref_op", "pm_deg", "ugf_hz", "dc_gain_db", "loop_1k_db"],
    "startup_ramp": ["ramp10_end", "ramp1m_end", "settle_us", "overshoot_pct", "idd_peak_ua"],
    "startup_held": ["pglow_end", "nblow_end", "ab200_end", "ab600_end"],
    "vref": ["vref", "sat_pair", "sat_tail", "sat_load", "sat_stage2", "sat_sink",
             "sat_mirror_a", "sat_mirror_b", "sat_mirror_out", "offset_mv", "holdb_mv"],
}


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_circuit_without_measured_nodes_fails(bench, tmp_path):
    log = simulate(bench, "bench_missing.sp", tmp_path)
    assert errors(log)
    for name in FIGURES[bench]:
        with pytest.raises(MeasurementError):
            figure(log, name)


# ------------------------------------------------------------------------------
# tempco
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", ["25u", "-25u"])
def test_tempco_linear_slope(slope, tmp_path):
    # 25 uV/C on 0.500 V is 50 ppm/C, rising or falling
    log = clean(simulate("tempco", "bench_tempco.sp", tmp_path, slope=slope))
    assert figure(log, "box_ppm") == pytest.approx(50.0, abs=0.1)


def test_tempco_normalised_to_vref_at_27(tmp_path):
    log = clean(simulate("tempco", "bench_tempco.sp", tmp_path, v27=0.25, slope="25u"))
    assert figure(log, "vref_27") == pytest.approx(0.25, abs=1e-9)
    assert figure(log, "box_ppm") == pytest.approx(100.0, abs=0.2)


@pytest.mark.parametrize("bow", ["-4e-7", "4e-7"])
def test_tempco_bow_has_interior_extreme(bow, tmp_path):
    # The extreme at 27 C lies inside the range and the other at 125 C, so
    # the box is |bow| x 98^2 / (0.5 x 165).
    log = clean(simulate("tempco", "bench_tempco.sp", tmp_path, slope=0, bow=bow))
    expected = 4e-7 * 98 ** 2 / (0.5 * 165) * 1e6
    assert figure(log, "box_ppm") == pytest.approx(expected, rel=5e-3)


def test_tempco_unsettled_point_fails(tmp_path):
    log = clean(simulate("tempco", "bench_tempco.sp", tmp_path, wobble="1m"))
    assert figure(log, "points") == 11
    with pytest.raises(MeasurementError):
        figure(log, "box_ppm")


def test_tempco_short_sweep_fails(tmp_path):
    assert_failed(simulate("tempco", "bench_tempco.sp", tmp_path, tmax=100), "box_ppm")


# ------------------------------------------------------------------------------
# psrr
# ------------------------------------------------------------------------------

PSRR_FIGURES = FIGURES["psrr"]

# The sweep of the bench: 20 points a decade from 10 Hz to 100 MHz
SWEEP = [10 * 10 ** (k / 20) for k in range(141)]


def rejection_db(ratio):
    return -20 * math.log10(abs(ratio))


def divider_rejection(frequency):
    omega = 2 * math.pi * frequency
    top = 1 / (1 / 99e3 + 1j * omega * 1e-12)
    bottom = 1 / (1 / 1e3 + 1j * omega * 9e-12)
    return rejection_db(bottom / (top + bottom))


def peak_rejection(frequency):
    # bench_psrr_peak.sp: 99k over 1k, 1k + 1 mH + 2.533 nF across the top
    omega = 2 * math.pi * frequency
    branch = 1e3 + 1j * omega * 1e-3 + 1 / (1j * omega * 2.533029e-9)
    top = 1 / (1 / 99e3 + 1 / branch)
    return rejection_db(1e3 / (top + 1e3))


def supply_node(vdd, load=100e3):
    """The VDD node behind the 10 Ohm source resistance."""
    return vdd * load / (load + 10)


def test_psrr_divider(tmp_path):
    # 40 dB at 1 kHz, 25.4 dB at 10 MHz and 20.1 dB at 100 MHz
    log = clean(simulate("psrr", "bench_psrr.sp", tmp_path))
    # Newton's operating point is the DC solution
    assert figure(log, "vref_op") == pytest.approx(1.2 * 1e3 / 100.01e3, rel=1e-6)
    assert figure(log, "psrr_1k_ac_db") == pytest.approx(40.0, abs=0.02)
    assert figure(log, "psrr_1k_tran_db") == pytest.approx(40.0, abs=0.05)
    assert figure(log, "psrr_1k_db") == pytest.approx(40.0, abs=0.05)
    assert figure(log, "psrr_1k_gap_db") < 0.05
    assert figure(log, "psrr_10m_db") == pytest.approx(divider_rejection(10e6), abs=0.02)
    assert figure(log, "psrr_worst_db") == pytest.approx(divider_rejection(100e6), abs=0.02)
    assert figure(log, "psrr_worst_hz") == pytest.approx(100e6, rel=1e-6)
    assert figure(log, "psrr_worst_tran_db") == pytest.approx(divider_rejection(100e6),
                                                               abs=0.02)
    assert figure(log, "psrr_worst_gap_db") < 0.02


def test_psrr_divider_dc_and_line_regulation(tmp_path):
    # 1/100 at DC: 40 dB, and VREF in proportion to VDD, so 100 %/VDD
    log = clean(simulate("psrr", "bench_psrr.sp", tmp_path))
    assert figure(log, "psrr_dc_db") == pytest.approx(40.0, abs=1e-3)
    assert figure(log, "line_reg_pct_v") == pytest.approx(100 / supply_node(1.2), rel=1e-4)


@pytest.mark.parametrize("k1", ["1m", "-1m"])
def test_psrr_line_regulation_keeps_its_sign(k1, tmp_path):
    # VREF = 0.5 V + k1 (VDD - 1.2 V): 60 dB either way, +-0.2 %/V
    log = clean(simulate("psrr", "bench_psrr_line.sp", tmp_path, k1=k1))
    sign = -1 if k1.startswith("-") else 1
    assert figure(log, "vref_op") == pytest.approx(0.5 + sign * 1e-3 * (supply_node(1.2) - 1.2),
                                                   abs=1e-7)
    assert figure(log, "psrr_dc_db") == pytest.approx(60.0, abs=1e-3)
    assert figure(log, "line_reg_pct_v") == pytest.approx(sign * 0.2, rel=1e-3)


def test_psrr_dc_is_taken_across_10_mv(tmp_path):
    # With a square term the two operating points, 10 mV apart, see the
    # secant, 3.9e-3, where the AC sees the slope at VDD, -1.12e-3.
    log = clean(simulate("psrr", "bench_psrr_line.sp", tmp_path, k1="-1m", k2=0.5))

    def vref(vdd):
        return 0.5 - 1e-3 * (vdd - 1.2) + 0.5 * (vdd - 1.2) ** 2

    low, high = supply_node(1.2), supply_node(1.21)
    secant = (vref(high) - vref(low)) / (high - low)
    slope = -1e-3 + 2 * 0.5 * (low - 1.2)
    assert figure(log, "psrr_dc_db") == pytest.approx(rejection_db(secant), abs=1e-3)
    assert figure(log, "line_reg_pct_v") == pytest.approx(100 * secant / vref(low), rel=1e-3)
    assert figure(log, "psrr_1k_ac_db") == pytest.approx(rejection_db(slope), abs=1e-3)


def test_psrr_gain_reads_negative(tmp_path):
    log = clean(simulate("psrr", "bench_psrr_gain.sp", tmp_path))
    for name in ("psrr_1k_ac_db", "psrr_1k_tran_db", "psrr_1k_db", "psrr_10m_db",
                 "psrr_worst_db", "psrr_worst_tran_db", "psrr_dc_db"):
        assert figure(log, name) == pytest.approx(-20 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("rlow, rhigh, frequency", [(10, 1e3, 10e3), (1e3, 10, 1e6)])
def test_psrr_worst_dip_either_order(rlow, rhigh, frequency, tmp_path):
    # The deeper dip, with 10 Ohm in its branch, leaves about 0.09 dB
    log = clean(simulate("psrr", "bench_psrr_dips.sp", tmp_path, rlow=rlow, rhigh=rhigh))
    assert figure(log, "psrr_worst_hz") == pytest.approx(frequency, rel=1e-3)
    assert figure(log, "psrr_worst_db") < 0.5


def test_psrr_worst_frequency_ripple(tmp_path):
    # The damped LC leaves 6 dB at 100 kHz, a point of the sweep, and the
    # ripple there settles within the 20 us before its two periods.
    expected = min(SWEEP, key=peak_rejection)
    assert expected == pytest.approx(100e3, rel=1e-9)
    log = clean(simulate("psrr", "bench_psrr_peak.sp", tmp_path))
    assert figure(log, "psrr_worst_hz") == pytest.approx(expected, rel=1e-6)
    assert figure(log, "psrr_worst_db") == pytest.approx(peak_rejection(expected), abs=0.01)
    assert figure(log, "psrr_worst_tran_db") == pytest.approx(peak_rejection(expected), abs=0.02)
    assert figure(log, "psrr_worst_gap_db") < 0.02


def test_psrr_judged_figure_is_the_ripple(tmp_path):
    # The LC branches ring for tens of ms after the supply's step, so at
    # 1 kHz the ripple read from zero and the AC differ: the judged figure is
    # the ripple's, and the gap is that difference.
    log = clean(simulate("psrr", "bench_psrr_dips.sp", tmp_path))
    ac, ripple = figure(log, "psrr_1k_ac_db"), figure(log, "psrr_1k_tran_db")
    assert abs(ac - ripple) > 1
    assert figure(log, "psrr_1k_db") == pytest.approx(ripple, abs=1e-9)
    assert figure(log, "psrr_1k_gap_db") == pytest.approx(abs(ac - ripple), abs=1e-4)


def seed_ratio(frequency):
    # bench_psrr_seed.sp running: VREF = X / 2 + VDD / 1000, with X fed from
    # VDD through 1 nF into 1 nF and 0.75 mS
    omega = 2 * math.pi * frequency
    x = 1j * omega * 1e-9 / (1j * omega * 2e-9 + 0.75e-3)
    return 1e-3 + 0.5 * x


def test_psrr_newton_from_the_seed_lands_running(tmp_path):
    # Newton from zero would stay at rest; from the transient's seed it finds
    # the running state, and the figures are those of that state.
    log = clean(simulate("psrr", "bench_psrr_seed.sp", tmp_path, nseeds=1))
    vdd = supply_node(1.2)
    assert figure(log, "vref_op") == pytest.approx(0.5 + 1e-3 * vdd, abs=1e-6)
    assert figure(log, "psrr_dc_db") == pytest.approx(60.0, abs=1e-3)
    assert figure(log, "line_reg_pct_v") == pytest.approx(0.1 / (0.5 + 1e-3 * vdd), rel=1e-3)
    assert figure(log, "psrr_1k_ac_db") == pytest.approx(rejection_db(seed_ratio(1e3)), abs=0.01)
    assert figure(log, "psrr_1k_gap_db") < 0.1


def test_psrr_unseeded_newton_at_rest_prints_nothing(tmp_path):
    # Without the seed Newton lands at rest, 0.5 V from the transient's VREF
    log = simulate("psrr", "bench_psrr_seed.sp", tmp_path, nseeds=0)
    assert "did not land in the transient's state" in log
    for name in PSRR_FIGURES:
        assert_failed(log, name)


def test_psrr_operating_point_that_fails_prints_nothing(tmp_path):
    # VREF between two capacitors: the transient runs, Newton cannot
    log = simulate("psrr", "bench_psrr_floating.sp", tmp_path)
    assert "did not land in the transient's state" in log
    for name in PSRR_FIGURES:
        assert_failed(log, name)


# ------------------------------------------------------------------------------
# idd
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rload, microamps", [(39990, 30.0), (119990, 10.0)])
def test_idd_resistive_load(rload, microamps, tmp_path):
    # 1.2 V over rload + 10 Ohm; the 1 mA surge ends at 201 us
    log = clean(simulate("idd", "bench_idd.sp", tmp_path, rload=rload))
    assert figure(log, "idd_ua") == pytest.approx(microamps, rel=1e-3)
    assert figure(log, "vref_end") == pytest.approx(0.5 * rload / (rload + 10), rel=1e-4)


def test_idd_short_transient_fails(tmp_path):
    assert_failed(simulate("idd", "bench_idd.sp", tmp_path, tfail="280u"), "idd_ua")


# ------------------------------------------------------------------------------
# stability
# ------------------------------------------------------------------------------

def loop_gain(frequency, sign=1, gm=2e-3):
    omega = 2 * math.pi * frequency
    first = sign * gm * 1e6 / (1 + 1j * omega * 1e6 * 1.5915e-9)
    load = 1 / (1 / 100e3 + 1j * omega * 21.22e-12)
    return first * load / (load + 100e3)


def unity_crossing(sign=1):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, sign)) > 1:
            low = middle
        else:
            high = middle
    return low


def test_stability_two_pole_loop(tmp_path):
    # 60 dB, poles at 100 Hz and 150 kHz: about 60 degrees at 86.6 kHz. The
    # second pole comes from the probe's own loading, which one injection
    # alone would not see.
    log = clean(simulate("stability", "bench_stability.sp", tmp_path))
    crossing = unity_crossing()
    margin = 180 + math.degrees(cmath.phase(loop_gain(crossing)))
    assert margin == pytest.approx(60.07, abs=0.1)
    assert figure(log, "pm_deg") == pytest.approx(margin, abs=1.0)
    assert figure(log, "ugf_hz") == pytest.approx(crossing, rel=0.01)
    assert figure(log, "dc_gain_db") == pytest.approx(60.0, abs=0.05)
    assert abs(figure(log, "dc_phase")) < 2.0
    assert figure(log, "vref_op") == pytest.approx(0.5, abs=1e-6)


def test_stability_loop_gain_at_1k(tmp_path):
    # 20 dB a decade above the 100 Hz pole: 40 dB at 1 kHz
    log = clean(simulate("stability", "bench_stability.sp", tmp_path))
    expected = 20 * math.log10(abs(loop_gain(1e3)))
    assert expected == pytest.approx(39.96, abs=0.01)
    assert figure(log, "loop_1k_db") == pytest.approx(expected, abs=0.05)


def test_stability_newton_from_the_seed_lands_running(tmp_path):
    # VREF at rest would be 0; from the seed the loop is read as without it
    log = clean(simulate("stability", "bench_stability_seed.sp", tmp_path, nseeds=1))
    crossing = unity_crossing()
    assert figure(log, "vref_op") == pytest.approx(0.5, abs=1e-6)
    assert figure(log, "pm_deg") == pytest.approx(180 + math.degrees(cmath.phase(
        loop_gain(crossing))), abs=1.0)


def test_stability_unseeded_newton_at_rest_prints_nothing(tmp_path):
    log = simulate("stability", "bench_stability_seed.sp", tmp_path, nseeds=0)
    assert "did not land in the transient's state" in log
    for name in FIGURES["stability"]:
        assert_failed(log, name)


def test_stability_positive_feedback_shows_in_dc_phase(tmp_path):
    log = clean(simulate("stability", "bench_stability.sp", tmp_path, sign=-1))
    assert figure(log, "dc_gain_db") == pytest.approx(60.0, abs=0.05)
    assert abs(abs(figure(log, "dc_phase")) - 180) < 2.0


def test_stability_positive_feedback_has_no_margin(tmp_path):
    log = simulate("stability", "bench_stability.sp", tmp_path, sign=-1)
    try:
        margin = figure(log, "pm_deg")
    except MeasurementError:
        return
    assert margin < 50


def test_stability_loop_below_unity_prints_no_margin(tmp_path):
    # 1 uS gives 0 dB in the first stage, so -6 dB round the loop
    log = simulate("stability", "bench_stability.sp", tmp_path, gm="1u")
    assert figure(log, "dc_gain_db") == pytest.approx(-6.02, abs=0.05)
    with pytest.raises(MeasurementError):
        figure(log, "pm_deg")


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------

# 5 us time constant after the 10 us ramp, counted from the start of the ramp
RAMP_US = 10.0
SETTLE_US = RAMP_US + 5 * math.log(100)


def last_exit(tau, ring, band=0.01, stop=140e-6, step=1e-9):
    """Last time at which |exp(-t/tau) cos(2 pi ring t)| is at least band."""
    def deviation(t):
        return abs(math.exp(-t / tau) * math.cos(2 * math.pi * ring * t)) - band

    last = 0.0
    for index in range(int(stop / step)):
        if deviation(index * step) >= 0:
            last = index * step
    low, high = last, last + step
    for _ in range(40):
        middle = (low + high) / 2
        if deviation(middle) >= 0:
            low = middle
        else:
            high = middle
    return low


def overshoot(tau, ring, stop=300e-6, step=1e-9):
    """Peak of 1 - exp(-t/tau) cos(2 pi ring t), in percent above 1."""
    peak = max(1 - math.exp(-index * step / tau) * math.cos(2 * math.pi * ring * index * step)
               for index in range(int(stop / step)))
    return (peak - 1) * 100


def test_startup_settles_from_end_of_ramp(tmp_path):
    # 5 us time constant from the end of the ramp, 1 % after 5 ln 100 us
    # more
    log = clean(simulate("startup_ramp", "bench_startup_ramp.sp", tmp_path))
    assert figure(log, "settle_us") == pytest.approx(SETTLE_US, abs=0.3)
    assert figure(log, "ramp10_end") == pytest.approx(0.501, abs=1e-6)
    assert figure(log, "ramp1m_end") == pytest.approx(0.502, abs=1e-6)
    assert figure(log, "overshoot_pct") == pytest.approx(0.0, abs=1e-3)


def test_startup_peak_supply_current(tmp_path):
    # 1.2 V over 12 kOhm at the end of the ramp
    log = clean(simulate("startup_ramp", "bench_startup_ramp.sp", tmp_path))
    assert figure(log, "idd_peak_ua") == pytest.approx(100.0, rel=1e-3)


def test_startup_settle_counts_last_exit_from_band(tmp_path):
    # The ringing enters the 1 % band first at 2.5 us and leaves it last near
    # 45 us. Its first peak is about 73 % above the end value.
    expected = RAMP_US + last_exit(10e-6, 100e3) * 1e6
    assert expected > 50
    log = clean(simulate("startup_ramp", "bench_startup_ramp.sp", tmp_path,
                         tau="10u", ring="100k"))
    assert figure(log, "settle_us") == pytest.approx(expected, abs=0.3)
    assert figure(log, "overshoot_pct") == pytest.approx(overshoot(10e-6, 100e3), abs=0.5)


@pytest.mark.parametrize("final", [0.485, 0.520])
def test_startup_settle_printed_inside_window(final, tmp_path):
    log = clean(simulate("startup_ramp", "bench_startup_ramp.sp", tmp_path, end_ramp10=final))
    assert figure(log, "settle_us") == pytest.approx(SETTLE_US, abs=0.3)


@pytest.mark.parametrize("final", [0.28, 0.475, 0.530])
def test_startup_stuck_prints_no_settle(final, tmp_path):
    log = clean(simulate("startup_ramp", "bench_startup_ramp.sp", tmp_path, end_ramp10=final))
    assert figure(log, "ramp10_end") == pytest.approx(final, abs=1e-5)
    with pytest.raises(MeasurementError):
        figure(log, "settle_us")


def test_startup_failed_ramp_fails(tmp_path):
    assert_failed(simulate("startup_ramp", "bench_startup_ramp.sp", tmp_path, fault=1), "ramp1m_end")


def test_startup_held_end_values(tmp_path):
    values = {"pglow": 0.481, "nblow": 0.492, "ab200": 0.524, "ab300": 0.497, "ab400": 0.510,
              "ab500": 0.276, "ab600": 0.499}
    log = clean(simulate("startup_held", "bench_startup_held.sp", tmp_path,
                         **{f"end_{run}": value for run, value in values.items()}))
    for run, value in values.items():
        assert figure(log, f"{run}_end") == pytest.approx(value, abs=1e-5)


def test_startup_held_failed_run_fails(tmp_path):
    assert_failed(simulate("startup_held", "bench_startup_held.sp", tmp_path, fault=0.3), "ab300_end")


# ------------------------------------------------------------------------------
# vref
# ------------------------------------------------------------------------------

def margin(vds, vgs, vth, ut, rule=0.05):
    overdrive = max(vgs - abs(vth), 0.0)
    return vds - math.sqrt(overdrive ** 2 + (4 * ut) ** 2) - rule


VREF_NETS = {"v_ref": 0.501, "v_a": 0.62, "v_b": 0.6204, "v_pg": 0.70, "v_ta": 0.37,
             "v_tb": 0.3702, "v_hold": 1.1995, "v_nt": 0.28, "v_nd": 0.74, "v_n1": 0.73,
             "v_nb": 0.15, "v_no": 0.59, "v_sa": 1.09, "v_sb": 1.089, "v_so": 1.088,
             "v_ut": 0.025865}


def expected_margins(log, nets, vdd=1.2):
    ut = nets["v_ut"]
    vth = {name: figure(log, f"vth_{name}") for name in
           ("p1", "p2", "tl", "ld", "s2", "sk", "ma", "mb", "mo")}
    pair = min(margin(nets["v_nd"] - nets["v_nt"], nets["v_ta"] - nets["v_nt"], vth["p1"], ut),
               margin(nets["v_n1"] - nets["v_nt"], nets["v_tb"] - nets["v_nt"], vth["p2"], ut))
    return {
        "sat_pair": pair,
        "sat_tail": margin(nets["v_nt"], nets["v_nb"], vth["tl"], ut),
        "sat_load": margin(vdd - nets["v_n1"], vdd - nets["v_nd"], vth["ld"], ut),
        "sat_stage2": margin(vdd - nets["v_pg"], vdd - nets["v_n1"], vth["s2"], ut),
        "sat_sink": margin(nets["v_pg"], nets["v_nb"], vth["sk"], ut),
        "sat_mirror_a": margin(nets["v_sa"] - nets["v_a"], nets["v_sa"] - nets["v_pg"],
                               vth["ma"], ut),
        "sat_mirror_b": margin(nets["v_sb"] - nets["v_b"], nets["v_sb"] - nets["v_pg"],
                               vth["mb"], ut),
        "sat_mirror_out": margin(nets["v_so"] - nets["v_no"], nets["v_so"] - nets["v_pg"],
                                 vth["mo"], ut),
    }


def test_vref_node_readout(tmp_path):
    log = clean(simulate("vref", "bench_vref.sp", tmp_path, osdi=True))
    assert figure(log, "vref") == pytest.approx(0.501, abs=1e-6)
    assert figure(log, "va") == pytest.approx(0.62, abs=1e-6)
    assert figure(log, "vpg") == pytest.approx(0.70, abs=1e-6)
    # B above A reads positive, HOLDB below VDD reads positive
    assert figure(log, "offset_mv") == pytest.approx(0.4, abs=1e-3)
    assert figure(log, "holdb_mv") == pytest.approx(0.5, abs=1e-3)


def test_vref_offset_sign_follows_nodes(tmp_path):
    log = clean(simulate("vref", "bench_vref.sp", tmp_path, osdi=True, v_a=0.6204, v_b=0.62))
    assert figure(log, "offset_mv") == pytest.approx(-0.4, abs=1e-3)


@pytest.mark.parametrize("changes", [
    {},
    {"v_nd": 0.40},
    {"v_n1": 0.40, "v_nd": 0.74},
    {"v_nb": 0.60, "v_nt": 0.30},
    {"v_pg": 0.30, "v_no": 0.95},
    {"v_a": 0.95},
    {"v_b": 0.95},
    {"v_sa": 0.80},
    {"v_so": 0.70, "v_sb": 1.15},
])
def test_vref_saturation_margins(changes, tmp_path):
    # Each case moves one device near or out of saturation, in strong or in
    # weak inversion, so every margin and both sides of the pair are read.
    nets = {**VREF_NETS, **changes}
    log = clean(simulate("vref", "bench_vref.sp", tmp_path, osdi=True, **changes))
    for name, value in expected_margins(log, nets).items():
        assert figure(log, name) == pytest.approx(value, abs=1e-6), name


def test_vref_pair_takes_the_smaller_side(tmp_path):
    for changes, side in (({"v_nd": 0.35}, "p1"), ({"v_n1": 0.35}, "p2")):
        nets = {**VREF_NETS, **changes}
        log = clean(simulate("vref", "bench_vref.sp", tmp_path, osdi=True, **changes))
        vth = figure(log, f"vth_{side}")
        drain = nets["v_nd"] if side == "p1" else nets["v_n1"]
        gate = nets["v_ta"] if side == "p1" else nets["v_tb"]
        expected = margin(drain - nets["v_nt"], gate - nets["v_nt"], vth, nets["v_ut"])
        assert figure(log, "sat_pair") == pytest.approx(expected, abs=1e-6)


def test_vref_weak_inversion_floor(tmp_path):
    # Gate below threshold: the margin is VDS - 4 UT - 50 mV
    log = clean(simulate("vref", "bench_vref.sp", tmp_path, osdi=True, v_nb=0.0))
    assert figure(log, "sat_tail") == pytest.approx(0.28 - 4 * 0.025865 - 0.05, abs=1e-6)
