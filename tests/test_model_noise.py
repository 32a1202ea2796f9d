import math

import numpy as np
import pytest

from enstak import MeasurementError, model
from enstak.blocks import TONE_START, TONE_WINDOW, if_noise_parts, lo_states, noise_states, write_states
from enstak.noise import parse_netlist

LO = 402e6
GAIN = 1500.0
FLICKER = 4e-22
WHITE = 1e-23


# switch weighting

def test_reversing_switch_has_no_flicker():
    """Catches flicker weighted by the mean squared gain: +g and -g over two equal phases cancel at the if."""
    flicker, white = model.switch_noise([0.5, 0.5], [GAIN, -GAIN], [FLICKER, FLICKER], [WHITE, WHITE])
    assert flicker == pytest.approx(0.0, abs=1e-12 * GAIN**2 * FLICKER)
    assert white == pytest.approx(GAIN**2 * WHITE, rel=1e-12)


def test_unequal_phases():
    """Catches weights taken as equal or a swapped sign: 0.3 at +g and 0.7 at -g leave (0.4 g)^2 of flicker."""
    flicker, white = model.switch_noise([0.3, 0.7], [GAIN, -GAIN], [FLICKER, FLICKER], [WHITE, WHITE])
    assert flicker == pytest.approx(0.16 * GAIN**2 * FLICKER, rel=1e-9)
    assert white == pytest.approx(GAIN**2 * WHITE, rel=1e-9)


def test_switch_on_in_one_state():
    """Catches a factor of 2 either way: a device on for a quarter period puts (g/4)^2 of flicker and g^2/4 of white."""
    weights = [0.25, 0.25, 0.25, 0.25]
    gains = [GAIN, -3 * GAIN, -3 * GAIN, GAIN]
    flicker, white = model.switch_noise(weights, gains, [FLICKER, 0, 0, 0], [WHITE, 0, 0, 0])
    assert flicker == pytest.approx(GAIN**2 * FLICKER / 16, rel=1e-9)
    assert white == pytest.approx(GAIN**2 * WHITE / 4, rel=1e-9)


def test_steady_device():
    """Catches a weighting that changes a device whose gain never moves: both parts keep g^2 S."""
    flicker, white = model.switch_noise([0.2, 0.3, 0.5], [GAIN] * 3, [FLICKER] * 3, [WHITE] * 3)
    assert flicker == pytest.approx(GAIN**2 * FLICKER, rel=1e-9)
    assert white == pytest.approx(GAIN**2 * WHITE, rel=1e-9)


def test_gain_phase():
    """Catches complex gains reduced to their magnitude: gains in quadrature add in power, not in amplitude."""
    flicker, _ = model.switch_noise([0.5, 0.5], [GAIN, 1j * GAIN], [FLICKER, FLICKER], [WHITE, WHITE])
    assert flicker == pytest.approx(0.5 * GAIN**2 * FLICKER, rel=1e-9)


def test_overcount_of_a_square_pair():
    """Catches the mean squared gain used for flicker: a device on half the period is over-counted twofold."""
    weights, gains = [0.5, 0.5], [GAIN, GAIN]
    flicker, _ = model.switch_noise(weights, gains, [FLICKER, 0], [0, 0])
    _, naive = model.switch_noise(weights, gains, [0, 0], [FLICKER, 0])
    assert naive / flicker == pytest.approx(2.0, rel=1e-9)


# a tail handed from lip to lqp to lin to lqn, plateaus of 0.2 and handovers of 0.05 with the two devices equal;
# the lip device's test current reaches the output through R (1 - (g_lip - g_lin) / sum g)
HANDOVER_WEIGHTS = [0.2] * 4 + [0.05] * 4
HANDOVER_GAINS = [0.01, 1.0, 2.0, 1.0, 0.5, 1.5, 1.5, 0.5]
HANDOVER_FLICKER = [1.0, 0, 0, 0, 0.25, 0, 0, 0.25]
HANDOVER_WHITE = [1.0, 0, 0, 0, 0.5, 0, 0, 0.5]


