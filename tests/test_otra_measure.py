import math
from pathlib import Path

import numpy as np
import pytest

from dholp.measure import MeasureError, UnsettledError, loop, otra
from dholp.measure.ac import read_ac, unity_crossings, value_at
from dholp.measure.loop import double_injection, margins

CASES = Path(__file__).resolve().parent / "cases" / "otra"
GARBLED = CASES / "garbled"
SWEEP = np.logspace(2, 10, 801)


def shaped(frequency, gain_db, phase_deg):
    """A loop gain of given gain and phase, each linear in log frequency between its corner points."""
    where = np.log10(frequency)
    gain = np.interp(where, *zip(*gain_db))
    phase = np.interp(where, *zip(*phase_deg))
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def two_pole(frequency, a0, f1, f2):
    s = 1j * frequency
    return a0 / ((1 + s / f1) * (1 + s / f2))


# AC FILES

def test_read_ac_pairs_real_and_imaginary_columns():
    sweep = read_ac(CASES / "ac_good.data")
    assert list(sweep.frequency) == [1e4, 1e5, 1e6]
    assert list(sweep.columns) == ["h_a", "h_b"]
    assert sweep.signal("h_a")[2] == 1 - 0.1j
    assert sweep.signal("V(h_b)")[1] == 2 + 2j
    with pytest.raises(MeasureError, match="no signal h_c"):
        sweep.signal("h_c")


@pytest.mark.parametrize("name, message", [
    ("ac_empty.data", "empty"),
    ("ac_header_only.data", "no data"),
    ("ac_one_row.data", "only one frequency"),
    ("ac_no_header.data", "no header"),
    ("ac_time_scale.data", "not frequency"),
    ("ac_real_columns.data", "does not pair"),
    ("ac_name_repeated.data", "repeated"),
    ("ac_ragged.data", "4 fields for 5"),
    ("ac_text_field.data", "not a number"),
    ("ac_not_finite.data", "non-finite"),
    ("ac_frequency_repeats.data", "does not increase"),
    ("ac_zero_frequency.data", "first frequency is 0"),
    ("no_such.data", "no such file"),
])
def test_read_ac_refuses_garbled_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_ac(GARBLED / name)


def test_unity_crossing_is_exact_on_a_power_law_between_points():
    frequency = np.logspace(4, 8, 41)
    found = unity_crossings(frequency, 994.72e3 / (1j * frequency))
    assert len(found) == 1 and not found[0].rising
    assert found[0].frequency == pytest.approx(994.72e3, rel=1e-12)
    rising = unity_crossings(frequency, 1j * frequency / 3.3e6)
    assert len(rising) == 1 and rising[0].rising
    assert rising[0].frequency == pytest.approx(3.3e6, rel=1e-12)


def test_value_between_points_follows_log_magnitude_and_phase():
    frequency = np.logspace(4, 8, 41)
    response = (1e6 / frequency) * np.exp(1j * 0.3 * np.log(frequency))
    at = 1.234e6
    assert value_at(frequency, response, at) == pytest.approx((1e6 / at) * np.exp(1j * 0.3 * math.log(at)), rel=1e-12)
    for outside in (9.9e3, 1.01e8):
        with pytest.raises(MeasureError, match="outside the sweep"):
            value_at(frequency, response, outside)


def test_zero_or_unequal_responses_fail():
    with pytest.raises(MeasureError, match="zero"):
        unity_crossings([1.0, 2.0, 3.0], [1.0, 0.0, 0.5])
    with pytest.raises(MeasureError, match="differ in shape"):
        unity_crossings([1.0, 2.0, 3.0], [1.0, 0.5])
    with pytest.raises(MeasureError, match="does not increase"):
        unity_crossings([1.0, 3.0, 2.0], [2.0, 1.0, 0.5])
    with pytest.raises(MeasureError, match="not positive"):
        unity_crossings([0.0, 3.0, 4.0], [2.0, 1.0, 0.5])


# DOUBLE INJECTION

def test_double_injection_gives_the_return_ratio_of_a_loaded_two_port():
    # Reciprocal passives (y_link both ways) and one forward transadmittance g across the break:
    # the return ratio of g is g / (Y11 + Y22 + 2 y_link).
    s = 2j * math.pi * np.array([1e3, 1e6, 1e9])
    y11, y22, y_link = 2e-3 + s * 1e-12, 5e-4 + s * 3e-12, 1e-3 + s * 0.2e-12
    g = -0.05 / (1 + s / 2e8)
    y12, y21 = y_link + g, y_link
    total = y11 + y12 + y21 + y22
    vout = -(y12 + y22) / total
    ibreak = -(y21 + y22) / total
    found = double_injection(vout, vout + 1, ibreak)
    assert found == pytest.approx(g / (y11 + y22 + 2 * y_link), rel=1e-12)


