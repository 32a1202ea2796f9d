import math

import numpy as np

from enstak import MeasurementError

RESAMPLED_POINTS = 2**14
COHERENCE_TOLERANCE = 1e-6
SAMPLES_PER_PERIOD = 8
FIT_POINTS = 4096


def phasor(t, x, start, window, frequency):
    """Complex peak amplitude A such that x ~ Re(A exp(j 2 pi f t)) over [start, start + window).

    The window is resampled uniformly by linear interpolation (endpoint
    excluded) and the single DFT bin at each frequency is taken, with the
    phase referred to t = 0. Frequency may be a number or a sequence.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
    if t.ndim != 1 or x.shape != t.shape or t.size < 2:
        raise MeasurementError("time and signal must be matching 1-D arrays of two or more points")
    if not window > 0:
        raise MeasurementError(f"window {window!r} s is not positive")
    if not (frequencies > 0).all():
        raise MeasurementError(f"frequencies {frequencies} must be positive")

    # window inside the record
    stop = start + window
    slack = 1e-9 * window
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is not inside the data ({t[0]:.6g} to {t[-1]:.6g} s)"
        )

    # coherence
    periods = frequencies * window
    offgrid = np.abs(periods - np.round(periods))
    if (offgrid > COHERENCE_TOLERANCE).any() or (np.round(periods) < 1).any():
        raise MeasurementError(
            f"window {window:.9g} s is not a whole number of periods at {frequencies[offgrid.argmax()]:.9g} Hz"
        )

    # native resolution, including the steps that straddle the edges
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), t.size - 1)
    coarsest = np.diff(t[first:last + 1]).max()
    if coarsest * frequencies.max() > 1.0 / SAMPLES_PER_PERIOD:
        raise MeasurementError(
            f"time step up to {coarsest:.3g} s leaves fewer than {SAMPLES_PER_PERIOD} samples a period "
            f"at {frequencies.max():.6g} Hz"
        )

    grid = start + window * np.arange(RESAMPLED_POINTS) / RESAMPLED_POINTS
    samples = np.interp(grid, t, x)
    amplitudes = 2.0 / RESAMPLED_POINTS * (np.exp(-2j * np.pi * np.outer(frequencies, grid)) @ samples)
    if np.ndim(frequency) == 0:
        return complex(amplitudes[0])
    return amplitudes


def fitted_phasor(time, values, start, length, frequency, companions=()):
    """Complex amplitude A of values ~ c0 + c1 (t - mid) + Re(A exp(j 2 pi f t)) + tones at companions.

    The window [start, start + length) may be shorter than a period of f or
    hold a part period of a companion: the dc level, its slope and each
    companion tone are fitted with the tone, so they stay out of A.
    """
    slack = 1e-9 * length
    if start < time[0] - slack or start + length > time[-1] + slack:
        raise MeasurementError(f"window {start:.4g} to {start + length:.4g} s is not inside the record")
    grid = start + length * (np.arange(FIT_POINTS) + 0.5) / FIT_POINTS
    samples = np.interp(grid, time, values)
    columns = [np.ones_like(grid), (grid - grid.mean()) / length]
    for tone in (frequency, *companions):
        omega = 2 * math.pi * tone
        columns += [np.cos(omega * grid), np.sin(omega * grid)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return complex(coefficients[2], -coefficients[3])
