"""Behavioural model of Enstak, in the order the signal meets it.

Every parameter comes from block simulations at one corner (enstak.blocks).
"""

import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq
from scipy.signal import resample

from enstak import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0

# states of a 25 % quadrature lo, by the one gate that is high, q lagging i
LO_STATES = ("lip", "lqp", "lin", "lqn")
WEIGHT_TOLERANCE = 1e-6

# a hard-switched 25 % lo: each tail flows through the i quad for half of the period
HARD_QUARTER = 2 / math.pi * math.sin(math.pi / 4)

# phases of the lo period in the x node's solution, 9.7 ps apart at 402 MHz
LO_SAMPLES = 256


@dataclass(frozen=True)
class Board:
    """The parts around the die, as in bench/parts."""

    port_ohm: float = 50.0
    balun_primary_h: float = 0.5e-6
    balun_secondary_h: float = 2e-6
    balun_coupling: float = 0.999
    inductor_h: float = 222e-9
    inductor_q: float = 10.0
    inductor_q_hz: float = 403.5e6
    inductor_series_ohm: float = 1.0
    pad_f: float = 0.5e-12
    next_stage_f: float = 2e-12
    filter_input_ohm: float = 98e3   # each IF pin into the channel filter's virtual ground (trim bench, tt)

    @property
    def inductor_loss_ohm(self):
        return self.inductor_q * 2 * math.pi * self.inductor_q_hz * self.inductor_h


@dataclass
class Blocks:
    """Figures of the blocks at one corner, each side of the differential circuit."""

    kelvin: float
    rf_hz: np.ndarray           # frequencies of the core's small-signal runs
    core_admittance: np.ndarray # into one rf pin, differential drive (S)
    boost: float                # A, gate swing over the opposite source swing
    gm: float                   # lna, one side, all fingers
    gmb: float
    gds: float
    drain_noise: float          # lna channel noise, one side (A2/Hz)
    core_transfer: float        # |if current / rf pin voltage|, differential (S), from the core's transient, a check only
    load_ohm: float             # R_L
    load_f: float               # C_L
    follower_gm: float
    follower_gds: float
    sink_gds: float
    if_noise: float             # quad, loads, followers and sinks at the i output, differential (V2/Hz)
    transfer_third: complex     # 3/4 c3/c1 of the if against one pin's voltage, pins held (1/V2)
    input_third: complex        # 3/4 c3/c1 of the current into one pin against its voltage (1/V2)
    follower_third: float       # 3/4 c3/c1 of the follower pair against the differential load voltage (1/V2)
    quad_i: complex = HARD_QUARTER          # differential if current of the i channel over one tail's rf current
    quad_q: complex = 1j * HARD_QUARTER     # the same for the q channel, ideally j times quad_i
    if_hz: float = 1.5e6


# input match

def boosted_conductance(gm, gmb, gds, boost):
    """Input conductance of one common-gate side whose gate swings -A times its source."""
    return gm * (1 + boost) + gmb + gds


def input_conductance(blocks):
    return boosted_conductance(blocks.gm, blocks.gmb, blocks.gds, blocks.boost)


def core_admittance(blocks, frequency):
    """The model's admittance into one rf pin: the boosted conductance and the measured susceptance."""
    susceptance = np.interp(frequency, blocks.rf_hz, blocks.core_admittance.imag)
    return input_conductance(blocks) + 1j * susceptance


def inductor_admittance(board, frequency):
    omega = 2 * math.pi * frequency
    return 1 / (board.inductor_series_ohm + 1j * omega * board.inductor_h) + 1 / board.inductor_loss_ohm


def pin_admittance(board, frequency, core):
    """Everything from one rf pin to ground: core, pad and inductor."""
    return core + 1j * 2 * math.pi * frequency * board.pad_f + inductor_admittance(board, frequency)


def balun(board, frequency):
    """Self and mutual reactances of the coupled inductors."""
    omega = 2 * math.pi * frequency
    mutual = board.balun_coupling * math.sqrt(board.balun_primary_h * board.balun_secondary_h)
    return 1j * omega * board.balun_primary_h, 1j * omega * board.balun_secondary_h, 1j * omega * mutual


