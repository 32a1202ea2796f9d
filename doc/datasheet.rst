Enstak datasheet
================

Enstak is the receive front end of an implant microcontroller for the MICS
band (402 to 405 MHz), on SKY130 at 1.8 V. A capacitor cross-coupled
common-gate LNA in moderate inversion and a double-balanced switching quad
held below threshold are stacked on one bias current, so the LNA and the
mixer share 0.9 mA in full receive. It converts 403.5 MHz to a 1.5 MHz IF
with a 402 MHz LO and drives a 2 pF next stage through source followers.
MODE selects full receive or a sniff mode that runs every bias current at
4/9 of its full value.

Block diagram
-------------

::

   port 50 ohm -> balun 1:4 -> RFP/RFN --> [LNA M1 M2, Cc1 Cc2] -- XP/XN --> [quad M3..M6] --> [R_L] -- YP/YN --> [C_L, followers] --> IFP/IFN
                             L_in, Q=10          ^ GP/GN                       ^ QP/QN
                             to VSS              |                             |
                                   [replica bias: M1r, M3r, OTA, X target] <-- LOP/LON (AC-coupled on chip)
                                                 ^
   MODE ---------------------------> [reference: beta multiplier, start-up, mode legs] --> follower sinks

The replica bias copies one LNA finger (M1r) and sets the LNA gate bias with
an OTA that holds the replica's drain at the X target (4/9 of a Vgs), so the
stack current tracks 36 times the replica current. A second leg of eight
quad fingers (M3r) sets the LO bias below threshold. The balun, the input
inductors and the 2 pF loads are off chip.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - type
     - description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFP, RFN
     - RF input
     - common-gate sources, each with an off-chip inductor to VSS that
       carries the stack current (222 nH, Q = 10 at 403.5 MHz, 1 ohm DC)
   * - LOP, LON
     - LO input
     - 402 MHz, antiphase, AC-coupled on chip through 3 pF a side
   * - MODE
     - CMOS input
     - 1 for full receive, 0 for sniff
   * - IFP, IFN
     - IF output
     - source followers, each loaded by a 2 pF next stage

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - min
     - typical
     - max
   * - supply VDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - temperature (C)
     - -40
     - 27
     - 85
   * - RF frequency (MHz)
     - 402
     - 403.5
     - 405
   * - LO, sine from 50 ohm a side (V peak a side)
     -
     - 0.2
     -
   * - IF load capacitance, each output (pF)
     -
     - 2
     -
   * - RF source
     - 50 ohm port behind a 1:4 balun (coupled inductors, k = 0.999)
     -
     -

Electrical characteristics
--------------------------

Conversion gain is the differential IF amplitude over the available port
voltage. Typical figures are at tt, 1.8 V and 27 C, and min and max cover the
three corners (tt; ss, 1.62 V, -40 C, passives high; ff, 1.98 V, 85 C,
passives low) and the 32 crossings of process, temperature, supply and
passives listed in the README. The source column says where each figure
comes from:

- extracted: ``signoff run signoff/enstak.toml`` of 2026-12-23 at the three
  corners and the crossing runs of 2026-12-23 (README, section Crossings),
  with the core drawn and extracted and the other cells from their netlists.
  The IIP3 on the transistors comes from the two-tone bench of ``make iip3``
  of 2026-12-23 at the three corners, on the same netlists;
