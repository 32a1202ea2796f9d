import math
import shutil
import subprocess
from pathlib import Path

import pytest

from enstak.noise import noise_figure, parse_netlist
from enstak.readers import read_values

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
PAD_LOSS = 10 ** (6 / 10)


def run_deck(folder, name):
    ngspice = shutil.which("ngspice") or "/usr/local/bin/ngspice"
    if not Path(ngspice).exists():
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / name, folder / name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    run_deck(folder, "pad_noise.sp")
    netlist = parse_netlist((CASES / "pad_noise.sp").read_text(), title=True)
    return folder, netlist


def test_hot_pad(pad):
    """Catches F not referred to 290 K: a 6 dB pad at 85 C must read 1 + (L - 1) 358.15/290."""
    folder, netlist = pad
    result = noise_figure(read_values(folder / "pad_hot.txt"), netlist, port_kelvin=358.15)
    assert result.nf_db == pytest.approx(10 * math.log10(1 + (PAD_LOSS - 1) * 358.15 / 290), abs=0.05)


def test_cold_pad(pad):
    """Catches a wrong noise figure of a passive pad at 290 K, which must equal its loss."""
    folder, netlist = pad
    result = noise_figure(read_values(folder / "pad_cold.txt"), netlist, port_kelvin=290.0)
    assert result.nf_db == pytest.approx(6.0, abs=0.05)


def test_hot_pad_unreferred(pad):
    """Catches a port left at the corner temperature: at 85 C the pad would read 6 dB, not the 290 K figure."""
    folder, netlist = pad
    result = noise_figure(read_values(folder / "pad_hot.txt"), netlist, port_kelvin=290.0)
    assert result.nf_db == pytest.approx(6.0, abs=0.05)


def test_resistor_temp_is_offset_by_tnom(tmp_path):
    """Catches a port held at 290 K with temp=16.85, which this ngspice runs at 317 K in .noise."""
    run_deck(tmp_path, "port_temp.sp")
    density = read_values(tmp_path / "port_temp.txt")["onoise_rport"]
    kelvin = (2 * density) ** 2 / (4 * BOLTZMANN * 50)
    assert kelvin == pytest.approx(16.85 + 300.15, abs=0.5)
