import math
from pathlib import Path

import numpy as np
import pytest

from enstak import MeasurementError
from enstak.measure import available_voltage, conversion_gain_db
from enstak.readers import read_columns
from enstak.spectrum import phasor

CASES = Path(__file__).parent / "cases"

F_IF = 1.5e6
WINDOW = 1 / F_IF
START = 0.2e-6
IF_AMPLITUDE = 11e-3
IF_PHASE_DEG = 37.0
EXPECTED_GAIN_DB = 20 * math.log10(IF_AMPLITUDE / 1e-3)


@pytest.fixture(scope="module")
def sines():
    columns = read_columns(CASES / "if_sines.txt", ["time", "v(ifp)", "v(ifn)"])
    return columns["time"], columns["v(ifp)"], columns["v(ifn)"]


def test_available_voltage():
    """Catches the port EMF (twice the available voltage) or an RMS value being used."""
    assert available_voltage(-50) == pytest.approx(1e-3, rel=1e-12)
    assert available_voltage(-26) == pytest.approx(1e-3 * 10 ** (24 / 20), rel=1e-12)


def test_conversion_gain(sines):
    """Catches a factor of 2 or a lost differential half in the conversion gain."""
    t, ifp, ifn = sines
    gain = conversion_gain_db(t, ifp, ifn, START, WINDOW, F_IF, available_voltage(-50))
    assert gain == pytest.approx(EXPECTED_GAIN_DB, abs=0.01)


def test_swapped_outputs(sines):
    """Catches a gain that depends on which IF output is taken as positive."""
    t, ifp, ifn = sines
    straight = conversion_gain_db(t, ifp, ifn, START, WINDOW, F_IF, 1e-3)
    swapped = conversion_gain_db(t, ifn, ifp, START, WINDOW, F_IF, 1e-3)
    assert swapped == pytest.approx(straight, abs=1e-9)


def test_half_amplitude(sines):
    """Catches a gain that does not scale with the output (6.02 dB for a factor of 2)."""
    t, ifp, ifn = sines
    full = conversion_gain_db(t, ifp, ifn, START, WINDOW, F_IF, 1e-3)
    half = conversion_gain_db(t, ifp / 2, ifn / 2, START, WINDOW, F_IF, 1e-3)
    assert full - half == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_phasor_amplitude_and_phase(sines):
    """Catches an RMS or doubled amplitude and a phase not referred to t = 0."""
    t, ifp, _ = sines
    value = phasor(t, ifp, START, WINDOW, F_IF)
    assert abs(value) == pytest.approx(IF_AMPLITUDE / 2, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(IF_PHASE_DEG, abs=0.1)


def test_phasor_sign(sines):
    """Catches a swapped sign: the negative output must read 180 degrees away."""
    t, ifp, ifn = sines
    ratio = phasor(t, ifn, START, WINDOW, F_IF) / phasor(t, ifp, START, WINDOW, F_IF)
    assert abs(math.degrees(np.angle(ratio))) == pytest.approx(180.0, abs=0.1)


def test_window_one_period_later(sines):
    """Catches a phase taken from the window edge instead of t = 0."""
    t, ifp, _ = sines
    first = phasor(t, ifp, START, WINDOW, F_IF)
    later = phasor(t, ifp, START + 1 / F_IF, WINDOW, F_IF)
    assert abs(later - first) < 1e-3 * abs(first)


def test_incoherent_window(sines):
    """Catches a window that is not a whole number of IF periods."""
    t, ifp, _ = sines
    with pytest.raises(MeasurementError, match="whole number of periods"):
        phasor(t, ifp, START, 1.001 * WINDOW, F_IF)


def test_rounded_window_at_rf():
    """Catches a window rounded to 666.667 ns, which is not coherent at the RF tones."""
    columns = read_columns(CASES / "port_rf.txt", ["time", "v(rfport)"])
    with pytest.raises(MeasurementError, match="whole number of periods"):
        phasor(columns["time"], columns["v(rfport)"], 0.02e-6, 666.667e-9, [402e6, 403.5e6, 405e6])


@pytest.mark.parametrize(
    "start, window",
    [(1.0e-6, 1 / F_IF), (-0.1e-6, 1 / F_IF), (START + 1 / F_IF, -1 / F_IF)],
    ids=["past the end", "before the start", "edges swapped"],
)
def test_window_outside_data(sines, start, window):
    """Catches a window that runs off the record or has its edges swapped."""
    t, ifp, _ = sines
    with pytest.raises(MeasurementError):
        phasor(t, ifp, start, window, F_IF)


def test_coarse_data(sines):
    """Catches a tone read from a record too coarse for it (fewer than 8 samples a period)."""
    t, ifp, _ = sines
    with pytest.raises(MeasurementError, match="fewer than 8 samples"):
        phasor(t, ifp, START, WINDOW, 405e6)
