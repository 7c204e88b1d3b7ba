"""Characteriser measurement tests"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import measure  # noqa: E402

VDD = 1.2


def ramp(start, length, rising, stop=1e-9, points=1001):
    """A straight edge from start over length seconds, sampled finely, flat before and after."""
    time = np.linspace(0.0, stop, points)
    fraction = np.clip((time - start) / length, 0.0, 1.0)
    return time, VDD * (fraction if rising else 1.0 - fraction)


# 50 % crossing.

@pytest.mark.parametrize("rising", [True, False])
def test_half_crossing_of_ramp(rising):
    # Start off the sample grid so interpolation is exercised.
    time, value = ramp(0.2037e-9, 0.3e-9, rising)
    found = measure.last_crossing(time, value, 0.5 * VDD, rising)
    assert found == pytest.approx(0.2037e-9 + 0.15e-9, abs=1e-18)


@pytest.mark.parametrize("rising", [True, False])
def test_half_crossing_on_a_sample(rising):
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.5, 1.0]) * VDD
    if not rising:
        value = VDD - value
    assert measure.last_crossing(time, value, 0.5 * VDD, rising) == 1.0


def test_flat_waveform_never_crosses():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.last_crossing(time, np.zeros(11), 0.5 * VDD, True)


def test_edge_just_short_of_half_never_crosses():
    time = np.array([0.0, 1e-10, 2e-10])
    value = np.array([0.0, 0.4999, 0.4999]) * VDD
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.last_crossing(time, value, 0.5 * VDD, True)


def test_wrong_direction_never_crosses():
    time, value = ramp(0.2e-9, 0.3e-9, rising=False)
    with pytest.raises(measure.MeasureError):
        measure.last_crossing(time, value, 0.5 * VDD, rising=True)


def test_edge_without_crossing_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, np.full(11, VDD), VDD, rising=False)


# 20-80 % transition.

@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_ramp(rising):
    time, value = ramp(0.2037e-9, 0.3e-9, rising)
    t50, transition = measure.edge(time, value, VDD, rising)
    assert t50 == pytest.approx(0.3537e-9, abs=1e-18)
    assert transition == pytest.approx(0.6 * 0.3e-9, abs=1e-18)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_without_full_swing_fails(rising):
    # Stop at 79 % of the swing: 50 % is crossed, 80 % is not.
    time, value = ramp(0.2e-9, 0.3e-9, rising)
    value = np.clip(value, 0.21 * VDD, 0.79 * VDD)
    with pytest.raises(measure.MeasureError, match="no full"):
        measure.edge(time, value, VDD, rising)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_ramp_sampled_at_corners(rising):
    time = np.array([0.0, 0.2e-9, 0.5e-9, 1e-9])
    value = np.array([0.0, 0.0, VDD, VDD]) if rising else np.array([VDD, VDD, 0.0, 0.0])
    t50, transition = measure.edge(time, value, VDD, rising)
    assert t50 == pytest.approx(0.35e-9, abs=1e-18)
    assert transition == pytest.approx(0.18e-9, abs=1e-18)


# Glitch before the final edge.

def glitch_then_edge(rising, peak):
    """A glitch to peak x VDD from 0.1 to 0.2 ns, then a 0.2 ns edge from 0.5 ns."""
    time = np.linspace(0.0, 1e-9, 1001)
    glitch = peak * np.clip(1.0 - np.abs(time - 0.15e-9) / 0.05e-9, 0.0, 1.0)
    final = np.clip((time - 0.5e-9) / 0.2e-9, 0.0, 1.0)
    fraction = np.maximum(glitch, final)
    return time, VDD * (fraction if rising else 1.0 - fraction)


@pytest.mark.parametrize("peak", [0.3, 0.9])
@pytest.mark.parametrize("rising", [True, False])
def test_glitch_then_edge_measures_last_edge(rising, peak):
    time, value = glitch_then_edge(rising, peak)
    t50, transition = measure.edge(time, value, VDD, rising)
    assert t50 == pytest.approx(0.6e-9, abs=1e-18)
    assert transition == pytest.approx(0.12e-9, abs=1e-18)


def test_glitch_crossings_are_all_found():
    time, value = glitch_then_edge(True, 0.9)
    found = measure.crossings(time, value, 0.5 * VDD, True)
    # Cross half way up the glitch (0.9 x VDD in 0.05 ns) at 0.05 x 0.5 / 0.9 ns past 0.1 ns.
    assert found == pytest.approx([0.1e-9 + 0.05e-9 * 0.5 / 0.9, 0.6e-9], abs=1e-18)


# Settled output.

@pytest.mark.parametrize("high", [True, False])
def test_settled_rejects_three_percent(high):
    final = VDD * (0.97 if high else 0.03)
    with pytest.raises(measure.MeasureError, match="not within"):
        measure.settled(np.array([0.5 * VDD, final]), VDD, high)


@pytest.mark.parametrize("high", [True, False])
def test_settled_accepts_one_percent(high):
    final = VDD * (0.99 if high else 0.01)
    measure.settled(np.array([0.5 * VDD, final]), VDD, high)


@pytest.mark.parametrize("off, passes", [(0.0199, True), (0.0201, False)])
def test_settled_at_its_limit(off, passes):
    value = np.array([0.0, VDD * (1.0 - off)])
    if passes:
        measure.settled(value, VDD, True)
    else:
        with pytest.raises(measure.MeasureError):
            measure.settled(value, VDD, True)


def test_settled_judges_the_last_point():
    # Judge the last point, not an earlier right level.
    with pytest.raises(measure.MeasureError):
        measure.settled(np.array([VDD, VDD, 0.5 * VDD]), VDD, True)


# Trapezoid integral.

def triangle():
    """Height 2 at t = 1, zero at 0 and 3: area 3."""
    return np.array([0.0, 0.5, 1.0, 2.0, 3.0]), np.array([0.0, 1.0, 2.0, 1.0, 0.0])


def test_integral_of_triangle():
    time, value = triangle()
    assert measure.integral(time, value) == pytest.approx(3.0, abs=1e-15)


def test_integral_of_triangle_window():
    # Take 0.25 to 2.5, off the samples: 3 less 0.0625 and 0.125 cut off.
    time, value = triangle()
    assert measure.integral(time, value, 0.25, 2.5) == pytest.approx(2.8125, abs=1e-15)


def test_integral_of_constant_power():
    time = np.linspace(0.0, 2e-9, 7)
    assert measure.integral(time, np.full(7, 3e-6)) == pytest.approx(6e-15, rel=1e-12)


def test_integral_window_past_end_fails():
    time, value = np.array([0.0, 1.0]), np.array([1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.integral(time, value, 0.0, 2.0)


# Garbled waveforms.

GARBLED = {
    "one point": ([0.0], [0.0]),
    "no point": ([], []),
    "unequal lengths": ([0.0, 1.0, 2.0], [0.0, 1.2]),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_crossing_fails(name):
    time, value = GARBLED[name]
    with pytest.raises(measure.MeasureError):
        measure.last_crossing(time, value, 0.6, True)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_edge_fails(name):
    time, value = GARBLED[name]
    with pytest.raises(measure.MeasureError):
        measure.edge(time, value, VDD, True)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_integral_fails(name):
    time, value = GARBLED[name]
    with pytest.raises(measure.MeasureError):
        measure.integral(time, value)


BACKWARDS = (np.array([0.0, 2e-10, 1e-10, 3e-10]), np.array([0.0, 0.3, 0.9, 1.2]))


def test_backwards_integral_fails():
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.integral(*BACKWARDS)


@pytest.mark.parametrize("what", ["last_crossing", "edge"])
def test_backwards_crossing_fails(what):
    with pytest.raises(measure.MeasureError):
        if what == "edge":
            measure.edge(*BACKWARDS, VDD, True)
        else:
            measure.last_crossing(*BACKWARDS, 0.5 * VDD, True)
