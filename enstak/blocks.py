"""The model bench: block simulations at one corner, the model, and the whole circuit beside it.

Run by signoff as a command bench (`python3 -m enstak.blocks`) from the
project's root. The decks in bench/model run in $SIGNOFF_DIR, where signoff
has written header.spice and cells.spice; prints `name = value` lines.
"""

import dataclasses
import json
import math
import os
from pathlib import Path

import numpy as np

from enstak import MeasurementError
from enstak import model, trim
from enstak.decks import command, prepare, run, show, write_parameters
from enstak.noise import device_totals, left_out_device, parse_netlist, read_netlist
from enstak.post import DESIGN_STACK, IF_FREQUENCY as IF_HZ, LO_FREQUENCY as LO_HZ, TONES as BAND, gain as if_gain_db
from enstak.readers import read_columns, read_values
from enstak.spectrum import phasor
from enstak.twotone import if_frequencies

DECKS = Path("bench/model")

# the two-tone records (front.sp, held.sp): tones at 404 and 405 MHz reach the if at 2 and 3 MHz and their
# third-order products at 1 and 4 MHz, all above the lo, so a 1 us window from 0.3 us holds whole periods
# of each; the whole-circuit run reads half an if period from 0.5 us, as the mismatch bench does
TONES = (404e6, 405e6)
TONE_WINDOW = 1e-6
TONE_START = 0.3e-6
WHOLE_START = 0.5e-6
RF_HZ = 403.5e6
LNA_TONE_V = 5e-3
LO_GATES = ("lip", "lin", "lqp", "lqn")
GRID_STEP = 2e-12
MIN_GATE_STEP = 0.05
MIN_SINGLE_HIGH = 0.9

# noise states of the lo edges
EDGE_INSTANTS = 8
EDGE_TOLERANCE = 0.05
MIN_CROSSING = 0.1

# latches of the lo generator's divider, net under xdut.xlo and its start level as a fraction of the supply
DIVIDER_NODESET = {"master_p": 1.0, "master_n": 0.0, "slave_p": 0.0, "slave_n": 1.0}

# device roles in the cells, by their nets (drain, gate, source, bulk)
ROLES = {
    "lna": ("enstak_core", ("xp", "gp", "rfp", "vss")),
    "quad": ("enstak_core", ("yip", "lip", "xp", "vss")),
    "follower": ("enstak_if_buffer", ("vdd", "yp", "ifp", "ifp")),
    "sink": ("enstak_if_buffer", ("ifp", "isf", "vss", "vss")),
    "load": ("enstak_if_buffer", ("yp", "vss")),
}
FIXTURES = {
    "lna": "xlna lna_d lna_g lna_s 0",
    "quad": "xquad quad_d quad_g quad_s 0",
    "follower": "xfollower follower_d follower_g follower_s follower_s",
    "sink": "xsink follower_s sink_g 0 0",
    "load": "xload load_top 0",
}


def write_states(path, levels):
    """Gate levels of the noise states as .csparam lines, gate_state, and their number as states."""
    counts = {len(values) for values in levels.values()}
    if set(levels) != set(LO_GATES) or len(counts) != 1 or 0 in counts:
        raise MeasurementError("the noise states do not give every lo gate one level a state")
    values = {"states": counts.pop()}
    values.update({f"{gate}_{state}": level for gate in LO_GATES for state, level in enumerate(levels[gate])})
    write_parameters(path, values, ".csparam")


def write_nodeset(path, levels, supply):
    lines = [f".nodeset v(xdut.xlo.{net})={fraction * supply:.6g}\n" for net, fraction in levels.items()]
    path.write_text("".join(lines) or "* no divider latch to start\n")


def devices(cells):
    """One finger of each role, its model and parameters, and how many fingers share the role."""
    netlist = parse_netlist(cells)
    found = {}
    for role, (cell, nets) in ROLES.items():
        definition = netlist.cells.get(cell)
        if definition is None:
            raise MeasurementError(f"the simulated cells hold no {cell}")
        matches = [element for element in definition.elements.values()
                   if element.cell and tuple(element.nodes) == nets]
        if not matches:
            raise MeasurementError(f"no device of {cell} sits on nets {' '.join(nets)} ({role})")
        shapes = {(element.cell, tuple(sorted(element.parameters.items()))) for element in matches}
        if len(shapes) != 1:
            raise MeasurementError(f"the {role} fingers of {cell} differ in size")
        found[role] = (matches[0], len(matches))
    return found


def fixtures(found):
    lines = []
    for role, (element, _) in found.items():
        parameters = " ".join(f"{key}={value}" for key, value in element.parameters.items())
        lines.append(f"{FIXTURES[role]} {element.cell} {parameters}")
    return "\n".join(lines) + "\n"


