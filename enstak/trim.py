"""The trim bench: the channel filter's code search and the receiver's image rejection at one corner or sample.

Run by signoff as a command bench (`python3 -m enstak.trim`) from the
project's root, like the model bench; prints `name = value` lines.
"""

import json
import math
import os
from pathlib import Path

import numpy as np

from enstak import MeasurementError
from enstak.decks import command, prepare, run, show, write_parameters
from enstak.measure import positive
from enstak.post import IF_FREQUENCY
from enstak.readers import read_columns, read_values
from enstak.spectrum import fitted_phasor

DECKS = Path("bench/trim")

# the front end's two windows: half an if period each is 134 lo periods, and a fit
# with a dc level and a slope takes each tone's phasor; at tt it reads the I/Q balance
# of a whole period within 0.005 dB and 0.02 degrees. the signal's window opens at 0.3 us,
# where the conversion bench's I/Q gain error read 0.011 dB from its value at 0.5 us
FRONT_START = 0.3e-6
FRONT_READ = 1 / (2 * IF_FREQUENCY)
FRONT_SETTLE = 0.05e-6


def front_timing():
    switch = FRONT_START + FRONT_READ
    return {"tstart": FRONT_START, "tread": FRONT_READ, "tswitch": switch, "tsettle": FRONT_SETTLE,
            "tstop": switch + FRONT_SETTLE + FRONT_READ}