- model: the model bench of ``make iip3`` and ``make sweeps`` of
  2026-12-23 (``results/``), its parameters from block simulations of the
  same netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 18 9 9 9 8 17

   * - parameter
     - conditions
     - min
     - typical
     - max
     - unit
     - source
   * - conversion gain, full
     - -50 dBm, 403.5 MHz
     - 20.93
     - 22.43
     - 23.62
     - dB
     - extracted
   * - conversion gain, sniff
     - -50 dBm, 403.5 MHz
     - 19.09
     - 20.09
     - 20.85
     - dB
     - extracted
   * - S11, full
     - worst of 402, 403.5, 405 MHz
     -
     - -16.0
     - -13.5
     - dB
     - extracted
   * - S11, sniff
     - worst of 402, 403.5, 405 MHz
     -
     - -18.0
     - -14.3
     - dB
     - extracted
   * - LNA noise figure
     - .noise estimate, full, worst of the band
     - 1.87
     - 2.59
     - 3.25
     - dB
     - extracted
   * - chain noise figure, double sideband
     - estimate at 1.5 MHz IF, full
     - 11.6
     - 13.0
     - 14.0
     - dB
     - model (three corners)
   * - gain compression
     - -26 dBm, full
     - 0.031
     - 0.050
     - 0.079
     - dB
     - extracted
   * - IIP3, two tones 403 and 404.5 MHz
     - full
     - -3.1
     - -2.3
     - -1.9
     - dBm
     - model (three corners)
   * - IIP3, two tones 403 and 404.5 MHz
     - full, -40 to -30 dBm a tone
     - -5.3
     - -3.8
     - -2.8
     - dBm
     - extracted, two-tone (three corners)
   * - supply power, full
     - tt
     -
     - 1.95
     -
     - mW
     - extracted
   * - supply power, sniff
     - tt
     -
     - 0.90
     -
     - mW
     - extracted
   * - stack current against 36 replica currents
     - full, sniff
     -
     - 1.22, 0.06
     - 2.53, 1.61
     - %
     - extracted
   * - start-up to 2% of the stack current
     - from the end of a 20 us supply ramp or VDD held, worse mode
     - 1.94
     - 2.81
     - 6.19
     - us
     - extracted
   * - phase margin, OTA and LO-bias buffer loops
     - worst of the four loops
     - 61.7
     - 71.4
     -
     - deg
     - extracted
   * - IF DC offset, untrimmed
     - 20 seeds at tt, mean +- 3 sigma
     - -22.2
     -
     - 16.9
     - mV
     - extracted
   * - LO feedthrough at the IF outputs
     - 20 seeds at tt, mean +- 3 sigma
     - -101.7
     -
     - -65.6
     - dBV
     - extracted
   * - core area
     - enstak_core alone, reported
     -
     - 5241
     -
     - um2
     - layout

The chain's noise figure is an estimate. ngspice has no periodic noise
analysis, so the quad's, the loads' and the followers' noise at the IF is
averaged over .noise runs at eight LO phases, and the LNA's noise figure is
the .noise figure of the LNA with the quad's LO gates at their midpoint. The
chain's figure counts the port's noise in both sidebands, and flicker noise
of the quad and the followers at the 1.5 MHz IF sets most of it (design
review, row M1).

Over supply and temperature
---------------------------

The table gives the model beside the transistors at the tt process, from
``make sweeps`` of 2026-12-23 (``results/conditions.csv``). The
transistors' gain comes from the whole-circuit run of the model bench, their
S11 from the s11 bench and their noise figure from the noise bench (at
1.8 V and 27 C from the signoff run), all with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 15 15

   * - VDD, temperature
     - conversion gain (dB), model, transistors
     - S11 full (dB), model, transistors
     - LNA noise figure (dB), model, transistors
     - chain noise figure, DSB (dB), model
     - IIP3 (dBm), model
   * - 1.8 V, -40 C
     - 22.57, 22.59
     - -15.8, -15.7
     - 2.00, 2.03
     - 12.0
     - -2.1
   * - 1.8 V, 27 C
     - 22.40, 22.43
     - -15.9, -16.0
     - 2.56, 2.59
     - 13.0
     - -2.3
   * - 1.8 V, 85 C
     - 22.25, 22.30
     - -16.2, -16.4
     - 3.01, 3.05
     - 13.7
     - -2.3
   * - 1.62 V, 27 C
     - 22.25, 22.28
     -
     - 2.59, 2.62
     - 13.0
     - -2.7
   * - 1.98 V, 27 C
     - 22.52, 22.56
     -
     - 2.53, 2.57
     - 13.0
     - -1.9

LO generator and I/Q balance
----------------------------

