"""Figures of the LO at the quad gates: duty, swing, quadrature and lock."""

import math

import numpy as np

from enstak import MeasurementError
from enstak.spectrum import phasor


def _span(t, x, start, length):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape or t.size < 2:
        raise MeasurementError("time and signal must be matching 1-D arrays of two or more points")
    if not length > 0 or start < t[0] or start + length > t[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:.6g} s + {length:.6g} s is not inside the record")
    return t, x


def crossings(t, x, level, rising=True):
    """Times at which x crosses level, rising or falling, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float) - level
    if rising:
        index = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    else:
        index = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    fraction = x[index] / (x[index] - x[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def plateaus(t, x, start, length):
    """High and low plateau of a pulse train in the window, each the median of its side of the mean."""
    t, x = _span(t, x, start, length)
    grid = start + length * (np.arange(8192) + 0.5) / 8192
    samples = np.interp(grid, t, x)
    middle = samples.mean()
    high, low = samples[samples > middle], samples[samples <= middle]
    if high.size == 0 or low.size == 0:
        raise MeasurementError("the signal has no high or no low plateau in the window")
    return float(np.median(high)), float(np.median(low))


def duty(t, x, start, length, level=None):
    """Share of the window that x spends above level (midway between its plateaus by default)."""
    t, x = _span(t, x, start, length)
    grid = start + length * (np.arange(8192) + 0.5) / 8192
    samples = np.interp(grid, t, x)
    if level is None:
        level = sum(plateaus(t, x, start, length)) / 2
    if samples.max() <= level or samples.min() >= level:
        raise MeasurementError("the signal never crosses its level in the window")
    return float(np.mean(samples > level))


def swing(t, x, start, length):
    """Half the distance between the high and the low plateau of a pulse train (its peak a)."""
    high, low = plateaus(t, x, start, length)
    return (high - low) / 2


def quadrature_error_deg(t, i, q, start, length, frequency):
    """Phase of Q against I at the LO fundamental, less the design's 90 degree lag."""
    i_phasor = phasor(t, i, start, length, frequency)
    q_phasor = phasor(t, q, start, length, frequency)
    if i_phasor == 0 or q_phasor == 0:
        raise MeasurementError(f"no I or no Q at {frequency:.6g} Hz")
    return (math.degrees(np.angle(q_phasor / i_phasor)) + 90 + 180) % 360 - 180


def pulse_phase_deg(t, x, start, length, frequency):
    """Mean phase of the centres of the high pulses of x, from its crossings midway between its plateaus.

    The phase is the circular mean over the window of each pulse centre,
    in degrees of the period 1/frequency from t = 0.
    """
    t, x = _span(t, x, start, length)
    level = sum(plateaus(t, x, start, length)) / 2
    rises = crossings(t, x, level)
    falls = crossings(t, x, level, rising=False)
    rises = rises[(rises >= start) & (rises < start + length)]
    centres = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size and after[0] - rise < 1 / frequency:
            centres.append((rise + after[0]) / 2)
    if len(centres) < 2:
        raise MeasurementError("fewer than two whole pulses in the window")
    angles = 2 * np.pi * frequency * np.asarray(centres)
    return math.degrees(np.angle(np.mean(np.exp(1j * angles))))


def pulse_quadrature_error_deg(t, gates, start, length, frequency):
    """Lag of the Q pulses behind the I pulses less 90 degrees, from the four gates LIP, LIN, LQP, LQN.

    Each axis averages its two gates, the negative one taken 180 degrees back.
    """
    phases = [pulse_phase_deg(t, gate, start, length, frequency) for gate in gates]
    axis = []
    for positive, negative in ((phases[0], phases[1]), (phases[2], phases[3])):
        axis.append(np.angle(np.exp(1j * np.radians(positive)) + np.exp(1j * np.radians(negative - 180))))
    return (math.degrees(axis[1] - axis[0]) - 90 + 180) % 360 - 180


