# ==============================================================================
# test_trim.py    Trim procedure, sweep error and ngspice readback
# ==============================================================================

import math

import pytest

from indigo_vref.trim import (TrimError, check_log, nominal_from_mid, pick_code,
                              predicted_error, read_figure, read_temperature, trim,
                              worst_error)

from support import case, load_module


def load_bench():
    return load_module("trim_bench", "benches/trim.py")


# ------------------------------------------------------------------------------
# Code choice, known answers
# ------------------------------------------------------------------------------

def test_nominal_part_gives_mid_code():
    # Nominal 0.500 V reads 0.500 x 1.00195 at code 16. The exact answer is
    # code 15.5, rounded half up to 16, which sits 0.195 % high.
    result = trim(0.500 * 1.00195)
    assert result.nominal == pytest.approx(0.500, abs=1e-12)
    assert result.code == 16
    assert result.predicted == pytest.approx(+0.00195, abs=1e-9)


def test_two_percent_low():
    # Vn = 0.490 V: 15.5 + (0.5/0.49 - 1)/0.0039 = 20.73, so code 21, and
    # 0.490 x (1 + 0.0039 x 5.5) / 0.5 - 1 = +0.102 %.
    result = trim(0.490 * 1.00195)
    assert result.nominal == pytest.approx(0.490, abs=1e-12)
    assert result.code == 21
    assert result.predicted == pytest.approx(0.98 * 1.02145 - 1, abs=1e-9)


def test_two_percent_high():
    # Vn = 0.510 V: 15.5 + (0.5/0.51 - 1)/0.0039 = 10.47, so code 10, and
    # 0.510 x (1 - 0.0039 x 5.5) / 0.5 - 1 = -0.188 %.
    result = trim(0.510 * 1.00195)
    assert result.code == 10
    assert result.predicted == pytest.approx(1.02 * 0.97855 - 1, abs=1e-9)


def test_raw_reading_two_percent_low():
    # V16 = 0.490 V: Vn = 0.489046, 15.5 + 5.743 = 21.24, so code 21.
    result = trim(0.490)
    assert result.nominal == pytest.approx(0.489046, abs=1e-6)
    assert result.code == 21
    assert result.predicted == pytest.approx(-0.000927, abs=2e-6)


def test_rounding_either_side_of_half():
    # Vn for an exact 20.5 is 0.5 / (1 + 0.0039 x 5).
    half = 0.5 / (1 + 0.0039 * 5)
    assert pick_code(half) == 21
    assert pick_code(half * 1.0001) == 20
    assert pick_code(half * 0.9999) == 21


def test_nominal_from_mid():
    assert nominal_from_mid(1.00195) == pytest.approx(1.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Clamping
# ------------------------------------------------------------------------------

def test_clamps_low_reading_at_31():
    result = trim(0.400)
    assert result.code == 31
    assert result.predicted == pytest.approx(0.4 / 1.00195 * 1.06045 / 0.5 - 1, abs=1e-9)
    assert result.predicted < -0.15


def test_clamps_high_reading_at_0():
    result = trim(0.600)
    assert result.code == 0
    assert result.predicted == pytest.approx(0.6 / 1.00195 * 0.93955 / 0.5 - 1, abs=1e-9)
    assert result.predicted > 0.12


def test_range_ends_are_reached_without_clamping():
    assert trim(0.5 / 1.06045 * 1.00195).code == 31
    assert trim(0.5 / 0.93955 * 1.00195).code == 0


def test_predicted_error_rejects_bad_code():
    with pytest.raises(TrimError):
        predicted_error(0.5, 32)
    with pytest.raises(TrimError):
        predicted_error(0.5, -1)


# ------------------------------------------------------------------------------
# Rejected measurements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reading", [None, "0.5", math.nan, math.inf, -0.5, 0.0, True])
def test_rejects_missing_or_garbled_reading(reading):
    with pytest.raises(TrimError):
        trim(reading)


# ------------------------------------------------------------------------------
# Worst error of a sweep
# ------------------------------------------------------------------------------

def test_worst_error_low_side_wins_in_both_orders():
    assert worst_error([0.495, 0.503]) == (pytest.approx(1.0), 0)
    assert worst_error([0.503, 0.495]) == (pytest.approx(1.0), 1)


def test_worst_error_high_side_wins_in_both_orders():
    assert worst_error([0.497, 0.506]) == (pytest.approx(1.2), 1)
    assert worst_error([0.506, 0.497]) == (pytest.approx(1.2), 0)


def test_worst_error_is_percent():
    assert worst_error([0.510])[0] == pytest.approx(2.0)
    assert worst_error([0.490])[0] == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [0.5, None], [0.5, math.nan], [0.5, "0.5"]])
