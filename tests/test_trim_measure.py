"""Trim and offset measurement checks"""

import math

import pytest

from benches.offset import code_from_levels, parse_levels
from benches.trim import (BenchError, bisect_trips, code_bits, parse_decisions, predict_trips,
                          search_all_codes, span_figure, trim_figures)


def linear_trips(step, centre=0.0):
    return [centre + step * (code - 31.5) for code in range(64)]


def comparator(trips, calls=None):
    """A decision function for known trip points, true above the trip point."""
    def decide(points):
        if calls is not None:
            calls.append(len(points))
        return [value > trips[key] for key, value in points]
    return decide


# span and largest step

def test_figures_of_a_linear_trim():
    print("checking span and step of a 1.1 mV linear trim")
    span, step = trim_figures(linear_trips(1.1))
    assert span == pytest.approx(31.5 * 1.1)
    assert step == pytest.approx(1.1)


def test_figures_catch_a_doubled_step_and_a_reversed_sign():
    print("checking that a doubled step and a reversed trim are seen")
    span, step = trim_figures(linear_trips(2.2))
    assert span == pytest.approx(69.3) and step == pytest.approx(2.2)
    span, step = trim_figures(linear_trips(-1.1))
    assert span == pytest.approx(-34.65)
    assert step == pytest.approx(1.1)


def test_span_takes_the_smaller_reach_in_both_orders():
    print("checking the smaller reach from the centre, each side short in turn")
    trips = linear_trips(1.0)
    trips[0] = -20.0
    assert trim_figures(trips)[0] == pytest.approx(20.0)
    trips = linear_trips(1.0)
    trips[63] = 25.0
    assert trim_figures(trips)[0] == pytest.approx(25.0)


def test_largest_step_wherever_it_is():
    print("checking the largest step, rising and falling, early and late")
    trips = linear_trips(1.0)
    trips[16:] = [value - 7.0 for value in trips[16:]]
    assert trim_figures(trips)[1] == pytest.approx(6.0)
    trips = linear_trips(1.0)
    trips[60:] = [value + 2.5 for value in trips[60:]]
    assert trim_figures(trips)[1] == pytest.approx(3.5)


def test_centre_is_midway_between_codes_31_and_32():
    print("checking the centre of an offset trim")
    span, _ = trim_figures(linear_trips(1.0, centre=5.0))
    assert span == pytest.approx(31.5)


@pytest.mark.parametrize("trips", [linear_trips(1.0)[:63], linear_trips(1.0) + [40.0],
                                   linear_trips(1.0)[:40] + [math.nan] + linear_trips(1.0)[41:],
                                   linear_trips(1.0)[:10] + ["3.0"] + linear_trips(1.0)[11:], []])
def test_figures_refuse_a_short_or_garbled_list(trips):
    print("checking that a wrong trip list fails")
    with pytest.raises(ValueError):
        trim_figures(trips)


# span from four codes

def four_codes(trips):
    return {code: trips[code] for code in (0, 31, 32, 63)}


def test_span_from_four_codes_matches_the_whole_list():
    print("checking the span from codes 0, 31, 32 and 63")
    for trips in (linear_trips(1.1), linear_trips(2.2, centre=4.0), linear_trips(-1.1)):
        assert span_figure(four_codes(trips)) == pytest.approx(trim_figures(trips)[0])


def test_span_from_four_codes_takes_the_smaller_reach_in_both_orders():
    print("checking the smaller reach of four codes, each side short in turn")
    trips = four_codes(linear_trips(1.0))
    trips[0] = -20.0
    assert span_figure(trips) == pytest.approx(20.0)
    trips = four_codes(linear_trips(1.0))
    trips[63] = 25.0
    assert span_figure(trips) == pytest.approx(25.0)


@pytest.mark.parametrize("missing", [0, 31, 32, 63])
def test_span_from_four_codes_refuses_a_missing_or_garbled_code(missing):
    print(f"checking that a span without code {missing} fails")
    trips = four_codes(linear_trips(1.0))
    del trips[missing]
    with pytest.raises(ValueError):
        span_figure(trips)
    trips[missing] = math.nan
    with pytest.raises(ValueError):
        span_figure(trips)


# bisection

def test_bisection_finds_known_trip_points():
    print("bisecting three known trip points at once")
    trips = {"a": 0.0123, "b": -0.0301, "c": 0.0}
    found, outside = bisect_trips(comparator(trips), {key: (-0.1, 0.1) for key in trips}, 0.05e-3)
    assert outside == []
    for key, value in trips.items():
        assert found[key] == pytest.approx(value, abs=0.05e-3)


