"""Edges of sampled waveforms on ramps and a sine."""

import numpy as np
import pytest

from horam.edges import crossings, settle_time, value_at


def ramp():
    """0 V at 0 s up to 1 V at 1 s, down to 0 V at 3 s, sampled every 0.1 s."""
    t = np.linspace(0, 3, 31)
    return t, np.interp(t, [0, 1, 3], [0, 1, 0])


def test_ramp_crossings_by_direction():
    t, v = ramp()
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.5])
    assert crossings(t, v, 0.25, "both") == pytest.approx([0.25, 2.5])


def test_crossing_between_samples_is_interpolated():
    t = np.array([0.0, 1.0])
    assert crossings(t, np.array([0.0, 4.0]), 1.0, "rise") == pytest.approx([0.25])
    assert crossings(t, np.array([4.0, 0.0]), 1.0, "fall") == pytest.approx([0.75])
    assert crossings(t, np.array([4.0, 0.0]), 1.0, "rise").size == 0


def test_sine_crossings():
    # 3 Hz sine over 1 s: rises through 0.5 at 1/36 s, falls at 5/36 s, every 1/3 s
    t = np.linspace(0, 1, 20001)
    v = np.sin(2 * np.pi * 3 * t)
    period = 1 / 3
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx(np.arange(3) * period + 1 / 36, abs=1e-6)
    assert falls == pytest.approx(np.arange(3) * period + 5 / 36, abs=1e-6)
    assert crossings(t, v, -0.5, "both") == pytest.approx(
        np.sort(np.concatenate([np.arange(3) * period + 7 / 36, np.arange(3) * period + 11 / 36])), abs=1e-6)


def test_unknown_direction_fails():
    t, v = ramp()
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")


def test_value_at():
    t, v = ramp()
    assert value_at(t, v, 0.55) == pytest.approx(0.55)
    assert value_at(t, v, 2.0) == pytest.approx(0.5)
    assert value_at(np.array([0.0, 2.0]), np.array([1.0, 3.0]), 0.5) == pytest.approx(1.5)


def test_value_outside_data_fails():
    t, v = ramp()
    with pytest.raises(ValueError):
        value_at(t, v, 3.5)


def test_settle_rising_into_band():
    # 0 to 1 V over 1 s, the band [0.9, 1.1] is entered at 0.9 s
    t, v = ramp()
    assert settle_time(t, v, 0.9, 1.1, 0.0, 1.0) == pytest.approx(0.9)


def test_settle_falling_into_band():
    # from 1 V at 1 s down to 0 V at 3 s, the band [-1, 0.1] is entered at 2.8 s
    t, v = ramp()
    assert settle_time(t, v, -1, 0.1, 1.0, 3.0) == pytest.approx(2.8)


def test_settle_is_the_last_entry():
    # enters [0.4, 0.6] at 0.4 s, leaves at 0.6 s, enters again at 2.8 s on the way down
    t = np.linspace(0, 3, 301)
    v = np.interp(t, [0, 1, 2, 3], [0, 1, 1, 0.5])
    assert settle_time(t, v, 0.4, 0.6, 0.0, 3.0) == pytest.approx(2.8)


def test_settle_in_band_throughout_gives_start():
    t, v = ramp()
    assert settle_time(t, v, 0.0, 1.0, 0.35, 2.0) == pytest.approx(0.35)


def test_settle_outside_band_at_stop_gives_none():
    t, v = ramp()
    assert settle_time(t, v, 0.9, 1.1, 0.0, 0.8) is None
    assert settle_time(t, v, -1, 0.1, 0.0, 2.0) is None


def test_settle_window_ends_between_samples():
    # the band [0.9, 1.1] is entered at 0.9 s, the window ends at 0.95 s
    t = np.array([0.0, 2.0])
    v = np.array([0.0, 2.0])
    assert settle_time(t, v, 0.9, 1.1, 0.5, 0.95) == pytest.approx(0.9)
    assert settle_time(t, v, 0.9, 1.1, 0.5, 1.2) is None