def test_worst_error_rejects_bad_sweep(values):
    with pytest.raises(TrimError):
        worst_error(values)


# ------------------------------------------------------------------------------
# ngspice readback
# ------------------------------------------------------------------------------

def test_reads_a_good_point():
    text = case("trim_point_ok.log")
    check_log(text)
    assert read_figure(text, "vref_t2_108") == pytest.approx(0.5002818, abs=1e-9)
    assert read_figure(text, "vref_t2_108_pp") == pytest.approx(1.48462e-9, rel=1e-6)
    assert read_temperature(text) == 27.0


def test_meas_line_is_not_read_as_the_value():
    text = "m_vref_a = 4.9e-01 from= 9e-05 to= 1e-04\n"
    with pytest.raises(TrimError, match="missing"):
        read_figure(text, "vref_a")


def test_garbled_value_fails():
    with pytest.raises(TrimError, match="garbled"):
        read_figure(case("trim_point_garbled.log"), "vref_t2_108")


def test_aborted_transient_fails():
    text = case("trim_point_aborted.log")
    with pytest.raises(TrimError, match="ngspice reported"):
        check_log(text)
    with pytest.raises(TrimError, match="missing"):
        read_figure(text, "vref_t2_108")


@pytest.mark.parametrize("text", [
    "vref_a = \n",
    "vref_a = nan\n",
    "vref_a = 1e999\n",
    "vref_a = 0.5 V\n",
    "vref_a = 5.0e-01\nvref_a = 4.9e-01\n",
])
def test_bad_figure_fails(text):
    with pytest.raises(TrimError):
        read_figure(text, "vref_a")


def test_temperature_must_be_single():
    with pytest.raises(TrimError):
        read_temperature("no analysis here\n")
    with pytest.raises(TrimError):
        read_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                         "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")


# ------------------------------------------------------------------------------
# Bench point, with a recorded session
# ------------------------------------------------------------------------------

class RecordedSession:
    def __init__(self, text):
        self.text = text
        self.commands = []

    def run(self, commands):
        self.commands += commands
        return self.text


def test_bench_point_and_pin_levels():
    bench = load_bench()
    session = RecordedSession(case("trim_point_ok.log"))
    vref = bench.measure(session, "vref_t2_108", 27.0, 1.08, 14)
    assert vref == pytest.approx(0.5002818, abs=1e-9)

    # code 14 is 01110: pins 1 to 3 go to the supply after the ramp
    pins = {line.split()[1]: line for line in session.commands if line.startswith("alter @vt")}
    assert pins["@vt0[pwl]"].endswith(" 0 ]")
    assert pins["@vt1[pwl]"].endswith(" 1.08 ]")
    assert pins["@vt3[pwl]"].endswith(" 1.08 ]")
    assert pins["@vt4[pwl]"].endswith(" 0 ]")
    assert "option temp=27" in session.commands


def test_bench_mid_code_sets_only_the_top_pin():
    bench = load_bench()
    session = RecordedSession("")
    with pytest.raises(TrimError):
        bench.measure(session, "vref_mid", 27.0, 1.2, 16)
    high = [line for line in session.commands
            if line.startswith("alter @vt") and line.endswith(" 1.2 ]")]
    assert high == ["alter @vt4[pwl] = [ 0 0 1.2e-05 0 1.201e-05 1.2 ]"]


def test_bench_rejects_stuck_state():
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="stuck"):
        bench.measure(RecordedSession(case("trim_point_stuck.log")), "vref_t5_132",
                      125.0, 1.32, 14)