def test_shared_tail_at_the_edges():
    """Catches an edge's sign, weight or share lost: half the current gives S/4 of flicker and S/2 of white.

    Flicker is (0.2 x 0.01 + 2 x 0.05 x 0.5 x 0.5)^2 = 0.027^2 of g^2 S and
    white 0.2 x 0.01^2 + 2 x 0.05 x 0.5^2 x 0.5 = 0.01252 of g^2 S.
    """
    flicker, white = model.switch_noise(HANDOVER_WEIGHTS, [GAIN * gain for gain in HANDOVER_GAINS],
                                        [FLICKER * share for share in HANDOVER_FLICKER],
                                        [WHITE * share for share in HANDOVER_WHITE])
    assert flicker == pytest.approx(0.027**2 * GAIN**2 * FLICKER, rel=1e-9)
    assert white == pytest.approx(0.01252 * GAIN**2 * WHITE, rel=1e-9)


@pytest.mark.parametrize("weights, gains, flicker, white", [
    ([0.5, 0.4], [GAIN, -GAIN], [FLICKER] * 2, [WHITE] * 2),
    ([0.5, 0.5, 0.0], [GAIN, -GAIN], [FLICKER] * 2, [WHITE] * 2),
    ([], [], [], []),
    ([1.2, -0.2], [GAIN, -GAIN], [FLICKER] * 2, [WHITE] * 2),
    ([0.5, 0.5], [GAIN, math.nan], [FLICKER] * 2, [WHITE] * 2),
    ([0.5, 0.5], [GAIN, -GAIN], [FLICKER, -FLICKER], [WHITE] * 2),
    ([0.5, 0.5], [GAIN, -GAIN], [FLICKER] * 2, ["1e-23", "1e-23"]),
    ([0.5, 0.5], [GAIN, -GAIN], [FLICKER] * 2, None),
])
def test_garbled_states(weights, gains, flicker, white):
    with pytest.raises(MeasurementError):
        model.switch_noise(weights, gains, flicker, white)


# noise factors

def test_single_sideband_of_a_noiseless_chain():
    """Catches the image band's port noise counted as signal: a noiseless i channel reads 3.01 dB single sideband."""
    chain = model.Blocks(
        kelvin=model.T0, rf_hz=np.array([402e6, 405e6]), core_admittance=np.array([0.01 + 0j, 0.01 + 0j]),
        boost=1.0, gm=0.005, gmb=0.0, gds=0.0, drain_noise=0.0, core_transfer=0.01 / math.pi,
        load_ohm=2200.0, load_f=0.0, follower_gm=1.0, follower_gds=0.0, sink_gds=0.0, if_noise=0.0,
        transfer_third=0j, input_third=0j, follower_third=0.0)
    board = model.Board()
    assert model.noise_factor(chain, board, 403.5e6) > 1
    ratio = model.noise_factor_ssb(chain, board, 403.5e6) / model.noise_factor(chain, board, 403.5e6)
    assert ratio == pytest.approx(2.0)


# square switching law

def exponential_finger(slope=0.035, scale=1e-15):
    gate = np.linspace(0.0, 1.5, 3001)
    return gate, scale * np.exp(gate / slope)


def quarter_levels(swing, bias=1.0):
    """Gate levels of an ac-coupled 25 % lo in each state: the high gate at bias + 1.5 a, the others at bias - 0.5 a."""
    return {gate: [bias + 1.5 * swing if high == gate else bias - 0.5 * swing for high in model.LO_STATES]
            for gate in ("lip", "lin", "lqp", "lqn")}


def test_quarter_switching():
    """Catches the 50 % law kept: a hard 25 % lo converts at (2/pi) sin(pi/4) on each channel."""
    gate, current = exponential_finger()
    conversion = model.square_conversion(gate, current, 20e-6, quarter_levels(0.3), [0.25] * 4)
    assert conversion == pytest.approx(2 / math.pi * math.sin(math.pi / 4), rel=1e-3)


def test_half_switching():
    """Catches a law fixed to one lo: a 50 % lo with the i and q devices sharing each tail still gives 1/pi."""
    gate, current = exponential_finger()
    high, low = 1.3, 0.7
    levels = {"lip": [high, high, low, low], "lin": [low, low, high, high],
              "lqp": [low, high, high, low], "lqn": [high, low, low, high]}
    conversion = model.square_conversion(gate, current, 20e-6, levels, [0.25] * 4)
    assert conversion == pytest.approx(1 / math.pi, rel=1e-3)


