"""Ones-density count on synthetic bit streams"""

import numpy as np
import pytest

from sadie import density

PERIOD = 10e-6


def clocked(bits, delay=20e-9, points=50):
    """Clock and bit traces: each bit appears shortly after its rising edge"""
    time = np.arange((len(bits) + 2) * points) * PERIOD / points
    clock = ((time % PERIOD) < PERIOD / 2).astype(float) * 1.8
    clock[time < PERIOD] = 0.0
    bit = np.zeros_like(time)
    for index, value in enumerate(bits):
        start = (index + 1) * PERIOD + delay
        bit[(time >= start) & (time < start + PERIOD)] = 1.8 * value
    return time, clock, bit


def test_known_count():
    pattern = np.array([1, 1, 0, 1, 0, 0, 1, 1, 1, 0] * 20)
    time, clock, bit = clocked(pattern)
    decided, edges, period = density.decisions(time, clock, bit, 0.9, count=200)
    assert decided.sum() == pattern.sum() == 120
    assert period == pytest.approx(PERIOD, rel=1e-3)


def test_error_in_full_scale():
    # 130 of 200 ones is 0.65, the ideal density of +180 nA
    assert density.error_pct(130, 200, 180e-9) == pytest.approx(0.0, abs=1e-9)
    assert density.error_pct(131, 200, 180e-9) == pytest.approx(0.5)
    # a swapped sign of the current shows as a large error
    assert density.error_pct(130, 200, -180e-9) == pytest.approx(30.0)


def test_half_count_is_not_doubled():
    pattern = np.array([1, 0] * 100)
    time, clock, bit = clocked(pattern)
    decided, _, _ = density.decisions(time, clock, bit, 0.9, count=200)
    assert decided.mean() == pytest.approx(0.5)


def test_short_record_fails():
    time, clock, bit = clocked(np.ones(50))
    with pytest.raises(density.MeasureError):
        density.decisions(time, clock, bit, 0.9, count=200)


def test_window_mean():
    time = np.linspace(0, 1, 1001)
    assert density.window_mean(time, 2 * time, 0, 1) == pytest.approx(1.0)
    with pytest.raises(density.MeasureError):
        density.window_mean(time, time, 0.5, 1.5)


def test_trace_mean_holds_a_narrow_spike():
    time = np.array([0.0, 0.3001 - 1e-6, 0.3001, 0.3001 + 1e-6, 1.0])
    values = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert density.trace_mean(time, values, 0, 1) == pytest.approx(1e-6, rel=1e-9)
    assert density.trace_mean(time, 2 + values, 0, 1) == pytest.approx(2 + 1e-6, rel=1e-9)
    assert density.trace_mean(np.linspace(0, 1, 11), 2 * np.linspace(0, 1, 11), 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(density.MeasureError):
        density.trace_mean(time, values, 0.5, 1.5)


@pytest.mark.parametrize("values", [[0.3, 1.9, 1.2], [1.9, 1.2, 0.3], [1.2, 0.3, 1.9]])
def test_worst_in_any_order(values):
    assert density.worst(values, "max") == 1.9
    assert density.worst(values, "min") == 0.3


def test_worst_of_nothing_fails():
    with pytest.raises(density.MeasureError):
        density.worst([])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_window_peak_either_sign(sign):
    time = np.linspace(0, 1, 1001)
    # a 0.25 V excursion inside the window, a larger one outside it
    values = sign * 0.25 * np.sin(2 * np.pi * time)
    values[time > 0.9] = 0.6
    assert density.window_peak(time, values, 0.0, 0.85) == pytest.approx(0.25, rel=1e-3)
    assert density.window_peak(time, values, 0.0, 1.0) == pytest.approx(0.6)


def test_window_peak_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(density.MeasureError):
        density.window_peak(time, time, 0.5, 1.5)