def test_bench_rejects_unsettled_point():
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="settled"):
        bench.measure(RecordedSession(case("trim_point_unsettled.log")), "vref_t2_108",
                      27.0, 1.08, 14)


def test_bench_rejects_wrong_temperature():
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="not 60"):
        bench.measure(RecordedSession(case("trim_point_ok.log")), "vref_t2_108",
                      60.0, 1.08, 14)


def test_bench_rejects_aborted_transient():
    bench = load_bench()
    with pytest.raises(TrimError):
        bench.measure(RecordedSession(case("trim_point_aborted.log")), "vref_t2_108",
                      27.0, 1.08, 14)


@pytest.mark.parametrize("name", ["trim_point_recovered_amp.log",
                                  "trim_point_singular.log"])
def test_singular_matrix_fails_even_when_recovered(name):
    # Every run starts from zero by uic, so no operating point is solved and
    # a singular matrix is always a fault.
    with pytest.raises(TrimError, match="singular matrix"):
        check_log(case(name))


# ------------------------------------------------------------------------------
# Code from a step table, and the predicted worst error
# ------------------------------------------------------------------------------

from indigo_vref.trim import (ladder_ratio, pick_code_from_table,  # noqa: E402
                              predicted_worst)


def real_table(step=0.00387):
    """A ladder whose steps are 0.387 % of R3 at code 16, not the ideal 0.389 %."""
    return {code: 1.0 + step * (code - 16) for code in range(32)}


def test_table_of_the_ideal_law_picks_as_the_law_does():
    ideal = {code: ladder_ratio(code) for code in range(32)}
    for reading in (0.4731, 0.490, 0.50098, 0.5011, 0.512, 0.5289):
        assert trim(reading, ideal).code == trim(reading).code
        assert trim(reading, ideal).predicted == pytest.approx(trim(reading).predicted, abs=1e-12)


def test_table_sets_the_code_and_its_residual():
    # 0.5 / 0.510 = 0.98039, which the 0.387 % steps reach best at code 11:
    # 1 - 5 x 0.00387 = 0.98065, so 0.510 x 0.98065 = 0.50013 V.
    result = trim(0.510, real_table())
    assert result.code == 11
    assert result.predicted == pytest.approx(0.510 * 0.98065 / 0.5 - 1.0, abs=1e-9)


def test_table_picks_the_other_way_for_a_low_reading():
    result = trim(0.490, real_table())
    assert result.code == 21
    assert result.predicted == pytest.approx(0.490 * (1 + 5 * 0.00387) / 0.5 - 1.0, abs=1e-9)


def test_table_tie_goes_to_the_higher_code():
    table = {code: 1.0 + 0.004 * (code - 16) for code in range(32)}
    # halfway between codes 17 and 18
    reading = 0.5 / (1.0 + 0.004 * 1.5)
    assert pick_code_from_table(reading, table) == 18


def test_table_must_be_whole_and_sane():
    table = real_table()
    del table[7]
    with pytest.raises(TrimError):
        trim(0.5, table)
    table = real_table()
    table[3] = float("nan")
    with pytest.raises(TrimError):
        trim(0.5, table)


def test_predicted_worst_scales_the_model_to_the_reading():
    # The reading is 1 % above the model at the trim point, so each model
    # value is lifted by 1 %: 0.497 x 1.01 = 0.50197 and 0.503 x 1.01 = 0.50803.
    worst = predicted_worst(0.505, [0.497, 0.503], 0.500)
    assert worst == pytest.approx(1.606, abs=1e-9)
    assert predicted_worst(0.505, [0.503, 0.497], 0.500) == pytest.approx(worst)


def test_predicted_worst_low_side_in_both_orders():
    assert predicted_worst(0.500, [0.4940, 0.5020], 0.500) == pytest.approx(1.2)
    assert predicted_worst(0.500, [0.5020, 0.4940], 0.500) == pytest.approx(1.2)


def test_predicted_worst_rejects_bad_input():
    with pytest.raises(TrimError):
        predicted_worst(0.5, [], 0.5)
    with pytest.raises(TrimError):
        predicted_worst(0.5, [0.5, None], 0.5)
    with pytest.raises(TrimError):
        predicted_worst(0.5, [0.5], 0.0)