def test_double_injection_refuses_a_dead_or_short_run():
    with pytest.raises(MeasureError, match="no signal"):
        double_injection([1.0, 2.0], [1.0, 0.0], [0.1, 0.1])
    with pytest.raises(MeasureError, match="no signal"):
        double_injection([1.0, 2.0], [1.0, 1.0], [0.0, 0.1])
    with pytest.raises(MeasureError, match="differ in length"):
        double_injection([1.0, 2.0], [1.0], [0.1, 0.1])


# MARGINS

def test_two_pole_margins_match_the_hand_formula():
    found = margins(SWEEP, two_pole(SWEEP, 1000, 1e4, 1e7))
    assert found.phase_margin == pytest.approx(51.900, abs=0.005)
    assert found.crossover == pytest.approx(7.8615e6, rel=1e-3)
    assert found.gain_bounded
    assert found.gain_margin == pytest.approx(-20 * math.log10(abs(two_pole(1e10, 1000, 1e4, 1e7))), abs=1e-9)


@pytest.mark.parametrize("first, second", [(40, 70), (70, 40)])
def test_phase_margin_is_the_least_over_every_crossing(first, second):
    # rises through 1 at 1 kHz and falls through 1 at 21.5 MHz
    gain = [(2, -20), (4, 20), (7, 20), (8, -40)]
    phase = [(2, first - 180), (3.5, first - 180), (4.5, 0), (5.5, 0), (6, second - 180), (10, second - 180)]
    found = margins(SWEEP, shaped(SWEEP, gain, phase))
    assert found.phase_margin == pytest.approx(40, abs=1e-9)
    assert found.crossover == pytest.approx(1e3 if first == 40 else 10 ** (7 + 1 / 3), rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.5, 0.1), (0.1, 0.5)])
def test_gain_margin_is_the_least_over_every_180_degree_crossing(first, second):
    # the phase dips through -180 deg at 10 MHz and comes back at 100 MHz
    gain = [(2, 20), (6, 0.01), (7, 20 * math.log10(first)), (8, 20 * math.log10(second)), (10, -60)]
    phase = [(2, -90), (6, -150), (7, -180), (7.5, -200), (8, -180), (10, -120)]
    found = margins(SWEEP, shaped(SWEEP, gain, phase))
    assert not found.gain_bounded
    assert found.gain_margin == pytest.approx(-20 * math.log10(0.5), abs=1e-9)


def test_gain_margin_beyond_a_whole_turn():
    # -180 deg at 1 kHz with |T| at -30 dB, -540 deg at 10 MHz with |T| at +6 dB
    gain = [(2, -10), (3, -30), (5, 10), (7, 6), (8, -40)]
    phase = [(2, -90), (3, -180), (7, -540), (8, -600)]
    found = margins(SWEEP, shaped(SWEEP, gain, phase))
    assert found.gain_margin == pytest.approx(-6, abs=1e-9)
    assert found.phase_margin == pytest.approx(180 - 540 - 60 * 6 / 46, abs=1e-6)


@pytest.mark.parametrize("start, phase_margin, gain_margin", [
    (134, 46, 6.0206),
    (136, -44, -6.0206),
])
def test_a_loop_that_starts_past_135_degrees_is_read_as_positive_feedback(start, phase_margin, gain_margin):
    found = margins(SWEEP, shaped(SWEEP, [(2, 6.0206), (10, -6.0206)], [(2, start), (10, start)]))
    assert found.phase_margin == pytest.approx(phase_margin, abs=1e-6)
    assert found.gain_margin == pytest.approx(gain_margin, abs=1e-3)
    assert found.gain_bounded == (start < 135)


@pytest.mark.xfail(strict=True, reason="a loop with positive feedback whose first pole lies below the sweep starts "
                   "inside the negative-feedback branch and reads 95.6 deg of phase margin")
def test_positive_feedback_with_its_first_pole_below_the_sweep_reads_unstable():
    found = margins(SWEEP, -two_pole(SWEEP, 1000, 10, 1e5))
    assert found.phase_margin < 0 or found.gain_margin < 0


@pytest.mark.parametrize("step, passes", [(59.0, True), (61.0, False)])
def test_phase_step_just_past_the_limit_fails(step, passes):
    frequency = np.logspace(5, 7, 5)
    response = shaped(frequency, [(5, 20), (7, -20)], [(5, -30), (6, -30), (6.5, -30 - step), (7, -30 - step)])
    if passes:
        assert margins(frequency, response).phase_margin == pytest.approx(150, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="more points per decade"):
            margins(frequency, response)


