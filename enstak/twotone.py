"""Two-tone intermodulation of the downconverted IF record.

Two tones of equal available power at f1 < f2 reach the IF at |f1 - f_lo|
and |f2 - f_lo|, and their third-order products 2 f1 - f2 (low side) and
2 f2 - f1 (high side) at |2 f1 - f2 - f_lo| and |2 f2 - f1 - f_lo|. Each
side's IM3 is taken against the tone next to it, and its input-referred
intercept by the slope-1/3 extrapolation

    IIP3 = Pin + (P_fundamental - P_IM3) / 2,

which holds only where the IM3 grows at 3 dB per dB of input.
"""

import math
from dataclasses import dataclass

import numpy as np

from enstak import MeasurementError
from enstak.measure import available_voltage, worst
from enstak.spectrum import phasor

# the two-tone bench: tones 1.5 MHz apart in the band, and a window of a whole number of 0.5 MHz periods
TWO_TONES = (403.0e6, 404.5e6)
TWO_TONE_WINDOW = 2e-6

# the extrapolation assumes equal tones at the output; a wider spread is not a two-tone record
MAX_TONE_SPREAD_DB = 6.0

# with one tone, the second tone's IF bin must hold no more than this against the first
SINGLE_TONE_LEAK_DBC = -40.0


@dataclass(frozen=True)
class TwoTone:
    """Gains of the tones (dB), IM3 of each side (dBc) and intercepts (dBm), each as (low, high)."""

    gain_db: tuple
    im3_dbc: tuple
    iip3_dbm: tuple

    @property
    def iip3_worst(self):
        """The lower intercept and its side."""
        return worst(zip(self.iip3_dbm, ("low", "high")), larger_is_worse=False)


def run_parameter(name, written, environment):
    """A parameter of one run: signoff's SIGNOFF_<NAME> where it is set, else the value the deck wrote.

    written holds the 'name = value' lines that the deck wrote of its own
    parameters; signoff sets the variable only for a parameter it was given,
    so a run at the deck's defaults has only the deck's record. Where both
    exist they must agree.
    """
    key, variable = name.lower(), f"SIGNOFF_{name.upper()}"
    if key not in written:
        raise MeasurementError(f"the deck wrote no value of {name}")
    told = environment.get(variable)
    if told is None:
        return written[key]
    try:
        value = float(told)
    except ValueError:
        raise MeasurementError(f"{variable} = {told!r} is not a number") from None
    if not abs(value - written[key]) <= 1e-6 * max(1.0, abs(value)):
        raise MeasurementError(f"{variable} = {told} but the deck ran with {name} = {written[key]:g}")
    return value


def if_frequencies(f1, f2, f_lo):
    """IF frequencies of tone 1, tone 2, the low-side IM3 and the high-side IM3.

    Raises MeasurementError when two of them fall on one frequency or any
    falls at zero, where the products could not be told apart.
    """
    if not all(math.isfinite(value) and value > 0 for value in (f1, f2, f_lo)):
        raise MeasurementError(f"frequencies {f1!r}, {f2!r}, {f_lo!r} Hz must be positive")
    if not f1 < f2:
        raise MeasurementError(f"tone 1 at {f1:.9g} Hz is not below tone 2 at {f2:.9g} Hz")
    frequencies = tuple(abs(rf - f_lo) for rf in (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    separation = min(abs(a - b) for index, a in enumerate(frequencies) for b in frequencies[index + 1:])
    if min(frequencies) <= 1e-9 * f_lo or separation <= 1e-9 * f_lo:
        raise MeasurementError(
            "the tones and their third-order products do not reach four distinct IF frequencies "
            f"({', '.join(f'{value:.6g}' for value in frequencies)} Hz)"
        )
    return frequencies


def _difference(t, v_ifp, v_ifn):
    t = np.asarray(t, dtype=float)
    v_ifp = np.asarray(v_ifp, dtype=float)
    v_ifn = np.asarray(v_ifn, dtype=float)
    if t.ndim != 1 or v_ifp.shape != t.shape or v_ifn.shape != t.shape:
        raise MeasurementError("time and the two IF outputs must be matching 1-D arrays")
    if not (np.isfinite(t).all() and np.isfinite(v_ifp).all() and np.isfinite(v_ifn).all()):
        raise MeasurementError("the IF record holds values that are not finite")
    return t, v_ifp - v_ifn


def _level_db(amplitude, what):
    if not amplitude > 0:
        raise MeasurementError(f"no output at the {what}")
    return 20.0 * math.log10(amplitude)


def two_tone(t, v_ifp, v_ifn, start, window, f1, f2, f_lo, pin_dbm):
    """Gains, IM3 and IIP3 of a two-tone run at pin_dbm available per tone.

    The gain of each tone is its differential IF amplitude over the
    available port voltage, as conversion_gain_db gives it.
    """
    if not math.isfinite(pin_dbm):
        raise MeasurementError(f"input power {pin_dbm!r} dBm is not finite")
    t, difference = _difference(t, v_ifp, v_ifn)
    frequencies = if_frequencies(f1, f2, f_lo)
    amplitudes = np.abs(phasor(t, difference, start, window, frequencies))
    names = ("tone 1", "tone 2", "low-side IM3", "high-side IM3")
    tone1, tone2, low, high = (_level_db(value, f"{name} ({frequency:.6g} Hz)")
                               for value, name, frequency in zip(amplitudes, names, frequencies))

    spread = abs(tone1 - tone2)
    if spread > MAX_TONE_SPREAD_DB:
        raise MeasurementError(f"the two tones reach the IF {spread:.3g} dB apart, so they were not of equal power")
    im3 = (low - tone1, high - tone2)
    for value, side in zip(im3, ("low", "high")):
        if not value < 0:
            raise MeasurementError(f"the {side}-side IM3 is {value:.3g} dBc, not below its tone")

    reference = 20.0 * math.log10(available_voltage(pin_dbm))
    return TwoTone(
        gain_db=(tone1 - reference, tone2 - reference),
        im3_dbc=im3,
        iip3_dbm=tuple(pin_dbm - value / 2.0 for value in im3),
    )


def single_tone(t, v_ifp, v_ifn, start, window, f1, f2, f_lo, pin_dbm):
    """Gain of tone 1 in dB, in a run whose second tone is off.

    Raises MeasurementError when the second tone's IF bin holds a tone,
    which means the run was a two-tone run after all.
    """
    if not math.isfinite(pin_dbm):
        raise MeasurementError(f"input power {pin_dbm!r} dBm is not finite")
    t, difference = _difference(t, v_ifp, v_ifn)
    frequencies = if_frequencies(f1, f2, f_lo)[:2]
    tone1, tone2 = np.abs(phasor(t, difference, start, window, frequencies))
    level = _level_db(tone1, f"tone 1 ({frequencies[0]:.6g} Hz)")
    if tone2 > 0 and 20.0 * math.log10(tone2) - level > SINGLE_TONE_LEAK_DBC:
        raise MeasurementError(
            f"the second tone's IF ({frequencies[1]:.6g} Hz) is {20.0 * math.log10(tone2) - level:.3g} dBc, "
            "so the run had two tones"
        )
    return level - 20.0 * math.log10(available_voltage(pin_dbm))
