import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from enstak import MeasurementError, model
from enstak.blocks import LO_HZ, TONES, devices, finger_table, intermodulation

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

RF = 403.5e6
SOURCE_OHM = 100.0

# a balun close to ideal, nothing on the pins but the core
IDEAL_BOARD = model.Board(balun_primary_h=1e-3, balun_secondary_h=4e-3, balun_coupling=1 - 1e-9,
                          inductor_h=1.0, inductor_q=math.inf, inductor_series_ohm=0.0, pad_f=0.0,
                          next_stage_f=0.0, filter_input_ohm=math.inf)


def blocks(**changes):
    """A matched chain: 10 mS a side, A = 1, hard switching under a 25 % lo, 1 kohm load and a unity follower."""
    values = dict(
        kelvin=model.T0, rf_hz=np.array([402e6, 405e6]), core_admittance=np.array([0.01 + 0j, 0.01 + 0j]),
        boost=1.0, gm=0.005, gmb=0.0, gds=0.0, drain_noise=0.0, core_transfer=model.HARD_QUARTER * 0.01,
        load_ohm=1000.0, load_f=0.0, follower_gm=1.0, follower_gds=0.0, sink_gds=0.0, if_noise=0.0,
        transfer_third=0j, input_third=0j, follower_third=0.0,
    )
    values.update(changes)
    return model.Blocks(**values)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumk])?", text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# match

def test_matched_port():
    """Catches a lost factor in the balun or in the pins' series connection: 100 ohm a side must match 50 ohm."""
    chain = blocks()
    pin = model.pin_admittance(IDEAL_BOARD, RF, model.core_admittance(chain, RF))
    assert 20 * math.log10(abs(model.reflection(IDEAL_BOARD, RF, pin))) < -40


def test_mismatched_port():
    """Catches a reflection that ignores the load: twice the conductance gives |S11| = 1/3."""
    chain = blocks(gm=0.01)
    pin = model.pin_admittance(IDEAL_BOARD, RF, model.core_admittance(chain, RF))
    assert abs(model.reflection(IDEAL_BOARD, RF, pin)) == pytest.approx(1 / 3, rel=1e-4)


def test_boost_sign():
    """Catches a boost applied as (1 - A) or left out."""
    assert model.boosted_conductance(0.005, 0.001, 0.0002, 0.9) == pytest.approx(0.005 * 1.9 + 0.0012)


def test_source_admittance():
    """Catches the port seen as a whole differential source instead of one pin's share: 100 ohm a pin."""
    admittance = model.source_admittance(IDEAL_BOARD, RF)
    assert admittance.real == pytest.approx(1 / SOURCE_OHM, rel=1e-4)
    assert abs(admittance.imag) < 1e-5


def test_board_matches_bench_parts():
    """Catches the model's board drifting away from the parts that the benches use."""
    parts = ROOT / "bench" / "parts"
    board = model.Board()
    balun = dict(line.split()[0:1] + line.split()[-1:] for line in (parts / "balun.spice").read_text().splitlines()
                 if line and not line.startswith("*"))
    assert spice_number(balun["lbal1"]) == pytest.approx(board.balun_primary_h)
    assert spice_number(balun["lbal2"]) == pytest.approx(board.balun_secondary_h)
    assert float(balun["kbal"]) == pytest.approx(board.balun_coupling)

    inductors = (parts / "input_inductors.spice").read_text()
    assert spice_number(re.search(r"\.param lin=(\S+)", inductors).group(1)) == pytest.approx(board.inductor_h)
    assert re.search(r"rin1q rfp 0 \{10\*2\*3.14159265\*403.5e6\*lin\}", inductors)
    assert re.search(r"rin1dc lin1_dc 0 1\n", inductors)
    assert (board.inductor_q, board.inductor_q_hz, board.inductor_series_ohm) == (10.0, 403.5e6, 1.0)

    pads = (parts / "pads.spice").read_text().split()
    assert spice_number(pads[pads.index("cpadp") + 3]) == pytest.approx(board.pad_f)
    load = (parts / "if_load.spice").read_text().split()
    assert spice_number(load[load.index("cifip") + 3]) == pytest.approx(board.next_stage_f)


# gain

