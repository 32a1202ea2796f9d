import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from enstak import MeasurementError
from enstak.measure import reflection, waves, worst, write_touchstone
from enstak.readers import read_columns

CASES = Path(__file__).parent / "cases"

TONES = [402e6, 403.5e6, 405e6]
START = 0.02e-6
WINDOW = 1 / 1.5e6
LOAD_S11 = (75 - 50) / (75 + 50)


def port_run(name):
    columns = read_columns(CASES / name, ["time", "v(rfport)", "i(vport)"])
    return columns["time"], columns["v(rfport)"], columns["i(vport)"]


@pytest.fixture(scope="module")
def runs():
    return port_run("port_rf.txt"), port_run("port_quiet.txt")


def test_waves_of_matched_port():
    """Catches swapped incident and reflected waves or a current of the wrong sign."""
    incident, reflected = waves(1.0, 1.0 / 50)
    assert incident == pytest.approx(1 / math.sqrt(50), rel=1e-12)
    assert reflected == pytest.approx(0.0, abs=1e-15)


def test_s11_of_75_ohm_load(runs):
    """Catches any error in S11 at the three tones, with the LO leak removed at 402 MHz."""
    (t, v, i), background = runs
    s11 = reflection(t, v, i, START, WINDOW, TONES, background=background)
    assert np.abs(s11 - LOAD_S11).max() < 1e-3


def test_background_needed_at_402(runs):
    """Catches a background that is not subtracted: the LO leak spoils 402 MHz only."""
    (t, v, i), _ = runs
    s11 = reflection(t, v, i, START, WINDOW, TONES)
    assert abs(s11[0] - LOAD_S11) > 0.1
    assert np.abs(s11[1:] - LOAD_S11).max() < 1e-3


def test_reversed_current(runs):
    """Catches a port current taken out of the device (waves swapped, |S11| = 5)."""
    (t, v, i), (quiet_t, quiet_v, quiet_i) = runs
    with pytest.raises(MeasurementError, match="exceeds 1"):
        reflection(t, v, -i, START, WINDOW, TONES, background=(quiet_t, quiet_v, -quiet_i))


def test_no_incident_wave(runs):
    """Catches S11 taken from a run without RF, where the incident wave is missing."""
    _, (t, v, i) = runs
    with pytest.raises(MeasurementError):
        reflection(t, v, i, START, WINDOW, TONES)


def test_worst_s11_over_frequencies(runs):
    """Catches a worst-picker that returns the first or last tone instead of the largest S11."""
    (t, v, i), _ = runs
    s11 = reflection(t, v, i, START, WINDOW, TONES)
    pairs = [(20 * math.log10(abs(value)), frequency) for value, frequency in zip(s11, TONES)]
    assert worst(pairs)[1] == 402e6
    assert worst(pairs[::-1])[1] == 402e6


def test_touchstone_round_trip(tmp_path, runs):
    """Catches a Touchstone file with wrong frequencies, S11 or reference impedance."""
    (t, v, i), background = runs
    s11 = reflection(t, v, i, START, WINDOW, TONES, background=background)
    path = write_touchstone(tmp_path / "s11_full.s1p", TONES, s11)
    network = skrf.Network(str(path))
    assert network.f == pytest.approx(TONES)
    assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-9)
    assert network.z0[:, 0] == pytest.approx([50.0] * 3)


def test_touchstone_suffix(tmp_path):
    """Catches a one-port file written under a name that Touchstone readers reject."""
    with pytest.raises(MeasurementError, match=".s1p"):
        write_touchstone(tmp_path / "s11.txt", TONES, [0.1, 0.1, 0.1])


def test_short_background_at_the_lo_only(runs):
    """Catches a leak taken over a short window at the tones too, where that window is not coherent."""
    (t, v, i), background = runs
    short = 40 / 402e6
    s11 = reflection(t, v, i, START, WINDOW, TONES, background=background, leak_window=short,
                     leak_frequencies=(402e6,))
    assert np.abs(s11 - LOAD_S11).max() < 2e-3
    with pytest.raises(MeasurementError):
        reflection(t, v, i, START, WINDOW, TONES, background=background, leak_frequencies=(401e6,))