def difference(data, positive, negative, frequency, window=TONE_WINDOW):
    return phasor(data["time"], data[positive] - data[negative], TONE_START, window, frequency)


def intermodulation(data, positive, negative, inputs):
    """3/4 c3/c1 of each side and the linear if phasor of the first tone.

    inputs holds the two tones' input phasors. A product below the lo
    reaches the if as the conjugate of the phasor taken at its positive
    frequency. The linear part is taken with the worse side's term.
    """
    first, second, low, high = (difference(data, positive, negative, frequency, TONE_WINDOW)
                                for frequency in if_frequencies(*TONES, LO_HZ))
    tones = (first, second)
    if 2 * TONES[0] - TONES[1] < LO_HZ:
        low = np.conj(low)
    sides = (model.third_order(tones[0], low, inputs[0], inputs[1]),
             model.third_order(tones[1], high, inputs[1], inputs[0]))
    return sides, model.linear_part(tones[0], max(sides, key=abs), inputs[0], inputs[1])


def gate_plateaus(values):
    """Low and high plateau of one gate: medians either side of the midway level of its extremes."""
    if not np.isfinite(values).all():
        raise MeasurementError("the gate record holds values that are not finite")
    threshold = np.mean(np.percentile(values, [1, 99]))
    upper = values > threshold
    if upper.all() or not upper.any():
        raise MeasurementError("a gate never leaves one level, so the lo is not running")
    low, high = np.median(values[~upper]), np.median(values[upper])
    if high - low < MIN_GATE_STEP:
        raise MeasurementError(f"a gate steps by {high - low:.3g} V only, so the lo is not running")
    return float(low), float(high)


def lo_states(data, window=TONE_WINDOW):
    """Durations and plateau levels of the four states of the 25 % lo at the quad gates.

    A state is the one gate that sits above the midway level of its own two
    plateaus, in the order model.LO_STATES. A gap or an overlap between two
    phases, where no gate or two gates are high, is split at its middle
    between the states either side, which for matched edges is where the gates
    cross and the tail passes from one device to the next. Durations are
    fractions of the window and levels the median of each gate within its
    state, so the edges do not pull them. The swing is a, half of a gate's
    step between its plateaus.
    """
    time = data["time"]
    if time[0] > TONE_START or time[-1] < TONE_START + window * (1 - 1e-9):
        raise MeasurementError("the gate record does not cover the window")
    grid = np.arange(TONE_START, TONE_START + window, GRID_STEP)
    gates = {gate: np.interp(grid, time, data[f"v(xdut.{gate})"]) for gate in model.LO_STATES}
    plateaus = {gate: gate_plateaus(values) for gate, values in gates.items()}
    raised = np.array([gates[gate] > sum(plateaus[gate]) / 2 for gate in model.LO_STATES])
    single = np.flatnonzero(raised.sum(axis=0) == 1)
    if single.size < MIN_SINGLE_HIGH * grid.size:
        raise MeasurementError(f"exactly one lo gate is high for {single.size / grid.size:.1%} of the window only, "
                               "so the lo is not 25 %")

    # gaps and overlaps take the state of the nearest sample with one gate high
    after = np.clip(np.searchsorted(single, np.arange(grid.size)), 1, single.size - 1)
    nearest = np.where(np.arange(grid.size) - single[after - 1] <= single[after] - np.arange(grid.size),
                       single[after - 1], single[after])
    index = np.argmax(raised, axis=0)[nearest]

    # a q that leads i steps through the states backwards
    steps = np.diff(index)[np.diff(index) != 0] % 4
    if steps.size < 4 or np.mean(steps == 1) < 0.9:
        raise MeasurementError("the lo gates are not high in turn lip, lqp, lin, lqn")

    weights = np.array([np.mean(index == number) for number in range(4)])
    if (weights == 0).any():
        raise MeasurementError(f"an lo state never occurs (weights {weights})")
    levels = {gate: [float(np.median(gates[gate][index == number])) for number in range(4)] for gate in LO_GATES}
    swing = np.mean([high - low for low, high in plateaus.values()]) / 2
    return weights, levels, float(swing)


