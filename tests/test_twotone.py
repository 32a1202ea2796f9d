import math
from pathlib import Path

import numpy as np
import pytest

from enstak import MeasurementError, post
from enstak.readers import read_columns
from enstak.twotone import TWO_TONE_WINDOW, if_frequencies, run_parameter, single_tone, two_tone

CASES = Path(__file__).parent / "cases"

# the cubic front end of make_cases.py: y = a1 x + a3 x^3 with a1 = 10 and an intercept of -10 dBm
LO = 402e6
RF = (403.0e6, 404.5e6)
# tone 1, tone 2, 2 f1 - f2 and 2 f2 - f1 after the LO
IF = (1.0e6, 2.5e6, 0.5e6, 4.0e6)
PIN_DBM = -40.0
A1 = 10.0
IIP3_DBM = -10.0
CORNER = 2e6
START = 0.5e-6


def peak_volts(power_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


A3 = -4 / 3 * A1 / peak_volts(IIP3_DBM) ** 2
VA = peak_volts(PIN_DBM)


def textbook_iip3_dbm():
    """4/3 |a1/a3| is the square of the intercept's peak voltage."""
    square = 4 / 3 * abs(A1 / A3)
    return 10 * math.log10(square / (2 * 50) / 1e-3)


def expected(kind):
    """Closed forms of the tone gains (dB), IM3 (dBc) and IIP3 (dBm), each (low, high), behind the IF filter kind."""
    def response(frequency):
        ratio = 1j * frequency / CORNER
        return {"flat": 1, "pole": 1 / (1 + ratio), "zero": ratio / (1 + ratio)}[kind]

    tone1, tone2, low, high = IF
    fundamental = abs(A1 * VA + 9 / 4 * A3 * VA**3)
    product = 3 / 4 * abs(A3) * VA**3
    gains = tuple(20 * math.log10(abs(response(f)) * fundamental / VA) for f in (tone1, tone2))
    im3 = tuple(20 * math.log10(abs(response(f_im)) * product / (abs(response(f_tone)) * fundamental))
                for f_im, f_tone in ((low, tone1), (high, tone2)))
    return gains, im3, tuple(PIN_DBM - value / 2 for value in im3)


def record(name):
    columns = read_columns(CASES / name, ["time", "v(ifip)", "v(ifin)"])
    return columns["time"], columns["v(ifip)"], columns["v(ifin)"]


def measure(name, pin_dbm=PIN_DBM, window=TWO_TONE_WINDOW):
    return two_tone(*record(name), START, window, *RF, LO, pin_dbm)


# the textbook cubic

def test_iip3_of_cubic():
    """Catches an extrapolation off the slope-1/3 textbook intercept 4/3 |a1/a3| (for example no halving)."""
    result = measure("two_tone_flat.txt")
    for value in (*result.iip3_dbm, result.iip3_worst[0]):
        assert value == pytest.approx(textbook_iip3_dbm(), abs=0.1)


def test_im3_and_gain_of_cubic():
    """Catches a factor of 2 in any amplitude, and a single-ended or summed read of the IF outputs."""
    gains, im3, _ = expected("flat")
    result = measure("two_tone_flat.txt")
    assert result.gain_db == pytest.approx(gains, abs=0.02)
    assert result.im3_dbc == pytest.approx(im3, abs=0.02)


@pytest.mark.parametrize("kind", ["pole", "zero"])
def test_each_tone_and_side(kind):
    """Catches the two tones or the two IM3 sides swapped, which an IF slope sets apart."""
    gains, im3, iip3 = expected(kind)
    result = measure(f"two_tone_{kind}.txt")
    assert result.gain_db == pytest.approx(gains, abs=0.02)
    assert result.im3_dbc == pytest.approx(im3, abs=0.02)
    assert result.iip3_dbm == pytest.approx(iip3, abs=0.02)


@pytest.mark.parametrize("kind, side", [("pole", "low"), ("zero", "high")])
def test_worse_side(kind, side):
    """Catches a pick of the first, the last or the higher intercept instead of the lower."""
    _, _, iip3 = expected(kind)
    assert abs(iip3[0] - iip3[1]) > 0.5
    result = measure(f"two_tone_{kind}.txt")
    assert result.iip3_worst == pytest.approx((min(iip3), side), abs=0.02)


def test_input_power_moves_gain_and_intercept():
    """Catches an intercept that does not follow the stated input power, or a gain that ignores it."""
    base = measure("two_tone_flat.txt")
    higher = measure("two_tone_flat.txt", pin_dbm=PIN_DBM + 6)
    assert higher.gain_db[0] == pytest.approx(base.gain_db[0] - 6, abs=1e-9)
    assert higher.iip3_worst[0] == pytest.approx(base.iip3_worst[0] + 6, abs=1e-9)


# broken records

@pytest.mark.parametrize(
    "name, message",
    [("two_tone_short.txt", "not inside the data"), ("two_tone_cut.txt", "cut off"), ("two_tone_garbled.txt", "not a number")],
    ids=["ends early", "last line cut", "garbled number"],
)
def test_broken_record(name, message):
    """Catches a record cut short or garbled giving a figure."""
    with pytest.raises(MeasurementError, match=message):
        measure(name)


def test_not_finite_or_ragged():
    """Catches arrays with a nan or of unequal lengths passed in directly."""
    t, ifp, ifn = record("two_tone_flat.txt")
    broken = ifp.copy()
    broken[300] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        two_tone(t, broken, ifn, START, TWO_TONE_WINDOW, *RF, LO, PIN_DBM)
    with pytest.raises(MeasurementError, match="matching"):
        two_tone(t, ifp[:-1], ifn, START, TWO_TONE_WINDOW, *RF, LO, PIN_DBM)
    with pytest.raises(MeasurementError, match="not finite"):
        two_tone(t, ifp, ifn, START, TWO_TONE_WINDOW, *RF, LO, float("nan"))


def test_incoherent_window():
    """Catches a window that is not a whole number of periods of every product (1.9 us misses 0.5 MHz)."""
    with pytest.raises(MeasurementError, match="whole number of periods"):
        measure("two_tone_flat.txt", window=1.9e-6)


def test_if_frequencies():
    """Catches the tones or the IM3 sides put at each other's IF."""
    assert if_frequencies(*RF, LO) == pytest.approx(IF, abs=1e-3)


def test_products_that_coincide():
    """Catches tones whose products fold onto one IF frequency or onto DC (403 and 404 MHz put 2 f1 - f2 on the LO)."""
    with pytest.raises(MeasurementError, match="distinct"):
        if_frequencies(403e6, 404e6, LO)
    with pytest.raises(MeasurementError, match="not below"):
        if_frequencies(*RF[::-1], LO)


def test_im3_above_tone():
    """Catches an IM3 at or above its tone, where the extrapolation means nothing."""
    t = np.arange(501) * 5e-9
    levels = (1.0, 1.0, 2.0, 0.1)
    y = sum(level * np.cos(2 * np.pi * frequency * t) for level, frequency in zip(levels, IF))
    with pytest.raises(MeasurementError, match="low-side IM3 is .* not below its tone"):
        two_tone(t, 0.75 + y / 2, 0.75 - y / 2, START, TWO_TONE_WINDOW, *RF, LO, PIN_DBM)


# one tone

def test_single_tone_gain():
    """Catches the single-tone gain read at the wrong bin or against the port EMF."""
    # one tone compresses by 3/4 a3 va^2, where two compress each other by 9/4 a3 va^2
    gain = 20 * math.log10(abs(A1 + 3 / 4 * A3 * VA**2))
    assert single_tone(*record("one_tone.txt"), START, TWO_TONE_WINDOW, *RF, LO, PIN_DBM) == pytest.approx(gain, abs=0.005)


def test_tone_count_mismatch():
    """Catches a two-tone record read as one tone, and a one-tone record read as two."""
    with pytest.raises(MeasurementError, match="had two tones"):
        single_tone(*record("two_tone_flat.txt"), START, TWO_TONE_WINDOW, *RF, LO, PIN_DBM)
    with pytest.raises(MeasurementError):
        measure("one_tone.txt")


# parameters of a run

def test_run_parameter():
    """Catches a parameter taken from the deck when signoff named it, a silent default, or a disagreement let by."""
    written = {"pin": -35.0, "tones": 2.0}
    assert run_parameter("pin", written, {}) == -35.0
    assert run_parameter("pin", written, {"SIGNOFF_PIN": "-35"}) == -35.0
    with pytest.raises(MeasurementError, match="ran with pin = -35"):
        run_parameter("pin", written, {"SIGNOFF_PIN": "-40"})
    with pytest.raises(MeasurementError, match="not a number"):
        run_parameter("pin", written, {"SIGNOFF_PIN": "-4o"})
    with pytest.raises(MeasurementError, match="no value of pin"):
        run_parameter("pin", {"tones": 2.0}, {"SIGNOFF_PIN": "-35"})


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    """Catches a post step that prints other names, or runs with a tone count the bench does not have."""
    (tmp_path / "iip3.txt").write_text((CASES / "two_tone_flat.txt").read_text())
    (tmp_path / "iip3_params.txt").write_text(f"pin = {PIN_DBM:e}\ntones = 2.000000e+00\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_PIN", raising=False)
    monkeypatch.delenv("SIGNOFF_TONES", raising=False)
    assert post.main(["iip3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["cg_db", "im3_low_dbc", "im3_high_dbc", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"]
    assert float(printed["iip3_dbm"]) == pytest.approx(textbook_iip3_dbm(), abs=0.1)

    monkeypatch.setenv("SIGNOFF_TONES", "3")
    (tmp_path / "iip3_params.txt").write_text(f"pin = {PIN_DBM:e}\ntones = 3.000000e+00\n")
    assert post.main(["iip3"]) == 1
