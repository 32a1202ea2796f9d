"""The model bench: block simulations at one corner, the model, and the whole circuit beside it.

Run by signoff as a command bench (`python3 -m enstak.blocks`) from the
project's root. The decks in bench/model run in $SIGNOFF_DIR, where signoff
has written header.spice and cells.spice; prints `name = value` lines.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from enstak import MeasurementError
from enstak import model
from enstak.measure import available_voltage, conversion_gain_db
from enstak.noise import device_totals, left_out_device, parse_netlist, read_netlist
from enstak.post import DESIGN_STACK, IF_FREQUENCY as IF_HZ, LO_FREQUENCY as LO_HZ, SMALL_DBM, TONES as BAND, WINDOW
from enstak.readers import read_columns, read_values
from enstak.spectrum import phasor
from enstak.twotone import TWO_TONE_WINDOW as TONE_WINDOW
from enstak.twotone import TWO_TONES as TONES
from enstak.twotone import if_frequencies

DECKS = Path("bench/model")
START = 0.5e-6
RF_HZ = 403.5e6
LNA_TONE_V = 5e-3
NOISE_PHASES = 8

# device roles in the cells, by their nets (drain, gate, source, bulk)
ROLES = {
    "lna": ("enstak_core", ("xp", "gp", "rfp", "vss")),
    "quad": ("enstak_core", ("yp", "qp", "xp", "vss")),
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


def run(deck, folder):
    """Run one deck in the bench's folder; a failed or erroring run raises."""
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice ended with {result.returncode} on {deck.name}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
            raise MeasurementError(f"{deck.name}: {line.strip()}; see {log}")


def write_parameters(path, values):
    path.write_text("".join(f".param {name}={value:.12g}\n" for name, value in values.items()))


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


def difference(data, positive, negative, frequency, window=WINDOW):
    return phasor(data["time"], data[positive] - data[negative], START, window, frequency)