The LO generator squares the 804 MHz input in AC-coupled split-gate
inverters, divides it in a master and a slave latch, and gives four 25 %
pulses through NANDs and buffers, coupled onto the quad gates at about
0.18 V peak about LO_BIAS. The I pulses span the squared input's high time
and the Q pulses its low time, so the input's duty sets the I/Q gain
balance. A duty-correction loop takes the mean of the two I buffers and
of the two Q buffers through 93 kohm taps, integrates their difference
(2.9 pF, input pair 48/1 um, 1.07 mV of offset at 1 sigma over 30
samples of the integrator alone) and sinks a steered share of a 1.2 uA
tail from each squarer side's gates through their 70 kohm feeds. The
actuator's reference is the integrator's own diode node, which gives the
loop a proportional path. While the LO is absent a switched-capacitor
detector on the clocks shorts the taps and holds the integrator at its
balanced output. The loop draws 39 uW from VDDLO at tt (the generator alone with
capacitive gate loads, with and without the loop, 2026-12-23), most of it
in the taps.

The table gives the lo bench at the three corners (extracted core, the
clean-clone CI run of 2026-12-23). The settle time runs from the LO's
arrival, with the loop held, until the 804 MHz duty (averaged over eight
periods) stays within 0.1 % of
its level in the window; the overshoot follows a 15 fC charge step on the
integrator after the window.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
     - unit
   * - settle from the LO's arrival
     - 0.027
     - 0.035
     - 0.022
     - us
   * - overshoot after the charge step
     - 0.0
     - 0.0
     - 0.0
     - %
   * - I/Q gate pulse width error
     - 0.017
     - 0.066
     - 0.002
     - % of period
   * - gate duty less 25 %, worst gate
     - 0.15
     - 0.68
     - 0.49
     - points
   * - quadrature error between pulse centres
     - 0.20
     - 0.34
     - 0.15
     - deg
   * - gate swing a
     - 0.177
     - 0.163
     - 0.176
     - V
   * - generator power, LO running
     - 0.622
     - 0.498
     - 0.772
     - mW
   * - generator power, LO absent
     - 0.126
     - 0.068
     - 0.138
     - mW
   * - integrator held against its balance, LO absent
     - 0.012
     - -0.014
     - 0.014
     - mV
   * - divider transitions, LO absent
     - 0
     - 0
     - 0
     - 
   * - LO periods to lasting quadrature
     - 0.84
     - 0.94
     - 0.79
     - periods

The lo bench was also run at the 32 crossings of process, temperature,
supply and passives (``signoff sim`` with a scratch configuration of these
corners, 2026-12-23, extracted core, with the LO arriving 0.1 us later than
in the bench as it now stands). Every crossing meets every lo row.

