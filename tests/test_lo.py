import math

import numpy as np
import pytest

from enstak import MeasurementError
from enstak import lo
from enstak.measure import image_rejection_db
from enstak.post import iq_errors, leakage_dbm

LO_HZ = 402e6
PERIOD = 1 / LO_HZ
STEP = 5e-12
START = 20 * PERIOD
LENGTH = 40 * PERIOD


def pulses(delay, width=0.25, high=1.2, low=0.8, stop=70 * PERIOD, arrival=0.0):
    """A pulse train of the given duty with 10 ps edges, its first rise at delay after each period start."""
    t = np.arange(0, stop, STEP)
    phase = ((t - delay) % PERIOD) / PERIOD
    edge = 10e-12 / PERIOD
    level = np.clip(np.minimum(phase / edge, (width - phase) / edge + 1), 0, 1)
    level[t < arrival] = 0
    return t, low + (high - low) * level


def gates(q_delay=PERIOD / 4):
    t, lip = pulses(0.0)
    _, lin = pulses(PERIOD / 2)
    _, lqp = pulses(q_delay)
    _, lqn = pulses(q_delay + PERIOD / 2)
    return t, [lip, lin, lqp, lqn]


def test_duty_and_swing():
    """Catches a duty taken against the mean instead of the plateaus, or a swing that is the full step."""
    t, x = pulses(0.0)
    assert lo.duty(t, x, START, LENGTH) == pytest.approx(0.25, abs=0.002)
    t, x = pulses(0.0, width=0.5)
    assert lo.duty(t, x, START, LENGTH) == pytest.approx(0.5, abs=0.002)
    assert lo.swing(t, x, START, LENGTH) == pytest.approx(0.2, abs=1e-3)


def test_flat_signal_fails():
    t = np.arange(0, 70 * PERIOD, STEP)
    with pytest.raises(MeasurementError):
        lo.duty(t, np.full(t.size, 0.9), START, LENGTH)


def test_window_outside_record_fails():
    t, x = pulses(0.0, stop=30 * PERIOD)
    with pytest.raises(MeasurementError):
        lo.duty(t, x, START, LENGTH)


def test_pulse_quadrature():
    """Catches a Q lag read with the wrong sign, or an axis that ignores its negative gate."""
    t, waves = gates()
    assert lo.pulse_quadrature_error_deg(t, waves, START, LENGTH, LO_HZ) == pytest.approx(0.0, abs=0.05)
    t, waves = gates(q_delay=PERIOD / 4 + 2 / 360 * PERIOD)
    assert lo.pulse_quadrature_error_deg(t, waves, START, LENGTH, LO_HZ) == pytest.approx(2.0, abs=0.05)
    t, waves = gates(q_delay=-PERIOD / 4)
    assert abs(lo.pulse_quadrature_error_deg(t, waves, START, LENGTH, LO_HZ)) == pytest.approx(180.0, abs=0.05)
    t, waves = gates()
    _, late = pulses(PERIOD / 2 + 4 / 360 * PERIOD)
    waves[1] = late
    assert lo.pulse_quadrature_error_deg(t, waves, START, LENGTH, LO_HZ) == pytest.approx(-2.0, abs=0.05)


def test_fundamental_quadrature():
    t, waves = gates(q_delay=PERIOD / 4 + 3 / 360 * PERIOD)
    i, q = waves[0] - waves[1], waves[2] - waves[3]
    assert lo.quadrature_error_deg(t, i, q, START, LENGTH, LO_HZ) == pytest.approx(-3.0, abs=0.05)


