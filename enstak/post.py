"""Figures of each bench, from the files its deck wrote in $SIGNOFF_DIR.

Run as `python -m enstak.post BENCH`; prints `name = value` lines for signoff.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import DeadStart, MeasurementError
from .measure import (available_voltage, compression_db, image_rejection_db, negative, positive,
                      reflection, settle_time, waves, worst, write_touchstone)
from . import lo as lo_measure
from .noise import nf_from_tables, read_netlist
from .readers import read_columns, read_values
from .spectrum import fitted_phasor, phasor
from .twotone import TWO_TONE_WINDOW, TWO_TONES, run_parameter, single_tone, two_tone

WINDOW = 2 / 3e6

# where each bench's coherent window opens, after the LO has started at t = 0: the conversion's I/Q
# figures moved 0.004 dB from 0.4 to 0.5 us at tt and the reflection and compression 0.006 dB from 0.3
# to 0.5 us; the mismatch bench keeps 0.5 us for the duty loop's tail under mismatch (design notes).
# the IF is read over half an IF period, READ, with a dc level and slope fitted beside the tone, which
# at tt gave the I/Q balance of a whole period within 0.005 dB and 0.02 degrees
CONVERSION_START = 0.4e-6
S11_START = 0.3e-6
COMPRESSION_START = 0.3e-6
MISMATCH_START = 0.5e-6
READ = WINDOW / 2
IF_FREQUENCY = 1.5e6
LO_FREQUENCY = 402e6
TONES = (402e6, 403.5e6, 405e6)
SMALL_DBM = -50.0
SIGNAL_FREQUENCY = 403.5e6
LARGE_DBM = -26.0
DESIGN_STACK = {"full": 0.9e-3, "sniff": 0.3e-3}
Q_LEADS_I_DEG = 90.0
SNIFF_START = 0.15e-6
LO_START = 0.1e-6
LO_PERIODS = 40
RECEIVER_START = 6.0e-6
LO_WINDOW_START = {"804": 0.55e-6, "1005": 0.3e-6}
LO_ABSENT = (0.03e-6, 0.1e-6)
DUTY_KICK = 0.66e-6
DUTY_BAND_PCT = 0.1
DUTY_AVERAGE = 8
LATCH_SETTLE = 0.5e-6
GATE_DUTY_PCT = 25.0
GATES = ("v(xdut.lip)", "v(xdut.lin)", "v(xdut.lqp)", "v(xdut.lqn)")
BUFFER_NODES = ("v(xdut.xlo.buffer_ip)", "v(xdut.xlo.buffer_qp)")
SQUARED_NODES = ("v(xdut.xlo.clock)", "v(xdut.xlo.clock_b)")
SNIFF_WINDOW = 40 / LO_FREQUENCY


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(path)


def show(name, value):
    print(f"{name} = {value:.6g}")


def gain(data, start, power_dbm=SMALL_DBM, outputs=("v(ifip)", "v(ifin)")):
    tone = fitted_phasor(data["time"], data[outputs[0]] - data[outputs[1]], start, READ, IF_FREQUENCY)
    return 20 * np.log10(abs(tone) / available_voltage(power_dbm))


def window(data, start, length=WINDOW):
    """The samples of the coherent window that opens at start."""
    inside = (data["time"] >= start) & (data["time"] <= start + length)
    if inside.sum() < 100:
        raise MeasurementError("the record holds too little of the window")
    return {name: values[inside] for name, values in data.items()}


def squared_duty_pct(data, start, length):
    """Duty of the squared 804 MHz, clock against clock_b, in per cent."""
    squared = data[SQUARED_NODES[0]] - data[SQUARED_NODES[1]]
    return 100 * lo_measure.duty(data["time"], squared, start, length, level=0.0)


def iq_errors(data, start):
    """Gain (dB) and phase (degrees) of Q against I at the IF, less the design's +90 degrees."""
    i = fitted_phasor(data["time"], data["v(ifip)"] - data["v(ifin)"], start, READ, IF_FREQUENCY)
    q = fitted_phasor(data["time"], data["v(ifqp)"] - data["v(ifqn)"], start, READ, IF_FREQUENCY)
    if i == 0 or q == 0:
        raise MeasurementError("no I or no Q at the IF")
    ratio = q / i
    phase = (np.degrees(np.angle(ratio)) - Q_LEADS_I_DEG + 180) % 360 - 180
    return 20 * np.log10(abs(ratio)), phase


