import math

import numpy as np
import pytest

from dholp.osc import worked_example as example
from dholp.osc.bench import BenchError, spice_number


def growing_sine(sigma, frequency, start=1e-3, cycles=60, points=400):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, start * np.exp(sigma * time) * np.sin(2 * math.pi * frequency * time)


# BENCH AGAINST THE ANALYSIS

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    data = example.simulate(tmp_path_factory.mktemp("worked_example"))
    return dict(example.figures(data, example.deck_parameters()))


def test_small_signal_phase_matches_the_analysis(bench):
    assert abs(bench["small_signal_f_error_pct"]) <= example.FREQUENCY_TOLERANCE_PCT
    assert abs(bench["small_signal_sigma_error_pct"]) <= example.GROWTH_TOLERANCE_PCT
    assert bench["small_signal_cycles"] >= 10


def test_settled_oscillation_is_reported(bench):
    assert bench["settled_settled"] == 1
    # the clamps hold each gain node near 2.2 V, inside the 2.5 V supplies of the example
    for name in ("v01", "v02"):
        assert 2.0 < bench["settled_%s_amplitude_v" % name] < 2.5
    assert bench["settled_against_recomputed_pct"] == pytest.approx(
        100 * (bench["settled_frequency_hz"] / 318.3e3 - 1))
    assert bench["published_hz"] == 318.47e3 and bench["published_simulated_hz"] == 300e3


def test_formula_gives_the_recomputed_reference(bench):
    assert bench["formula_f_hz"] == pytest.approx(example.RECOMPUTED_HZ, rel=1e-4)


# SMALL-SIGNAL FIT

@pytest.mark.parametrize("sigma", [3.1e4, 1.2e4])
def test_fit_recovers_growth_and_frequency(sigma):
    time, values = growing_sine(sigma, 322e3, start=2e-3, cycles=120)
    growth, frequency, cycles = example.small_signal(time, values)
    assert growth == pytest.approx(sigma, rel=1e-3)
    assert frequency == pytest.approx(322e3, rel=1e-5)
    assert cycles >= 5


def test_decaying_signal_never_enters_the_band():
    time, values = growing_sine(-3e4, 322e3, start=5e-3)
    with pytest.raises(BenchError, match="never reaches"):
        example.small_signal(time, values)


def test_signal_that_stays_small_fails():
    time, values = growing_sine(1e3, 322e3, start=20e-3)
    with pytest.raises(BenchError, match="never grows past"):
        example.small_signal(time, values)


def test_too_few_cycles_in_the_band_fail():
    time, values = growing_sine(3e5, 322e3, start=5e-3, cycles=40)
    with pytest.raises(BenchError, match="whole cycles"):
        example.small_signal(time, values)


# VERDICT LIMITS

def figures(f_error=0.0, sigma_error=0.0, settled=1):
    return [("small_signal_f_error_pct", f_error), ("small_signal_sigma_error_pct", sigma_error),
            ("settled_settled", settled)]


@pytest.mark.parametrize("f_error, sigma_error, settled, problems", [
    (0.499, 0.0, 1, 0), (-0.499, 0.0, 1, 0),
    (0.501, 0.0, 1, 1), (-0.501, 0.0, 1, 1),
    (0.0, 2.99, 1, 0), (0.0, -3.01, 1, 1),
    (0.0, 0.0, 0, 1),
    (0.6, -3.5, 0, 3),
    (math.nan, 0.0, 1, 1),
])
def test_verdict_limits(f_error, sigma_error, settled, problems):
    assert len(example.verdict(figures(f_error, sigma_error, settled))) == problems


# DECK PARAMETERS

@pytest.mark.parametrize("word, value", [("10meg", 1e7), ("0.1p", 1e-13), ("5k", 5e3), ("0.1n", 1e-10),
                                         ("100MEG", 1e8), ("2.2", 2.2), ("1e3", 1e3)])
def test_spice_numbers(word, value):
    assert spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["5kk", "abc", "", "1.2.3"])
def test_garbled_spice_numbers_fail(word):
    with pytest.raises(BenchError):
        spice_number(word)


def test_deck_parameters_are_those_of_section_3_5():
    parameters = example.deck_parameters()
    assert parameters["c"] == pytest.approx(0.1e-9)
    assert [parameters["r%d" % number] for number in range(1, 7)] == pytest.approx([5e3, 5e3, 5e3, 7e3, 8e3, 5e3])


def test_missing_parameter_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param r0=10meg cp=0.1p rin=50 fp=100meg\n.param c=0.1n r1=5k r2=5k r3=5k r4=7k r5=8k\n")
    with pytest.raises(BenchError, match="r6"):
        example.model(example.deck_parameters(deck))


def test_missing_data_fails(tmp_path):
    with pytest.raises(Exception):
        example.figures(tmp_path / "none.data", example.deck_parameters())