@pytest.mark.parametrize("end, passes", [(0.999, True), (1.0, False), (1.001, False)])
def test_a_sweep_must_end_below_unity_gain(end, passes):
    response = shaped(SWEEP, [(2, 20), (9, -10), (10, 20 * math.log10(end))], [(2, -90), (10, -90)])
    if passes:
        assert margins(SWEEP, response).phase_margin == pytest.approx(90, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="end of the sweep"):
            margins(SWEEP, response)


def test_a_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasureError, match="stays below 1"):
        margins(SWEEP, 0.5 * two_pole(SWEEP, 1, 1e4, 1e7))


def test_peak_is_the_greatest_closed_loop_gain():
    response = two_pole(SWEEP, 1000, 1e4, 1e7)
    assert margins(SWEEP, response).peak == pytest.approx(np.max(np.abs(response / (1 + response))), rel=1e-12)


def test_loop_main_fails_on_a_garbled_file(capsys):
    assert loop.main([str(GARBLED / "ac_ragged.data")]) == 2
    assert "4 fields for 5" in capsys.readouterr().err


# PICKERS

@pytest.mark.parametrize("values", [{"a": 1.5, "b": -2.5, "c": 2.0}, {"c": 2.0, "b": -2.5, "a": 1.5}])
def test_pickers_in_both_orders(values):
    assert otra.least(values) == ("b", -2.5)
    assert otra.greatest(values) == ("c", 2.0)
    assert otra.largest_magnitude(values) == ("b", 2.5)


@pytest.mark.parametrize("values", [{"a": 3.0, "b": -3.0001}, {"b": -3.0001, "a": 3.0}])
def test_largest_magnitude_by_a_hair_in_both_orders(values):
    assert otra.largest_magnitude(values) == ("b", pytest.approx(3.0001))


@pytest.mark.parametrize("values", [{"a": math.nan, "b": 1.0}, {"b": 1.0, "a": math.nan}, {"a": math.inf},
                                    {"a": "1.0"}, {}])
def test_pickers_refuse_what_is_not_a_finite_number(values):
    for picker in (otra.least, otra.greatest, otra.largest_magnitude):
        with pytest.raises(MeasureError):
            picker(values)


# VALUE FILES

def test_read_values(tmp_path):
    (tmp_path / "values.txt").write_text("zp_ohm_otra2 = 2.0000000000e+02\n\nZN_ohm_otra2 = 1.5e+02\n")
    assert otra.read_values(tmp_path / "values.txt") == {"zp_ohm_otra2": 200.0, "zn_ohm_otra2": 150.0}


@pytest.mark.parametrize("name, message", [
    ("values_empty.txt", "empty"),
    ("values_no_equals.txt", "line 2: not a 'name = number' line"),
    ("values_complex.txt", "not a 'name = number' line"),
    ("values_text.txt", "abc is not a number"),
    ("values_nan.txt", "is nan"),
    ("values_repeated.txt", "repeated"),
    ("no_such.txt", "no such file"),
])
def test_read_values_refuses_garbled_files(name, message):
    with pytest.raises(MeasureError, match=message):
        otra.read_values(GARBLED / name)


def test_every_position_must_be_there():
    values = {"zp_ohm_otra2": 200.0, "zp_ohm_otra3": 210.0}
    assert otra.per_position(values, "zp_ohm", ("otra2", "otra3"), "file") == {"otra2": 200.0, "otra3": 210.0}
    with pytest.raises(MeasureError, match="no zp_ohm for otra1_code0, otra1_code15"):
        otra.per_position(values, "zp_ohm", otra.POSITIONS, "file")


def test_otra_main_fails_on_a_garbled_file(capsys):
    assert otra.main(["zin", str(GARBLED / "values_complex.txt")]) == 2
    assert "not a 'name = number' line" in capsys.readouterr().err
    assert otra.main(["zin", "a.txt", "b.txt"]) == 2
    assert "one file expected, 2 given" in capsys.readouterr().err


# INTEGRATOR

def ideal_integrator(frequency, scale=1.0, series=0.0):
    s = 2j * math.pi * frequency
    return scale * (1 + s * series * otra.INTEGRATOR_C) / (s * otra.INTEGRATOR_R * otra.INTEGRATOR_C)


@pytest.mark.parametrize("scale", [0.98, 1.025])
def test_integrator_error_is_signed(scale):
    frequency = np.logspace(4, 8, 401)
    error, lead = otra.integrator(frequency, ideal_integrator(frequency, scale))
    assert error == pytest.approx(100 * (scale - 1), abs=1e-9)
    assert lead == pytest.approx(0, abs=1e-9)