.. list-table::
   :header-rows: 1

   * - process
     - temp (C)
     - VDD (V)
     - R and C
     - gate duty error (%)
     - I/Q width error (%)
     - settle (us)
     - overshoot (%)
     - quadrature (deg)
     - swing a (V)
     - generator power (mW)
     - transitions, LO absent
   * - ff
     - 85
     - 1.62
     - high
     - 0.31
     - 0.036
     - 0.035
     - 0.0
     - 0.21
     - 0.174
     - 0.539
     - 0
   * - ff
     - 85
     - 1.62
     - low
     - 0.67
     - 0.025
     - 0.026
     - 0.0
     - 0.19
     - 0.139
     - 0.487
     - 0
   * - ff
     - 85
     - 1.98
     - high
     - 0.28
     - 0.007
     - 0.030
     - 0.0
     - 0.14
     - 0.223
     - 0.844
     - 0
   * - ff
     - 85
     - 1.98
     - low
     - 0.50
     - 0.003
     - 0.021
     - 0.0
     - 0.15
     - 0.176
     - 0.772
     - 0
   * - ff
     - -40
     - 1.62
     - high
     - 0.11
     - 0.014
     - 0.036
     - 0.0
     - 0.19
     - 0.179
     - 0.507
     - 0
   * - ff
     - -40
     - 1.62
     - low
     - 0.32
     - 0.015
     - 0.025
     - 0.0
     - 0.20
     - 0.142
     - 0.456
     - 0
   * - ff
     - -40
     - 1.98
     - high
     - 0.04
     - 0.015
     - 0.030
     - 0.0
     - 0.14
     - 0.228
     - 0.789
     - 0
   * - ff
     - -40
     - 1.98
     - low
     - 0.15
     - 0.011
     - 0.020
     - 0.0
     - 0.15
     - 0.180
     - 0.715
     - 0
   * - fs
     - 85
     - 1.62
     - high
     - 0.24
     - 0.039
     - 0.118
     - 0.0
     - 0.21
     - 0.170
     - 0.539
     - 0
   * - fs
     - 85
     - 1.62
     - low
     - 0.59
     - 0.022
     - 0.027
     - 0.0
     - 0.22
     - 0.136
     - 0.488
     - 0
   * - fs
     - 85
     - 1.98
     - high
     - 0.01
     - 0.005
     - 0.104
     - 0.0
     - 0.17
     - 0.220
     - 0.845
     - 0
   * - fs
     - 85
     - 1.98
     - low
     - 0.28
     - 0.006
     - 0.065
     - 0.0
     - 0.18
     - 0.174
     - 0.770
     - 0
   * - fs
     - -40
     - 1.62
     - high
     - 0.07
     - 0.015
     - 0.035
     - 0.0
     - 0.21
     - 0.175
     - 0.513
     - 0
   * - fs
     - -40
     - 1.62
     - low
     - 0.29
     - 0.028
     - 0.026
     - 0.0
     - 0.22
     - 0.139
     - 0.461
     - 0
   * - fs
     - -40
     - 1.98
     - high
     - 0.26
     - 0.013
     - 0.030
     - 0.0
     - 0.17
     - 0.227
     - 0.797
     - 0
   * - fs
     - -40
     - 1.98
     - low
     - 0.15
     - 0.014
     - 0.021
     - 0.0
     - 0.17
     - 0.178
     - 0.722
     - 0
   * - sf
     - 85
     - 1.62
     - high
     - 0.20
     - 0.058
     - 0.088
     - 0.0
     - 0.24
     - 0.166
     - 0.521
     - 0
   * - sf
     - 85
     - 1.62
     - low
     - 0.57
     - 0.043
     - 0.026
     - 0.0
     - 0.25
     - 0.134
     - 0.471
     - 0
   * - sf
     - 85
     - 1.98
     - high
     - 0.16
     - 0.016
     - 0.079
     - 0.0
     - 0.18
     - 0.218
     - 0.815
     - 0
   * - sf
     - 85
     - 1.98
     - low
     - 0.48
     - 0.018
     - 0.149
     - 0.0
     - 0.19
     - 0.173
     - 0.744
     - 0
   * - sf
     - -40
     - 1.62
     - high
     - 0.50
     - 0.058
     - 0.031
     - 0.0
     - 0.30
     - 0.165
     - 0.493
     - 0
   * - sf
     - -40
     - 1.62
     - low
     - 0.23
     - 0.053
     - 0.023
     - 0.0
     - 0.31
     - 0.134
     - 0.442
     - 0
   * - sf
     - -40
     - 1.98
     - high
     - 0.42
     - 0.011
     - 0.098
     - 0.0
     - 0.20
     - 0.223
     - 0.768
     - 0
   * - sf
     - -40
     - 1.98
     - low
     - 0.26
     - 0.011
     - 0.073
     - 0.0
     - 0.21
     - 0.177
     - 0.695
     - 0
   * - ss
     - 85
     - 1.62
     - high
     - 0.01
     - 0.069
     - 0.094
     - 0.0
     - 0.31
     - 0.161
     - 0.524
     - 0
   * - ss
     - 85
     - 1.62
     - low
     - 0.49
     - 0.035
     - 0.026
     - 0.0
     - 0.27
     - 0.131
     - 0.474
     - 0
   * - ss
     - 85
     - 1.98
     - high
     - 0.40
     - 0.034
     - 0.205
     - 1.3
     - 0.26
     - 0.214
     - 0.822
     - 0
   * - ss
     - 85
     - 1.98
     - low
     - 0.10
     - 0.030
     - 0.103
     - 0.0
     - 0.24
     - 0.170
     - 0.749
     - 0
   * - ss
     - -40
     - 1.62
     - high
     - 0.71
     - 0.071
     - 0.033
     - 0.0
     - 0.35
     - 0.163
     - 0.498
     - 0
   * - ss
     - -40
     - 1.62
     - low
     - 0.42
     - 0.061
     - 0.027
     - 0.0
     - 0.33
     - 0.132
     - 0.448
     - 0
   * - ss
     - -40
     - 1.98
     - high
     - 1.03
     - 0.019
     - 0.078
     - 0.0
     - 0.26
     - 0.222
     - 0.779
     - 0
   * - ss
     - -40
     - 1.98
     - low
     - 0.84
     - 0.008
     - 0.077
     - 0.0
     - 0.25
     - 0.175
     - 0.706
     - 0

