import numpy as np

DIRECTIONS = ("rise", "fall", "both")


def _vector(values, label):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{label} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{label} holds NaN or infinity")
    return values


def _pair(x, y, x_label, y_label):
    x = _vector(x, x_label)
    y = _vector(y, y_label)
    if x.shape != y.shape:
        raise ValueError(f"{x_label} has {x.size} points but {y_label} has {y.size}")
    return x, y


def _time_axis(t, y):
    t, y = _pair(t, y, "t", "y")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    return t, y


# DAC LINEARITY

def _lsb(levels):
    levels = _vector(levels, "levels")
    if levels.size < 2:
        raise ValueError("need at least two levels")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise ValueError("first and last levels are equal, so the LSB is zero")
    return levels, lsb


def dnl_lsb(levels):
    """DNL of each step (code k to k+1) in LSB, the LSB being the end-point average step."""
    levels, lsb = _lsb(levels)
    return np.diff(levels) / lsb - 1.0


def inl_lsb(levels):
    """INL of each code in LSB against the line through the first and last levels."""
    levels, lsb = _lsb(levels)
    line = levels[0] + lsb * np.arange(levels.size)
    return (levels - line) / lsb


def inl_between(levels, first, last):
    """Error of each level in steps against the line from first (level 0) to last (the final level).

    The step is (last - first) / (number of levels - 1). Unlike inl_lsb, the ends
    are given, so a level set that is straight but short of the ends still shows.
    """
    levels = _vector(levels, "levels")
    if levels.size < 2:
        raise ValueError("need at least two levels")
    if not (np.isfinite(first) and np.isfinite(last)):
        raise ValueError(f"ends {first} and {last} must be finite")
    step = (last - first) / (levels.size - 1)
    if step == 0:
        raise ValueError("first and last are equal, so the step is zero")
    line = first + step * np.arange(levels.size)
    return (levels - line) / step


def worst(values, mode):
    """(index, value) of the largest ('max'), smallest ('min') or largest-magnitude ('abs') value.

    For 'abs' the value keeps its sign. Ties go to the first index.
    """
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("worst of an empty list")
    if np.any(np.isnan(values)):
        raise ValueError("worst of a list holding NaN")
    if mode == "max":
        index = int(np.argmax(values))
    elif mode == "min":
        index = int(np.argmin(values))
    elif mode == "abs":
        index = int(np.argmax(np.abs(values)))
    else:
        raise ValueError(f"mode must be 'max', 'min' or 'abs', not {mode!r}")
    return index, float(values[index])


# CROSSINGS

def _crossings(x, y, level, direction):
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    above = y >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        hits = rising
    elif direction == "fall":
        hits = falling
    else:
        hits = rising | falling
    i = np.nonzero(hits)[0]
    fraction = (level - y[i]) / (y[i + 1] - y[i])
    return x[i] + fraction * (x[i + 1] - x[i]), rising[i]


def crossings(t, y, level, direction="both"):
    """Linearly interpolated times at which y crosses level.

    A rise goes from below level to at or above it, a fall the other way.
    """
    t, y = _time_axis(t, y)
    times, _ = _crossings(t, y, level, direction)
    return times


def trip_point(x, y, level, direction="both"):
    """The swept x at which y first crosses level, in sweep order (x may run either way)."""
    x, y = _pair(x, y, "x", "y")
    points, _ = _crossings(x, y, level, direction)
    if points.size == 0:
        raise ValueError(f"y never crosses {level} ({direction}) over the sweep "
                         f"(y from {y.min():.6g} to {y.max():.6g})")
    return float(points[0])


def _window(t, t_from, t_to):
    start = t[0] if t_from is None else t_from
    stop = t[-1] if t_to is None else t_to
    if stop <= start:
        raise ValueError(f"empty window from {start} to {stop}")
    return start, stop


# DELAY

