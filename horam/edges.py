# Edges of sampled waveforms

import numpy as np

DIRECTIONS = ("rise", "fall", "both")


def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, interpolated between samples.

    A sample exactly at the level counts as above it, so a waveform that
    touches the level from below and turns back gives a rise and a fall.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {', '.join(DIRECTIONS)}, not '{direction}'")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level

    # segments whose ends lie on either side
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        chosen = rising
    elif direction == "fall":
        chosen = falling
    else:
        chosen = rising | falling

    index = np.flatnonzero(chosen)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def value_at(t, v, time):
    """Value of v at time, interpolated between samples."""
    if time < t[0] or time > t[-1]:
        raise ValueError(f"time {time:g} s is outside the data, {t[0]:g} s to {t[-1]:g} s")
    return float(np.interp(time, t, v))


def window(t, v, start, stop):
    """Samples of v inside [start, stop], with interpolated end points."""
    first = np.searchsorted(t, start, side="right")
    last = np.searchsorted(t, stop, side="left")
    times = np.concatenate(([start], t[first:last], [stop]))
    values = np.concatenate(([value_at(t, v, start)], v[first:last], [value_at(t, v, stop)]))
    return times, values


def settle_time(t, v, low, high, start, stop):
    """Last time in [start, stop] at which v enters [low, high] and stays there up to stop.

    Returns start when v is in the band throughout, and None when v is
    outside the band at stop.
    """
    if stop < start:
        raise ValueError(f"stop {stop:g} s is before start {start:g} s")
    times, values = window(np.asarray(t, dtype=float), np.asarray(v, dtype=float), start, stop)
    inside = (values >= low) & (values <= high)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return start

    # interpolate the entry across the bound that the last outside sample lies beyond
    last = outside[-1]
    bound = low if values[last] < low else high
    fraction = (bound - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))