def lo_period(data, window=TONE_WINDOW):
    """Each quad gate over one lo period, the mean of every period in the window, on a grid of phases."""
    periods = round(window * LO_HZ)
    if periods < 1 or abs(window * LO_HZ - periods) > 1e-6:
        raise MeasurementError(f"the window holds {window * LO_HZ:.4g} lo periods, not a whole number")
    time = data["time"]
    if time[0] > TONE_START or time[-1] < TONE_START + window * (1 - 1e-9):
        raise MeasurementError("the gate record does not cover the window")
    steps = round(1 / (LO_HZ * GRID_STEP))
    phase = (np.arange(steps) + 0.5) / steps
    grid = TONE_START + (phase[None, :] + np.arange(periods)[:, None]) / LO_HZ
    folded = {}
    for gate in model.LO_STATES:
        values = np.interp(grid, time, data[f"v(xdut.{gate})"])
        if not np.isfinite(values).all():
            raise MeasurementError("the gate record holds values that are not finite")
        folded[gate] = values.mean(axis=0)
    return phase, folded


def noise_states(data, instants=EDGE_INSTANTS, tolerance=EDGE_TOLERANCE, window=TONE_WINDOW):
    """Weights and gate levels of the lo states that the noise runs hold: four plateaus and the edges between.

    The gates are averaged over the lo periods of the window. A handover
    from one state to the next runs from the last phase, before the two gates
    cross, at which every gate still lies within tolerance times its step of
    its level in the state that ends, to the first phase after at which every
    gate lies that close to its level in the state that begins. Each handover
    is cut into instants equal parts, each held at the gates' levels at its
    middle, and each plateau at its gates' mean between the handovers. The
    weights are the parts' fractions of the period, plateaus first in
    model.LO_STATES order, then the handovers from each state to the next.
    """
    if not isinstance(instants, int) or instants < 1:
        raise MeasurementError(f"a handover needs a whole number of instants, not {instants!r}")
    if not 0 < tolerance < 0.5:
        raise MeasurementError(f"an edge tolerance of {tolerance!r} of the gate step is not a fraction below one half")
    phase, folded = lo_period(data, window)
    steps = phase.size
    gates = np.array([folded[gate] for gate in model.LO_STATES])
    plateaus = [gate_plateaus(values) for values in gates]
    step = np.array([[high - low] for low, high in plateaus])

    # where the gate that falls meets the one that rises; a gap leaves both low, so no device carries the tail
    crossings = []
    for state in range(4):
        after = (state + 1) % 4
        ahead = gates[state] - gates[after]
        found = np.flatnonzero((ahead > 0) & (np.roll(ahead, -1) <= 0))
        height = ((gates[state] - plateaus[state][0]) / step[state] + (gates[after] - plateaus[after][0]) / step[after]) / 2
        if found.size == 0 or height[found].max() < MIN_CROSSING:
            raise MeasurementError(f"the gates {model.LO_STATES[state]} and {model.LO_STATES[after]} never cross "
                                   f"above {MIN_CROSSING:.0%} of their step, so no device carries the tail there")
        crossings.append(int(found[np.argmax(height[found])]))
    spacing = np.diff(np.array(crossings + [crossings[0]])) % steps
    if (spacing == 0).any() or spacing.sum() != steps:
        raise MeasurementError("the lo gates are not high in turn lip, lqp, lin, lqn")

    # each state's levels between its two crossings, as a first guess of its plateau
    def span(first, last):
        return np.arange(first + 1, first + 1 + (last - first) % steps) % steps

    middles = [span(crossings[state - 1], crossings[state]) for state in range(4)]
    guesses = [np.median(gates[:, middle], axis=1) for middle in middles]

    bounds = []
    for state in range(4):
        after = (state + 1) % 4
        settled_before = (np.abs(gates - guesses[state][:, None]) <= tolerance * step).all(axis=0)
        settled_after = (np.abs(gates - guesses[after][:, None]) <= tolerance * step).all(axis=0)
        start, end = crossings[state], crossings[state] + 1
        limit = (crossings[after] - crossings[state - 1]) % steps
        while not settled_before[start % steps]:
            start -= 1
            if crossings[state] - start > limit:
                raise MeasurementError(f"the gates never settle before the handover from {model.LO_STATES[state]}")
        while not settled_after[end % steps]:
            end += 1
            if end - crossings[state] > limit:
                raise MeasurementError(f"the gates never settle after the handover from {model.LO_STATES[state]}")
        bounds.append((start + 1, end))
    for state in range(4):
        gap = (bounds[state][0] - bounds[state - 1][1]) % steps
        if gap == 0 or gap >= spacing[state - 1]:
            raise MeasurementError(f"the {model.LO_STATES[state]} state has no plateau between its edges")

    weights, levels = [], {gate: [] for gate in LO_GATES}
    index = {gate: model.LO_STATES.index(gate) for gate in LO_GATES}
    for state in range(4):
        plateau = span(bounds[state - 1][1] - 1, bounds[state][0] - 1)
        weights.append(plateau.size / steps)
        for gate in LO_GATES:
            levels[gate].append(float(np.mean(gates[index[gate], plateau])))
    periodic = np.concatenate([phase - 1, phase, phase + 1])
    for start, end in bounds:
        edges = np.linspace(start, end, instants + 1) / steps
        for part in range(instants):
            middle = (edges[part] + edges[part + 1]) / 2
            weights.append(edges[part + 1] - edges[part])
            for gate in LO_GATES:
                levels[gate].append(float(np.interp(middle, periodic, np.tile(gates[index[gate]], 3))))
    return np.array(weights), levels