def test_quarter_switching_soft():
    """Catches an off device's share ignored: at 2a = n VT ln 3 the on device takes 3/6 and each off device 1/6."""
    slope = 0.035
    gate, current = exponential_finger(slope)
    swing = slope * math.log(3) / 2
    conversion = model.square_conversion(gate, current, 20e-6, quarter_levels(swing), [0.25] * 4)
    assert conversion == pytest.approx((3 - 1) / 6 * 2 / math.pi * math.sin(math.pi / 4), rel=2e-3)


def test_quarter_switching_unequal_states():
    """Catches durations ignored: i states of 0.3 and q states of 0.2 give (2/pi) sin(0.3 pi)."""
    gate, current = exponential_finger()
    conversion = model.square_conversion(gate, current, 20e-6, quarter_levels(0.3), [0.3, 0.2, 0.3, 0.2])
    assert conversion == pytest.approx(2 / math.pi * math.sin(0.3 * math.pi), rel=1e-3)


@pytest.mark.parametrize("weights", [[0.25] * 3, [0.5, 0.5, 0.25, -0.25], [0.3] * 4])
def test_quarter_switching_garbled_weights(weights):
    gate, current = exponential_finger()
    with pytest.raises(MeasurementError):
        model.square_conversion(gate, current, 20e-6, quarter_levels(0.3), weights)


def test_quarter_switching_tail_outside_sweep():
    gate, current = exponential_finger()
    with pytest.raises(MeasurementError):
        model.square_conversion(gate, current, 1e6, quarter_levels(0.3), [0.25] * 4)


# lo states from gate waveforms

def pulse(time, start, width, swing=0.18, bias=1.0, edge=20e-12):
    """An ac-coupled pulse train: high for width of a period from start, peak to peak 2 swing, mean bias."""
    phase = ((time - start) * LO) % 1
    rise = np.clip(phase * 1 / (LO * edge) + 0.5, 0, 1)
    fall = np.clip((width - phase) / (LO * edge) + 0.5, 0, 1)
    high = np.minimum(rise, fall) + np.clip((phase - 1) / (LO * edge) + 0.5, 0, 1)
    return bias - 2 * swing * width + 2 * swing * high


def gate_record(widths=(0.25, 0.25, 0.25, 0.25), q_delay=0.25, swing=0.18):
    """Gates lip, lqp, lin, lqn high in turn; q_delay sets where lqp begins, in periods after lip."""
    time = np.arange(0, TONE_START + 2.1e-6, 5e-12)
    ip, qp, in_, qn = widths
    starts = {"lip": 0.0, "lqp": q_delay, "lin": 0.5, "lqn": q_delay + 0.5}
    spans = {"lip": ip, "lqp": qp, "lin": in_, "lqn": qn}
    return {"time": time, **{f"v(xdut.{gate})": pulse(time, starts[gate] / LO, spans[gate], swing)
                             for gate in starts}}


def test_lo_states_of_a_quarter_lo():
    """Catches states taken in the wrong order, the old sign rule, or a swing read as peak to peak."""
    weights, levels, swing = lo_states(gate_record())
    assert weights == pytest.approx([0.25] * 4, abs=2e-3)
    assert swing == pytest.approx(0.18, rel=1e-3)
    high, low = 1.0 + 1.5 * 0.18, 1.0 - 0.5 * 0.18
    assert levels["lip"] == pytest.approx([high, low, low, low], abs=1e-6)
    assert levels["lqp"] == pytest.approx([low, high, low, low], abs=1e-6)
    assert levels["lin"] == pytest.approx([low, low, high, low], abs=1e-6)
    assert levels["lqn"] == pytest.approx([low, low, low, high], abs=1e-6)


def test_lo_states_with_a_late_q():
    """Catches weights that ignore the quadrature error: q 0.05 of a period late lengthens the i states."""
    weights, _, _ = lo_states(gate_record(widths=(0.30, 0.20, 0.30, 0.20), q_delay=0.30))
    assert weights == pytest.approx([0.30, 0.20, 0.30, 0.20], abs=2e-3)