def conversion(modes=("full", "sniff")):
    for mode in modes:
        channels = ["v(ifip)", "v(ifin)"] + (["v(ifqp)", "v(ifqn)"] if mode == "full" else [])
        data = read_columns(folder() / f"conversion_{mode}.txt",
                            ["time", *channels, "v(xdut.yip)", "v(xdut.yin)", "v(xdut.xcore.xp)", "v(xdut.xcore.xn)"])
        output = gain(data, CONVERSION_START)
        load = gain(data, CONVERSION_START, outputs=("v(xdut.yip)", "v(xdut.yin)"))
        show(f"cg_{mode}_db", output)
        show(f"follower_{mode}_db", output - load)
        if mode == "full":
            show("cg_q_full_db", gain(data, CONVERSION_START, outputs=("v(ifqp)", "v(ifqn)")))
            gain_error, phase_error = iq_errors(data, CONVERSION_START)
            show("iq_gain_error_db", abs(gain_error))
            show("iq_phase_error_deg", abs(phase_error))
            show("iq_gain_signed_db", gain_error)
            show("iq_phase_signed_deg", phase_error)
            show("image_rejection_db", image_rejection_db(gain_error, phase_error))
            clock = read_columns(folder() / "conversion_clock.txt", ["time", *SQUARED_NODES])
            show("lo_duty_pct", squared_duty_pct(clock, CONVERSION_START, READ))

        # least drain-source voltage of the I quad, and of the x nodes
        nodes = window(data, CONVERSION_START, READ)
        drains = np.minimum(nodes["v(xdut.yip)"], nodes["v(xdut.yin)"])
        sources = np.maximum(nodes["v(xdut.xcore.xp)"], nodes["v(xdut.xcore.xn)"])
        show(f"quad_vds_{mode}_v", np.min(drains - sources))
        show(f"x_min_{mode}_v", np.min(np.minimum(nodes["v(xdut.xcore.xp)"], nodes["v(xdut.xcore.xn)"])))
        show(f"x_mean_{mode}_v", np.mean(nodes["v(xdut.xcore.xp)"] + nodes["v(xdut.xcore.xn)"]) / 2)


def conversion_full():
    conversion(("full",))


def s11():
    for mode in ("full", "sniff"):
        run = read_columns(folder() / f"s11_{mode}.txt", ["time", "v(port)", "i(vsense)"])
        quiet = read_columns(folder() / f"s11_{mode}_lo.txt", ["time", "v(port)", "i(vsense)"])
        values = reflection(run["time"], run["v(port)"], run["i(vsense)"], S11_START, WINDOW, TONES,
                            background=(quiet["time"], quiet["v(port)"], quiet["i(vsense)"]),
                            leak_window=LO_PERIODS / LO_FREQUENCY, leak_frequencies=(LO_FREQUENCY,))
        write_touchstone(folder() / f"s11_{mode}.s1p", TONES, values)
        db = [(20 * np.log10(abs(value)), f"{frequency / 1e6:g} MHz") for frequency, value in zip(TONES, values)]
        for value, label in db:
            show(f"{mode}_{label.split()[0].replace('.', 'p')}_db", value)
        show(f"{mode}_max_db", worst(db)[0])


def noise():
    directory = folder()
    netlist = read_netlist(directory / "run.sp", directory / "cells.spice")
    tables = {frequency: read_values(directory / f"noise_{tag}.txt")
              for frequency, tag in ((402e6, "402"), (403.5e6, "403"), (405e6, "405"))}
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasurementError("SIGNOFF_TEMP is not set, so the port's temperature is unknown")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    figure, frequency, share = nf_from_tables(tables, netlist, port_kelvin=kelvin)
    show("nf_full_db", figure)
    show("nf_worst_mhz", frequency / 1e6)
    show("quad_share", share)
    operating = read_values(directory / "noise_op.txt")
    show("x_min_v", min(operating["v(xdut.xcore.xp)"], operating["v(xdut.xcore.xn)"]))