def delay(t, v_in, threshold, v_out, out_level, edge, t_from=None, t_to=None):
    """Time from the first crossing of threshold by v_in in the direction edge
    ('rise' or 'fall') within the window, to the next crossing of out_level by
    v_out in the same direction, also within the window.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v_in = _time_axis(t, v_in)
    _, v_out = _pair(t, v_out, "t", "v_out")
    start, stop = _window(t, t_from, t_to)

    inputs = crossings(t, v_in, threshold, edge)
    inputs = inputs[(inputs >= start) & (inputs <= stop)]
    if inputs.size == 0:
        raise ValueError(f"input does not {edge} through {threshold} between {start:.6g} and {stop:.6g} s")
    t_in = inputs[0]

    outputs = crossings(t, v_out, out_level, edge)
    outputs = outputs[(outputs >= t_in) & (outputs <= stop)]
    if outputs.size == 0:
        raise ValueError(f"output does not {edge} through {out_level} between {t_in:.6g} and {stop:.6g} s")
    return float(outputs[0] - t_in)


# PULSES

def pulses(t, v_out, level, t_from=None, t_to=None):
    """Output pulses within the window as (rise_time, fall_time) pairs.

    A pulse is the time v_out spends at or above level. A pulse that is already
    high at t_from has None as its rise time, and one still high at t_to has
    None as its fall time, so a cut pulse is never taken for a short one.
    """
    t, v_out = _time_axis(t, v_out)
    start, stop = _window(t, t_from, t_to)
    times, rising = _crossings(t, v_out, level, "both")
    inside = (times >= start) & (times <= stop)
    times, rising = times[inside], rising[inside]

    high = np.interp(start, t, v_out) >= level
    found = []
    rise = None
    for time, is_rise in zip(times, rising):
        if is_rise:
            rise = float(time)
            high = True
        elif high:
            found.append((rise, float(time)))
            rise = None
            high = False
    if high:
        found.append((rise, None))
    return found


def tot_widths(t, v_out, level, t_from=None, t_to=None):
    """Widths (fall less rise) of the pulses in the window.

    Raises if a pulse is cut by the window or if a width is not positive.
    """
    widths = []
    for rise, fall in pulses(t, v_out, level, t_from, t_to):
        if rise is None or fall is None:
            raise ValueError(f"pulse cut by the window (rise {rise}, fall {fall})")
        width = fall - rise
        if not width > 0:
            raise ValueError(f"pulse width {width} s is not positive (rise {rise}, fall {fall})")
        widths.append(width)
    return np.array(widths)


# SETTLING

def settle_time(t, v, start, final, band):
    """Time from start until v last leaves final +- band, after which it stays inside.

    The exit is interpolated on the band edge. A record that ends outside the
    band has not settled, which is an error rather than a long time.
    """
    t, v = _time_axis(t, v)
    if not band > 0:
        raise ValueError(f"band must be positive, not {band}")
    if not np.isfinite(final):
        raise ValueError(f"final value {final} is not finite")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:.6g} s lies outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")

    after = t >= start
    t, v = t[after], v[after]
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise ValueError(f"v is {v[-1] - final:.6g} from {final:.6g} at the end of the record, "
                         f"outside the band of {band:.6g}")
    if not outside.any():
        return 0.0

    i = int(np.nonzero(outside)[0][-1])
    edge = final + band if v[i] > final else final - band
    fraction = (edge - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + fraction * (t[i + 1] - t[i]) - start)


# SUPPLY REJECTION

def input_referred(frequency, ripple, signal, at):
    """|ripple / signal| at each frequency in at, interpolated on log-log axes.

    ripple and signal are complex responses at one node to a unit ripple source
    and to a unit input, so the ratio is the input that the ripple stands for.
    """
    frequency = _vector(np.real(frequency), "frequency")
    ripple = np.asarray(ripple, dtype=complex)
    signal = np.asarray(signal, dtype=complex)
    if ripple.shape != frequency.shape or signal.shape != frequency.shape:
        raise ValueError(f"frequency has {frequency.size} points, ripple {ripple.size}, signal {signal.size}")
    if not (np.all(np.isfinite(ripple)) and np.all(np.isfinite(signal))):
        raise ValueError("ripple or signal holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rise")
    if np.any(signal == 0):
        raise ValueError("signal response is zero at some frequency")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise ValueError(f"{at} lies outside the sweep ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    ratio = np.abs(ripple / signal)
    if np.any(ratio == 0):
        raise ValueError("ripple response is zero at some frequency")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(ratio)))