def test_integrator_series_resistance_leads():
    frequency = np.logspace(4, 8, 401)
    _, lead = otra.integrator(frequency, ideal_integrator(frequency, series=1e3))
    assert lead == pytest.approx(math.degrees(math.atan(2 * math.pi * 1e6 * 1e3 * otra.INTEGRATOR_C)), abs=1e-9)
    assert lead > 0


@pytest.mark.parametrize("response, message", [
    (lambda f: ideal_integrator(f) * (1 + 3 / (1 + ((f - 3e6) / 3e5) ** 2)),
     "at [^,]+ Hz, [^,]+ Hz, [^,]+ Hz, where one falling"),
    (lambda f: 1 / ideal_integrator(f), "where one falling"),
    (lambda f: 0.5 + 0 * f, "no frequency"),
])
def test_integrator_needs_exactly_one_falling_crossing(response, message):
    frequency = np.logspace(4, 8, 401)
    with pytest.raises(MeasureError, match=message):
        otra.integrator(frequency, response(frequency))


# DISTORTION

def sine(peak, second=0.0, growth=0.0, cycles=15, per_cycle=200):
    time = otra.THD_START_S + np.arange(cycles * per_cycle + 1) / (per_cycle * otra.THD_HZ)
    angle = 2 * math.pi * otra.THD_HZ * time
    return time, 1.5 + peak * np.exp(growth * (time - time[0])) * np.sin(angle) + second * peak * np.sin(2 * angle)


def test_distortion_of_a_known_second_harmonic():
    thd, peak = otra.distortion(*sine(0.75, second=0.01), "out")
    # the midpoint's parabola, fitted to sampled cycle means, moves the figure by about 1e-5 of itself
    assert thd == pytest.approx(1.0, rel=1e-4)
    assert peak == pytest.approx(0.75, rel=1e-6)