def probe_currents(netlist):
    """The probe current sources of quad_noise.sp, keyed by the core nets of their drain and source."""
    core = netlist.top.elements.get("xcore")
    if core is None or core.cell != "enstak_core":
        raise MeasurementError("quad_noise.sp places no enstak_core as xcore")
    ports = dict(zip(core.nodes, netlist.cells["enstak_core"].ports))
    found = {}
    for name, element in netlist.top.elements.items():
        if not name.startswith("itest_"):
            continue
        nets = tuple(ports.get(node, node.removeprefix("xcore.")) for node in element.nodes)
        found[nets] = name
    return found


def noise_entry(table, device):
    """Flicker and white parts (V/rtHz) of one device's total entry in a noise table."""
    total = table[device]
    for ending in (".1overf", "_1overf"):
        if device + ending in table:
            flicker = table[device + ending]
            break
    else:
        raise MeasurementError(f"{device} has no flicker entry in the noise table")
    white = total**2 - flicker**2
    if white < -1e-6 * total**2:
        raise MeasurementError(f"{device}: flicker {flicker:.4g} exceeds its total {total:.4g} V/rtHz")
    return flicker, math.sqrt(max(white, 0.0))


def if_noise_parts(folder, netlist, weights):
    """If noise at the i output (V2/Hz) of each group of left-out devices, weighted over the lo states."""
    probes = probe_currents(netlist)
    tables = [read_values(folder / f"quad_noise_{state}.txt") for state in range(len(weights))]
    totals = [device_totals(table) for table in tables]
    gains = []
    for state in range(len(weights)):
        values = {}
        for name in set(probes.values()):
            gain = read_values(folder / f"quad_gain_{state}_{name}.txt")
            values[name] = complex(gain["gain_real"], gain["gain_imag"])
        gains.append(values)
    if any(set(total) != set(totals[0]) for total in totals):
        raise MeasurementError("the noise tables of the lo states name different devices")

    parts = dict.fromkeys(("quad_flicker", "quad_white", "loads", "followers", "sinks"), 0.0)
    for entry in totals[0]:
        device = left_out_device(netlist, entry)
        if device is None:
            continue
        element = netlist.cells[device.cell].elements[device.path.split(".")[-1]]
        transistor = "fet" in element.cell
        if device.cell == "enstak_core" and transistor:
            source = probes.get((device.nodes[0], device.nodes[2]))
            if source is None:
                raise MeasurementError(f"no test current across {device.path} ({' '.join(device.nodes)})")
            flicker, white = zip(*(noise_entry(table, entry) for table in tables))
            gain = [state[source] for state in gains]
            if any(abs(value) == 0 for value in gain):
                raise MeasurementError(f"the test current across {device.path} reaches no output")
            flicker_power, white_power = model.switch_noise(
                weights, gain, [(value / abs(g)) ** 2 for value, g in zip(flicker, gain)],
                [(value / abs(g)) ** 2 for value, g in zip(white, gain)])
            parts["quad_flicker"] += flicker_power
            parts["quad_white"] += white_power
            continue

        # stationary sources keep their held gain in every state
        power = float(np.dot(weights, [total[entry] ** 2 for total in totals]))
        if device.cell == "enstak_core":
            parts["loads"] += power
        elif transistor and device.nodes[0] == "vdd":
            parts["followers"] += power
        else:
            parts["sinks"] += power
    return parts


