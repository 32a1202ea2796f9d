import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from enstak import MeasurementError
from enstak.loops import common_mode_crossing, loop_cells, replica_margins
from enstak.measure import held_crossing, unity_crossing

CASES = Path(__file__).parent / "cases"

LOOPS = ("ota_full", "ota_sniff", "lobuf_full", "lobuf_sniff")
LOOP_DC_GAIN = 1000.0
FIRST_POLE = 1e3


@pytest.mark.parametrize("case, weakest", [("stability_first_worst", "ota_full"), ("stability_last_worst", "lobuf_sniff")])
def test_stability_worst_of_every_loop(case, weakest):
    """Catches a loop left unreported, or the worst taken from the best, first or last loop."""
    figures, margins = replica_margins(CASES / case)
    values = {loop: figures[f"pm_{loop}_deg"] for loop in LOOPS}
    assert all(f"ugf_{loop}_mhz" in figures for loop in LOOPS)
    assert len(set(values.values())) == len(LOOPS)
    assert min(margins)[0] == values[weakest] == min(values.values())


def test_stability_unity_frequency():
    """Catches a unity-gain frequency off its crossing or printed in Hz instead of MHz."""
    figures, _ = replica_margins(CASES / "stability_first_worst")
    second_pole = 1e6
    crossing = brentq(
        lambda frequency: LOOP_DC_GAIN / math.hypot(1, frequency / FIRST_POLE) / math.hypot(1, frequency / second_pole) - 1,
        1e3, 1e8,
    )
    assert figures["ugf_ota_full_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)


def test_stability_missing_loop():
    """Catches a missing loop-gain file passing as a judged margin."""
    with pytest.raises(MeasurementError, match="stability_lobuf_sniff.txt: file is missing"):
        replica_margins(CASES / "stability_missing")


def two_pole(frequency, gain, first, second, sign=1.0):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second))


def test_held_crossing_of_inverted_loop():
    """A loop held round an inner positive loop starts at -180 degrees; its margin is the rise above it.

    T = -A / ((1 - s/p1)(1 + s/p2)) with the inner loop's right-half-plane pole at p1 has its phase
    rise from -180 degrees; at the crossing the margin is 180 + phase(T).
    """
    frequency = np.logspace(3, 9, 601)
    first, second = 1e5, 1e8
    loop = -200 / ((1 - 1j * frequency / first) * (1 + 1j * frequency / second))
    crossing, margin = held_crossing(frequency, loop)
    expected_frequency = brentq(lambda f: 200 / math.hypot(1, f / first) / math.hypot(1, f / second) - 1, 1e3, 1e9)
    phase = -180 + math.degrees(math.atan(expected_frequency / first)) - math.degrees(math.atan(expected_frequency / second))
    assert crossing == pytest.approx(expected_frequency, rel=1e-3)
    assert margin == pytest.approx(180 + phase, abs=0.2)


def test_held_crossing_refuses_ordinary_loop():
    """Catches an ordinary negative-feedback loop read as a held one, which would read 180 degrees off."""
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(MeasurementError):
        held_crossing(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    assert unity_crossing(frequency, two_pole(frequency, 1000, 1e3, 1e6))[1] > 0


def test_held_crossing_phase_under_minus_180():
    """Catches a loop that passes above -1, its phase falling under -180 degrees before the crossing."""
    frequency = np.logspace(3, 9, 601)
    loop = -200 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e7))
    with pytest.raises(MeasurementError):
        held_crossing(frequency, loop)


OTA = """.subckt enstak_filter_ota VDD VSS PBIAS SNIFF CMREF INP INN OUTP OUTN
xin_p fa INP tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1
xin_n fb INN tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1
xsense_p OUTP cms VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcm_sense cmfb cms cmtail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends enstak_filter_ota
"""
INTEGRATOR = """.subckt enstak_filter_integrator VDD VSS SA SB OUTP OUTN
xota VDD VSS PBIAS SNIFF CMREF SB SA OUTP OUTN enstak_filter_ota
.ends enstak_filter_integrator
"""
TOP = ".subckt enstak_channel_filter VDD VSS\n" + "".join(
    f"x{name} VDD VSS {name}a {name}b {name}p {name}n enstak_filter_integrator\n"
    for name in ("i1", "i2", "i3", "q1", "q2", "q3")) + ".ends enstak_channel_filter\n"


def test_loop_cells_cut_both_loops():
    """Catches a break left out of either loop or the simulated cells changed in place."""
    cells = OTA + INTEGRATOR + TOP
    loops = loop_cells(cells)
    assert "xin_p fa gate_p tail tail" in loops
    assert "xin_n fb gate_n tail tail" in loops
    assert "xcm_sense cmfb cms_gate cmtail VDD" in loops
    assert "ldiff_p INP gate_p" in loops and "lcm cms cms_gate" in loops
    assert ".subckt loop_filter" in loops and "enstak_filter_ota" not in loops
    assert loop_cells(cells) == loops


def test_loop_cells_second_gate_on_cut_net():
    """Catches a break that a second gate on the same net would bypass."""
    cells = OTA.replace(".ends enstak_filter_ota", "xextra out INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                        ".ends enstak_filter_ota") + INTEGRATOR + TOP
    with pytest.raises(MeasurementError, match="INP also drives"):
        loop_cells(cells)


def test_loop_cells_missing_device():
    with pytest.raises(MeasurementError, match="xcm_sense"):
        loop_cells(OTA.replace("xcm_sense", "xcm_other") + INTEGRATOR + TOP)


def test_common_mode_crossing_reads_either_sign():
    """Catches a common-mode loop read with one rule only: ordinary at one corner, held at another."""
    frequency = np.logspace(3, 9, 601)
    ordinary = two_pole(frequency, 1000, 1e3, 1e6)
    held = -200 / ((1 - 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))
    assert common_mode_crossing(frequency, ordinary) == unity_crossing(frequency, ordinary)
    assert common_mode_crossing(frequency, held) == held_crossing(frequency, held)