def compression():
    small = gain(read_columns(folder() / "compression_small.txt", ["time", "v(ifip)", "v(ifin)"]), COMPRESSION_START,
                 SMALL_DBM)
    large = gain(read_columns(folder() / "compression_large.txt", ["time", "v(ifip)", "v(ifin)"]), COMPRESSION_START,
                 LARGE_DBM)
    show("cg_small_db", small)
    show("cg_large_db", large)
    show("full_db", compression_db(small, large))


def startup():
    times = []
    transitions = 0
    for mode in ("full", "sniff"):
        for run, start in (("ramp", 20e-6), ("held", 0.0)):
            data = read_columns(folder() / f"startup_{mode}_{run}.txt", ["time", "stack"])

            # the record opens at the first step after t = 0
            start = max(start, data["time"][0])
            try:
                settle = settle_time(data["time"], data["stack"], start, DESIGN_STACK[mode]) * 1e6
            except DeadStart as error:
                # a dead start has not settled within the record, so its length after start is a lower bound
                print(f"dead start, {mode} {run}: {error}", file=sys.stderr)
                show(f"dead_start_{mode}_{run}", 1)
                settle = (data["time"][-1] - start) * 1e6
            show(f"settle_{mode}_{run}_us", settle)
            times.append((settle, f"{mode} {run}"))

            # the lo is off, so the divider must hold still once its supply is up
            latch = read_columns(folder() / f"startup_{mode}_{run}_lo.txt", ["time", "v(xdut.xlo.master_p)", "v(vddlo)"])
            supply = latch["v(vddlo)"]
            up = np.nonzero(supply >= 0.9 * supply[-1])[0]
            if up.size == 0:
                raise MeasurementError(f"VDDLO never comes up in the {mode} {run} run")
            ready = latch["time"][up[0]] + LATCH_SETTLE
            count = lo_measure.transitions(latch["time"], latch["v(xdut.xlo.master_p)"], supply[-1] / 2, ready,
                                           latch["time"][-1])
            show(f"divider_transitions_{mode}_{run}", count)
            transitions += count
    show("settle_held_us", worst([pair for pair in times if pair[1].endswith("held")])[0])
    show("settle_us", worst(times)[0])
    show("divider_transitions", transitions)


def chain():
    data = read_columns(folder() / "chain.txt", ["time", "v(ifip)", "v(ifin)"])
    show("cg_full_first_db", gain(data, 8.0e-6))
    show("cg_sniff_db", gain(data, 10.0e-6))
    show("cg_full_db", gain(data, 11.5e-6))


def leakage_dbm(data, start, length, frequency, companions=()):
    """Power that the receiver sends back into the 50 ohm port at one frequency.

    Where the window holds a part period of a tone at the port, that tone is
    named in companions and fitted beside the line.
    """
    if companions:
        voltage, current = (fitted_phasor(data["time"], data[name], start, length, frequency, companions)
                            for name in ("v(port)", "i(vsense)"))
    else:
        voltage, current = (phasor(data["time"], data[name], start, length, frequency)
                            for name in ("v(port)", "i(vsense)"))
    incident, reflected = waves(voltage, current)
    # the port drives nothing at this frequency, so a larger incident wave means a reversed current
    if not abs(reflected) > abs(incident):
        raise MeasurementError(f"at {frequency:.6g} Hz the port sees more incident than reflected wave "
                               "(port current reversed?)")
    power = abs(reflected) ** 2 / 2
    return 10 * np.log10(power / 1e-3)