def period_phases(t, i, q, start, stop, frequency, levels=(0.0, 0.0)):
    """Each LO period from its I rising edge: (edge time, Q lag in degrees, period over nominal).

    i and q are one I and one Q gate waveform, crossing levels[0] and
    levels[1]; the Q lag is the time from an I rising edge to the next Q
    rising edge over the I period.
    """
    i_edges = crossings(t, i, levels[0])
    q_edges = crossings(t, q, levels[1])
    i_edges = i_edges[(i_edges >= start) & (i_edges <= stop)]
    periods = []
    for first, second in zip(i_edges[:-1], i_edges[1:]):
        following = q_edges[(q_edges > first) & (q_edges <= second)]
        lag = 360 * (following[0] - first) / (second - first) if following.size == 1 else math.nan
        periods.append((first, lag, (second - first) * frequency))
    return periods


def good_period(lag, length, tolerance_deg=3.0, length_tolerance=0.02):
    return math.isfinite(lag) and abs(lag - 90) <= tolerance_deg and abs(length - 1) <= length_tolerance


def lock_periods(t, i, q, arrival, stop, frequency, levels=(0.0, 0.0)):
    """LO periods from the LO's arrival to the first of an unbroken run of good periods to stop.

    A period is good when Q rises once, 90 +/- 3 degrees after I, and the
    period is within 2 % of nominal. The run must reach the last edge
    before stop; a divider that never locks reports the whole record from
    the LO's arrival, a lower bound, so that its row fails with a figure.
    """
    periods = period_phases(t, i, q, arrival, stop, frequency, levels)
    if len(periods) < 3:
        raise MeasurementError("fewer than three LO periods after the LO's arrival")
    good = [good_period(lag, length) for _, lag, length in periods]
    if not good[-1]:
        return (stop - arrival) * frequency
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return (periods[first][0] - arrival) * frequency


def cycle_duties(t, x, start, stop, level=0.0):
    """Each whole period of x between start and stop: (rising crossing, share of the period above level)."""
    rises = crossings(t, x, level)
    falls = crossings(t, x, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    cycles = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size == 1:
            cycles.append((first, (inside[0] - first) / (second - first)))
    if len(cycles) < 2:
        raise MeasurementError("fewer than two whole periods between start and stop")
    return np.asarray(cycles)


def settling_time(times, values, start, stop, final, band):
    """Time from start to the end of the last sample before stop that lies outside final +/- band.

    A record that is still outside the band at stop reports stop - start, a
    lower bound, so that its row fails with a figure.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times < stop)
    if inside.sum() < 2:
        raise MeasurementError("fewer than two samples between start and stop")
    times, values = times[inside], values[inside]
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        return stop - start
    return times[outside[-1] + 1] - start


def overshoot_pct(times, values, step, baseline):
    """Largest swing past the baseline after the peak of a step response, in per cent of that peak.

    The step is the excursion from the baseline after time step, in either
    direction; the swing counts only on the far side of the baseline.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float) - baseline
    after = times > step
    if after.sum() < 3:
        raise MeasurementError("fewer than three samples after the step")
    response = values[after]
    peak_index = int(np.argmax(np.abs(response)))
    peak = response[peak_index]
    if peak == 0:
        raise MeasurementError("the record shows no step")
    beyond = -response[peak_index:] * np.sign(peak)
    return 100 * max(0.0, float(beyond.max())) / abs(peak)


def pulse_width(t, x, start, length):
    """Mean width of the whole high pulses of x inside the window, from its crossings midway between its plateaus."""
    t, x = _span(t, x, start, length)
    level = sum(plateaus(t, x, start, length)) / 2
    rises = crossings(t, x, level)
    falls = crossings(t, x, level, rising=False)
    rises = rises[(rises >= start) & (rises < start + length)]
    following = np.searchsorted(falls, rises, side="right")
    widths = [falls[index] - rise for rise, index in zip(rises, following)
              if index < falls.size and falls[index] <= start + length]
    if len(widths) < 2:
        raise MeasurementError("fewer than two whole pulses in the window")
    return float(np.mean(widths))


def transitions(t, x, level, start, stop):
    """Number of times that x crosses level, either way, between start and stop."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasurementError("fewer than two samples between start and stop")
    above = x[inside] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def running_mean(times, values, count):
    """Mean of each run of count neighbouring samples, placed at the mean of their times."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if count < 1 or times.size != values.size or values.size < count:
        raise MeasurementError(f"cannot average {values.size} samples in runs of {count}")
    kernel = np.ones(count) / count
    return np.convolve(times, kernel, mode="valid"), np.convolve(values, kernel, mode="valid")
