import numpy as np
import pytest

from madstep import shaper
from madstep.measure import (crossings, delay, dnl_lsb, inl_lsb, input_referred, pulses, tot_widths,
                             trip_point, worst)

# DNL AND INL

def staircase(steps_mv, first=0.35):
    return first + np.concatenate([[0.0], np.cumsum(steps_mv)]) * 1e-3


def test_known_dnl():
    rng = np.random.default_rng(7)
    pattern = rng.uniform(-0.3, 0.3, 255)
    pattern -= pattern.mean()
    levels = staircase(1.0 + pattern)
    assert np.allclose(dnl_lsb(levels), pattern, atol=1e-9)
    assert np.allclose(inl_lsb(levels)[1:], np.cumsum(pattern), atol=1e-9)
    assert inl_lsb(levels)[0] == 0 and abs(inl_lsb(levels)[-1]) < 1e-9


def test_doubled_step_shows_as_one_lsb():
    steps = np.ones(255)
    steps[100] = 2.0
    dnl = dnl_lsb(staircase(steps))
    assert dnl.shape == (255,)
    assert dnl[100] == pytest.approx(1.0, abs=0.02)
    assert np.all(np.abs(np.delete(dnl, 100)) < 0.02)
    assert worst(dnl, "abs")[0] == 100
    assert worst(dnl, "abs")[1] == pytest.approx(1.0, abs=0.02)


def test_missing_step_shows_as_minus_one_lsb():
    steps = np.ones(255)
    steps[31] = 0.0
    index, value = worst(dnl_lsb(staircase(steps)), "abs")
    assert index == 31
    assert value == pytest.approx(-1.0, abs=0.02)


def test_inl_of_a_bow():
    codes = np.arange(256)
    bow = 0.5 * np.sin(np.pi * codes / 255)
    levels = 0.35 + (codes + bow) * 1e-3
    assert np.allclose(inl_lsb(levels), bow, atol=1e-9)


@pytest.mark.parametrize("levels", [[], [0.35], [0.35, 0.35, 0.35], [0.35, np.nan, 0.37]])
def test_bad_staircase(levels):
    with pytest.raises(ValueError):
        dnl_lsb(levels)
    with pytest.raises(ValueError):
        inl_lsb(levels)


# WORST OF

@pytest.mark.parametrize("values, mode, expected", [
    ([1, -3], "abs", (1, -3.0)),
    ([-3, 1], "abs", (0, -3.0)),
    ([3, -1], "abs", (0, 3.0)),
    ([-1, 3], "abs", (1, 3.0)),
    ([1, -3], "max", (0, 1.0)),
    ([-3, 1], "max", (1, 1.0)),
    ([1, -3], "min", (1, -3.0)),
    ([-3, 1], "min", (0, -3.0)),
    ([0.2, 0.7, 0.4], "max", (1, 0.7)),
    ([0.2, -0.7, 0.4], "min", (1, -0.7)),
])
def test_worst(values, mode, expected):
    assert worst(values, mode) == expected


@pytest.mark.parametrize("values, mode", [([], "abs"), ([1.0, np.nan], "max"), ([1.0], "mean")])
def test_worst_refuses(values, mode):
    with pytest.raises(ValueError):
        worst(values, mode)


# CROSSINGS AND TRIP POINT

def test_crossings_of_a_triangle():
    t = np.linspace(0, 4e-9, 401)
    y = np.interp(t, [0, 1e-9, 3e-9, 4e-9], [0.0, 1.0, -1.0, 0.0])
    assert np.allclose(crossings(t, y, 0.5, "rise"), [0.5e-9], atol=1e-15)
    assert np.allclose(crossings(t, y, 0.5, "fall"), [1.5e-9], atol=1e-15)
    assert np.allclose(crossings(t, y, -0.25, "both"), [2.25e-9, 3.75e-9], atol=1e-15)
    assert crossings(t, y, 2.0, "both").size == 0


def test_crossings_refuse_bad_input():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 2], 0.5, "up")


@pytest.mark.parametrize("order", [1, -1])
def test_trip_point(order):
    x = np.linspace(0.45, 0.51, 601)[::order]
    trip = 0.4783
    y = 0.9 + 0.9 * np.tanh((x - trip) / 2e-3)
    assert trip_point(x, y, 0.9) == pytest.approx(trip, abs=1e-6)
    direction = "rise" if order == 1 else "fall"
    assert trip_point(x, y, 0.9, direction) == pytest.approx(trip, abs=1e-6)
    with pytest.raises(ValueError):
        trip_point(x, y, 0.9, "fall" if order == 1 else "rise")