def test_matched_gain():
    """Catches a factor of 2 anywhere in the chain.

    Matched, 1 V available gives 1 V on each pin, 10 mA a side, 20 mA
    differential, (2/pi) sin(pi/4) 20 mA at the if and 9.00 V across 1 kohm.
    """
    gain = model.conversion_gain(blocks(), IDEAL_BOARD, RF)
    assert gain == pytest.approx(model.HARD_QUARTER * 0.02 * 1000, rel=1e-4)


def test_core_transient_is_a_check():
    """Catches the core's transient back in the gain: it moves its own factor, never the model's."""
    chain = blocks(core_transfer=0.005)
    assert model.quad_transient_factor(chain) == pytest.approx(0.5)
    assert model.conversion_gain(chain, IDEAL_BOARD, RF) == pytest.approx(model.conversion_gain(blocks(), IDEAL_BOARD, RF))


def gain_change_db(before, after):
    return model.conversion_gain_db(after, IDEAL_BOARD, RF) - model.conversion_gain_db(before, IDEAL_BOARD, RF)


def test_double_gm():
    """Catches gm left out of the channel: 20 mS against 10 mS of source a side carries 20 (1/3) against 10 (1/2)."""
    assert gain_change_db(blocks(), blocks(gm=0.01)) == pytest.approx(20 * math.log10(4 / 3), abs=1e-3)


def test_half_boost():
    """Catches the boost left out of the channel: A = 0.5 gives G = 7.5 mS, so 7.5 / 17.5 against 10 / 20."""
    assert gain_change_db(blocks(), blocks(boost=0.5)) == pytest.approx(20 * math.log10(6 / 7), abs=1e-3)


def test_load_resistor():
    """Catches R_L left out: twice the load gives 6.02 dB."""
    assert gain_change_db(blocks(), blocks(load_ohm=2000.0)) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_follower_gm():
    """Catches the follower's gm left out: gm against gm + gds goes from 1/2 to 2/3."""
    before = blocks(follower_gm=1e-3, follower_gds=1e-3)
    after = blocks(follower_gm=2e-3, follower_gds=1e-3)
    assert gain_change_db(before, after) == pytest.approx(20 * math.log10(4 / 3), abs=1e-6)


def test_quad_factor_in_the_gain():
    """Catches the quad's factor left out: a third of it costs 9.54 dB, and the q channel takes its own."""
    chain = blocks(quad_i=model.HARD_QUARTER / 3, quad_q=1j * model.HARD_QUARTER)
    assert gain_change_db(blocks(), chain) == pytest.approx(-20 * math.log10(3), abs=1e-6)
    assert model.conversion_gain(chain, IDEAL_BOARD, RF, "q") == pytest.approx(
        model.conversion_gain(blocks(), IDEAL_BOARD, RF))


def test_iq_error():
    """Catches the q channel's phase taken from 0 or -90 deg: j times the i factor is no error, 1.1 j e^(j 2 deg) is 0.83 dB and 2 deg."""
    assert model.iq_error(blocks()) == (pytest.approx(0.0, abs=1e-12), pytest.approx(0.0, abs=1e-9))
    chain = blocks(quad_q=1.1j * model.HARD_QUARTER * complex(math.cos(math.radians(2)), math.sin(math.radians(2))))
    gain, phase = model.iq_error(chain)
    assert (gain, phase) == (pytest.approx(20 * math.log10(1.1)), pytest.approx(2.0))


def test_load_and_follower():
    """Catches the if pole or the follower's conductances left out."""
    chain = blocks(load_f=1 / (2 * math.pi * 1.5e6 * 1000), follower_gm=1e-3, follower_gds=1e-3)
    assert abs(model.load_impedance(chain)) == pytest.approx(1000 / math.sqrt(2))
    assert abs(model.follower_gain(chain, IDEAL_BOARD)) == pytest.approx(0.5)


# switching

def exponential_finger(slope=0.035, scale=1e-15):
    gate = np.linspace(0.0, 1.5, 3001)
    return gate, scale * np.exp(gate / slope)


def test_hard_switching_gives_two_over_pi():
    """Catches the lo fundamental or the halving to the if lost: a weak-inversion pair driven hard converts at 2/pi."""
    gate, current = exponential_finger()
    first, third = model.quad_cubic(gate, current, 20e-6, lo_gate=0.8)
    assert first == pytest.approx(2 / math.pi, rel=0.01)
    assert abs(third) * (20e-6) ** 2 < 1e-3