def test_lo_states_with_overlap():
    """Catches an overlap given to one gate: 1 % of a period of overlap at each edge splits at the crossing."""
    weights, levels, _ = lo_states(gate_record(widths=(0.26, 0.26, 0.26, 0.26), q_delay=0.245))
    assert weights == pytest.approx([0.25] * 4, abs=2e-3)
    assert levels["lip"][0] == pytest.approx(1.0 + 2 * 0.18 * 0.74, abs=1e-6)


def test_lo_states_with_q_leading():
    with pytest.raises(MeasurementError):
        lo_states(gate_record(q_delay=-0.25))


def test_lo_states_of_a_half_lo():
    """Catches a 50 % lo taken for a 25 % one: two gates are high at every instant."""
    with pytest.raises(MeasurementError):
        lo_states(gate_record(widths=(0.5, 0.5, 0.5, 0.5)))


def test_lo_states_stopped_gate():
    record = gate_record()
    record["v(xdut.lqn)"] = np.full(record["time"].size, 1.0)
    with pytest.raises(MeasurementError):
        lo_states(record)


def test_lo_states_not_finite():
    record = gate_record()
    record["v(xdut.lin)"][record["time"].size // 2] = math.nan
    with pytest.raises(MeasurementError):
        lo_states(record)


def test_lo_states_short_record():
    record = gate_record()
    inside = record["time"] < TONE_START + 1e-6
    with pytest.raises(MeasurementError):
        lo_states({name: values[inside] for name, values in record.items()})


# noise states through the lo edges

def ramp_record(edge=100e-12, swing=0.18):
    """A 25 % lo whose gates ramp linearly over edge, each handover centred on a quarter of the period."""
    time = np.arange(0, TONE_START + 2.1e-6, 5e-12)
    starts = {"lip": 0.0, "lqp": 0.25, "lin": 0.5, "lqn": 0.75}
    return {"time": time, **{f"v(xdut.{gate})": pulse(time, start / LO, 0.25, swing, edge=edge)
                             for gate, start in starts.items()}}


def test_noise_states_of_linear_edges():
    """Catches edges cut at the wrong tolerance, weights that do not add to one or instants out of order.

    A linear ramp of 100 ps lies more than 5 % of its step from both
    plateaus for 90 ps, so each handover weighs 90 ps of the period and is
    cut into four parts whose middles sit 5 %, then 11.25 % apart along it.
    """
    weights, levels = noise_states(ramp_record(), instants=4, tolerance=0.05)
    edge = 0.9 * 100e-12 * LO
    assert weights.size == 4 + 4 * 4
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert weights[:4] == pytest.approx([0.25 - edge] * 4, abs=2e-3)
    assert weights[4:] == pytest.approx([edge / 4] * 16, abs=5e-4)

    low, step = 1.0 - 0.5 * 0.18, 2 * 0.18
    assert levels["lip"][:4] == pytest.approx([low + step, low, low, low], abs=1e-3)
    falling = [low + step * (1 - 0.05 - 0.9 * (part + 0.5) / 4) for part in range(4)]
    rising = [low + step * (0.05 + 0.9 * (part + 0.5) / 4) for part in range(4)]
    assert levels["lip"][4:8] == pytest.approx(falling, abs=4e-3)
    assert levels["lqp"][4:8] == pytest.approx(rising, abs=4e-3)
    assert levels["lin"][4:8] == pytest.approx([low] * 4, abs=1e-3)
    assert levels["lqn"][16:20] == pytest.approx(falling, abs=4e-3)
    assert levels["lip"][16:20] == pytest.approx(rising, abs=4e-3)


def test_noise_states_tolerance_widens_edges():
    """Catches a tolerance read the wrong way round: 2.5 % of the step leaves 95 ps of each 100 ps ramp."""
    narrow, _ = noise_states(ramp_record(), instants=2, tolerance=0.05)
    wide, _ = noise_states(ramp_record(), instants=2, tolerance=0.025)
    assert wide[4:].sum() - narrow[4:].sum() == pytest.approx(4 * 0.05 * 100e-12 * LO, abs=2e-3)


@pytest.mark.parametrize("instants, tolerance", [(0, 0.05), (2.5, 0.05), (4, 0.0), (4, 0.5), (4, -0.1)])
def test_noise_states_garbled_settings(instants, tolerance):
    with pytest.raises(MeasurementError):
        noise_states(ramp_record(), instants=instants, tolerance=tolerance)


def test_noise_states_with_q_leading():
    with pytest.raises(MeasurementError):
        noise_states(gate_record(q_delay=-0.25))


def test_noise_states_edges_without_plateau():
    """An edge of 700 ps is longer than the 622 ps state, so no plateau is left."""
    with pytest.raises(MeasurementError):
        noise_states(ramp_record(edge=700e-12))


def test_noise_states_stopped_gate():
    record = ramp_record()
    record["v(xdut.lqp)"] = np.full(record["time"].size, 1.0)
    with pytest.raises(MeasurementError):
        noise_states(record)


def test_noise_states_not_finite():
    record = ramp_record()
    record["v(xdut.lip)"][record["time"].size // 3] = math.inf
    with pytest.raises(MeasurementError):
        noise_states(record)


def test_noise_states_short_record():
    record = ramp_record()
    inside = record["time"] < TONE_START + 0.75 * TONE_WINDOW
    with pytest.raises(MeasurementError):
        noise_states({name: values[inside] for name, values in record.items()})


def test_noise_states_partial_period():
    with pytest.raises(MeasurementError):
        noise_states(ramp_record(), window=1.5e-6 + 0.5 / LO)


def test_write_states(tmp_path):
    levels = {"lip": [1.25, 0.9], "lin": [0.88, 0.89], "lqp": [0.87, 1.1], "lqn": [0.86, 0.85]}
    write_states(tmp_path / "states.spice", levels)
    lines = (tmp_path / "states.spice").read_text().splitlines()
    assert lines[0] == ".csparam states=2"
    assert ".csparam lip_1=0.9" in lines and ".csparam lqp_1=1.1" in lines
    assert len(lines) == 1 + 4 * 2


@pytest.mark.parametrize("levels", [
    {"lip": [1.25, 0.9], "lin": [0.88], "lqp": [0.87, 1.1], "lqn": [0.86, 0.85]},
    {"lip": [1.25], "lin": [0.88], "lqp": [0.87]},
    {"lip": [], "lin": [], "lqp": [], "lqn": []},
])
def test_write_states_garbled(tmp_path, levels):
    with pytest.raises(MeasurementError):
        write_states(tmp_path / "states.spice", levels)


# weighting the tables of the quad_noise deck

NOISE_DECK = """\
.subckt enstak_core VDD VSS RFP RFN GP GN LIP LIN LQP LQN YIP YIN YQP YQN
xm1 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
xm3 YIP LIP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
xr1 VDD YIP VSS sky130_fd_pr__res_high_po w=2.85 l=8.34
.ends
.subckt enstak_if_buffer VDD VSS ISF YP YN IFP IFN
xmfp VDD YP IFP IFP sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5
xmsp IFP ISF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4
.ends
xcore vdd 0 rfp rfn gp gn lip lin lqp lqn yip yin yqp yqn enstak_core
xbufi vdd 0 isf yip yin ifip ifin enstak_if_buffer
itest_yip_xp yip xcore.xp dc 0 ac 0
"""


def write_state(folder, state, quad_flicker, quad_white, gain, load=1e-9, follower=2e-9, sink=3e-9):
    device = "onoise.m.xcore.xm3.msky130_fd_pr__nfet_01v8"
    quad = math.hypot(quad_flicker, quad_white)
    entries = {device: quad, f"{device}.1overf": quad_flicker, f"{device}.id": quad_white,
               "onoise.r.xcore.xr1.r0": load, "onoise.m.xbufi.xmfp.msky130_fd_pr__nfet_01v8_lvt": follower,
               "onoise.m.xbufi.xmsp.msky130_fd_pr__nfet_01v8": sink, "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8": 5e-9}
    spectrum = math.sqrt(sum(value**2 for name, value in entries.items() if not name.endswith((".1overf", ".id"))))
    lines = [f"{name} = {value:.10e}" for name, value in {"onoise_spectrum": spectrum, **entries}.items()]
    (folder / f"quad_noise_{state}.txt").write_text("\n".join(lines) + "\n")
    (folder / f"quad_gain_{state}_itest_yip_xp.txt").write_text(
        f"gain_real = {gain.real:.10e}\ngain_imag = {gain.imag:.10e}\n")


def test_if_noise_parts(tmp_path):
    """Catches a quad device weighted as a stationary source, a block put in the wrong group or the lna counted."""
    write_state(tmp_path, 0, 3e-9, 1e-9, -GAIN + 0j)
    write_state(tmp_path, 1, 3e-9, 1e-9, GAIN + 0j)
    parts = if_noise_parts(tmp_path, parse_netlist(NOISE_DECK), [0.5, 0.5])
    assert parts["quad_flicker"] == pytest.approx(0.0, abs=1e-30)
    assert parts["quad_white"] == pytest.approx(1e-18, rel=1e-6)
    assert parts["loads"] == pytest.approx(1e-18, rel=1e-6)
    assert parts["followers"] == pytest.approx(4e-18, rel=1e-6)
    assert parts["sinks"] == pytest.approx(9e-18, rel=1e-6)


def test_if_noise_parts_missing_flicker(tmp_path):
    for state in range(2):
        write_state(tmp_path, state, 3e-9, 1e-9, GAIN + 0j)
        path = tmp_path / f"quad_noise_{state}.txt"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if ".1overf" not in line))
    with pytest.raises(MeasurementError):
        if_noise_parts(tmp_path, parse_netlist(NOISE_DECK), [0.5, 0.5])