def port_impedance(board, frequency, pin):
    """Impedance that the port sees, the two pins in series across the secondary."""
    primary, secondary, mutual = balun(board, frequency)
    load = 2 / pin
    return primary - mutual**2 / (secondary + load)


def reflection(board, frequency, pin):
    impedance = port_impedance(board, frequency, pin)
    return (impedance - board.port_ohm) / (impedance + board.port_ohm)


def source_admittance(board, frequency):
    """The port, through the balun, as one pin's share of a differential source."""
    primary, secondary, mutual = balun(board, frequency)
    return 2 / (secondary - mutual**2 / (board.port_ohm + primary))


def pin_voltage(board, frequency, pin):
    """Differential rf voltage across the pins for 1 V of available port voltage (2 V of EMF)."""
    primary, secondary, mutual = balun(board, frequency)
    load = 2 / pin
    current = 2 / (board.port_ohm + port_impedance(board, frequency, pin))
    return mutual * current * load / (secondary + load)


# gain

def quad_factor(blocks):
    """Differential if current of the i channel over the channel's differential rf current."""
    return abs(blocks.quad_i)


def quad_transient_factor(blocks):
    """The same factor as the core's transient gives it, with the lna's G taken out."""
    return blocks.core_transfer / input_conductance(blocks)


def load_impedance(blocks):
    return blocks.load_ohm / (1 + 2j * math.pi * blocks.if_hz * blocks.load_ohm * blocks.load_f)


def follower_gain(blocks, board):
    conductance = blocks.follower_gm + blocks.follower_gds + blocks.sink_gds + 1 / board.filter_input_ohm
    return blocks.follower_gm / (conductance + 2j * math.pi * blocks.if_hz * board.next_stage_f)


def channel_current(blocks, board, frequency):
    """Differential rf current that the lna delivers to the x nodes for 1 V of available port voltage."""
    pin = pin_admittance(board, frequency, core_admittance(blocks, frequency))
    return input_conductance(blocks) * abs(pin_voltage(board, frequency, pin))


def conversion_gain(blocks, board, frequency, channel="i"):
    """Differential if amplitude over available port voltage, as a ratio.

    The quad's factor holds the x nodes' loss and the switching law. The q
    channel is taken through the i channel's load and follower.
    """
    quad = {"i": blocks.quad_i, "q": blocks.quad_q}[channel]
    return (channel_current(blocks, board, frequency) * abs(quad) * abs(load_impedance(blocks))
            * abs(follower_gain(blocks, board)))


def conversion_gain_db(blocks, board, frequency, channel="i"):
    return 20 * math.log10(conversion_gain(blocks, board, frequency, channel))


def iq_error(blocks):
    """Gain (dB) and phase (deg) of the q channel against the i channel, the phase from its ideal 90 deg."""
    ratio = blocks.quad_q / blocks.quad_i
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio / 1j))


def s11_db(blocks, board, frequency):
    pin = pin_admittance(board, frequency, core_admittance(blocks, frequency))
    return 20 * math.log10(abs(reflection(board, frequency, pin)))



# channel filter

def front_phasors(blocks):
    """The I and Q at the IF of a tone in the passband and of one in the image, I at one.

    The image's Q against its I is the conjugate of the signal's, as an LO
    whose I and Q differ only in their pulses' shape and timing gives it.
    """
    ratio = blocks.quad_q / blocks.quad_i
    return {"signal": (1.0, ratio), "image": (1.0, np.conj(ratio))}


# noise

def board_admittance(board, frequency):
    """Everything that one rf pin sees outside the core: source, inductor and pad."""
    return source_admittance(board, frequency) + pin_admittance(board, frequency, 0)


def node_admittance(blocks, board, frequency):
    """Linear admittance at one rf pin, all but the channel: the board and the core's susceptance."""
    core = core_admittance(blocks, frequency) - input_conductance(blocks)
    return board_admittance(board, frequency) + core


def drain_noise_factor(drain_noise, node, conductance, source_conductance):
    """Channel noise referred to the source: i_n Y_node / G against 4 k T0 G_source."""
    return drain_noise * abs(node) ** 2 / (conductance**2 * 4 * BOLTZMANN * T0 * source_conductance)