@pytest.mark.parametrize("ratio, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_drive_just_past_the_amplitude_tolerance_fails(ratio, passes):
    time, values = sine(otra.THD_PEAK_V * ratio)
    if passes:
        assert otra.distortion(time, values, "out")[1] == pytest.approx(otra.THD_PEAK_V * ratio)
    else:
        with pytest.raises(MeasureError, match="not 0.75 V within 5 %"):
            otra.distortion(time, values, "out")


def test_distortion_leaves_out_a_drifting_midpoint():
    time, values = sine(0.75, second=0.01)
    drift = 2e3 * (time - time[0]) + 4e8 * (time - time[0]) ** 2
    thd, peak = otra.distortion(time, values + drift, "out")
    assert thd == pytest.approx(1.0, rel=1e-3)
    assert peak == pytest.approx(0.75, rel=1e-3)


def test_midpoint_needs_three_whole_cycles():
    time, values = sine(0.75, cycles=2)
    with pytest.raises(MeasureError, match="2 whole cycles"):
        otra.midpoint(time, values)
    time, values = sine(0.75, cycles=3)
    assert np.max(np.abs(otra.midpoint(time, values) - 1.5)) < 1e-3


def test_distortion_of_an_unsettled_record_fails():
    with pytest.raises(UnsettledError):
        otra.distortion(*sine(0.75, growth=0.01 * otra.THD_HZ), "out")


def write_thd(path, records):
    """A wrdata file of out_CASE columns, each record a (peak, second harmonic) on the same time axis."""
    time = sine(0.75)[0]
    columns = {case: sine(peak, second=second)[1] for case, (peak, second) in records.items()}
    rows = [" ".join(["time"] + ["out_" + case for case in columns])]
    rows += [" ".join("%.9e" % value for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def thd_files(tmp_path, second=None, high=(otra.THD_HIGH_PEAK_V, 0.002), positions=otra.POSITIONS):
    """The two files of the deck, every case at its target peak and 0.2 % THD unless second says otherwise."""
    second = second or {}
    low = {position: (otra.THD_PEAK_V, second.get(position, 0.002)) for position in positions}
    high = (high[0], second.get("otra1_code0_high", high[1]))
    return [write_thd(tmp_path / "otra_thd.data", low),
            write_thd(tmp_path / "otra_thd_high.data", {"otra1_code0_high": high})]


def test_thd_needs_the_record_after_the_ramp(tmp_path):
    rows = ["time " + " ".join("out_" + position for position in otra.POSITIONS)]
    rows += ["%.9e 1.5 1.5 1.5 1.5" % (index * 1e-7) for index in range(100)]
    (tmp_path / "short.data").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="no record after"):
        otra.thd_figures([str(tmp_path / "short.data")], otra.POSITIONS)


def test_thd_cases_are_every_position_and_otra1_at_its_high_peak():
    assert otra.THD_CASES == {"otra1_code0": 0.75, "otra1_code15": 0.75, "otra2": 0.75, "otra3": 0.75,
                              "otra1_code0_high": 0.86}


def test_thd_prints_every_case_under_its_own_name(tmp_path, capsys):
    files = thd_files(tmp_path, {"otra3": 0.005, "otra1_code0_high": 0.008})
    assert otra.main(["thd", *files]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for case, peak in otra.THD_CASES.items():
        assert float(printed["peak_v_" + case]) == pytest.approx(peak, rel=1e-6)
    assert float(printed["thd_pct_otra3"]) == pytest.approx(0.5, rel=1e-3)
    assert float(printed["thd_pct_otra1_code0_high"]) == pytest.approx(0.8, rel=1e-3)
    assert float(printed["thd_pct"]) == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("worse, better", [("otra2", "otra1_code0_high"), ("otra1_code0_high", "otra2"),
                                           ("otra1_code15", "otra3"), ("otra3", "otra1_code15")])
def test_thd_is_the_greatest_of_the_cases(tmp_path, worse, better):
    each, worst = otra.thd_figures(thd_files(tmp_path, {worse: 0.02, better: 0.015}), tuple(otra.THD_CASES))
    assert each["thd_pct"][better] == pytest.approx(1.5, rel=1e-3)
    assert worst["thd_pct"] == (worse, pytest.approx(2.0, rel=1e-3))


@pytest.mark.parametrize("case", ["otra1_code0", "otra2", "otra1_code0_high"])
def test_one_case_just_past_one_percent_sets_the_figure(tmp_path, case):
    second = {name: 0.0099 for name in otra.THD_CASES}
    second[case] = 0.0101
    each, worst = otra.thd_figures(thd_files(tmp_path, second), tuple(otra.THD_CASES))
    assert worst["thd_pct"] == (case, pytest.approx(1.01, rel=1e-3))
    assert worst["thd_pct"][1] > 1 and max(value for name, value in each["thd_pct"].items() if name != case) < 1


def test_thd_of_a_missing_case_fails(tmp_path):
    files = thd_files(tmp_path, positions=("otra1_code0", "otra1_code15", "otra2"))
    with pytest.raises(MeasureError, match="out_otra3 in none of"):
        otra.thd_figures(files, tuple(otra.THD_CASES))
    with pytest.raises(MeasureError, match="out_otra1_code0_high in none of"):
        otra.thd_figures(thd_files(tmp_path)[:1], tuple(otra.THD_CASES))


def test_thd_of_a_case_in_two_files_fails(tmp_path):
    files = thd_files(tmp_path)
    write_thd(tmp_path / "otra_thd_high.data", {"otra1_code0_high": (0.86, 0.002), "otra2": (0.75, 0.002)})
    with pytest.raises(MeasureError, match="out_otra2 in more than one of"):
        otra.thd_figures(files, tuple(otra.THD_CASES))


def test_thd_of_an_unknown_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="no THD case otra4"):
        otra.thd_figures(thd_files(tmp_path), ["otra2", "otra4"])


@pytest.mark.parametrize("high, message", [((0.75, 0.002), "out_otra1_code0_high: .* not 0.86 V"),
                                           ((0.86 * 0.949, 0.002), "out_otra1_code0_high: .* not 0.86 V")])
def test_thd_of_the_high_case_off_its_peak_fails(tmp_path, high, message):
    with pytest.raises(MeasureError, match=message):
        otra.thd_figures(thd_files(tmp_path, high=high), tuple(otra.THD_CASES))


def test_thd_of_the_high_case_just_inside_its_peak_passes(tmp_path):
    each, _ = otra.thd_figures(thd_files(tmp_path, high=(0.86 * 0.951, 0.002)), tuple(otra.THD_CASES))
    assert each["peak_v"]["otra1_code0_high"] == pytest.approx(0.86 * 0.951, rel=1e-6)


def test_thd_of_a_position_at_the_high_peak_fails(tmp_path):
    files = thd_files(tmp_path)
    write_thd(tmp_path / "otra_thd.data", {position: (0.86 if position == "otra2" else 0.75, 0.002)
                                           for position in otra.POSITIONS})
    with pytest.raises(MeasureError, match="out_otra2: .* not 0.75 V"):
        otra.thd_figures(files, tuple(otra.THD_CASES))