def intermodulation(data, positive, negative, inputs):
    """3/4 c3/c1 of each side and the linear if phasor of the first tone.

    inputs holds the two tones' input phasors. The low product lies below the
    lo, so its if phasor is the conjugate of the one taken at its positive
    frequency. The linear part is taken with the worse side's term.
    """
    first, second, low, high = (difference(data, positive, negative, frequency, TONE_WINDOW)
                                for frequency in if_frequencies(*TONES, LO_HZ))
    tones = (first, second)
    low = np.conj(low)
    sides = (model.third_order(tones[0], low, inputs[0], inputs[1]),
             model.third_order(tones[1], high, inputs[1], inputs[0]))
    return sides, model.linear_part(tones[0], max(sides, key=abs), inputs[0], inputs[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise MeasurementError("SIGNOFF_DIR is not a folder")
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        given = os.environ.get(variable)
        if not given or not Path(given).is_file():
            raise MeasurementError(f"{variable} does not name a file")
        if Path(given).resolve() != (folder / name).resolve():
            (folder / name).write_text(Path(given).read_text())
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasurementError("SPICE_USERINIT_DIR is not set, so the decks cannot find the project's files")
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    cells = (folder / "cells.spice").read_text()

    # operating point
    run(DECKS / "bias.sp", folder)
    bias = read_values(folder / "bias.txt")
    follower_op = read_values(folder / "follower.txt")
    stack = bias["stack_p"] + bias["stack_n"]
    design = DESIGN_STACK["full"]
    if not 0.5 < stack / design < 2:
        raise MeasurementError(f"stack current {stack:.4g} A is far from its design value {design:.4g} A")
    parameters = {
        "v_vdd": bias["v(vdd)"], "v_rfp": bias["v(rfp)"], "v_rfn": bias["v(rfn)"],
        "v_gp": bias["v(xdut.gp)"], "v_xp": bias["v(xdut.xcore.xp)"], "v_qp": bias["v(xdut.qp)"],
        "v_yp": bias["v(xdut.yp)"], "v_isf": bias["v(xdut.isf)"], "v_lo_bias": bias["v(xdut.lo_bias)"],
        "stack_p": bias["stack_p"], "stack_n": bias["stack_n"],
    }
    write_parameters(folder / "model_bias.spice", parameters)
    load_ohm = (bias["v(vdd)"] - bias["v(xdut.yp)"]) / bias["stack_p"]

    # core input admittance and boost
    run(DECKS / "core_ac.sp", folder)
    ac = read_columns(folder / "core_ac.txt", ["frequency", "i(vrfp)", "v(xdut.gp)", "v(xdut.gn)"])
    rf_hz = ac["frequency"].real
    admittance = -ac["i(vrfp)"] / 0.5
    boost = float(np.mean(np.abs(ac["v(xdut.gp)"] - ac["v(xdut.gn)"])))

    # one finger of each device
    found = devices(cells)
    (folder / "model_devices.spice").write_text(fixtures(found))
    run(DECKS / "devices.sp", folder)
    lna_count = found["lna"][1]
    quad_count = found["quad"][1]
    lna_op = read_values(folder / "lna_op.txt")
    finger = {key.split("[")[-1].rstrip("]"): value for key, value in lna_op.items()}
    noise_table = read_values(folder / "lna_noise.txt")
    totals = device_totals(noise_table)
    drain = [value for name, value in totals.items() if name.startswith("onoise.m.xlna")]
    if len(drain) != 1:
        raise MeasurementError("the lna finger's noise is missing from its table")

    quad_iv = read_columns(folder / "quad_iv.txt", ["v-sweep", "i(vquad_d)"])
    load_ac = read_columns(folder / "load_ac.txt", ["frequency", "i(vload)"])
    load_f = abs(load_ac["i(vload)"][0]) / (2 * math.pi * load_ac["frequency"][0].real)
    follower_dc = read_columns(folder / "follower_dc.txt", ["v-sweep", "v(follower_s)"])
    first, third = model.odd_cubic(2 * follower_dc["v-sweep"], 2 * follower_dc["v(follower_s)"], 0.2)
    follower_third = 0.75 * third / first

    # the core from rf current through its board parts: transfer, third-order term, lo swing
    run(DECKS / "front.sp", folder)
    front = read_columns(folder / "front.txt",
                         ["time", "v(xdut.yp)", "v(xdut.yn)", "v(xdut.qp)", "v(xdut.qn)", "v(rfp)", "v(rfn)"])
    lo_gate = abs(difference(front, "v(xdut.qp)", "v(xdut.qn)", LO_HZ, TONE_WINDOW))
    pins = [difference(front, "v(rfp)", "v(rfn)", frequency, TONE_WINDOW) / 2 for frequency in TONES]
    front_sides, load_voltage = intermodulation(front, "v(xdut.yp)", "v(xdut.yn)", pins)
    if_hz = TONES[0] - LO_HZ
    load_impedance = abs(load_ohm / (1 + 2j * math.pi * if_hz * load_ohm * load_f))
    core_transfer = abs(load_voltage) / load_impedance / abs(2 * pins[0])
    static, _ = model.quad_cubic(quad_iv["v-sweep"], -quad_iv["i(vquad_d)"], bias["stack_p"] / quad_count, lo_gate)

    # the core with its pins held
    run(DECKS / "held.sp", folder)
    held = read_columns(folder / "held.txt", ["time", "v(xdut.yp)", "v(xdut.yn)"])
    held_sides, _ = intermodulation(held, "v(xdut.yp)", "v(xdut.yn)", (LNA_TONE_V, LNA_TONE_V))

    # if noise over the lo period
    write_parameters(folder / "model_bias.spice", {**parameters, "lo_gate": lo_gate, "phases": NOISE_PHASES})
    run(DECKS / "quad_noise.sp", folder)
    netlist = read_netlist(DECKS / "quad_noise.sp", folder / "cells.spice")
    if_noise = []
    for step in range(NOISE_PHASES):
        totals = device_totals(read_values(folder / f"quad_noise_{step}.txt"))
        if_noise.append(sum(value**2 for name, value in totals.items() if left_out_device(netlist, name)))
    if_noise = float(np.mean(if_noise))

    blocks = model.Blocks(
        kelvin=kelvin, rf_hz=rf_hz, core_admittance=admittance, boost=boost,
        gm=finger["gm"] * lna_count, gmb=finger["gmbs"] * lna_count, gds=finger["gds"] * lna_count,
        drain_noise=drain[0] ** 2 * lna_count, core_transfer=core_transfer,
        load_ohm=load_ohm, load_f=load_f,
        follower_gm=follower_op["@m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[gm]"],
        follower_gds=follower_op["@m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[gds]"],
        sink_gds=follower_op["@m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[gds]"],
        if_noise=if_noise, transfer_third=0j, input_third=0j, follower_third=follower_third,
    )
    board = model.Board()

    # the pin current's term from the two drives, each tone's side at its own frequency;
    # the worse side as the board drives it is kept
    sides = []
    for frequency, held_third, front_third in zip(TONES, held_sides, front_sides):
        core = model.core_admittance(blocks, frequency)
        inward = model.inward_cubic(held_third, front_third, core, model.pin_admittance(board, frequency, 0))
        driven = model.driven_cubic(held_third, inward, core, model.board_admittance(board, frequency))
        sides.append((abs(driven), held_third, inward))
    _, blocks.transfer_third, blocks.input_third = max(sides, key=lambda side: side[0])

    # whole circuit
    run(DECKS / "conversion.sp", folder)
    whole = read_columns(folder / "conversion.txt", ["time", "v(ifp)", "v(ifn)"])
    transistors = conversion_gain_db(whole["time"], whole["v(ifp)"], whole["v(ifn)"], START, WINDOW, IF_HZ,
                                     available_voltage(SMALL_DBM))

    # figures
    gain = model.conversion_gain_db(blocks, board, RF_HZ)
    figures = {
        "cg_model_db": gain,
        "cg_transistor_db": transistors,
        "cg_error_db": abs(gain - transistors),
        "iip3_dbm": model.iip3_dbm(blocks, board, RF_HZ),
        **{f"iip3_{name}_dbm": value for name, value in model.stage_iip3_dbm(blocks, board, RF_HZ).items()},
        "s11_max_db": max(model.s11_db(blocks, board, frequency) for frequency in BAND),
        "nf_lna_db": max(10 * math.log10(model.lna_noise_factor(blocks, board, frequency)) for frequency in BAND),
        "nf_dsb_db": max(10 * math.log10(model.noise_factor(blocks, board, frequency)) for frequency in BAND),
        "compression_26_db": model.compression_db(blocks, board, RF_HZ, -26.0),
        "boost": boost,
        "gin_model_ms": model.input_conductance(blocks) * 1e3,
        "gin_ac_ms": float(np.interp(RF_HZ, rf_hz, admittance.real)) * 1e3,
        "quad_factor": model.quad_factor(blocks) * math.pi / 2,
        "quad_static": static * math.pi / 2,
        "lo_gate_v": lo_gate,
        "load_ohm": load_ohm,
        "follower_db": 20 * math.log10(abs(model.follower_gain(blocks, board))),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")

    record = {"figures": figures, "corner": {key: os.environ.get(f"SIGNOFF_{key.upper()}")
                                             for key in ("corner", "process", "vdd", "temp")}}
    band = np.linspace(402e6, 405e6, 7)
    record["band"] = {
        "frequency_hz": band.tolist(),
        "cg_db": [model.conversion_gain_db(blocks, board, frequency) for frequency in band],
        "s11_db": [model.s11_db(blocks, board, frequency) for frequency in band],
        "nf_dsb_db": [10 * math.log10(model.noise_factor(blocks, board, frequency)) for frequency in band],
        "nf_lna_db": [10 * math.log10(model.lna_noise_factor(blocks, board, frequency)) for frequency in band],
    }
    powers = np.arange(-50.0, -9.0, 2.0)
    record["compression"] = {"power_dbm": powers.tolist(),
                             "loss_db": [model.compression_db(blocks, board, RF_HZ, power) for power in powers]}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