def front_end(folder):
    """I and Q phasors at the IF pins for the signal tone and for the image tone."""
    timing = front_timing()
    write_parameters(folder / "trim_timing.spice", timing)
    with open(folder / "trim_timing.spice", "a") as output:
        # ngspice prints the stop time to six digits, so the run goes a nanosecond past the window
        output.write(f".csparam tstop={timing['tstop'] + 1e-9:.12g}\n")
    run(DECKS / "front.sp", folder)
    data = read_columns(folder / "trim_front.txt", ["time", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)"])
    i = data["v(ifip)"] - data["v(ifin)"]
    q = data["v(ifqp)"] - data["v(ifqn)"]
    tones = {}
    for tone, start in (("signal", timing["tstart"]), ("image", timing["tswitch"] + timing["tsettle"])):
        tones[tone] = (fitted_phasor(data["time"], i, start, timing["tread"], IF_FREQUENCY),
                       fitted_phasor(data["time"], q, start, timing["tread"], IF_FREQUENCY))
    return tones


# the filter's search and measurement
CODES = 32
CENTRE_HZ = IF_FREQUENCY
OFFSETS_HZ = (300e3, 600e3)
FILTER_VECTORS = ["frequency", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
PINS = ("ip", "in", "qp", "qn")


def filter_nodeset(prefix, supply, level):
    """.nodeset lines that start the filter's operating point near its working one.

    Without them each operating point goes through gmin stepping and can
    settle with the otas' outputs off their common-mode reference.
    """
    nets = {"pbias": supply - 0.5, "ngate": 0.85, "cmref_i": level, "cmref_q": level}
    for name in ("i1", "i2", "i3", "q1", "q2", "q3"):
        nets.update({f"{name}{side}": level for side in "pnab"})
        nets.update({f"x{name}.xota.{net}": 0.6 for net in ("fa", "fb", "cmfb", "cmd")})
        nets.update({f"x{name}.xota.{net}": supply - 0.45 for net in ("tail", "cmtail")})
        nets[f"x{name}.xota.cms"] = level
    return "".join(f".nodeset v({prefix}.{net})={value:.6g}\n" for net, value in nets.items())


def write_nodeset(folder, level=None):
    """The filter's .nodeset for decks that place it as xdut, at the IF level given or VDD - 0.96 V."""
    supply = float(os.environ["SIGNOFF_VDD"])
    (folder / "filter_nodeset.spice").write_text(filter_nodeset("xdut", supply, supply - 0.96 if level is None
                                                                else level))


def write_filter(folder, code, qphase=90, mode=1):
    write_parameters(folder / "trim_filter.spice", {"code": code, "qphase": qphase, "mode": mode})


def channels(data, side="out"):
    """Differential I and Q of the filter's inputs (side "if") or outputs (side "out")."""
    return (data[f"v({side}ip)"] - data[f"v({side}in)"], data[f"v({side}qp)"] - data[f"v({side}qn)"])


def passband_gain(data):
    """Passband-sense output over passband-sense input at each frequency of an .ac record."""
    return np.abs(positive(*channels(data, "out"))) / np.abs(positive(*channels(data, "if")))


def band_edges(frequency, gain):
    """The -3 dB edges about the peak, interpolated in dB."""
    level = 20 * np.log10(gain)
    peak = int(np.argmax(level))
    below = level < level[peak] - 3.0103
    low = np.flatnonzero(below[:peak])
    high = np.flatnonzero(below[peak:])
    if low.size == 0 or high.size == 0:
        raise MeasurementError("the passband's -3 dB edges lie outside the sweep")
    edges = []
    for first, second in ((low[-1], low[-1] + 1), (peak + high[0] - 1, peak + high[0])):
        target = level[peak] - 3.0103
        fraction = (target - level[first]) / (level[second] - level[first])
        edges.append(frequency[first] + fraction * (frequency[second] - frequency[first]))
    return edges


def centre(frequency, gain):
    low, high = band_edges(frequency, gain)
    return (low + high) / 2


def search(folder):
    """The passband's centre at every code, and the code that puts it nearest the IF."""
    write_filter(folder, 0)
    write_nodeset(folder)
    run(DECKS / "filter.sp", folder)
    centres = []
    for code in range(CODES):
        data = read_columns(folder / f"filter_search_{code}.txt", FILTER_VECTORS)
        centres.append(centre(data["frequency"].real, passband_gain(data)))
    chosen = int(np.argmin(np.abs(np.array(centres) - CENTRE_HZ)))
    return chosen, centres


def at(data, frequency):
    index = int(np.argmin(np.abs(data["frequency"].real - frequency)))
    if abs(data["frequency"][index].real - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"the sweep has no point at {frequency:.6g} Hz")
    return index


def filter_matrix(passband, image, frequency=CENTRE_HZ):
    """The filter's 2x2 response from the differential I and Q at its inputs to those at its outputs."""
    columns_in, columns_out = [], []
    for data in (passband, image):
        index = at(data, frequency)
        columns_in.append([value[index] for value in channels(data, "if")])
        columns_out.append([value[index] for value in channels(data, "out")])
    inputs = np.array(columns_in).T
    if abs(np.linalg.det(inputs)) < 1e-12 * np.abs(inputs).max() ** 2:
        raise MeasurementError("the passband and image drives are not independent at the filter's inputs")
    return np.array(columns_out).T @ np.linalg.inv(inputs)


def receiver_image_rejection(matrix, tones):
    """Signal over image at the filter's outputs, each tone's front-end I and Q through the filter's response.

    A composition: the front end's phasors from its transient with the filter
    as its equivalent load, through the filter's .ac response at one frequency.
    The worst of three readings is taken: the passband sense of the outputs,
    the I output alone and the Q output alone.
    """
    signal, image = (matrix @ np.array(tones[tone]) for tone in ("signal", "image"))
    readings = [(abs(positive(*signal)), abs(positive(*image))), (abs(signal[0]), abs(image[0])),
                (abs(signal[1]), abs(image[1]))]
    if not all(leak > 0 for _, leak in readings):
        raise MeasurementError("the image tone leaves nothing at an output, so the record is not a receiver's")
    return min(20 * math.log10(wanted / leak) for wanted, leak in readings)


def measure_code(folder, code):
    write_filter(folder, code)
    run(DECKS / "filter_code.sp", folder, operating_point=True)
    passband = read_columns(folder / "filter_pass.txt", FILTER_VECTORS + [f"i(vm{pin})" for pin in PINS])
    image = read_columns(folder / "filter_image.txt", FILTER_VECTORS)
    point = read_values(folder / "filter_op.txt")
    sniff = read_values(folder / "filter_sniff.txt")
    frequency = passband["frequency"].real
    gain = passband_gain(passband)
    middle = at(passband, CENTRE_HZ)
    figures = {"centre_mhz": centre(frequency, gain) / 1e6}
    figures["centre_error_pct"] = abs(figures["centre_mhz"] * 1e6 / CENTRE_HZ - 1) * 100
    figures["gain_db"] = 20 * math.log10(gain[middle])
    for offset in OFFSETS_HZ:
        sides = [20 * math.log10(gain[middle] / gain[at(passband, CENTRE_HZ + sign * offset)]) for sign in (-1, 1)]
        figures[f"acr_{offset / 1e3:.0f}_low_db"], figures[f"acr_{offset / 1e3:.0f}_high_db"] = sides
        figures[f"acr_{offset / 1e3:.0f}_db"] = min(sides)
    matrix = filter_matrix(passband, image)
    leak = matrix @ np.array([1, -1j])
    wanted = matrix @ np.array([1, 1j])
    figures["filter_image_rejection_db"] = 20 * math.log10(abs(positive(*wanted)) / abs(positive(*leak)))

    # each input pin's admittance under the passband drive
    omega = 2 * math.pi * CENTRE_HZ
    resistances, capacitances = [], []
    for pin in PINS:
        admittance = passband[f"i(vm{pin})"][middle] / passband[f"v(if{pin})"][middle]
        resistances.append(1 / admittance.real if admittance.real > 0 else math.inf)
        capacitances.append(admittance.imag / omega)
    figures["input_kohm"] = min(resistances) / 1e3
    figures["input_pf"] = max(capacitances) * 1e12
    figures["input_dc_ua"] = max(abs(point[f"i(vm{pin})"]) for pin in PINS) * 1e6
    figures["filter_power_mw"] = point["filter_power"] * 1e3
    figures["filter_power_sniff_uw"] = sniff["filter_power"] * 1e6
    return figures, matrix


def main():
    folder = prepare()
    code, centres = search(folder)
    figures = {"trim_code": code, "code_from_end": min(code, CODES - 1 - code)}
    measured, matrix = measure_code(folder, code)
    figures.update(measured)

    tones = front_end(folder)
    signal_i, signal_q = tones["signal"]
    image_i, image_q = tones["image"]
    ratio = signal_q / signal_i
    figures.update({
        "image_rejection_db": receiver_image_rejection(matrix, tones),
        "front_image_rejection_db": 20 * math.log10(abs(positive(signal_i, signal_q)) / abs(positive(image_i, image_q))),
        "front_gain_error_db": 20 * math.log10(abs(ratio)),
        "front_phase_error_deg": (math.degrees(np.angle(ratio)) - 90 + 180) % 360 - 180,
        "centre_low_code_mhz": centres[0] / 1e6,
        "centre_mid_code_mhz": centres[CODES // 2] / 1e6,
        "centre_high_code_mhz": centres[-1] / 1e6,
    })
    show(figures)
    record = {"figures": figures, "centres_hz": centres,
              "corner": {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("corner", "process", "vdd", "temp", "seed")}}
    (folder / "trim.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    command(main)
