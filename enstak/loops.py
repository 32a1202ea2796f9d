"""The stability bench: the replica bias's two loops and every channel-filter ota's two loops, at one corner.

Run by signoff as a command bench (`python3 -m enstak.loops`) from the
project's root; prints `name = value` lines, pm_deg the worst loop of all.
"""

import re
import sys
from pathlib import Path

import numpy as np

from enstak import MeasurementError
from enstak.decks import command, prepare, run, show, write_parameters
from enstak.measure import held_crossing, unity_crossing, worst
from enstak.readers import read_columns, read_values
from enstak.trim import write_nodeset

DECKS = Path("bench/stability")
OTAS = ("i1", "i2", "i3", "q1", "q2", "q3")
CODES = (0, 16, 31)

# the breaks that loop_ota carries, closed until the deck opens one
BREAKS = """ldiff_p INP gate_p 1e-12
ldiff_n INN gate_n 1e-12
cdiff_p gate_p inject_p 1e-21
cdiff_n gate_n inject_n 1e-21
vdiff_p inject_p 0 dc 0 ac 0.5
vdiff_n inject_n 0 dc 0 ac 0.5 180
lcm cms cms_gate 1e-12
ccm cms_gate inject_cm 1e-21
vcm inject_cm 0 dc 0 ac 1
"""

# device lines of the filter's ota that the breaks cut, by instance name: (old net, new net)
CUTS = {"xin_p": ("INP", "gate_p"), "xin_n": ("INN", "gate_n"), "xcm_sense": ("cms", "cms_gate")}


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, flags=re.M | re.S | re.I)
    if found is None:
        raise MeasurementError(f"the simulated cells hold no {name}")
    return found.group(0)


def loop_cells(cells):
    """loop_filter, loop_integrator and loop_ota: the simulated filter with a break on every ota's two loops."""
    ota = subcircuit(cells, "enstak_filter_ota")
    lines = ota.splitlines()
    for instance, (old, new) in CUTS.items():
        matches = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(matches) != 1:
            raise MeasurementError(f"enstak_filter_ota holds {len(matches)} devices named {instance}, not one")
        nodes = lines[matches[0]].split()
        if nodes[2] != old:
            raise MeasurementError(f"{instance}'s gate is {nodes[2]}, not {old}, so the break would miss its loop")
        nodes[2] = new
        lines[matches[0]] = " ".join(nodes)
    # another gate on a cut net would carry its loop round the break
    for instance, (old, _) in CUTS.items():
        gates = [line.split()[0] for line in lines[1:-1]
                 if "fet" in line and not line.startswith("*") and line.split()[2] == old]
        if gates:
            raise MeasurementError(f"{old} also drives the gate of {', '.join(gates)}, so a break at {instance} "
                                   "would leave a path round it")
    body = "\n".join(lines[:-1]) + "\n" + BREAKS + lines[-1] + "\n"
    ota = body.replace("enstak_filter_ota", "loop_ota")

    integrator = subcircuit(cells, "enstak_filter_integrator")
    if integrator.count("enstak_filter_ota") != 1:
        raise MeasurementError("enstak_filter_integrator does not hold exactly one ota")
    integrator = integrator.replace("enstak_filter_integrator", "loop_integrator").replace("enstak_filter_ota",
                                                                                          "loop_ota")
    top = subcircuit(cells, "enstak_channel_filter")
    for name in OTAS:
        if not re.search(rf"^x{name} .* enstak_filter_integrator\s*$", top, flags=re.M):
            raise MeasurementError(f"the channel filter holds no integrator x{name}")
    top = top.replace("enstak_channel_filter", "loop_filter").replace("enstak_filter_integrator", "loop_integrator")
    return "\n".join((ota, integrator, top)) + "\n"


def common_mode_crossing(frequency, loop_gain):
    """A common-mode loop read either way: ordinary where T starts near 0 degrees, held where near -180.

    Whether the first stage's own common-mode path (through the input pair's
    tail) gains more than one depends on the corner, so its sign is read from
    T at the sweep's lowest frequency.
    """
    if abs(np.angle(loop_gain[0], deg=True)) < 90:
        return unity_crossing(frequency, loop_gain)
    return held_crossing(frequency, loop_gain)


def margin(path, crossing=unity_crossing):
    data = read_columns(path, ["frequency", "loop_re", "loop_im"])
    return crossing(data["frequency"].real, data["loop_re"] + 1j * data["loop_im"])


def replica_margins(folder):
    """Margins of the replica bias's OTA and LO bias buffer in each mode, from their loop-gain files."""
    figures, margins = {}, []
    for loop in ("ota", "lobuf"):
        for mode in ("full", "sniff"):
            crossing, phase = margin(folder / f"stability_{loop}_{mode}.txt")
            figures[f"pm_{loop}_{mode}_deg"] = phase
            figures[f"ugf_{loop}_{mode}_mhz"] = crossing / 1e6
            margins.append((phase, f"{loop} {mode}"))
    return figures, margins


def filter_margins(folder):
    """Margins of every filter ota's differential and common-mode loop at the three codes, worst of each kind."""
    figures, margins = {}, []
    for kind, method in (("diff", unity_crossing), ("cm", common_mode_crossing)):
        found = []
        for ota in OTAS:
            for code in CODES:
                crossing, phase = margin(folder / f"stability_{kind}_{ota}_{code}.txt", method)
                found.append((phase, f"filter {kind} {ota} code {code}", crossing))
        phase, where, crossing = min(found)
        figures[f"pm_filter_{kind}_deg"] = phase
        figures[f"ugf_filter_{kind}_mhz"] = crossing / 1e6
        print(f"worst filter {kind} loop: {where}", file=sys.stderr)
        margins += [(phase, where) for phase, where, _ in found]
    return figures, margins


def simulate(folder):
    """Both decks: the replica's loops, then the filter's at the IF pins' level that the first one read."""
    run(DECKS / "replica.sp", folder, operating_point=True)
    level = read_values(folder / "stability_op.txt")
    (folder / "filter_loops.spice").write_text(loop_cells((folder / "cells.spice").read_text()))
    write_parameters(folder / "stability_filter.spice", {
        "v_ifi": (level["v(ifip)"] + level["v(ifin)"]) / 2, "v_ifq": (level["v(ifqp)"] + level["v(ifqn)"]) / 2})
    write_nodeset(folder, (level["v(ifip)"] + level["v(ifin)"]) / 2)
    run(DECKS / "filter.sp", folder, operating_point=True)


def report(folder):
    figures, margins = replica_margins(folder)
    filter_figures, more = filter_margins(folder)
    figures.update(filter_figures)
    figures["pm_deg"] = worst(margins + more, larger_is_worse=False)[0]
    return figures


def main():
    folder = prepare()
    simulate(folder)
    show(report(folder))


if __name__ == "__main__":
    command(main)