def lna_noise_factor(blocks, board, frequency):
    """1 + the inductor's loss + the lna's channel noise, at one rf frequency."""
    source = source_admittance(board, frequency).real
    inductor = blocks.kelvin / T0 * inductor_admittance(board, frequency).real / source
    channel = drain_noise_factor(blocks.drain_noise, node_admittance(blocks, board, frequency),
                                 input_conductance(blocks), source)
    return 1 + inductor + channel


def if_noise_factor(if_noise, gain, port_ohm=50.0):
    """Added if noise over the port's noise from both sidebands: k T0 R0 |CG|^2 each."""
    return if_noise / (2 * BOLTZMANN * T0 * port_ohm * gain**2)


def noise_factor(blocks, board, frequency):
    """Double-sideband noise factor of the whole chain, the port's noise counted in signal and image band."""
    gain = conversion_gain(blocks, board, frequency)
    return lna_noise_factor(blocks, board, frequency) + if_noise_factor(blocks.if_noise, gain, board.port_ohm)


def noise_factor_ssb(blocks, board, frequency):
    """Single-sideband noise factor: only the signal band's port noise is counted as the source's.

    The i channel alone rejects no image, and the image band converts at the
    signal's gain, so its port and lna noise are added noise and F_ssb is
    exactly twice the double-sideband factor.
    """
    return 2 * noise_factor(blocks, board, frequency)


def switch_noise(weights, gains, flicker, white):
    """Flicker and white power (V2/Hz) that a switching device puts at the if output.

    weights are the fractions of the lo period spent in each state, gains the
    small-signal gains (V/A, complex) from the device's drain-source current to
    the output in each state, and flicker and white the device's own current
    noise densities (A2/Hz) there. Flicker is a baseband source, so it reaches
    the if through the period's mean gain, |sum w G sqrt(S)|^2. White noise
    folds in from every lo harmonic, so it goes through the mean of the
    squared gain, sum w |G|^2 S.
    """
    try:
        weights, gains, flicker, white = (np.asarray(values) for values in (weights, gains, flicker, white))
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"lo-state inputs do not form arrays ({error})") from None
    shapes = {values.shape for values in (weights, gains, flicker, white)}
    if len(shapes) != 1 or weights.ndim != 1 or weights.size == 0:
        raise MeasurementError(f"lo-state inputs differ in length or are empty ({sorted(shapes)})")
    for name, values in (("weights", weights), ("gains", gains), ("flicker", flicker), ("white", white)):
        if not np.issubdtype(values.dtype, np.number) or not np.isfinite(values).all():
            raise MeasurementError(f"lo-state {name} are not all finite numbers")
    if (weights < 0).any() or abs(weights.sum() - 1) > WEIGHT_TOLERANCE:
        raise MeasurementError(f"lo-state weights {weights} are not fractions of one period")
    if (flicker.real < 0).any() or (white.real < 0).any() or np.iscomplexobj(flicker) or np.iscomplexobj(white):
        raise MeasurementError("noise densities must be real and not negative")
    mean_gain = np.sum(weights * gains * np.sqrt(flicker))
    return float(abs(mean_gain) ** 2), float(np.sum(weights * np.abs(gains) ** 2 * white))


# third-order term

def driven_cubic(transfer, inward, core, source):
    """3/4 c3/c1 at the output of a block driven from a source admittance, per square volt of its pin voltage.

    The block's output holds transfer against a clean pin voltage, and the
    current into its pin holds inward against the same voltage. A source
    admittance turns the pin current's third-order part into pin voltage in
    the ratio core / (source + core), which the output then carries.
    """
    return transfer - inward * core / (source + core)


def inward_cubic(transfer, driven, core, source):
    """The pin current's 3/4 c3/c1 from two drives: pins held, and from a known source admittance."""
    return (transfer - driven) * (source + core) / core


def third_order(fundamental, product, tone, other):
    """3/4 c3/c1 of y = c1 x + c3 x^3 from a two-tone run.

    fundamental is the output phasor at one tone, product the one at twice
    that tone less the other, tone and other the input phasors. The
    fundamental holds its own compression, 1 + k (|tone|^2 + 2 |other|^2),
    which is solved for.
    """
    ratio = product / (fundamental * tone * np.conj(other))
    return ratio / (1 - ratio * (abs(tone) ** 2 + 2 * abs(other) ** 2))