def test_periods_and_lock():
    """Catches a lock count that starts at the record's start, or a divider that never locks read as locked."""
    arrival = 10 * PERIOD
    t, i = pulses(0.0, arrival=arrival)
    _, q = pulses(PERIOD / 4, arrival=arrival + 5 * PERIOD)
    periods = lo.period_phases(t, i, q, START, START + LENGTH, LO_HZ, (1.0, 1.0))
    assert len(periods) == 39
    assert all(lo.good_period(lag, length) for _, lag, length in periods)
    assert [lag for _, lag, _ in periods][0] == pytest.approx(90.0, abs=0.1)
    assert lo.lock_periods(t, i, q, arrival, START + LENGTH, LO_HZ, (1.0, 1.0)) == pytest.approx(5.0, abs=0.05)

    _, wrong = pulses(PERIOD / 2)
    never = lo.lock_periods(t, i, wrong, arrival, START + LENGTH, LO_HZ, (1.0, 1.0))
    assert never == pytest.approx((START + LENGTH - arrival) * LO_HZ)

    with pytest.raises(MeasurementError):
        lo.lock_periods(t, i, q, START + LENGTH - PERIOD, START + LENGTH, LO_HZ, (1.0, 1.0))


def test_image_rejection():
    """Catches a rejection formula off by a factor of 2 or using the gain error in dB as a ratio."""
    assert image_rejection_db(0.15, 1.0) == pytest.approx(38.0, abs=0.3)
    assert image_rejection_db(0.3, 2.0) == pytest.approx(32.2, abs=0.2)
    assert image_rejection_db(-0.3, -2.0) == pytest.approx(32.2, abs=0.2)
    assert math.isinf(image_rejection_db(0.0, 0.0))


def sine(t, amplitude, frequency, degrees):
    return amplitude * np.cos(2 * np.pi * frequency * t + np.radians(degrees))


def test_iq_errors():
    """Catches a Q channel on the wrong side of I, or the gain ratio inverted."""
    t = np.arange(0, 1.2e-6, 20e-12)
    data = {"time": t, "v(ifip)": sine(t, 0.1, 1.5e6, 10), "v(ifin)": -sine(t, 0.1, 1.5e6, 10),
            "v(ifqp)": sine(t, 0.11, 1.5e6, 100.5), "v(ifqn)": -sine(t, 0.11, 1.5e6, 100.5)}
    gain, phase = iq_errors(data, 0.5e-6)
    assert gain == pytest.approx(20 * math.log10(1.1), abs=1e-3)
    assert phase == pytest.approx(0.5, abs=0.01)
    data["v(ifqp)"], data["v(ifqn)"] = data["v(ifqn)"], data["v(ifqp)"]
    assert abs(iq_errors(data, 0.5e-6)[1]) == pytest.approx(179.5, abs=0.01)


def test_leakage():
    """Catches a leakage power taken from the incident wave, or off by the factor 2 of peak phasors."""
    t = np.arange(0, 1.2e-6, 20e-12)
    reflected = math.sqrt(2 * 1e-3 * 10 ** (-57 / 10))
    data = {"time": t, "v(port)": sine(t, reflected * math.sqrt(50), LO_HZ, 30),
            "i(vsense)": -sine(t, reflected / math.sqrt(50), LO_HZ, 30)}
    assert leakage_dbm(data, 0.5e-6, 2 / 3e6, LO_HZ) == pytest.approx(-57.0, abs=0.01)
    data["i(vsense)"] = -data["i(vsense)"]
    with pytest.raises(MeasurementError):
        leakage_dbm(data, 0.5e-6, 2 / 3e6, LO_HZ)


