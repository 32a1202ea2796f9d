import os
import shutil
import subprocess
from pathlib import Path

import pytest

from enstak.noise import device_totals, left_out_device, noise_figure, read_netlist
from enstak.readers import read_values

CASES = Path(__file__).parent / "cases"
CORES = {"schematic": "small_core_schematic.spice", "extracted": "small_core_extracted.spice"}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One .noise run of the small front end for each view of the core, run side by side."""
    ngspice = shutil.which("ngspice") or "/usr/local/bin/ngspice"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not Path(ngspice).exists():
        pytest.fail("ngspice is not installed")
    if not kit.exists():
        pytest.fail(f"the kit's models are not at {kit}")

    deck = (CASES / "small_noise.sp").read_text().replace("PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", str(kit))
    processes = {}
    for view, core in CORES.items():
        folder = tmp_path_factory.mktemp(view)
        (folder / "small_noise.sp").write_text(deck)
        shutil.copy(CASES / core, folder / "core.spice")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        processes[view] = folder, subprocess.Popen([ngspice, "-b", "small_noise.sp"], cwd=folder,
                                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    results = {}
    for view, (folder, process) in processes.items():
        output, _ = process.communicate(timeout=300)
        assert process.returncode == 0, output
        results[view] = read_values(folder / "noise.txt"), read_netlist(folder / "small_noise.sp", folder / "core.spice")
    return results


def left_out_paths(values, netlist):
    devices = (left_out_device(netlist, name) for name in device_totals(values))
    return {device.path for device in devices if device is not None}


def test_extracted_core_same_figure(runs):
    """Catches a noise figure that moves once the core's devices are renumbered and its nets carry wiring capacitance."""
    schematic = noise_figure(*runs["schematic"], port_kelvin=300.15)
    extracted = noise_figure(*runs["extracted"], port_kelvin=300.15)
    assert extracted.nf_db == pytest.approx(schematic.nf_db, abs=0.05)
    assert extracted.quad_share == pytest.approx(schematic.quad_share, rel=0.02)
    assert extracted.quad_share > 0.5


def test_extracted_core_devices_found(runs):
    """Catches a quad device, load segment or IF buffer device of the extracted core counted in the LNA's figure."""
    quad = {f"xdut.x{number}" for number in (0, 2, 5, 7, 13, 14, 15, 16)}
    loads = {f"xdut.x{number}" for number in (8, 9, 10, 11, 17, 18, 19, 20)}
    buffer = {"xbuf.xmfp", "xbuf.xmfn", "xbuf.rsp", "xbuf.rsn"}
    assert left_out_paths(*runs["extracted"]) == quad | loads | buffer
    assert left_out_paths(*runs["schematic"]) == {
        "xdut.xm3_1", "xdut.xm4_1", "xdut.xm5_1", "xdut.xm6_1",
        "xdut.xm7_1", "xdut.xm8_1", "xdut.xm9_1", "xdut.xm10_1",
        "xdut.xrl1a", "xdut.xrl1b", "xdut.xrl2a", "xdut.xrl2b",
        "xdut.xrl3a", "xdut.xrl3b", "xdut.xrl4a", "xdut.xrl4b",
    } | buffer


def test_extracted_core_quad_counted(runs):
    """Catches a quad that is found but makes no noise, so that leaving it out would prove nothing."""
    values, netlist = runs["extracted"]
    kept = noise_figure(values, netlist, left_out={}, port_kelvin=300.15)
    assert kept.nf_db > noise_figure(values, netlist, port_kelvin=300.15).nf_db + 1.0