def linear_part(fundamental, third, tone, other):
    """The output at one tone with its third-order compression taken out."""
    return fundamental / (1 + third * (abs(tone) ** 2 + 2 * abs(other) ** 2))


def available_dbm(amplitude, port_ohm=50.0):
    return 10 * math.log10(amplitude**2 / (2 * port_ohm) / 1e-3)


def stage_cubics(blocks, board, frequency):
    """Each stage's gain change per square volt of available port voltage (peak).

    A stage y = c1 x + c3 x^3 driven at amplitude X keeps 1 + 3/4 (c3/c1) X^2
    of its gain at the fundamental, and its intercept lies where that term
    reaches 1. The core's term is taken as the board drives it.
    """
    core = core_admittance(blocks, frequency)
    pin = pin_admittance(board, frequency, core)
    side = abs(pin_voltage(board, frequency, pin)) / 2
    load = conversion_gain(blocks, board, frequency) / abs(follower_gain(blocks, board))
    driven = driven_cubic(blocks.transfer_third, blocks.input_third, core, board_admittance(board, frequency))
    return {"core": driven * side**2, "follower": blocks.follower_third * load**2}


def intercept(term):
    """Available port voltage (peak) at which a stage's term reaches 1."""
    return math.inf if term == 0 else 1 / math.sqrt(abs(term))


def iip3_dbm(blocks, board, frequency):
    """Two-tone intercept of the chain, the stages' third-order products added with their signs."""
    return available_dbm(intercept(sum(stage_cubics(blocks, board, frequency).values())), board.port_ohm)


def stage_iip3_dbm(blocks, board, frequency):
    return {name: available_dbm(intercept(term), board.port_ohm)
            for name, term in stage_cubics(blocks, board, frequency).items()}


def compression_db(blocks, board, frequency, power_dbm):
    """Gain lost at this available power, each stage taken to its first correction."""
    amplitude = math.sqrt(2 * board.port_ohm * 1e-3 * 10 ** (power_dbm / 10))
    kept = 1.0
    for term in stage_cubics(blocks, board, frequency).values():
        kept *= 1 + term * amplitude**2
    return -20 * math.log10(abs(kept))


# switching law

def switching_split(current, gate_step, tail, gate_range):
    """Common gate level, against the source, at which a finger pair carries its tail current.

    current(vgs) is a finger's drain current, and the gates sit at
    +-gate_step/2 about the common level.
    """
    low, high = gate_range

    def total(level):
        return current(level + gate_step / 2) + current(level - gate_step / 2) - tail

    if total(low) > 0 or total(high) < 0:
        raise MeasurementError(f"a tail of {tail:.4g} A does not fit the swept gate range")
    return brentq(total, low, high, xtol=1e-9)


def square_split(current, levels, tail, source_range):
    """Source voltage of a tail whose devices, gates at levels, carry tail between them."""
    low, high = source_range

    def excess(source):
        return sum(current(level - source) for level in levels) - tail

    if excess(high) > 0 or excess(low) < 0:
        raise MeasurementError(f"a tail of {tail:.4g} A does not fit the swept gate range")
    return brentq(excess, low, high, xtol=1e-9)


def square_conversion(gate_voltage, drain_current, tail, levels, weights, span=0.05):
    """Quasi-static conversion of one tail of the i channel under a square lo, half the lo fundamental.

    levels holds each gate's level (lip, lin, lqp, lqn) in each lo state,
    weights the states' fractions of the period. In each state the tail is
    split between its four devices, and the slope of the i pair's current
    difference against the tail current is taken. The states follow each other
    in LO_STATES order from the rise of lip. Returned is |c1|/2 of that slope
    waveform: an ideal 25 % switch gives (2/pi) sin(pi/4) = 0.450, and a 50 %
    lo whose i and q devices share the tail gives 1/pi.
    """
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if weights.size != len(LO_STATES) or (weights < 0).any() or abs(weights.sum() - 1) > WEIGHT_TOLERANCE:
        raise MeasurementError(f"lo-state weights {weights} are not the fractions of four states")

    def current(vgs):
        return np.interp(vgs, gate_voltage, drain_current)

    slopes = []
    for state in range(len(LO_STATES)):
        gates = [levels[gate][state] for gate in ("lip", "lin", "lqp", "lqn")]
        source_range = (max(gates) - gate_voltage[-1], min(gates) - gate_voltage[0])
        split = []
        for scale in (1 - span, 1 + span):
            source = square_split(current, gates, tail * scale, source_range)
            split.append(current(gates[0] - source) - current(gates[1] - source))
        slopes.append((split[1] - split[0]) / (2 * span * tail))

    edges = np.concatenate([[0.0], np.cumsum(weights)]) * 2 * math.pi
    coefficient = sum(slope * (np.exp(-1j * edges[state + 1]) - np.exp(-1j * edges[state])) / (-1j * math.pi)
                      for state, slope in enumerate(slopes))
    return abs(coefficient) / 2


