import math

import numpy as np
import pytest

from enstak import MeasurementError
from enstak.measure import image_rejection_db, negative, positive
from enstak.spectrum import fitted_phasor
from enstak.trim import band_edges, centre, filter_matrix, receiver_image_rejection

F_IF = 1.5e6


def test_fitted_phasor_half_period():
    """Catches a fit that lets the dc level or its drift into the tone over half an if period."""
    time = np.linspace(0.4e-6, 0.4e-6 + 1 / (2 * F_IF), 20001)
    amplitude = 0.02 * np.exp(1j * math.radians(63))
    values = 0.85 + 3e-3 * (time - time[0]) / 1e-6 + np.real(amplitude * np.exp(2j * math.pi * F_IF * time))
    found = fitted_phasor(time, values, time[0], 1 / (2 * F_IF), F_IF)
    assert abs(found - amplitude) < 1e-6 * abs(amplitude)


def test_fitted_phasor_outside_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        fitted_phasor(time, np.zeros_like(time), 0.8e-6, 0.5e-6, F_IF)


def test_senses():
    """Catches the passband and image senses swapped: Q leading I by 90 degrees is the passband."""
    i = 0.3 + 0.1j
    assert positive(i, 1j * i) == pytest.approx(i)
    assert negative(i, 1j * i) == pytest.approx(0)
    assert positive(i, -1j * i) == pytest.approx(0)


def butterworth_bandpass(frequency, centre_hz=F_IF, half_width=150e3):
    """Magnitude of a third-order Butterworth low-pass shifted to centre_hz."""
    return 1 / np.sqrt(1 + ((frequency - centre_hz) / half_width) ** 6)


def test_band_edges_of_shifted_butterworth():
    """Catches edges taken at -6 dB or a centre taken from the peak's sample."""
    frequency = np.linspace(0.9e6, 2.1e6, 401)
    gain = butterworth_bandpass(frequency, 1.53e6)
    low, high = band_edges(frequency, gain)
    assert low == pytest.approx(1.38e6, abs=1e3)
    assert high == pytest.approx(1.68e6, abs=1e3)
    assert centre(frequency, gain) == pytest.approx(1.53e6, abs=1e3)


def test_band_edges_outside_sweep():
    frequency = np.linspace(1.4e6, 1.6e6, 41)
    with pytest.raises(MeasurementError):
        band_edges(frequency, butterworth_bandpass(frequency))


def ideal_drives(passband_out, image_out):
    """Two .ac records at 1.5 MHz: the passband and image drives, and the I and Q that each gives out."""
    records = []
    for drive, output in (((1.0, 1j), passband_out), ((1.0, -1j), image_out)):
        record = {"frequency": np.array([F_IF + 0j])}
        for side, (a, b) in (("if", drive), ("out", output)):
            record[f"v({side}ip)"], record[f"v({side}in)"] = np.array([a / 2]), np.array([-a / 2])
            record[f"v({side}qp)"], record[f"v({side}qn)"] = np.array([b / 2]), np.array([-b / 2])
        records.append(record)
    return records


def test_composition_with_ideal_filter():
    """A filter that passes only the passband sense leaves the front end's own image leak, 4/(e^2 + p^2)."""
    matrix = filter_matrix(*ideal_drives((1.0, 1j), (0.0, 0.0)))
    gain_error_db, phase_error_deg = 0.3, 1.0
    ratio = 10 ** (gain_error_db / 20) * np.exp(1j * math.radians(90 + phase_error_deg))
    tones = {"signal": (1.0, ratio), "image": (1.0, np.conj(ratio))}
    expected = image_rejection_db(gain_error_db, phase_error_deg)
    assert receiver_image_rejection(matrix, tones) == pytest.approx(expected, abs=1e-9)


def test_composition_adds_filter_rejection():
    """A balanced front end leaves only the filter's own leak from the image sense into the passband sense."""
    matrix = filter_matrix(*ideal_drives((1.0, 1j), (1e-3, 1e-3j)))
    tones = {"signal": (1.0, 1j), "image": (1.0, -1j)}
    assert receiver_image_rejection(matrix, tones) == pytest.approx(60.0, abs=1e-6)