def test_cycle_duties():
    """Catches a duty read from falling to rising edge, or a cycle that straddles the window counted."""
    t, x = pulses(0.0, width=0.52)
    cycles = lo.cycle_duties(t, x, START, START + LENGTH, level=1.0)
    assert len(cycles) == 39
    assert cycles[:, 1] == pytest.approx(0.52, abs=1e-3)
    assert cycles[0, 0] == pytest.approx(START + 5e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        lo.cycle_duties(t, x, START, START + PERIOD / 2, level=1.0)


def test_settling_time():
    """Catches a settle time counted from the record's start, or a record never settled read as settled."""
    times = np.linspace(0, 1e-6, 1001)
    values = 50 + 2 * np.exp(-times / 50e-9)
    expected = 50e-9 * math.log(2 / 0.1)
    assert lo.settling_time(times, values, 0.0, 0.5e-6, 50.0, 0.1) == pytest.approx(expected, abs=2e-9)
    assert lo.settling_time(times, values, 0.1e-6, 0.5e-6, 50.0, 0.1) == pytest.approx(expected - 0.1e-6,
                                                                                        abs=2e-9)
    slow = 50 + 2 * np.exp(-times / 500e-9)
    assert lo.settling_time(times, slow, 0.0, 0.5e-6, 50.0, 0.1) == pytest.approx(0.5e-6)
    assert lo.settling_time(times, np.full(times.size, 50.0), 0.0, 0.5e-6, 50.0, 0.1) == 0.0
    with pytest.raises(MeasurementError):
        lo.settling_time(times, values, 2e-6, 3e-6, 50.0, 0.1)


def test_overshoot():
    """Catches an overshoot taken on the step's own side, against the step in place of its peak, or with its sign lost."""
    times = np.linspace(0, 1e-6, 2001)
    after = np.clip(times - 0.2e-6, 0, None)
    ringing = 1.5 * np.exp(-after / 60e-9) * np.cos(2 * np.pi * after / 240e-9) * (times > 0.2e-6)
    peak = 1.5
    swing = -np.min(ringing)
    assert lo.overshoot_pct(times, 50 + ringing, 0.2e-6, 50.0) == pytest.approx(100 * swing / peak, rel=0.02)
    assert lo.overshoot_pct(times, 50 - ringing, 0.2e-6, 50.0) == pytest.approx(100 * swing / peak, rel=0.02)
    decay = 1.5 * np.exp(-after / 60e-9) * (times > 0.2e-6)
    assert lo.overshoot_pct(times, 50 + decay, 0.2e-6, 50.0) == 0.0
    with pytest.raises(MeasurementError):
        lo.overshoot_pct(times, np.full(times.size, 50.0), 0.2e-6, 50.0)
    with pytest.raises(MeasurementError):
        lo.overshoot_pct(times, 50 + decay, 2e-6, 50.0)


def test_pulse_width():
    """Catches a width read at the mean instead of midway between plateaus, or a pulse cut by the window counted."""
    t, x = pulses(0.0, width=0.26)
    assert lo.pulse_width(t, x, START, LENGTH) * LO_HZ == pytest.approx(0.26, abs=1e-3)
    t, y = pulses(0.3 * PERIOD, width=0.24)
    assert lo.pulse_width(t, y, START, LENGTH) * LO_HZ == pytest.approx(0.24, abs=1e-3)
    with pytest.raises(MeasurementError):
        lo.pulse_width(t, x, START, PERIOD / 2)


def test_transitions():
    """Catches a count of one direction only, or of crossings outside the interval."""
    t, x = pulses(0.0, width=0.5)
    assert lo.transitions(t, x, 1.0, START, START + 10 * PERIOD) == 20
    assert lo.transitions(t, np.full(t.size, 0.8), 1.0, START, START + 10 * PERIOD) == 0
    with pytest.raises(MeasurementError):
        lo.transitions(t, x, 1.0, 2 * t[-1], 3 * t[-1])


def test_running_mean():
    """Catches a mean over the wrong count, or one placed at the run's first time."""
    times = np.arange(10.0)
    values = np.where(np.arange(10) % 2 == 0, 1.0, -1.0)
    at, mean = lo.running_mean(times, values, 2)
    assert mean == pytest.approx(np.zeros(9))
    assert at == pytest.approx(np.arange(9) + 0.5)
    at, mean = lo.running_mean(times, times, 4)
    assert mean[0] == pytest.approx(1.5) and at.size == 7
    with pytest.raises(MeasurementError):
        lo.running_mean(times, values, 11)