def finger_table(path):
    """One quad finger's drain current over gate and source voltage: gate grid, source grid, current [source, gate]."""
    try:
        with open(path) as table:
            header = table.readline().split()
            values = np.loadtxt(table, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if header != ["v-sweep", "i(vquad_d)", "v(quad_s)"] or values.shape[1] != 3 or not np.isfinite(values).all():
        raise MeasurementError(f"{path}: not a gate and source sweep of the quad finger")
    gate_grid = np.unique(values[:, 0])
    sources = values.shape[0] // gate_grid.size
    if sources < 2 or sources * gate_grid.size != values.shape[0]:
        raise MeasurementError(f"{path}: the sweep does not fill a grid")
    current = -values[:, 1].reshape(sources, gate_grid.size)
    source_grid = values[::gate_grid.size, 2]
    if not (np.diff(source_grid) > 0).all() or not np.allclose(values[:gate_grid.size, 0], gate_grid):
        raise MeasurementError(f"{path}: the sweep does not fill a grid")
    return gate_grid, source_grid, current


def environment():
    """The bench's folder and corner from signoff, with its netlists copied in."""
    folder = prepare()
    for variable in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if variable not in os.environ:
            raise MeasurementError(f"{variable} is not set")
    return folder, float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VDD"])


def operating_point(folder, supply):
    """Bias of the whole circuit with the lo and rf quiet, written out for the block decks."""
    write_nodeset(folder / "model_nodeset.spice", DIVIDER_NODESET, supply)
    run(DECKS / "bias.sp", folder, operating_point=True)
    bias = read_values(folder / "bias.txt")
    follower = read_values(folder / "follower.txt")
    stack = bias["stack_p"] + bias["stack_n"]
    design = DESIGN_STACK["full"]
    if not 0.5 < stack / design < 2:
        raise MeasurementError(f"stack current {stack:.4g} A is far from its design value {design:.4g} A")
    parameters = {
        "v_vdd": bias["v(vdd)"], "v_rfp": bias["v(rfp)"], "v_rfn": bias["v(rfn)"],
        "v_gp": bias["v(xdut.gp)"], "v_xp": bias["v(xdut.xcore.xp)"], "v_lip": bias["v(xdut.lip)"],
        "v_yip": bias["v(xdut.yip)"], "v_isf": bias["v(xdut.isf)"], "v_lo_bias": bias["v(xdut.lo_bias)"],
        "stack_p": bias["stack_p"], "stack_n": bias["stack_n"],
    }
    write_parameters(folder / "model_bias.spice", parameters)

    # each of the four loads carries half a tail
    load_ohm = (bias["v(vdd)"] - (bias["v(xdut.yip)"] + bias["v(xdut.yin)"]) / 2) / (stack / 4)
    return {"bias": bias, "load_ohm": load_ohm,
            "follower_gm": follower["@m.xdut.xbufi.xmfp.msky130_fd_pr__nfet_01v8_lvt[gm]"],
            "follower_gds": follower["@m.xdut.xbufi.xmfp.msky130_fd_pr__nfet_01v8_lvt[gds]"],
            "sink_gds": follower["@m.xdut.xbufi.xmsp.msky130_fd_pr__nfet_01v8[gds]"]}


def core_input(folder):
    """Admittance into the rf pins and the boost, from an ac run of the core."""
    run(DECKS / "core_ac.sp", folder, operating_point=True)
    ac = read_columns(folder / "core_ac.txt", ["frequency", "i(vrfp)", "v(xdut.gp)", "v(xdut.gn)"])
    return {"rf_hz": ac["frequency"].real, "admittance": -ac["i(vrfp)"] / 0.5,
            "boost": float(np.mean(np.abs(ac["v(xdut.gp)"] - ac["v(xdut.gn)"])))}


def device_fingers(folder, cells):
    """One finger of the lna, the quad, the follower with its sink and the if capacitor, at their operating point."""
    found = devices(cells)
    (folder / "model_devices.spice").write_text(fixtures(found))
    run(DECKS / "devices.sp", folder, operating_point=True)
    lna_count = found["lna"][1]
    finger = {key.split("[")[-1].rstrip("]"): value for key, value in read_values(folder / "lna_op.txt").items()}
    totals = device_totals(read_values(folder / "lna_noise.txt"))
    drain = [value for name, value in totals.items() if name.startswith("onoise.m.xlna")]
    if len(drain) != 1:
        raise MeasurementError("the lna finger's noise is missing from its table")

    quad_iv = read_columns(folder / "quad_iv.txt", ["v-sweep", "i(vquad_d)"])
    load_ac = read_columns(folder / "load_ac.txt", ["frequency", "i(vload)"])
    follower_dc = read_columns(folder / "follower_dc.txt", ["v-sweep", "v(follower_s)"])
    first, third = model.odd_cubic(2 * follower_dc["v-sweep"], 2 * follower_dc["v(follower_s)"], 0.2)

    # the quad finger over gate and source, for the x node's swing under the lo
    element = found["quad"][0]
    parameters = " ".join(f"{key}={value}" for key, value in element.parameters.items())
    (folder / "model_quad.spice").write_text(f"{FIXTURES['quad']} {element.cell} {parameters}\n")
    run(DECKS / "quad_finger.sp", folder, operating_point=True)
    return {
        "gm": finger["gm"] * lna_count, "gmb": finger["gmbs"] * lna_count, "gds": finger["gds"] * lna_count,
        "drain_noise": drain[0] ** 2 * lna_count, "quad_count": found["quad"][1],
        "quad_iv": (quad_iv["v-sweep"].real, -quad_iv["i(vquad_d)"].real),
        "quad_table": finger_table(folder / "quad_finger.txt"),
        "load_f": abs(load_ac["i(vload)"][0]) / (2 * math.pi * load_ac["frequency"][0].real),
        "follower_third": 0.75 * third / first,
    }


def front_end(folder):
    """The core from rf current through its board parts: its transfer, third-order term and the lo at its gates."""
    run(DECKS / "front.sp", folder)
    front = read_columns(folder / "front.txt", ["time", "v(xdut.yip)", "v(xdut.yin)", "v(rfp)", "v(rfn)",
                                                *(f"v(xdut.{gate})" for gate in LO_GATES)])
    weights, levels, lo_gate = lo_states(front)
    _, gates = lo_period(front)
    pins = [difference(front, "v(rfp)", "v(rfn)", frequency, TONE_WINDOW) / 2 for frequency in TONES]
    sides, load_voltage = intermodulation(front, "v(xdut.yip)", "v(xdut.yin)", pins)
    return {"record": front, "weights": weights, "levels": levels, "lo_gate": lo_gate, "gates": gates,
            "pins": pins, "sides": sides, "load_voltage": load_voltage}


def x_node(folder, levels, table, quad_count):
    """Capacitance and conductance at the x node, from an ac run with the quad gates held in each lo state.

    The conductance that the quad's sources give is taken out with the finger
    table at each state's x level, which leaves the lna's and the rest.
    """
    write_states(folder / "model_lo_states.spice", levels)
    run(DECKS / "xnode.sp", folder, operating_point=True)
    law = model.finger_law(model.Quad(gates={}, gate_grid=table[0], source_grid=table[1], finger_current=table[2],
                                      fingers=quad_count, tail=0.0))
    admittance, quad = [], []
    for state in range(len(model.LO_STATES)):
        values = read_values(folder / f"xnode_{state}.txt")
        admittance.append(1 / complex(values["x_real"], values["x_imag"]))
        level = read_values(folder / f"xnode_op_{state}.txt")["v(xcore.xp)"]
        quad.append(quad_count * sum(law(levels[gate][state], level)[1] for gate in LO_GATES))
    admittance = np.array(admittance)
    quad = np.array(quad, dtype=float)
    capacitance = float(np.mean(admittance.imag)) / (2 * math.pi * RF_HZ)
    rest = float(np.mean(admittance.real - quad))
    if capacitance <= 0 or rest < 0:
        raise MeasurementError(f"the x node reads {capacitance:.4g} F and {rest:.4g} S besides the quad")
    return {"x_f": capacitance, "x_siemens": rest, "quad_siemens": float(np.mean(quad))}


def held_pins(folder):
    """The core's third-order term with its rf pins held by voltage sources."""
    run(DECKS / "held.sp", folder)
    held = read_columns(folder / "held.txt", ["time", "v(xdut.yip)", "v(xdut.yin)"])
    sides, _ = intermodulation(held, "v(xdut.yip)", "v(xdut.yin)", (LNA_TONE_V, LNA_TONE_V))
    return sides


def quad_noise(folder, front):
    """If noise of the quad, loads, followers and sinks in each lo state, plateaus and edges."""
    state_weights, state_levels = noise_states(front)
    write_states(folder / "model_states.spice", state_levels)
    run(DECKS / "quad_noise.sp", folder, operating_point=True)
    netlist = read_netlist(DECKS / "quad_noise.sp", folder / "cells.spice")
    return state_weights, if_noise_parts(folder, netlist, state_weights)


def whole_circuit(folder):
    """Conversion gain of the whole circuit at -50 dBm, the figure that the model is held to."""
    run(DECKS / "conversion.sp", folder)
    return if_gain_db(read_columns(folder / "conversion.txt", ["time", "v(ifip)", "v(ifin)"]), WHOLE_START)


def channel_filter(folder, point):
    """The channel filter at the code that centres it: its response at the IF and its own noise."""
    code, centres = trim.search(folder)
    figures, matrix = trim.measure_code(folder, code)
    write_parameters(folder / "model_filter.spice", {"v_if": point["bias"]["v(ifip)"]})
    run(DECKS / "filter_noise.sp", folder, operating_point=True)
    spectrum = read_columns(folder / "filter_noise.txt", ["frequency", "onoise_spectrum"])
    frequency = spectrum["frequency"].real
    passband = read_columns(folder / "filter_pass.txt", trim.FILTER_VECTORS)
    gain = np.interp(frequency, passband["frequency"].real, trim.passband_gain(passband))
    noise = spectrum["onoise_spectrum"].real ** 2 / gain**2
    return {"code": code, "centres": centres, "figures": figures, "matrix": matrix,
            "noise": float(np.interp(IF_HZ, frequency, noise)), "noise_hz": frequency, "noise_v2_hz": noise}


def third_order_terms(blocks, board, held_sides, front_sides):
    """The pin current's term from the two drives, each tone's side at its own frequency.

    The worse side as the board drives it is kept.
    """
    sides = []
    for frequency, held_third, front_third in zip(TONES, held_sides, front_sides):
        core = model.core_admittance(blocks, frequency)
        inward = model.inward_cubic(held_third, front_third, core, model.pin_admittance(board, frequency, 0))
        driven = model.driven_cubic(held_third, inward, core, model.board_admittance(board, frequency))
        sides.append((abs(driven), held_third, inward))
    _, transfer, inward = max(sides, key=lambda side: side[0])
    return transfer, inward


def main():
    folder, kelvin, supply = environment()
    cells = (folder / "cells.spice").read_text()

    # block runs in signal order, but the x node's run waits for the lo levels of the front end
    point = operating_point(folder, supply)
    bias = point["bias"]
    core = core_input(folder)
    fingers = device_fingers(folder, cells)
    front = front_end(folder)
    x = x_node(folder, front["levels"], fingers["quad_table"], fingers["quad_count"])
    held_sides = held_pins(folder)
    state_weights, parts = quad_noise(folder, front["record"])
    transistors = whole_circuit(folder)
    channel = channel_filter(folder, point)

    # the quad under its measured lo, with the x node and without
    quad = model.Quad(gates=front["gates"], gate_grid=fingers["quad_table"][0],
                      source_grid=fingers["quad_table"][1], finger_current=fingers["quad_table"][2],
                      fingers=fingers["quad_count"], tail=bias["stack_p"], x_f=x["x_f"], x_siemens=x["x_siemens"],
                      lo_hz=LO_HZ)
    quad_i = model.switched_conversion(quad, RF_HZ)
    quad_q = model.switched_conversion(quad, RF_HZ, ("lqp", "lqn"))
    edges = abs(model.switched_conversion(dataclasses.replace(quad, x_f=0.0, x_siemens=0.0), RF_HZ))
    static = model.square_conversion(*fingers["quad_iv"], bias["stack_p"] / fingers["quad_count"],
                                     front["levels"], front["weights"])

    # the core's transient, a check beside the model
    if_hz = TONES[0] - LO_HZ
    load_ohm = point["load_ohm"]
    load_impedance = abs(load_ohm / (1 + 2j * math.pi * if_hz * load_ohm * fingers["load_f"]))
    core_transfer = abs(front["load_voltage"]) / load_impedance / abs(2 * front["pins"][0])

    blocks = model.Blocks(
        kelvin=kelvin, rf_hz=core["rf_hz"], core_admittance=core["admittance"], boost=core["boost"],
        gm=fingers["gm"], gmb=fingers["gmb"], gds=fingers["gds"], drain_noise=fingers["drain_noise"],
        core_transfer=core_transfer, load_ohm=load_ohm, load_f=fingers["load_f"],
        follower_gm=point["follower_gm"], follower_gds=point["follower_gds"], sink_gds=point["sink_gds"],
        if_noise=sum(parts.values()), transfer_third=0j, input_third=0j,
        follower_third=fingers["follower_third"], quad_i=quad_i, quad_q=quad_q,
    )
    board = model.Board()
    blocks.transfer_third, blocks.input_third = third_order_terms(blocks, board, held_sides, front["sides"])
    report(folder, blocks, board, parts, front, state_weights, transistors,
           {"static": static, "edges": edges, **x}, channel)


def report(folder, blocks, board, parts, front, state_weights, transistors, quad, channel):
    """Print the figures and write model.json. The shares of F - 1 are taken where the chain is noisiest."""
    gain = model.conversion_gain_db(blocks, board, RF_HZ)
    transient = dataclasses.replace(blocks, quad_i=model.quad_transient_factor(blocks))
    worst_hz = max(BAND, key=lambda frequency: model.noise_factor(blocks, board, frequency))
    worst_gain = model.conversion_gain(blocks, board, worst_hz)
    shares = {"lna": model.lna_noise_factor(blocks, board, worst_hz) - 1,
              **{name: model.if_noise_factor(power, worst_gain, board.port_ohm) for name, power in parts.items()}}
    iq_gain, iq_phase = model.iq_error(blocks)
    noise_factor = model.noise_factor(blocks, board, worst_hz)
    filter_share = model.if_noise_factor(channel["noise"], worst_gain, board.port_ohm)
    figures = {
        "cg_model_db": gain,
        "cg_transistor_db": transistors,
        "cg_error_db": abs(gain - transistors),
        "cg_q_model_db": model.conversion_gain_db(blocks, board, RF_HZ, "q"),
        "iq_gain_model_db": iq_gain,
        "iq_phase_model_deg": iq_phase,
        "cg_core_transient_db": model.conversion_gain_db(transient, board, RF_HZ),
        "iip3_dbm": model.iip3_dbm(blocks, board, RF_HZ),
        **{f"iip3_{name}_dbm": value for name, value in model.stage_iip3_dbm(blocks, board, RF_HZ).items()},
        "s11_max_db": max(model.s11_db(blocks, board, frequency) for frequency in BAND),
        "nf_lna_db": max(10 * math.log10(model.lna_noise_factor(blocks, board, frequency)) for frequency in BAND),
        "nf_dsb_db": 10 * math.log10(model.noise_factor(blocks, board, worst_hz)),
        "nf_ssb_db": 10 * math.log10(model.noise_factor_ssb(blocks, board, worst_hz)),
        **{f"share_{name}": value for name, value in shares.items()},
        "filter_code": channel["code"],
        "filter_gain_db": channel["figures"]["gain_db"],
        "filter_centre_error_pct": channel["figures"]["centre_error_pct"],
        "image_rejection_db": trim.receiver_image_rejection(channel["matrix"], model.front_phasors(blocks)),
        "filter_noise_nv": math.sqrt(channel["noise"]) * 1e9,
        "share_filter": filter_share,
        "nf_dsb_filter_db": 10 * math.log10(noise_factor + filter_share),
        "filter_noise_db": 10 * math.log10(1 + filter_share / noise_factor),
        **{f"lo_weight_{state}": weight for state, weight in enumerate(front["weights"])},
        "lo_edge_weight": float(state_weights[4:].sum()),
        "noise_states": state_weights.size,
        "compression_26_db": model.compression_db(blocks, board, RF_HZ, -26.0),
        "lna_gm_ms": blocks.gm * 1e3,
        "boost": blocks.boost,
        "gin_model_ms": model.input_conductance(blocks) * 1e3,
        "gin_ac_ms": float(np.interp(RF_HZ, blocks.rf_hz, blocks.core_admittance.real)) * 1e3,
        "channel_ms": model.channel_current(blocks, board, RF_HZ) * 1e3,
        "x_node_pf": quad["x_f"] * 1e12,
        "x_quad_ms": quad["quad_siemens"] * 1e3,
        "x_rest_ms": quad["x_siemens"] * 1e3,
        "x_loss_db": 20 * math.log10(model.quad_factor(blocks) / quad["edges"]),
        "quad_static": quad["static"] * math.pi,
        "quad_edges": quad["edges"] * math.pi,
        "quad_factor": model.quad_factor(blocks) * math.pi,
        "quad_transient": model.quad_transient_factor(blocks) * math.pi,
        "lo_gate_v": front["lo_gate"],
        "load_ohm": blocks.load_ohm,
        "load_if_ohm": abs(model.load_impedance(blocks)),
        "follower_db": 20 * math.log10(abs(model.follower_gain(blocks, board))),
    }
    show(figures)

    record = {"figures": figures, "corner": {key: os.environ.get(f"SIGNOFF_{key.upper()}")
                                             for key in ("corner", "process", "vdd", "temp")}}
    band = np.linspace(402e6, 405e6, 7)
    record["band"] = {
        "frequency_hz": band.tolist(),
        "cg_db": [model.conversion_gain_db(blocks, board, frequency) for frequency in band],
        "s11_db": [model.s11_db(blocks, board, frequency) for frequency in band],
        "nf_dsb_db": [10 * math.log10(model.noise_factor(blocks, board, frequency)) for frequency in band],
        "nf_ssb_db": [10 * math.log10(model.noise_factor_ssb(blocks, board, frequency)) for frequency in band],
        "nf_lna_db": [10 * math.log10(model.lna_noise_factor(blocks, board, frequency)) for frequency in band],
    }
    record["if_noise_v2_hz"] = parts
    record["filter"] = {"code": channel["code"], "frequency_hz": channel["noise_hz"].tolist(),
                        "noise_v2_hz": channel["noise_v2_hz"].tolist(),
                        "nf_dsb_db": [10 * math.log10(noise_factor + model.if_noise_factor(value, worst_gain,
                                                                                           board.port_ohm))
                                      for value in channel["noise_v2_hz"]]}
    powers = np.arange(-50.0, -9.0, 2.0)
    record["compression"] = {"power_dbm": powers.tolist(),
                             "loss_db": [model.compression_db(blocks, board, RF_HZ, power) for power in powers]}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    command(main)