def test_tanh_law():
    """Catches a pair that does not follow tanh(v / 2 n VT) in weak inversion, where the split is exact."""
    slope = 0.035
    gate, current = exponential_finger(slope)
    lo = 0.1
    first, _ = model.quad_cubic(gate, current, 20e-6, lo_gate=lo, phases=256)
    phases = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    expected = np.mean(np.tanh(lo * np.sin(phases) / (2 * slope)) * np.sin(phases))
    assert first == pytest.approx(expected, rel=1e-3)


def test_fundamental_sign():
    """Catches a swapped lo sense: a sine in phase gives +1, in antiphase -1."""
    phases = (np.arange(16) + 0.5) * 2 * math.pi / 16
    assert model.fundamental(np.sin(phases)) == pytest.approx(1.0)
    assert model.fundamental(-np.sin(phases)) == pytest.approx(-1.0)


# x node and switching under the measured lo

SLOPE = 0.035
TAIL = 20e-6
EXPONENTIAL_GATES = np.arange(0.4, 1.8, 0.005)
EXPONENTIAL_SOURCES = np.arange(-0.2, 1.4, 0.005)


def exponential_quad(swing=0.3, widths=(0.25, 0.25, 0.25, 0.25), **changes):
    """A weak-inversion finger, I = 1 nA exp((v_g - v_s) / 35 mV), under a square 25 % lo sampled at the model's phases.

    The high gate sits at 1 + 1.5 swing and the others at 1 - 0.5 swing, as
    an ac-coupled lo gives them, in turn lip, lqp, lin, lqn.
    """
    phases = (np.arange(model.LO_SAMPLES) + 0.5) / model.LO_SAMPLES
    edges = np.cumsum([0.0, *widths])
    gates = {}
    for state, gate in enumerate(model.LO_STATES):
        high = (phases >= edges[state]) & (phases < edges[state + 1])
        gates[gate] = np.where(high, 1 + 1.5 * swing, 1 - 0.5 * swing)
    current = 1e-9 * np.exp((EXPONENTIAL_GATES[None, :] - EXPONENTIAL_SOURCES[:, None]) / SLOPE)
    values = dict(gates=gates, gate_grid=EXPONENTIAL_GATES, source_grid=EXPONENTIAL_SOURCES, finger_current=current,
                  fingers=1, tail=TAIL)
    values.update(changes)
    return model.Quad(**values)


def test_switched_hard():
    """Catches the lo fundamental or the halving to the if lost: a hard 25 % lo converts at (2/pi) sin(pi/4)."""
    assert abs(model.switched_conversion(exponential_quad(), RF)) == pytest.approx(model.HARD_QUARTER, rel=1e-3)


def test_switched_smaller_swing():
    """Catches the off devices' share ignored: at 2a = n VT ln 3 the on device takes 3/6 and each off device 1/6."""
    quad = exponential_quad(swing=SLOPE * math.log(3) / 2)
    assert abs(model.switched_conversion(quad, RF)) == pytest.approx(model.HARD_QUARTER / 3, rel=1e-3)


def test_switched_q_channel():
    """Catches the q pair taken as the i pair: its current lags a quarter lo period, so its factor is j times the i's."""
    quad = exponential_quad()
    ratio = model.switched_conversion(quad, RF, ("lqp", "lqn")) / model.switched_conversion(quad, RF)
    assert ratio == pytest.approx(1j, abs=1e-3)


def test_switched_unequal_states():
    """Catches the measured durations ignored: i states of 0.3 and q states of 0.2 give (2/pi) sin(0.3 pi)."""
    quad = exponential_quad(widths=(0.3, 0.2, 0.3, 0.2))
    assert abs(model.switched_conversion(quad, RF)) == pytest.approx(2 / math.pi * math.sin(0.3 * math.pi), rel=2e-3)


def test_x_node_capacitance():
    """Catches the x node's capacitance left out or taken at the if.

    The sources' conductance sums to I / n VT in every state, so the node is
    one pole at the rf: wC = I / n VT keeps 1 / sqrt(2) of the factor.
    """
    capacitance = TAIL / SLOPE / (2 * math.pi * RF)
    conversion = model.switched_conversion(exponential_quad(x_f=capacitance), RF)
    assert abs(conversion) == pytest.approx(model.HARD_QUARTER / math.sqrt(2), rel=1e-3)
    larger = model.switched_conversion(exponential_quad(x_f=3 * capacitance), RF)
    assert abs(larger) == pytest.approx(model.HARD_QUARTER / math.sqrt(10), rel=1e-3)


