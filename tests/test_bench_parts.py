import shutil
import subprocess
from pathlib import Path

import pytest

from enstak.readers import read_values

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def inductor(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("inductor")
    deck = (CASES / "input_inductor.sp").read_text().replace("PARTS", str(ROOT / "bench" / "parts"))
    (folder / "input_inductor.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([ngspice, "-b", "input_inductor.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_values(folder / "inductor_dc.txt"), read_values(folder / "inductor_ac.txt")


def test_inductor_q(inductor):
    """Catches an input inductor whose loss is not Q = 10 at 403.5 MHz, such as a series resistor or a lost factor of 2 pi."""
    _, ac = inductor
    assert ac["z_im"] / ac["z_re"] == pytest.approx(10, abs=0.5)


def test_inductor_dc_resistance(inductor):
    """Catches the Q loss put in series, where it would carry the stack current and lift the LNA sources."""
    dc, _ = inductor
    assert dc["v(rfp)"] / 1e-3 == pytest.approx(1.0, rel=0.01)
    assert dc["v(rfn)"] / 1e-3 == pytest.approx(1.0, rel=0.01)