I/Q balance over 20 mismatch seeds, extracted core: tt from the clean-clone
CI run of 2026-12-23, slow and fast from ``make mismatch-corners`` of the
same day (``results/mismatch_corners.csv``), whose run still had a 0.94 pF
integrator and 40 ps steps. The gain row ``iq_gain_mismatch`` (0.25 dB)
stays open: in the failing seeds the buffer taps are balanced, and the I/Q
share of the quad's DC current, which the taps do not see, sets the rest.

.. list-table::
   :header-rows: 1

   * - corner
     - worst I/Q gain error (dB)
     - worst I/Q phase error (deg)
     - seeds over 0.25 dB
     - image rejection from the worst gain and phase together, front end alone (dB)
     - source
   * - tt
     - 0.320 (sample 6)
     - 0.435 (sample 6)
     - 1 of 20
     - 34.5
     - clean-clone CI run
   * - slow
     - 0.559 (sample 6)
     - 0.529 (sample 6)
     - 10 of 20
     - 29.8
     - ``make mismatch-corners``
   * - fast
     - 0.162 (sample 6)
     - 0.453 (sample 6)
     - 0 of 20
     - 39.9
     - ``make mismatch-corners``

Typical curves
--------------

Each curve below is drawn by ``doc/plots.py`` from ``results/``, with the
model as a line and transistor runs as points. The conditions are tt, full
mode, unless a curve says otherwise.

.. figure:: band.png

   Conversion gain and S11 across the band, with the IF held at 1.5 MHz
   (``make sweeps``).

.. figure:: noise_temperature.png

   LNA noise figure (.noise estimate) and the chain's double-sideband
   estimate over temperature at 1.8 V (``make sweeps``).

.. figure:: compression.png

   Gain compression against the available power of one tone
   (``make sweeps``). The dotted line marks the -26 dBm of the compression
   row. The model keeps the third-order term alone and reads 0.036 dB there
   against 0.050 dB on the transistors, and above -20 dBm the higher orders
   that it leaves out take over.

.. figure:: mode_change.png

   IF amplitude of a -50 dBm tone, in windows of one IF period, through a
   2 us supply ramp from 0 V in full receive, sniff from 8.67 us and full
   receive again from 11.67 us (``make sweeps``, the chain bench at tt).

.. figure:: core_layout.png

   The drawn core, 5241 um2 (``make layout-png``).

Model
-----

``enstak/model.py`` follows the signal from the port to the IF outputs, and
``python3 -m enstak.blocks`` (the model bench) fills its parameters from
block simulations at each corner and runs the whole circuit beside it.

The balun is a pair of coupled inductors with mutual inductance
M = k sqrt(L1 L2). Each RF pin sees the core's admittance, the pad and the
input inductor to ground, and the two pins in series load the secondary, so
the port sees Z = jwL1 + (wM)^2 / (jwL2 + 2 / Y_pin) and S11 = (Z - 50) / (Z + 50).
The core's conductance is G = gm (1 + A) + gmb + gds, with gm, gmb and gds of
the LNA fingers at their operating point and A the gate swing over the
opposite source swing. Its susceptance is taken from an AC run of the core.