def fundamental(samples):
    """Fundamental sine coefficient of samples taken at phases (k + 0.5) 2 pi / N."""
    phases = (np.arange(len(samples)) + 0.5) * 2 * math.pi / len(samples)
    return 2 * np.mean(np.asarray(samples) * np.sin(phases))


def quad_cubic(gate_voltage, drain_current, tail, lo_gate, phases=64, span=0.2):
    """Conversion coefficients (c1, c3) of one finger pair, quasi-static over the lo period.

    At each lo phase the pair's current difference is fitted against a small
    change of its tail current, and the first and third coefficients are
    taken down by the lo fundamental (half of it reaches the if).
    """
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)

    def current(vgs):
        return np.interp(vgs, gate_voltage, drain_current)

    gate_range = (gate_voltage[0] + lo_gate / 2, gate_voltage[-1] - lo_gate / 2)
    offsets = np.linspace(-span, span, 9) * tail
    firsts, thirds = [], []
    for phase in (np.arange(phases) + 0.5) * 2 * math.pi / phases:
        step = lo_gate * math.sin(phase)
        difference = []
        for offset in offsets:
            level = switching_split(current, step, tail + offset, gate_range)
            difference.append(current(level + step / 2) - current(level - step / 2))
        coefficients = np.polynomial.polynomial.polyfit(offsets, difference, 3)
        firsts.append(coefficients[1])
        thirds.append(coefficients[3])
    return fundamental(firsts) / 2, fundamental(thirds) / 2


def odd_cubic(x, y, span):
    """First and third coefficients of the odd part of y(x) about x = 0, fitted within +-span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x) <= span
    if inside.sum() < 9:
        raise MeasurementError(f"fewer than 9 points within +-{span:g} of the bias")
    odd = (y[inside] - np.interp(-x[inside], x, y)) / 2
    coefficients = np.polynomial.polynomial.polyfit(x[inside], odd, 5)
    return coefficients[1], coefficients[3]


# x node and switching under the measured lo

@dataclass
class Quad:
    """One tail's quad under its own lo, for the time-varying law."""

    gates: dict                  # lip, lin, lqp and lqn over one lo period, at phases (k + 0.5) / N (V)
    gate_grid: np.ndarray        # gate voltages of the finger table (V)
    source_grid: np.ndarray      # source voltages of the finger table (V)
    finger_current: np.ndarray   # drain current of one finger, [source, gate] (A)
    fingers: int                 # fingers of each quad device
    tail: float                  # the tail's dc current (A)
    x_f: float = 0.0             # capacitance at the x node, the quad's own included (F)
    x_siemens: float = 0.0       # conductance at the x node besides the quad's sources (S)
    lo_hz: float = 402e6


def finger_law(quad):
    """Current and source conductance of one finger at gate and source voltages, interpolated in log current."""
    log_current = np.log(np.maximum(np.asarray(quad.finger_current, dtype=float), 1e-30))
    slope = -np.gradient(log_current, quad.source_grid, axis=0)
    grid = (np.asarray(quad.source_grid, dtype=float), np.asarray(quad.gate_grid, dtype=float))
    logarithm = RegularGridInterpolator(grid, log_current)
    steepness = RegularGridInterpolator(grid, slope)

    def law(gate, source):
        points = np.stack(np.broadcast_arrays(source, gate), axis=-1)
        try:
            current = np.exp(logarithm(points))
            return current, current * steepness(points)
        except ValueError:
            raise MeasurementError("the quad's gates or x node leave the finger table") from None

    return law


