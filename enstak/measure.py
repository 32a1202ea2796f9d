import math
from pathlib import Path

import numpy as np
import skrf
from scipy.integrate import trapezoid

from enstak import DeadStart, MeasurementError
from enstak.spectrum import phasor


def available_voltage(power_dbm, impedance=50.0):
    """Peak voltage that a matched load takes from a port of this available power."""
    power = 1e-3 * 10.0 ** (power_dbm / 10.0)
    return math.sqrt(2.0 * impedance * power)


def conversion_gain_db(t, v_ifp, v_ifn, start, window, f_if, va_peak):
    """Differential IF amplitude over the available port voltage, in dB."""
    if not va_peak > 0:
        raise MeasurementError(f"available voltage {va_peak!r} V is not positive")
    output = abs(phasor(t, np.asarray(v_ifp) - np.asarray(v_ifn), start, window, f_if))
    if output == 0:
        raise MeasurementError(f"no output at {f_if:.6g} Hz")
    return 20.0 * math.log10(output / va_peak)


def image_rejection_db(gain_error_db, phase_error_deg):
    """Image rejection of an ideal complex combination of I and Q with these errors."""
    g = 10 ** (gain_error_db / 20)
    p = math.radians(phase_error_deg)
    image = 1 - 2 * g * math.cos(p) + g**2
    if image <= 0:
        return math.inf
    return 10 * math.log10((1 + 2 * g * math.cos(p) + g**2) / image)


def waves(v, i, impedance=50.0):
    """Incident and reflected power waves from port phasors, i flowing into the device."""
    root = math.sqrt(impedance)
    incident = (v + impedance * i) / (2.0 * root)
    reflected = (v - impedance * i) / (2.0 * root)
    return incident, reflected