The conversion gain is::

   CG = |V_pins / V_avail| G c_q |Z_L(f_IF)| A_f

where V_pins is the differential pin voltage that the input network gives,
c_q the quad's conversion factor (2/pi for hard switching), Z_L the load
resistor against the IF capacitor and A_f = gm / (gm + gds + gds_sink + jwC_next)
the follower. The product G c_q is the core's transconductance from pin
voltage to IF current, measured on a two-tone transient of the core driven
with RF current through its pads and input inductors. The quasi-static
switching law of a quad finger leaves out the X nodes' capacitance and reads
0.9 dB high (design review, row M2), so it is printed beside the measured
factor and not used.

The noise factor is 1 + F_L + F_M1 + F_IF. The inductor's loss, the LNA's
channel noise S_id and the IF side give::

   F_L  = (T / T0) Re(Y_L) / Re(Y_source)
   F_M1 = S_id |Y_node|^2 / (G^2 4 k T0 Re(Y_source))
   F_IF = S_IF / (2 k T0 R0 CG^2)

where Y_node is every linear admittance at the pin, and F_IF counts the
port's noise in both sidebands.

Each stage y = c1 x + c3 x^3 keeps 1 + k X^2 of its gain, with k = (3/4)(c3/c1).
The core is run with two tones twice. With its pins held by voltage
sources, the IF holds k_t against a clean pin voltage. Driven with RF
current through its pads and inductors (admittance Y_a a pin), the IF holds
k_t - k_i Y_core / (Y_a + Y_core), where k_i is the third-order term of the
current that the pin draws, which the pin's own source admittance turns
into pin voltage. With the port's admittance added, Y_s = Y_a + Y_port, the
core's term is k_t - k_i Y_core / (Y_s + Y_core). The follower's term comes
from a DC sweep. Both terms are referred to the available port voltage and
added with their signs, and IIP3 lies where their sum reaches 1.

.. list-table:: Model figures at the three corners (``make iip3``, 2026-12-23)
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - conversion gain, model (dB)
     - 22.40
     - 23.21
     - 21.27
   * - conversion gain, whole circuit (dB)
     - 22.43
     - 23.21
     - 21.34
   * - model error (dB), row model_agreement, at most 1
     - 0.036
     - 0.002
     - 0.067
   * - S11, worst of the band, model (dB)
     - -15.9
     - -19.8
     - -13.3
   * - LNA noise figure, model (dB)
     - 2.56
     - 2.15
     - 2.79
   * - boost A
     - 0.857
     - 0.870
     - 0.840
   * - G from the operating point, from the AC run (mS)
     - 13.56, 13.21
     - 12.04, 11.78
     - 15.25, 14.79
   * - quad factor over 2/pi, measured and quasi-static
     - 0.866, 0.960
     - 0.903, 0.973
     - 0.829, 0.945
   * - LO swing at the quad gates, differential (V peak)
     - 0.370
     - 0.373
     - 0.366
   * - load resistor (ohm)
     - 1093
     - 1209
     - 965
   * - IIP3 of the core as the board drives it, of the follower (dBm)
     - -2.2, 15.4
     - -3.0, 14.6
     - -1.8, 14.9
   * - IIP3 of the chain (dBm), row iip3_model, at least -12
     - -2.3
     - -3.1
     - -1.9
   * - IIP3 on the transistors (dBm)
     - -3.8
     - -5.3
     - -2.8

Note that the gain agreement checks the input network, the boost, the load
and the follower, because the core's transconductance is measured on the
core. The model's IIP3 lies 1.5, 2.2 and 0.9 dB above the transistors' at
tt, slow and fast, whose IM3 grows at 3.0 dB per dB from -40 to -30 dBm a
tone (``results/iip3.csv``). The model holds the source's admittance at the
tones only, and the source's impedance at twice the RF frequency also
moves the product (design notes, section Model).