def test_trip_point_never_reached():
    x = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="never"):
        trip_point(x, 0.2 * x, 0.9)


# DELAY

def comparator_run(lag=2.5e-9):
    """Input steps up at 10 ns and down at 60 ns, the output follows after lag."""
    t = np.arange(0, 100e-9, 10e-12)
    v_in = np.interp(t, [0, 10e-9, 10.2e-9, 60e-9, 60.2e-9, 100e-9],
                     [0.355, 0.355, 0.395, 0.395, 0.355, 0.355])
    v_out = np.interp(t, [0, 10.1e-9 + lag - 0.1e-9, 10.1e-9 + lag + 0.1e-9,
                          60.1e-9 + 2 * lag - 0.1e-9, 60.1e-9 + 2 * lag + 0.1e-9, 100e-9],
                      [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return t, v_in, v_out


def test_delay_both_edges():
    t, v_in, v_out = comparator_run()
    assert delay(t, v_in, 0.375, v_out, 0.9, "rise") == pytest.approx(2.5e-9, abs=1e-12)
    assert delay(t, v_in, 0.375, v_out, 0.9, "fall", 40e-9, 100e-9) == pytest.approx(5e-9, abs=1e-12)


def test_delay_window():
    t, v_in, v_out = comparator_run()
    assert delay(t, v_in, 0.375, v_out, 0.9, "fall") == pytest.approx(5e-9, abs=1e-12)
    with pytest.raises(ValueError, match="input"):
        delay(t, v_in, 0.375, v_out, 0.9, "rise", 20e-9, 100e-9)
    with pytest.raises(ValueError, match="output"):
        delay(t, v_in, 0.375, v_out, 0.9, "rise", 0, 11e-9)


def test_delay_needs_the_output_edge():
    t, v_in, v_out = comparator_run()
    with pytest.raises(ValueError, match="output"):
        delay(t, v_in, 0.375, np.zeros_like(t), 0.9, "rise")
    with pytest.raises(ValueError, match="input"):
        delay(t, v_in, 0.5, v_out, 0.9, "rise")
    with pytest.raises(ValueError):
        delay(t, v_in, 0.375, v_out, 0.9, "both")


def test_delay_ignores_an_earlier_output_edge():
    t, v_in, v_out = comparator_run(lag=2.5e-9)
    v_in = np.where((t > 25e-9) & (t < 30e-9), 0.355, v_in)
    assert crossings(t, v_in, 0.375, "rise").size == 2
    with pytest.raises(ValueError, match="output"):
        delay(t, v_in, 0.375, v_out, 0.9, "rise", 20e-9, 62e-9)


def test_delay_takes_the_next_output_edge():
    t = np.arange(0, 100e-9, 10e-12)
    v_in = np.interp(t, [0, 10e-9, 10.2e-9, 30e-9, 30.2e-9, 50e-9, 50.2e-9, 100e-9],
                     [0.355, 0.355, 0.395, 0.395, 0.355, 0.355, 0.395, 0.395])
    v_out = np.interp(t, [0, 12.5e-9, 12.7e-9, 33.5e-9, 33.7e-9, 54.5e-9, 54.7e-9, 100e-9],
                      [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert delay(t, v_in, 0.375, v_out, 0.9, "rise") == pytest.approx(2.5e-9, abs=1e-12)
    assert delay(t, v_in, 0.375, v_out, 0.9, "rise", 40e-9, 100e-9) == pytest.approx(4.5e-9, abs=1e-12)
    assert delay(t, v_in, 0.375, v_out, 0.9, "fall") == pytest.approx(3.5e-9, abs=1e-12)


def test_delay_of_an_inverted_output_is_not_taken():
    t, v_in, v_out = comparator_run()
    with pytest.raises(ValueError, match="output"):
        delay(t, v_in, 0.375, 1.8 - v_out, 0.9, "rise", 0, 62e-9)
    assert delay(t, v_in, 0.375, 1.8 - v_out, 0.9, "rise") == pytest.approx(55e-9, abs=1e-12)


# PULSES AND TOT

def output_pulse(rise=100e-9, fall=120e-9, t_end=300e-9, edge=0.2e-9):
    t = np.arange(0, t_end, 10e-12)
    v = np.interp(t, [0, rise - edge, rise + edge, fall - edge, fall + edge, t_end],
                  [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return t, v


def test_known_tot():
    t, v = output_pulse()
    assert pulses(t, v, 0.9) == [pytest.approx((100e-9, 120e-9), abs=1e-13)]
    widths = tot_widths(t, v, 0.9)
    assert widths.shape == (1,)
    assert widths[0] == pytest.approx(20e-9, abs=1e-12)


def test_two_pulses():
    t, first = output_pulse(100e-9, 120e-9)
    _, second = output_pulse(200e-9, 213e-9)
    widths = tot_widths(t, first + second, 0.9)
    assert np.allclose(widths, [20e-9, 13e-9], atol=1e-12)
    assert np.allclose(tot_widths(t, first + second, 0.9, 150e-9, 300e-9), [13e-9], atol=1e-12)
    assert tot_widths(t, first + second, 0.9, 250e-9, 300e-9).size == 0


def test_swapped_edges_are_caught():
    t, v = output_pulse()
    inverted = 1.8 - v
    found = pulses(t, inverted, 0.9)
    assert found[0][0] is None and found[-1][1] is None
    with pytest.raises(ValueError, match="cut"):
        tot_widths(t, inverted, 0.9)


def test_cut_pulses_are_distinct():
    t, v = output_pulse()
    assert pulses(t, v, 0.9, 110e-9, 300e-9) == [(None, pytest.approx(120e-9, abs=1e-13))]
    assert pulses(t, v, 0.9, 0, 110e-9) == [(pytest.approx(100e-9, abs=1e-13), None)]
    assert pulses(t, v, 0.9, 105e-9, 115e-9) == [(None, None)]
    for window in ((110e-9, 300e-9), (0, 110e-9), (105e-9, 115e-9)):
        with pytest.raises(ValueError, match="cut"):
            tot_widths(t, v, 0.9, *window)


def test_tot_of_the_shaper_pulse():
    step = 1e-12
    t = np.arange(0, 400e-9, step)
    level = 0.35 + 25e-3
    widths = {}
    for charge in (5, 50):
        v = 0.35 + shaper.response(charge, t - 100e-9)
        above = np.nonzero(v >= level)[0]
        widths[charge] = tot_widths(t, v, level)[0]
        assert widths[charge] == pytest.approx((above[-1] - above[0]) * step, abs=2 * step)
    assert widths[50] - widths[5] > 6e-9


# SUPPLY REJECTION

def first_order(frequency, gain, corner):
    return gain / (1 + 1j * frequency / corner)


def test_input_referred_ratio_of_known_responses():
    frequency = np.logspace(5, 8, 61)
    signal = first_order(frequency, 200.0, 20e6)
    ripple = first_order(frequency, 20.0, 2e6)
    at = np.array([1e6, 1e7, 5e7])
    expected = np.abs(first_order(at, 20.0, 2e6) / first_order(at, 200.0, 20e6))
    assert np.allclose(input_referred(frequency, ripple, signal, at), expected, rtol=2e-3)


def test_input_referred_catches_swapped_sources():
    frequency = np.logspace(5, 8, 61)
    signal = np.full(frequency.size, 100.0 + 0j)
    ripple = np.full(frequency.size, 50.0 + 0j)
    assert input_referred(frequency, ripple, signal, [1e7])[0] == pytest.approx(0.5)
    assert input_referred(frequency, signal, ripple, [1e7])[0] == pytest.approx(2.0)


@pytest.mark.parametrize("at", [5e4, 2e8])
def test_input_referred_refuses_outside_the_sweep(at):
    frequency = np.logspace(5, 8, 61)
    with pytest.raises(ValueError, match="outside"):
        input_referred(frequency, np.ones(61), np.ones(61), [at])


def test_input_referred_refuses_bad_input():
    frequency = np.logspace(5, 8, 61)
    with pytest.raises(ValueError):
        input_referred(frequency, np.ones(60), np.ones(61), [1e6])
    with pytest.raises(ValueError, match="zero"):
        input_referred(frequency, np.ones(61), np.zeros(61), [1e6])
    with pytest.raises(ValueError, match="NaN"):
        input_referred(frequency, np.full(61, np.nan), np.ones(61), [1e6])
    with pytest.raises(ValueError, match="rise"):
        input_referred(frequency[::-1], np.ones(61), np.ones(61), [1e6])