def test_x_node_conductance():
    """Catches the lna's gds left out of the split: as much again as the sources' conductance takes half."""
    quad = exponential_quad(x_siemens=TAIL / SLOPE)
    assert abs(model.switched_conversion(quad, RF)) == pytest.approx(model.HARD_QUARTER / 2, rel=1e-3)


def test_x_levels_follow_the_high_gate():
    """Catches the tail's split solved the wrong way: the x node sits n VT ln(I / I0) below the high gate."""
    level = model.x_levels(exponential_quad(x_f=1e-12))
    high = 1 + 1.5 * 0.3
    expected = high - SLOPE * math.log(TAIL / 1e-9 / (1 + 3 * math.exp(-2 * 0.3 / SLOPE)))
    assert level == pytest.approx(np.full(model.LO_SAMPLES, expected), abs=1e-5)


def test_x_levels_outside_table():
    with pytest.raises(MeasurementError):
        model.x_levels(exponential_quad(tail=1e-25))


def test_tail_outside_sweep():
    gate, current = exponential_finger()
    with pytest.raises(MeasurementError):
        model.quad_cubic(gate, current, 1e6, lo_gate=0.2)


# noise

def test_noiseless_chain():
    """Catches noise counted from a source that makes none: F = 1."""
    chain = blocks()
    assert model.noise_factor(chain, IDEAL_BOARD, RF) == pytest.approx(1.0, abs=1e-9)


def test_channel_noise_at_match():
    """Catches a factor of 2 or 4 in the channel-noise term: at match F - 1 = S R_s / 4 k T0."""
    drain = 4 * model.BOLTZMANN * model.T0 * 0.01 * 0.7
    chain = blocks(drain_noise=drain)
    assert model.lna_noise_factor(chain, IDEAL_BOARD, RF) - 1 == pytest.approx(0.7, rel=1e-3)


def test_inductor_loss_noise():
    """Catches the inductor's loss left out: a parallel 10 kohm against 100 ohm a side adds 0.01."""
    board = dataclasses.replace(IDEAL_BOARD, inductor_q=10e3 / (2 * math.pi * 403.5e6 * 1.0))
    assert model.lna_noise_factor(blocks(), board, RF) - 1 == pytest.approx(0.01, rel=1e-3)


def test_if_noise_both_sidebands():
    """Catches the port counted in one sideband only: added noise equal to k T0 R0 |CG|^2 twice gives F - 1 = 1."""
    assert model.if_noise_factor(2 * model.BOLTZMANN * model.T0 * 50 * 20.0**2, 20.0) == pytest.approx(1.0)


# third-order term

def test_textbook_intercept():
    """Catches a wrong constant: y = x - x^3 / 3 has its intercept at 2."""
    assert model.intercept(0.75 * (-1 / 3) / 1.0) == pytest.approx(2.0)


def test_driven_cubic_against_harmonic_balance():
    """Catches a wrong loading of a conductance's cubic: it must match a direct solution of the node equation.

    A Norton current drives a node with a real admittance Y and a cubic
    conductance a1 v + a3 v^3. The two-tone node voltage is found by Newton
    at each time step, and the output's im3 sets the intercept.
    """
    node, first, third = 0.01, 0.012, -0.02
    samples = 4096
    time = np.arange(samples) / samples
    tones = (40, 43)
    drive = 2e-4
    norton = drive * (np.cos(2 * math.pi * tones[0] * time) + np.cos(2 * math.pi * tones[1] * time))
    voltage = norton / (node + first)
    for _ in range(30):
        error = node * voltage + first * voltage + third * voltage**3 - norton
        voltage -= error / (node + first + 3 * third * voltage**2)
    output = first * voltage + third * voltage**3
    spectrum = np.abs(np.fft.rfft(output)) * 2 / samples
    fundamental, product = spectrum[tones[0]], spectrum[2 * tones[0] - tones[1]]
    amplitude = drive / (node + first)
    measured = amplitude * math.sqrt(fundamental / product)
    ratio = 0.75 * third / first
    expected = model.intercept(model.driven_cubic(ratio, ratio, first, node))
    assert measured == pytest.approx(expected, rel=0.01)