def test_if_noise_parts_missing_gain(tmp_path):
    for state in range(2):
        write_state(tmp_path, state, 3e-9, 1e-9, GAIN + 0j)
    (tmp_path / "quad_gain_1_itest_yip_xp.txt").unlink()
    with pytest.raises(MeasurementError):
        if_noise_parts(tmp_path, parse_netlist(NOISE_DECK), [0.5, 0.5])


def test_if_noise_parts_quarter_lo(tmp_path):
    """Catches the states' weights or signs lost over four states: a device on in one state of four.

    The on device's own noise reaches the output through a small gain, and
    the off states carry a large gain but no noise, so flicker is (v/4)^2 and
    white w^2/4 of that state's output entries.
    """
    write_state(tmp_path, 0, 3e-9, 1e-9, 0.02 * GAIN + 0j, load=1e-9)
    for state, gain in ((1, -GAIN), (2, -2 * GAIN), (3, -GAIN)):
        write_state(tmp_path, state, 0.0, 0.0, gain + 0j, load=2e-9)
    parts = if_noise_parts(tmp_path, parse_netlist(NOISE_DECK), [0.25] * 4)
    assert parts["quad_flicker"] == pytest.approx((3e-9 / 4) ** 2, rel=1e-6)
    assert parts["quad_white"] == pytest.approx(1e-18 / 4, rel=1e-6)
    assert parts["loads"] == pytest.approx((1 + 3 * 4) / 4 * 1e-18, rel=1e-6)


def test_if_noise_parts_handover(tmp_path):
    """Catches the edge states dropped or weighted as plateaus: the shared tail of test_shared_tail_at_the_edges.

    The tables hold output densities, so each state's entry is |G| times the
    device's current noise, which the weighting takes back out.
    """
    flicker_current, white_current = 2e-12, 1e-12
    for state, (gain, flicker, white) in enumerate(zip(HANDOVER_GAINS, HANDOVER_FLICKER, HANDOVER_WHITE)):
        write_state(tmp_path, state, GAIN * gain * flicker_current * math.sqrt(flicker),
                    GAIN * gain * white_current * math.sqrt(white), GAIN * gain + 0j)
    parts = if_noise_parts(tmp_path, parse_netlist(NOISE_DECK), HANDOVER_WEIGHTS)
    assert parts["quad_flicker"] == pytest.approx((0.027 * GAIN * flicker_current) ** 2, rel=1e-6)
    assert parts["quad_white"] == pytest.approx(0.01252 * (GAIN * white_current) ** 2, rel=1e-6)
    assert parts["loads"] == pytest.approx(1e-18, rel=1e-6)
