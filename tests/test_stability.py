import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from enstak import post

CASES = Path(__file__).parent / "cases"

LOOPS = ("ota_full", "ota_sniff", "lobuf_full", "lobuf_sniff")
LOOP_DC_GAIN = 1000.0
FIRST_POLE = 1e3


def figures(case, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    status = post.main(["stability"])
    printed = capsys.readouterr()
    values = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, printed.err


@pytest.mark.parametrize("case, weakest", [("stability_first_worst", "ota_full"), ("stability_last_worst", "lobuf_sniff")])
def test_stability_worst_of_every_loop(case, weakest, monkeypatch, capsys):
    """Catches a loop left unreported, or pm_deg taken from the best, first or last loop."""
    status, values, _ = figures(case, monkeypatch, capsys)
    assert status == 0
    margins = {loop: values[f"pm_{loop}_deg"] for loop in LOOPS}
    assert all(f"ugf_{loop}_mhz" in values for loop in LOOPS)
    assert len(set(margins.values())) == len(LOOPS)
    assert values["pm_deg"] == margins[weakest] == min(margins.values())


def test_stability_unity_frequency(monkeypatch, capsys):
    """Catches a unity-gain frequency off its crossing or printed in Hz instead of MHz."""
    _, values, _ = figures("stability_first_worst", monkeypatch, capsys)
    second_pole = 1e6
    crossing = brentq(
        lambda frequency: LOOP_DC_GAIN / math.hypot(1, frequency / FIRST_POLE) / math.hypot(1, frequency / second_pole) - 1,
        1e3, 1e8,
    )
    assert values["ugf_ota_full_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)


def test_stability_missing_loop(monkeypatch, capsys):
    """Catches a missing loop-gain file passing as a judged margin."""
    status, values, error = figures("stability_missing", monkeypatch, capsys)
    assert status == 1
    assert "stability_lobuf_sniff.txt: file is missing" in error
    assert "pm_deg" not in values