def test_odd_cubic():
    """Catches the even part leaking into the fit or the coefficients taken in the wrong order."""
    x = np.linspace(-0.3, 0.3, 601)
    y = 3 * x + 0.4 * x**2 - 0.5 * x**3
    first, third = model.odd_cubic(x, y, 0.2)
    assert (first, third) == (pytest.approx(3.0), pytest.approx(-0.5))


def test_stages_add_with_sign():
    """Catches the stages' third-order terms added without their signs: equal and opposite terms cancel."""
    follower = model.stage_cubics(blocks(follower_third=0.01), IDEAL_BOARD, RF)["follower"]
    per_unit = model.stage_cubics(blocks(transfer_third=1.0), IDEAL_BOARD, RF)["core"]
    alone = model.iip3_dbm(blocks(follower_third=0.01), IDEAL_BOARD, RF)
    chain = blocks(transfer_third=-follower / per_unit, follower_third=0.01)
    assert model.iip3_dbm(chain, IDEAL_BOARD, RF) > alone + 40


def test_driven_cubic_limits():
    """Catches the source's share taken the wrong way up: a held pin keeps the transfer term, an open one adds the pin's."""
    transfer, inward, core = -2.0 + 0.5j, 3.0 - 1.0j, 0.01 + 0.002j
    assert model.driven_cubic(transfer, inward, core, 1e9) == pytest.approx(transfer, abs=1e-6)
    assert model.driven_cubic(transfer, inward, core, 0.0) == pytest.approx(transfer - inward)


def test_inward_cubic_round_trip():
    """Catches a drive's source admittance applied on the wrong side: the pin's term comes back from one drive."""
    transfer, inward, core, source = -2.0 + 0.5j, 3.0 - 1.0j, 0.01 + 0.002j, 0.0002 - 0.0005j
    driven = model.driven_cubic(transfer, inward, core, source)
    assert model.inward_cubic(transfer, driven, core, source) == pytest.approx(inward)


def test_compression_of_a_cubic():
    """Catches the compression's sign: a compressive stage at a tenth of its intercept loses 1% of its gain."""
    chain = blocks(follower_third=-1.0)
    term = model.stage_cubics(chain, IDEAL_BOARD, RF)["follower"]
    amplitude = 0.1 / math.sqrt(abs(term))
    power = 10 * math.log10(amplitude**2 / 100 / 1e-3)
    assert model.compression_db(chain, IDEAL_BOARD, RF, power) == pytest.approx(-20 * math.log10(0.99), rel=1e-6)


def test_intermodulation_of_a_mixed_cubic():
    """Catches the low product's conjugate or a tone swapped: both sides of a mixed cubic give 3/4 c3/c1.

    Two tones in sine phase, as the block decks drive them, pass a cubic and
    are multiplied by 2 cos of the lo, so the if holds c1 times each tone.
    """
    first, third, amplitude = 2.0, -300.0, 0.02
    time = np.linspace(0, 2.6e-6, 2**18)
    signal = sum(amplitude * np.sin(2 * math.pi * frequency * time) for frequency in TONES)
    output = (first * signal + third * signal**3) * 2 * np.cos(2 * math.pi * LO_HZ * time)
    data = {"time": time, "p": output / 2, "n": -output / 2}
    sides, linear = intermodulation(data, "p", "n", (amplitude, amplitude))
    for side in sides:
        assert side == pytest.approx(0.75 * third / first, rel=0.01)
    assert abs(linear) == pytest.approx(first * amplitude, rel=1e-3)


def test_third_order_against_a_cubic():
    """Catches IM3 taken against the wrong tone: unequal tones give the same coefficient."""
    first, third = 1.5, -40.0
    tone, other = 0.03, 0.01
    fundamental = first * tone + 0.75 * third * (tone**3 + 2 * tone * other**2)
    product = 0.75 * third * tone**2 * other
    assert model.third_order(fundamental, product, tone, other) == pytest.approx(0.75 * third / first, rel=0.02)
    linear = model.linear_part(fundamental, 0.75 * third / first, tone, other)
    assert linear == pytest.approx(first * tone, rel=1e-6)


# device roles