def test_bisection_sign_follows_the_decision():
    print("checking that a comparator calling the other side moves the result")
    trips = {"a": 0.02}
    found, _ = bisect_trips(comparator(trips), {"a": (-0.1, 0.1)}, 0.05e-3)
    assert found["a"] > 0.0199
    found, _ = bisect_trips(comparator({"a": -0.02}), {"a": (-0.1, 0.1)}, 0.05e-3)
    assert found["a"] < -0.0199


def test_bisection_reports_a_trip_point_beyond_the_bounds_on_either_side():
    print("checking trip points outside the bounds, above and below")
    trips = {"high": 0.2, "low": -0.2, "inside": 0.01}
    found, outside = bisect_trips(comparator(trips), {key: (-0.1, 0.1) for key in trips}, 0.05e-3)
    assert outside == ["high", "low"]
    assert set(found) == {"inside"}


def test_bisection_rejects_bad_bounds_and_short_answers():
    print("checking bad bounds and a decision list of the wrong length")
    with pytest.raises(ValueError):
        bisect_trips(comparator({"a": 0.0}), {"a": (0.1, -0.1)}, 0.05e-3)
    with pytest.raises(ValueError):
        bisect_trips(comparator({"a": 0.0}), {"a": (-0.1, 0.1)}, 0.0)
    with pytest.raises(BenchError):
        bisect_trips(lambda points: [True], {"a": (-0.1, 0.1), "b": (-0.1, 0.1)}, 0.05e-3)


def test_whole_search_recovers_a_trim_with_a_short_bit():
    print("searching all 64 codes of a trim whose bit 4 is half its weight")
    weights = [1.1e-3 * (1 << bit) for bit in range(6)]
    weights[4] /= 2
    trips = [-0.035 + sum(weight for weight, bit in zip(weights, code_bits(code)) if bit) for code in range(64)]
    calls = []
    found = search_all_codes(comparator(dict(enumerate(trips)), calls), 0.1, 1.5e-3, 0.05e-3)
    for code in range(64):
        assert found[code] == pytest.approx(trips[code], abs=0.05e-3)
    assert max(calls) == 57
    print(f"  {len(calls)} runs, {sum(calls)} points")


def test_whole_search_falls_back_for_a_code_far_from_its_prediction():
    print("searching a trim with one code 10 mV off its prediction")
    trips = [1.1e-3 * (code - 31.5) for code in range(64)]
    trips[45] += 0.010
    calls = []
    found = search_all_codes(comparator(dict(enumerate(trips)), calls), 0.1, 1.5e-3, 0.05e-3)
    assert found[45] == pytest.approx(trips[45], abs=0.05e-3)
    assert calls[-1] == 1


def test_prediction_adds_the_bit_weights():
    print("checking the prediction from codes 0 and 2^k")
    measured = {0: -30.0, 1: -29.0, 2: -28.0, 4: -26.0, 8: -22.0, 16: -14.0, 32: 2.0}
    guesses = predict_trips(measured)
    assert guesses[63] == pytest.approx(33.0)
    assert guesses[31] == pytest.approx(1.0)


# parsing

def test_decisions_are_read_in_index_order():
    print("reading decisions printed out of order")
    text = "decision 1 -1.2 1.2\nnoise\ndecision 0 1.19 1.2\ndecision 2 0.0 1.19\n"
    assert parse_decisions(text, 3, 1.2) == [True, False, False]


@pytest.mark.parametrize("text", ["decision 0 1.2 1.2\n", "decision 0 1.2 1.2\ndecision 1 nan 1.2\n", "",
                                  "decision 0 1.2 1.2\ndecision 1 -1.2 0.3\n", "decision 0 1.2\ndecision 1 1.2\n"])
def test_missing_garbled_or_late_decisions_fail(text):
    print("checking that missing, garbled or late decisions fail")
    with pytest.raises((BenchError, ValueError)):
        parse_decisions(text, 2, 1.2)


def test_trim_code_from_pin_levels():
    print("reading trim codes from pin voltages")
    assert code_from_levels([1.2, 0, 0, 0, 1.2, 1.2], 1.2) == 35
    assert code_from_levels([0, 1.08, 1.08, 1.08, 1.08, 1.08], 1.08) == 31
    with pytest.raises(BenchError):
        code_from_levels([1.2, 0.6, 0, 0, 0, 0], 1.2)
    with pytest.raises(ValueError):
        code_from_levels([1.2, 0, 0], 1.2)


def test_final_levels_must_all_be_present():
    print("reading the final pin levels of the search run")
    text = "final t5 1.2\nfinal t4 0.0\nfinal done 1.19\n"
    assert parse_levels(text, ["t5", "done"]) == [1.2, 1.19]
    with pytest.raises(BenchError):
        parse_levels(text, ["t5", "t3"])