def mismatch():
    data = read_columns(folder() / "mismatch_full.txt",
                        ["time", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)", "v(port)", "i(vsense)"])
    inside = window(data, MISMATCH_START, READ)
    offset = inside["v(ifip)"] - inside["v(ifin)"]
    show("if_offset_mv", np.trapezoid(offset, inside["time"]) / (inside["time"][-1] - inside["time"][0]) * 1e3)
    feedthrough = abs(phasor(data["time"], data["v(ifip)"] - data["v(ifin)"], MISMATCH_START, READ, LO_FREQUENCY))
    show("lo_feedthrough_dbv", 20 * np.log10(feedthrough))
    show("cg_full_db", gain(data, MISMATCH_START))
    gain_error, phase_error = iq_errors(data, MISMATCH_START)
    show("iq_gain_error_db", abs(gain_error))
    show("iq_phase_error_deg", abs(phase_error))
    show("iq_gain_signed_db", gain_error)
    show("iq_phase_signed_deg", phase_error)

    # lo power back at the rf port, each mode
    sniff = read_columns(folder() / "mismatch_sniff.txt", ["time", "v(port)", "i(vsense)"])
    for line, frequency in (("402", LO_FREQUENCY), ("804", 2 * LO_FREQUENCY)):
        modes = [(leakage_dbm(data, MISMATCH_START, READ, frequency, (SIGNAL_FREQUENCY,)), "full"),
                 (leakage_dbm(sniff, SNIFF_START, SNIFF_WINDOW, frequency), "sniff")]
        for value, mode in modes:
            show(f"lo_leak_{line}_{mode}_dbm", value)
        show(f"lo_leak_{line}_dbm", worst(modes)[0])


def lo():
    """The 804 MHz input arriving after the receiver: power, gate pulses, lock, I/Q widths and the duty loop."""
    power = read_values(folder() / "lo_power.txt")
    running = power["running_power_mw"]
    show("absent_power_mw", power["absent_power_mw"])
    show("running_power_mw", running)
    show("absent_to_running", power["absent_power_mw"] / running)
    data, buffers, single, levels, first, length = lo_input("804", 2 * LO_FREQUENCY)
    frequency = LO_FREQUENCY
    show("lock_periods", lo_measure.lock_periods(buffers["time"], *single, LO_START, first + length, frequency, levels))
    widths = [lo_measure.pulse_width(data["time"], data[gate], first, length) for gate in GATES]
    width_error = 100 * frequency * ((widths[0] + widths[1]) - (widths[2] + widths[3])) / 2
    show("width_error_signed_pct", width_error)
    show("width_error_pct", abs(width_error))
    duty_loop(data, first, length)


def lo_1005():
    """The 1005 MHz input, the divider's margin."""
    lo_input("1005", 1.25 * 2 * LO_FREQUENCY)


def lo_input(label, input_hz):
    """Duty, gate pulses, swing, quadrature and good periods in the window of one input frequency."""
    data = read_columns(folder() / f"lo_{label}.txt", ["time", *GATES, *SQUARED_NODES])
    time = data["time"]
    frequency = input_hz / 2
    length = LO_PERIODS / frequency
    first = LO_WINDOW_START[label]
    duty_squared = squared_duty_pct(data, first, length)
    show(f"duty_{label}_pct", duty_squared)
    show(f"duty_error_{label}_pct", abs(duty_squared - 50))
    duties = [100 * lo_measure.duty(time, data[gate], first, length) for gate in GATES]
    show(f"gate_duty_error_{label}_pct", max(abs(value - GATE_DUTY_PCT) for value in duties))
    swings = [lo_measure.swing(time, data[gate], first, length) for gate in GATES]
    show(f"swing_{label}_v", float(np.mean(swings)))
    show(f"swing_spread_{label}_v", max(swings) - min(swings))
    i = data["v(xdut.lip)"] - data["v(xdut.lin)"]
    q = data["v(xdut.lqp)"] - data["v(xdut.lqn)"]
    show(f"quadrature_fundamental_{label}_deg", lo_measure.quadrature_error_deg(time, i, q, first, length, frequency))
    waves = [data[gate] for gate in GATES]
    show(f"quadrature_{label}_deg", abs(lo_measure.pulse_quadrature_error_deg(time, waves, first, length, frequency)))

    # periods from one I and one Q buffer output, ahead of the coupling, so the gates' dc settling
    # after the lo's arrival does not count against the divider
    buffers = read_columns(folder() / f"lo_{label}_buffers.txt", ["time", *BUFFER_NODES])
    single = [buffers[node] for node in BUFFER_NODES]
    levels = [sum(lo_measure.plateaus(buffers["time"], wave, first, length)) / 2 for wave in single]
    periods = lo_measure.period_phases(buffers["time"], *single, first, first + length, frequency, levels)
    good = sum(lo_measure.good_period(lag, size) for _, lag, size in periods)
    show(f"good_periods_{label}", good)
    show(f"divides_{label}", int(good == len(periods) and len(periods) >= LO_PERIODS - 2))
    return data, buffers, single, levels, first, length


def duty_loop(data, first, length):
    """Settling of the duty loop from the lo's arrival, its overshoot after the charge step, and its lo-absent state."""
    squared = data[SQUARED_NODES[0]] - data[SQUARED_NODES[1]]
    cycles = lo_measure.cycle_duties(data["time"], squared, LO_START, data["time"][-1])

    # eight periods (10 ns) a point, far shorter than the loop's response, take out the few
    # hundredths of a per cent that the time step leaves in each period's duty
    times, duties = lo_measure.running_mean(cycles[:, 0], 100 * cycles[:, 1], DUTY_AVERAGE)

    # the window's duty is the final value, and the level that the step returns to
    final = np.mean(duties[(times >= first) & (times < first + length)])
    show("settle_us", lo_measure.settling_time(times, duties, LO_START, first + length, final, DUTY_BAND_PCT) * 1e6)
    show("step_peak_pct", np.max(np.abs(duties[times > DUTY_KICK] - final)))
    show("overshoot_pct", lo_measure.overshoot_pct(times, duties, DUTY_KICK, final))

    loop = read_columns(folder() / "lo_804_loop.txt", ["time", "v(xdut.xlo.vc)", "v(xdut.xlo.ota_d)",
                                                       "v(xdut.xlo.master_p)", "v(vddlo)"])
    absent = (loop["time"] >= LO_ABSENT[0]) & (loop["time"] <= LO_ABSENT[1])
    if absent.sum() < 2:
        raise MeasurementError("the record holds too little of the lo-absent interval")
    show("held_vc_v", np.mean(loop["v(xdut.xlo.vc)"][absent]))
    show("held_offset_mv", 1e3 * np.mean(loop["v(xdut.xlo.vc)"][absent] - loop["v(xdut.xlo.ota_d)"][absent]))
    half = np.mean(loop["v(vddlo)"][absent]) / 2
    show("absent_transitions", lo_measure.transitions(loop["time"], loop["v(xdut.xlo.master_p)"], half, *LO_ABSENT))


def iip3():
    written = read_values(folder() / "iip3_params.txt")
    pin, tones = (run_parameter(name, written, os.environ) for name in ("pin", "tones"))
    data = read_columns(folder() / "iip3.txt", ["time", "v(ifip)", "v(ifin)"])
    record = (data["time"], data["v(ifip)"], data["v(ifin)"], 0.5e-6, TWO_TONE_WINDOW, *TWO_TONES, LO_FREQUENCY, pin)
    if tones == 1:
        show("cg_db", single_tone(*record))
    elif tones == 2:
        result = two_tone(*record)
        show("cg_db", result.gain_db[0])
        show("im3_low_dbc", result.im3_dbc[0])
        show("im3_high_dbc", result.im3_dbc[1])
        show("iip3_low_dbm", result.iip3_dbm[0])
        show("iip3_high_dbm", result.iip3_dbm[1])
        show("iip3_dbm", result.iip3_worst[0])
    else:
        raise MeasurementError(f"tones = {tones:g}, where the bench runs 1 or 2")


def receiver():
    written = read_values(folder() / "receiver_params.txt")
    tone, code = (run_parameter(name, written, os.environ) for name in ("tone", "code"))
    data = read_columns(folder() / "receiver.txt", ["time", *(f"v({side}{pin})" for side in ("out", "if")
                                                              for pin in ("ip", "in", "qp", "qn"))])
    pairs = {}
    for side in ("out", "if"):
        pairs[side] = [phasor(data["time"], data[f"v({side}{channel}p)"] - data[f"v({side}{channel}n)"],
                              RECEIVER_START, WINDOW, IF_FREQUENCY) for channel in ("i", "q")]
    show("tone", tone)
    show("code", code)
    show("out_positive_mv", abs(positive(*pairs["out"])) * 1e3)
    show("out_negative_mv", abs(negative(*pairs["out"])) * 1e3)
    show("if_positive_mv", abs(positive(*pairs["if"])) * 1e3)
    show("if_negative_mv", abs(negative(*pairs["if"])) * 1e3)
    show("cg_receiver_db", 20 * np.log10(abs(positive(*pairs["out"])) / available_voltage(SMALL_DBM)))


BENCHES = {function.__name__: function
           for function in (conversion, conversion_full, s11, noise, compression, startup, chain, mismatch,
                            lo, lo_1005, iip3, receiver)}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m enstak.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
