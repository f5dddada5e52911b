"""Ones density of the bit stream"""

import numpy as np

REFERENCE = 600e-9


class MeasureError(Exception):
    pass


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated"""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, clock, bit, threshold, after=0.0, count=None):
    """Bits decided at the clock's rising edges after a time, each read halfway to the next edge"""
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges >= after]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    period = np.median(np.diff(edges))
    if count is not None:
        if len(edges) < count:
            raise MeasureError(f"{len(edges)} clock edges, {count} needed")
        edges = edges[:count]
    probe = edges + period / 2
    if probe[-1] > time[-1]:
        raise MeasureError("record ends before the last decision settles")
    return np.interp(probe, time, bit) > threshold, edges, period


def ideal_density(current, reference=REFERENCE):
    return 0.5 * (1.0 + current / reference)


def error_pct(ones, cycles, current, reference=REFERENCE):
    """Ones density against the ideal for a mean input current, in % of full scale"""
    if cycles <= 0:
        raise MeasureError("no counted cycles")
    return 100.0 * abs(ones / cycles - ideal_density(current, reference))


def window_mean(time, values, start, stop):
    """Time average of a trace over [start, stop]"""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def trace_mean(time, values, start, stop):
    """Time average of a piecewise-linear trace over [start, stop], through every time point

    A pin current carries charge spikes a few nanoseconds wide at each clock edge, which a
    fixed grid samples by chance, so the mean follows the simulator's time steps.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    trace = np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))
    return float(np.trapezoid(trace, grid) / (stop - start))


def window_peak(time, values, start, stop):
    """Largest magnitude of a trace over [start, stop], either sign"""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, values)
    return float(max(np.max(np.abs(values[inside]), initial=0.0), np.max(np.abs(ends))))


def worst(values, sense="max"):
    """The worst of several figures: the largest for a ceiling, the smallest for a floor"""
    values = list(values)
    if not values:
        raise MeasureError("no figures")
    return max(values) if sense == "max" else min(values)