@functools.lru_cache(maxsize=8)
def spectral_derivative(samples, period):
    """d/dt of a periodic record of equally spaced samples, as a matrix."""
    harmonics = np.fft.fftfreq(samples, 1 / samples)
    if samples % 2 == 0:
        harmonics[samples // 2] = 0
    omega = 2 * math.pi * harmonics / period
    return np.fft.ifft(1j * omega[:, None] * np.fft.fft(np.eye(samples), axis=0), axis=0).real


def lo_record(quad, samples):
    """The four gates over one lo period, resampled to samples equally spaced phases by their harmonics."""
    gates = np.array([quad.gates[gate] for gate in ("lip", "lin", "lqp", "lqn")], dtype=float)
    if gates.shape[1] == samples:
        return gates
    return resample(gates, samples, axis=1)


def x_levels(quad, samples=LO_SAMPLES, iterations=60):
    """The x node's voltage over one lo period, its capacitance charged by the tail's share that the quad does not carry.

    The lna is taken as a constant tail current, and the charge that the gate
    edges push through the quad's gate-source capacitance is left out, since
    the rising and the falling gate cancel for matched edges.
    """
    law = finger_law(quad)
    gates = lo_record(quad, samples)

    # quasi-static level by bisection, then the capacitance by newton
    low = np.full(samples, quad.source_grid[0])
    high = np.full(samples, quad.source_grid[-1])
    for end, sign in ((low, 1), (high, -1)):
        excess = quad.fingers * law(gates, end[None, :])[0].sum(axis=0) - quad.tail
        if (sign * excess <= 0).any():
            raise MeasurementError(f"a tail of {quad.tail:.4g} A does not fit the finger table")
    for _ in range(iterations):
        middle = (low + high) / 2
        excess = quad.fingers * law(gates, middle[None, :])[0].sum(axis=0) - quad.tail
        low = np.where(excess > 0, middle, low)
        high = np.where(excess > 0, high, middle)
    level = (low + high) / 2
    if quad.x_f == 0:
        return level

    derivative = spectral_derivative(samples, 1 / quad.lo_hz)
    for _ in range(iterations):
        current, conductance = law(gates, level[None, :])
        error = quad.x_f * derivative @ level - quad.fingers * current.sum(axis=0) + quad.tail
        step = np.linalg.solve(quad.x_f * derivative + np.diag(quad.fingers * conductance.sum(axis=0)), error)
        level = level - step
        if np.abs(step).max() < 1e-9:
            return level
    raise MeasurementError("the x node's voltage under the lo does not converge")


def switched_conversion(quad, rf_hz, pair=("lip", "lin"), samples=LO_SAMPLES):
    """Differential if current of one channel over the tail's rf current, complex.

    The rf current enters the x node, which holds x_f and x_siemens, and
    divides among the quad's devices in the ratio of their source
    conductances at each instant of the lo. The x voltage is solved as a
    periodic function times the rf carrier, so the capacitance takes its
    share at the rf and at every lo harmonic, and the current of the pair's
    difference is taken at rf less lo. With x_f and x_siemens at zero this is
    the quasi-static law of the measured gate waveform.

    Left out are the lna's own gm and gds as the x node swings at four times
    the lo, the voltage dependence of the x node's junctions (taken at the
    held states), the channel charge of the quad devices, and their drains'
    if swing. The lna's G is taken at the operating point with the lo quiet,
    where the x node sits near 0.33 V against about 0.49 V with the lo running.
    """
    law = finger_law(quad)
    level = x_levels(quad, samples)
    gates = lo_record(quad, samples)
    _, conductance = law(gates, level[None, :])
    conductance = quad.fingers * conductance
    total = conductance.sum(axis=0) + quad.x_siemens
    names = ("lip", "lin", "lqp", "lqn")
    difference = conductance[names.index(pair[0])] - conductance[names.index(pair[1])]

    if quad.x_f == 0:
        voltage = 1 / total
    else:
        derivative = spectral_derivative(samples, 1 / quad.lo_hz)
        system = quad.x_f * (derivative + 2j * math.pi * rf_hz * np.eye(samples)) + np.diag(total)
        voltage = np.linalg.solve(system, np.ones(samples, dtype=complex))
    phases = (np.arange(samples) + 0.5) / samples
    return complex(np.mean(difference * voltage * np.exp(2j * math.pi * phases)))
