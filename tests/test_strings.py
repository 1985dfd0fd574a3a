import numpy as np
import pytest

from madstep.measure import inl_between, inl_lsb, settle_time, worst


# LINE BETWEEN GIVEN ENDS

def test_straight_levels():
    levels = 0.35 + 0.008 * np.arange(33)
    assert np.allclose(inl_between(levels, 0.35, 0.606), 0.0, atol=1e-9)


def test_one_level_off():
    levels = 0.35 + 0.008 * np.arange(33)
    levels[12] += 0.004
    levels[20] -= 0.008
    errors = inl_between(levels, 0.35, 0.606)
    assert errors[12] == pytest.approx(0.5, abs=1e-9)
    assert errors[20] == pytest.approx(-1.0, abs=1e-9)
    assert np.allclose(np.delete(errors, [12, 20]), 0.0, atol=1e-9)


def test_straight_but_short_of_the_ends():
    # nine segments where eight belong, the extra one above the last node
    levels = 0.478 + 0.008 * np.arange(9) / 9
    assert np.allclose(inl_lsb(levels), 0.0, atol=1e-9)
    errors = inl_between(levels, 0.478, 0.486)
    assert errors[-1] == pytest.approx(-8 / 9, abs=1e-9)
    assert worst(errors, "abs") == (8, pytest.approx(-8 / 9, abs=1e-9))


@pytest.mark.parametrize("index_a, index_b", [(5, 20), (20, 5)])
def test_worst_error_in_both_orders(index_a, index_b):
    levels = 0.35 + 0.008 * np.arange(33)
    levels[index_a] += 0.0024
    levels[index_b] -= 0.0048
    assert worst(inl_between(levels, 0.35, 0.606), "abs") == (index_b, pytest.approx(-0.6, abs=1e-9))


@pytest.mark.parametrize("levels, first, last", [
    ([], 0.35, 0.606), ([0.35], 0.35, 0.606), ([0.35, np.nan, 0.37], 0.35, 0.37),
    ([[0.35, 0.36], [0.37, 0.38]], 0.35, 0.38), ([0.35, 0.36], 0.35, 0.35),
    ([0.35, 0.36], np.nan, 0.36), ([0.35, 0.36], 0.35, np.inf),
])
def test_bad_levels(levels, first, last):
    with pytest.raises(ValueError):
        inl_between(levels, first, last)


# SETTLING

def exponential(start=100e-9, tau=20e-9, first=0.0, final=1.0, t_end=1e-6):
    t = np.linspace(0, t_end, 100001)
    v = np.where(t < start, first, final + (first - final) * np.exp(-(t - start) / tau))
    return t, v


# KNOWN ANSWERS

@pytest.mark.parametrize("first, final", [(0.0, 1.0), (1.0, 0.0)])
def test_exponential(first, final):
    t, v = exponential(first=first, final=final)
    expected = 20e-9 * np.log(1 / 1e-3)
    assert settle_time(t, v, 100e-9, final, 1e-3) == pytest.approx(expected, rel=1e-4)


def test_time_constant_doubled():
    t, v = exponential(tau=40e-9)
    assert settle_time(t, v, 100e-9, 1.0, 1e-3) == pytest.approx(2 * 20e-9 * np.log(1e3), rel=1e-4)


def test_overshoot_exit_from_above():
    t = np.linspace(0, 100, 10001)
    v = np.interp(t, [0, 5, 10, 20, 100], [0.0, 0.0, 1.01, 1.0, 1.0])
    assert settle_time(t, v, 5, 1.0, 0.002) == pytest.approx(13.0, abs=1e-9)


def test_inside_from_the_start():
    t = np.linspace(0, 1, 101)
    assert settle_time(t, np.full(t.size, 0.5), 0.2, 0.5004, 1e-3) == 0.0


# LAST EXIT, NOT THE LARGEST

@pytest.mark.parametrize("early, late", [(0.05, 0.003), (0.003, 0.05)])
def test_last_of_two_excursions(early, late):
    t = np.linspace(0, 100, 10001)
    v = np.interp(t, [0, 10, 20, 30, 40, 50, 60, 100],
                  [1.0, 1.0, 1.0 + early, 1.0, 1.0, 1.0 - late, 1.0, 1.0])
    band = 0.002
    exit_time = 50 + 10 * (late - band) / late
    assert settle_time(t, v, 0, 1.0, band) == pytest.approx(exit_time, abs=1e-9)


# REFUSED INPUT

def test_not_settled_at_the_end():
    t, v = exponential(tau=400e-9)
    with pytest.raises(ValueError, match="end of the record"):
        settle_time(t, v, 100e-9, 1.0, 1e-3)


@pytest.mark.parametrize("start, final, band", [
    (-1e-9, 1.0, 1e-3), (1e-6, 1.0, 1e-3), (2e-6, 1.0, 1e-3),
    (100e-9, 1.0, 0.0), (100e-9, 1.0, -1e-3), (100e-9, np.nan, 1e-3),
])
def test_bad_arguments(start, final, band):
    t, v = exponential()
    with pytest.raises(ValueError):
        settle_time(t, v, start, final, band)


def test_garbled_record():
    t, v = exponential()
    with pytest.raises(ValueError):
        settle_time(t, np.where(t > 500e-9, np.nan, v), 100e-9, 1.0, 1e-3)
    with pytest.raises(ValueError):
        settle_time(t[::-1], v, 100e-9, 1.0, 1e-3)
    with pytest.raises(ValueError):
        settle_time(t[:-1], v, 100e-9, 1.0, 1e-3)
    with pytest.raises(ValueError):
        settle_time([], [], 0.0, 1.0, 1e-3)