def reflection(t, v, i, start, window, frequencies, background=None, impedance=50.0, leak_window=None,
               leak_frequencies=None):
    """S11 = b/a at each frequency, i flowing from the port into the device.

    background is an optional (t, v, i) run of the same bench without RF.
    Its reflected wave (the LO leaking out of the RF port) is subtracted
    before the ratio is taken, at leak_frequencies only when they are given,
    and taken over leak_window from start (the window by default), which
    must hold whole periods of those frequencies.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    incident, reflected = waves(
        phasor(t, v, start, window, frequencies), phasor(t, i, start, window, frequencies), impedance
    )

    if background is not None:
        quiet_t, quiet_v, quiet_i = background
        leaking = np.ones(frequencies.size, dtype=bool)
        if leak_frequencies is not None:
            leaking = np.isin(frequencies, np.asarray(leak_frequencies, dtype=float))
            if not leaking.any():
                raise MeasurementError("none of the leak frequencies is a measured frequency")
        length = window if leak_window is None else leak_window
        _, leak = waves(
            phasor(quiet_t, quiet_v, start, length, frequencies[leaking]),
            phasor(quiet_t, quiet_i, start, length, frequencies[leaking]),
            impedance,
        )
        reflected = reflected.copy()
        reflected[leaking] = reflected[leaking] - leak

    if (incident == 0).any():
        raise MeasurementError(f"no incident wave at {frequencies[incident == 0][0]:.6g} Hz")
    s11 = reflected / incident

    # a passive port cannot return more than it receives
    if (np.abs(s11) > 1).any():
        worst_index = int(np.abs(s11).argmax())
        raise MeasurementError(
            f"|S11| = {abs(s11[worst_index]):.4g} at {frequencies[worst_index]:.6g} Hz exceeds 1 "
            "(port current reversed or waves swapped)"
        )
    return s11


def write_touchstone(path, frequencies, s11, impedance=50.0):
    """Write a one-port Touchstone file (.s1p)."""
    path = Path(path)
    if path.suffix.lower() != ".s1p":
        raise MeasurementError(f"{path}: a one-port Touchstone file must end in .s1p")
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="hz")
    network = skrf.Network(
        frequency=frequency, s=np.asarray(s11, dtype=complex).reshape(-1, 1, 1), z0=impedance
    )
    network.write_touchstone(str(path), skrf_comment=False)
    return path


def compression_db(gain_small_db, gain_large_db):
    return gain_small_db - gain_large_db


def unity_crossing(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain T = -v(return)/v(inject) from an AC sweep.

    PM = 180 + phase(T) at the first |T| = 1 crossing, the phase unwrapped
    from the lowest frequency and the crossing interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or loop_gain.shape != frequency.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be matching 1-D arrays of two or more points")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise MeasurementError("frequency is not positive and strictly increasing")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| = {magnitude[0]:.4g} at {frequency[0]:.6g} Hz, the sweep starts below unity")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError(f"|T| never falls to 1 below {frequency[-1]:.6g} Hz")

    # a loop read with the wrong sign starts near 180 degrees and would pass any limit
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(
            f"phase of T is {phase[0]:.1f} degrees at {frequency[0]:.6g} Hz, not near 0 (sign of T reversed?)"
        )

    return first_crossing(frequency, magnitude, phase, below[0])


def first_crossing(frequency, magnitude, phase, upper):
    """Frequency and 180 + phase at the |T| = 1 crossing just below index upper, interpolated in log frequency."""
    lower = upper - 1
    level = np.log(magnitude[[lower, upper]])
    fraction = level[0] / (level[0] - level[1])
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    crossing_frequency = frequency[lower] * (frequency[upper] / frequency[lower]) ** fraction
    return crossing_frequency, 180.0 + crossing_phase


def held_crossing(frequency, loop_gain, tolerance=5.0):
    """Unity-gain frequency and phase margin of a loop whose break also opens an inner positive loop.

    The common-mode loop of a fully differential amplifier holds its first
    stage's own common-mode path, which is positive: opened at the sense,
    T = -v(return)/v(inject) starts near -180 degrees with |T| > 1, an open
    loop with one right-half-plane pole. The closed loop is stable when T
    passes below -1, its phase rising from -180 degrees to the crossing,
    and the margin is that phase's distance above -180 degrees. A phase that
    falls under -180 degrees (by more than tolerance) first is an error.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or loop_gain.shape != frequency.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be matching 1-D arrays of two or more points")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| = {magnitude[0]:.4g} at {frequency[0]:.6g} Hz, the sweep starts below unity")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    if abs(phase[0] + 180.0) > 30:
        raise MeasurementError(f"phase of T is {phase[0]:.1f} degrees at {frequency[0]:.6g} Hz, not near -180, "
                               "so no inner loop is held")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError(f"|T| never falls to 1 below {frequency[-1]:.6g} Hz")
    if phase[:below[0]].min() < -180.0 - tolerance:
        raise MeasurementError("the phase of T falls under -180 degrees before |T| reaches 1, so T passes above -1")
    return first_crossing(frequency, magnitude, phase, below[0])


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a loop gain T = -v(return)/v(inject) from an AC sweep."""
    return unity_crossing(frequency, loop_gain)[1]


def settle_time(t, current, start, design, band=0.02, low=0.5, high=2.0, tail=0.05):
    """Time after start at which the current last left a band of +-band around its end value.

    The end value is the time average over the last tail fraction of the
    record. It must lie between low and high times the design value, or
    DeadStart is raised.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or current.shape != t.shape or t.size < 2:
        raise MeasurementError("time and current must be matching 1-D arrays of two or more points")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start:.6g} s is not inside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    if design == 0:
        raise MeasurementError("design current is zero")

    # end value
    in_tail = t >= t[-1] - tail * (t[-1] - t[0])
    if in_tail.sum() < 2:
        raise MeasurementError("fewer than two samples in the tail of the record")
    end = trapezoid(current[in_tail], t[in_tail]) / (t[in_tail][-1] - t[in_tail][0])
    ratio = end / design
    if not low <= ratio <= high:
        raise DeadStart(f"end current {end:.4g} A is {ratio:.3g} times the design value {design:.4g} A")

    # last exit from the band
    limit = band * abs(end)
    deviation = current - end
    outside = np.nonzero((t >= start) & (np.abs(deviation) > limit))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasurementError("current is still outside the band at the end of the record")
    edge = math.copysign(limit, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def worst(pairs, larger_is_worse=True):
    """The worst (value, label) pair of a list."""
    pairs = list(pairs)
    if not pairs:
        raise MeasurementError("nothing to pick the worst from")
    for value, label in pairs:
        if not math.isfinite(value):
            raise MeasurementError(f"{label}: {value!r} is not finite")
    pick = max if larger_is_worse else min
    return pick(pairs, key=lambda pair: pair[0])


def positive(i, q):
    """Share of an I/Q pair of phasors in the passband's sense, Q leading I by 90 degrees."""
    return (i - 1j * q) / 2


def negative(i, q):
    """Share in the image's sense, Q lagging I by 90 degrees."""
    return (i + 1j * q) / 2