# enstak_core as Magic would extract a small copy: devices renumbered, inner nets in lower case
SMALL_QUADRATURE_CORE = """\
.subckt enstak_core VDD VSS RFP RFN GP GN LIP LIN LQP LQN YIP YIN YQP YQN
X0 YIN LIN xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X1 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X2 YIN LIP xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X3 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X4 xn GN RFN VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X5 YIP LIN xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X6 xn GN RFN VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X7 YIP LIP xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X8 YQP LQP xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X9 YQN LQN xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X10 YQP LQN xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X11 YQN LQP xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X12 VDD YIP VSS sky130_fd_pr__res_high_po_2p85 l=8.34
X13 VDD YIN VSS sky130_fd_pr__res_high_po_2p85 l=8.34
X14 VDD YQP VSS sky130_fd_pr__res_high_po_2p85 l=8.34
X15 VDD YQN VSS sky130_fd_pr__res_high_po_2p85 l=8.34
Cw0 xp VSS 1.2e-15
Cw1 xn VSS 1.2e-15
.ends
"""


def test_devices_found_by_nets():
    """Catches a finger count or a role taken from the wrong nets of an extracted core.

    The quad role is the i device on yip, lip and xp; the q devices and the
    other tail share its size but not its nets.
    """
    found = devices(SMALL_QUADRATURE_CORE + (ROOT / "netlist" / "if_buffer.spice").read_text())
    assert found["lna"][1] == 2
    assert found["quad"][1] == 1
    assert found["quad"][0].name == "x7"
    assert found["lna"][0].parameters["w"] == "4"
    assert found["follower"][0].cell == "sky130_fd_pr__nfet_01v8_lvt"
    assert found["follower"][0].parameters["l"] == "0.5"
    assert found["sink"][0].name == "xmsp"


def test_devices_of_the_project_cells():
    """Catches roles that no longer match the drawn sizes: 18 lna fingers and 9 quad fingers a device."""
    cells = "".join((ROOT / "netlist" / name).read_text() for name in ("core.spice", "if_buffer.spice"))
    found = devices(cells)
    assert (found["lna"][1], found["quad"][1]) == (18, 9)
    assert found["quad"][0].parameters["w"] == "10"


def test_devices_unequal_fingers():
    cells = SMALL_QUADRATURE_CORE.replace(
        "X3 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25",
        "X3 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=5 l=0.25")
    with pytest.raises(MeasurementError):
        devices(cells + (ROOT / "netlist" / "if_buffer.spice").read_text())


def test_devices_missing_cell():
    with pytest.raises(MeasurementError):
        devices(SMALL_QUADRATURE_CORE)


def test_devices_old_core():
    """Catches a bench that still reads the single quad's nets: the old core has no device on yip and lip."""
    with pytest.raises(MeasurementError):
        devices((CASES / "single_quad_core.spice").read_text() + (ROOT / "netlist" / "if_buffer.spice").read_text())


# finger table

def test_finger_table(tmp_path):
    """Catches the gate and source axes swapped: ngspice sweeps the gate inside the source."""
    path = tmp_path / "quad_finger.txt"
    rows = [f"{gate:.3f} {-(gate + 10 * source):.6e} {source:.3f}" for source in (0.1, 0.2) for gate in (0.0, 0.5, 1.0)]
    path.write_text(" v-sweep i(vquad_d) v(quad_s)\n" + "\n".join(rows) + "\n")
    gates, sources, current = finger_table(path)
    assert gates.tolist() == [0.0, 0.5, 1.0]
    assert sources.tolist() == [0.1, 0.2]
    assert current[1, 2] == pytest.approx(3.0)


def test_finger_table_ragged(tmp_path):
    path = tmp_path / "quad_finger.txt"
    path.write_text(" v-sweep i(vquad_d) v(quad_s)\n0 -1 0.1\n0.5 -2 0.1\n0 -1 0.2\n")
    with pytest.raises(MeasurementError):
        finger_table(path)


def test_filter_input_loads_the_follower():
    """Catches the channel filter's input left off the follower: gm against gm + gds + 1/R."""
    chain = blocks(follower_gm=1e-3, follower_gds=1e-3)
    board = dataclasses.replace(IDEAL_BOARD, filter_input_ohm=1e3)
    assert abs(model.follower_gain(chain, board)) == pytest.approx(1 / 3)
