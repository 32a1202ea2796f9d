import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from enstak import DeadStart, MeasurementError
from enstak.measure import compression_db, phase_margin_deg, settle_time, worst
from enstak.readers import read_columns

CASES = Path(__file__).parent / "cases"

LOOP_DC_GAIN = 1000.0
LOOP_POLES = (1e3, 2e6)
STARTUP_DELAY = 3e-6
DESIGN = {"full": 0.9e-3, "sniff": 0.4e-3}
TAU = {"full": 1e-6, "sniff": 1.5e-6}


def two_pole_loop(frequency):
    return LOOP_DC_GAIN / ((1 + 1j * frequency / LOOP_POLES[0]) * (1 + 1j * frequency / LOOP_POLES[1]))


@pytest.fixture(scope="module")
def loop():
    columns = read_columns(CASES / "loop_gain.txt")
    return columns["frequency"], -columns["v(ret)"]


def startup(mode):
    columns = read_columns(CASES / f"startup_{mode}.txt")
    return columns["time"], -columns["i(vdd)"]


# compression

def test_compression_sign():
    """Catches the small and large gains swapped (compression must be positive)."""
    assert compression_db(20.8, 19.6) == pytest.approx(1.2)


# phase margin

def test_phase_margin_two_pole(loop):
    """Catches a phase margin off by the phase at the unity crossing of a known two-pole loop."""
    crossing = brentq(lambda frequency: abs(two_pole_loop(frequency)) - 1, 1e3, 1e8)
    expected = 180 + math.degrees(np.angle(two_pole_loop(crossing)))
    assert phase_margin_deg(*loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_log_interpolation():
    """Catches a crossing interpolated in linear frequency instead of log frequency."""
    frequency = 10.0 ** np.arange(3, 9)
    phase_deg = -90 - 10 * np.log10(frequency / 1e3)
    loop_gain = (2e6 / frequency) * np.exp(1j * np.radians(phase_deg))
    expected = 180 - 90 - 10 * math.log10(2e6 / 1e3)
    assert phase_margin_deg(frequency, loop_gain) == pytest.approx(expected, abs=1e-6)


def test_phase_margin_sign(loop):
    """Catches v(return)/v(inject) taken without the minus sign (phase near 180 at low frequency)."""
    frequency, loop_gain = loop
    with pytest.raises(MeasurementError, match="not near 0"):
        phase_margin_deg(frequency, -loop_gain)


def test_phase_margin_starts_below_unity(loop):
    """Catches a sweep whose loop gain is already below 1 at its lowest frequency."""
    frequency, loop_gain = loop
    with pytest.raises(MeasurementError, match="starts below unity"):
        phase_margin_deg(frequency, loop_gain / 2000)


def test_phase_margin_no_crossing(loop):
    """Catches a loop gain that never falls to 1 within the sweep."""
    frequency, loop_gain = loop
    with pytest.raises(MeasurementError, match="never falls to 1"):
        phase_margin_deg(frequency, loop_gain * 1e6)


def test_phase_margin_descending(loop):
    """Catches a sweep read in reverse frequency order."""
    frequency, loop_gain = loop
    with pytest.raises(MeasurementError, match="strictly increasing"):
        phase_margin_deg(frequency[::-1], loop_gain[::-1])


# settle time

def test_settle_full():
    """Catches a settle time not measured to the 2% band of the end value."""
    t, current = startup("full")
    expected = STARTUP_DELAY + TAU["full"] * math.log(50)
    assert settle_time(t, current, 0.0, DESIGN["full"]) == pytest.approx(expected, abs=5e-9)


def test_settle_from_later_start():
    """Catches a settle time that is not counted from the start given."""
    t, current = startup("full")
    expected = STARTUP_DELAY + TAU["full"] * math.log(50) - 1e-6
    assert settle_time(t, current, 1e-6, DESIGN["full"]) == pytest.approx(expected, abs=5e-9)


def test_settle_band():
    """Catches a band argument that is ignored (1% needs ln 100 time constants)."""
    t, current = startup("full")
    expected = STARTUP_DELAY + TAU["full"] * math.log(100)
    assert settle_time(t, current, 0.0, DESIGN["full"], band=0.01) == pytest.approx(expected, abs=5e-9)


def test_settle_dead_reference():
    """Catches a reference stuck at zero current reading as settled at once."""
    columns = read_columns(CASES / "startup_dead.txt")
    with pytest.raises(DeadStart):
        settle_time(columns["time"], -columns["i(vdd)"], 0.0, DESIGN["full"])


def test_settle_stuck_at_rail():
    """Catches a stack current at three times its design value (OTA at a rail) passing."""
    t, current = startup("full")
    with pytest.raises(DeadStart):
        settle_time(t, 3 * current, 0.0, DESIGN["full"])


def test_settle_supply_sign():
    """Catches the supply current i(vdd) used without its sign flipped."""
    t, current = startup("full")
    with pytest.raises(DeadStart):
        settle_time(t, -current, 0.0, DESIGN["full"])


def test_settle_still_moving():
    """Catches a record that ends outside the band being given a settle time."""
    t, current = startup("full")
    ramp = current + 1e-3 * (t > t[-1] - 0.2e-6) * (t - t[-1] + 0.2e-6) / 0.2e-6 * 0.1
    with pytest.raises(MeasurementError, match="end of the record"):
        settle_time(t, ramp, 0.0, DESIGN["full"])


# worst of several

def test_worst_settle_over_modes():
    """Catches a worst-picker that keeps the first or last mode instead of the slower one."""
    times = [(settle_time(*startup(mode), 0.0, DESIGN[mode]), mode) for mode in ("full", "sniff")]
    assert times[0][0] != times[1][0]
    assert worst(times)[1] == "sniff"
    assert worst(times[::-1])[1] == "sniff"


def test_worst_phase_margin_over_modes(loop):
    """Catches a phase-margin picker that keeps the larger margin or depends on order."""
    frequency, loop_gain = loop
    margins = [(phase_margin_deg(frequency, loop_gain), "full"), (phase_margin_deg(frequency, 3 * loop_gain), "sniff")]
    assert margins[1][0] < margins[0][0]
    assert worst(margins, larger_is_worse=False)[1] == "sniff"
    assert worst(margins[::-1], larger_is_worse=False)[1] == "sniff"


def test_worst_rejects_empty_and_nan():
    """Catches a missing or failed figure slipping through as the worst."""
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([(1.0, "full"), (float("nan"), "sniff")])
