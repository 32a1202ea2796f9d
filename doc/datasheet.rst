Enstak datasheet
================

Enstak is the quadrature receive front end of an implant microcontroller
for the MICS band (402 to 405 MHz), on SKY130 at 1.8 V. A capacitor
cross-coupled common-gate LNA in moderate inversion carries one bias
current, which flows on through an I quad and a Q quad held below
threshold and into four 2.2 kohm IF loads, so the LNA and both mixers share
0.9 mA in full receive. An on-die LO generator squares an 804 MHz LO,
divides it by two and gives four 25 % phases, so exactly one quad device of
each LNA tail conducts at a time, and a duty-correction loop holds the I
and Q pulse widths equal. The receiver converts 403.5 MHz to a 1.5 MHz IF
on I and Q and drives a 2 pF next stage on each output through
low-flicker source followers. A complex channel filter, trimmed by a
5-bit code, follows them in the receiver (``enstak_receiver``): it passes
the 300 kHz channel at +1.5 MHz and rejects the image's sense. MODE selects
full receive or a sniff mode that runs the stack at 3/9 of its full current
with only the I channel biased and the filter off.

Block diagram
-------------

::

   port 50 ohm -> balun 1:4 -> RFP/RFN -> [LNA M1 M2, Cc] -XP/XN-+-> [I quad M3..M6] -> [R_L I] -> [followers I] -> IFIP/IFIN
                             L_in, Q=10   ^ GP/GN               +-> [Q quad M7..M10] -> [R_L Q] -> [followers Q] -> IFQP/IFQN
                             to VSS       |                          ^ LIP LIN LQP LQN
      [replica bias: M1r, M3r, OTA, X target, swing replica] -LO_BIAS-> [LO generator: squarer, divide-by-two, 25 % buffers] <- LO2P/LO2N, VDDLO
                                                                         [duty loop: taps, integrator, LO detector, actuator]
      MODE -> [reference: beta multiplier, start-up, mode legs] -> follower sinks ISF, ISFQ
      IFIP/IFIN, IFQP/IFQN -> [channel filter: complex leapfrog at +1.5 MHz, six OTAs, TRIM[4:0]] -> OUTIP/OUTIN, OUTQP/OUTQN

The replica bias copies one LNA finger (M1r) and sets the LNA gate bias with
an OTA that holds the replica's drain at the X target (5/9 of a Vgs), so the
stack current tracks 36 times the replica current. A one-finger quad leg
(M3r) and a swing replica set LO_BIAS, the level about which the coupled
square LO pulses, so that the LNA drains sit at the X target in operation.
The balun, the input inductors and the 2 pF loads are off chip.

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
   * - VDDLO
     - supply
     - the LO generator's own supply pin, from the same rail
   * - RFP, RFN
     - RF input
     - common-gate sources, each with an off-chip inductor to VSS that
       carries the stack current (222 nH, Q = 10 at 403.5 MHz, 1 ohm DC)
   * - LO2P, LO2N
     - LO input
     - 804 MHz, antiphase, AC-coupled on chip into the generator's squarer
   * - MODE
     - CMOS input
     - 1 for full receive, 0 for sniff
   * - IFIP, IFIN
     - IF output
     - I channel, source followers, each loaded by a 2 pF next stage
   * - IFQP, IFQN
     - IF output
     - Q channel, the same; the Q followers' sinks are off in sniff
   * - TRIM4 to TRIM0
     - CMOS input
     - the channel filter's capacitor code, TRIM4 the MSB (``enstak_receiver``)
   * - OUTIP, OUTIN, OUTQP, OUTQN
     - filter output
     - the channel filter's I and Q outputs, each loaded by 2 pF; held at
       VSS in sniff (``enstak_receiver``)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - min
     - typical
     - max
   * - supply VDD and VDDLO (V)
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
   * - LO at LO2P/LO2N, sine from 50 ohm a side (MHz; V peak a side)
     -
     - 804; 0.3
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
voltage, on the I channel unless a row says otherwise. Typical figures are
at tt, 1.8 V and 27 C, and min and max cover the three corners (tt; ss,
1.62 V, -40 C, passives high; ff, 1.98 V, 85 C, passives low). The
crossings of the receiver's benches are in the README (section Crossings
of the quadrature receiver: gain, noise, phase margin, start-up and
stack tracking at all 32, and S11 at the sixteen cold-high and hot-low
ones, where S11 reaches -13.66 dB in full and -10.51 dB in sniff), and the
LO generator's in the next section. The source column says
where each figure comes from:

- extracted: the clean-clone CI run of commit e9f26f1 on 2026-12-24
  (``signoff run signoff/enstak.toml``, named in the README), with the
  channel filter's input as the IF pins' equivalent load, and the core
  drawn and extracted (capacitance only) and the other cells from their
  netlists;
- model: the model bench of the same run, its parameters from block
  simulations of the same netlists at each corner.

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
   * - conversion gain, full, I channel
     - -50 dBm, 403.5 MHz
     - 25.29
     - 26.03
     - 26.47
     - dB
     - extracted
   * - conversion gain, full, Q channel
     - -50 dBm, 403.5 MHz
     - 25.32
     - 26.07
     - 26.49
     - dB
     - extracted
   * - conversion gain, sniff, I channel
     - -50 dBm, 403.5 MHz
     - 21.91
     - 22.11
     - 22.11
     - dB
     - extracted
   * - I/Q gain error, Q against I
     - same coherent window, full
     -
     - 0.034
     - 0.034
     - dB
     - extracted
   * - I/Q phase error, Q against I less 90 degrees
     - same coherent window, full
     -
     - 0.039
     - 0.045
     - deg
     - extracted
   * - S11, full
     - worst of 402, 403.5, 405 MHz, LO running
     -
     - -16.07
     - -13.66
     - dB
     - extracted
   * - S11, sniff
     - worst of 402, 403.5, 405 MHz, LO running
     -
     - -12.60
     - -10.51
     - dB
     - extracted
   * - LNA noise figure
     - .noise estimate, full, worst of the band
     - 2.22
     - 2.64
     - 2.89
     - dB
     - extracted
   * - LNA noise figure, -40 and 85 C
     - each corner's process, supply and passives
     - 1.92
     - 3.10 (85 C)
     - 3.29
     - dB
     - extracted
   * - chain noise figure, double sideband
     - estimate at the 1.5 MHz IF, full
     - 3.96
     - 4.65
     - 5.50
     - dB
     - model (three corners)
   * - gain compression
     - -26 dBm, full
     - 0.039
     - 0.039
     - 0.046
     - dB
     - extracted
   * - IIP3, two tones 404 and 405 MHz
     - full
     - -5.46
     - -0.99
     -
     - dBm
     - model (three corners)
   * - IIP3, two tones 403 and 404.5 MHz
     - full, -35 dBm a tone
     - -7.0
     - -3.8
     - -2.9
     - dBm
     - extracted, two-tone (``make iip3``, 2026-12-23)
   * - supply power, full
     - tt, VDD and VDDLO
     -
     - 2.76
     -
     - mW
     - extracted
   * - supply power, sniff
     - tt, VDD and VDDLO
     -
     - 1.33
     -
     - mW
     - extracted
   * - LO generator power
     - tt, VDDLO, full
     -
     - 0.623
     -
     - mW
     - extracted
   * - stack current against 36 replica currents
     - full, sniff; also at -40 and 85 C
     -
     - 1.26, 0.31
     - 2.05, 0.74
     - %
     - extracted
   * - start-up to 2 % of the stack current
     - from the end of a 20 us supply ramp or VDD held, worse mode; stack
       current only; see the LO generator section for the I/Q balance
     - 1.59
     - 2.61
     - 5.39
     - us
     - extracted
   * - phase margin, every loop
     - worst of the replica's four loops and the filter OTAs' twelve at codes 0, 16 and 31
     - 50.6
     - 51.8
     - 51.8
     - deg
     - extracted
   * - IF DC offset, untrimmed
     - 20 seeds at tt, mean +- 3 sigma
     - -14.3
     -
     - 2.4
     - mV
     - extracted
   * - LO feedthrough at the IF outputs
     - 20 seeds at tt, worst seed
     -
     -
     - -70.1
     - dBV
     - extracted
   * - LO power out of the RF port, 402 and 804 MHz
     - 20 seeds at tt, worse mode, worst seed
     -
     -
     - -81.6, -79.0
     - dBm
     - extracted
   * - core area
     - enstak_core alone, reported
     -
     - 6062
     -
     - um2
     - layout

Power by block at tt, 1.8 V, in the conversion bench's window (a copy of
the conversion bench outside the repository with a 0 V meter in each
cell's supply and in each section of the LO generator's supply, core
extracted, 2026-12-23; the totals equal the CI run's power rows). The
duty loop's taps draw their power through the phase buffers, so it is
counted there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - block (supply)
     - full (mW)
     - sniff (mW)
     - budget, full (mW)
   * - LNA and quads, stack current through the loads (VDD)
     - 1.597
     - 0.543
     -
   * - reference (VDD)
     - 0.137
     - 0.063
     -
   * - replica bias (VDD and VDDLO)
     - 0.049
     - 0.027
     -
   * - I followers and sinks (VDD)
     - 0.179
     - 0.081
     -
   * - Q followers and sinks (VDD), off in sniff
     - 0.179
     - 0.000
     - 0.18
   * - LO generator: squarer and clock drivers (VDDLO)
     - 0.108
     - 0.107
     - 0.1
   * - LO generator: divider latches (VDDLO)
     - 0.059
     - 0.059
     - 0.15
   * - LO generator: phase buffers into the coupling and the taps (VDDLO)
     - 0.443
     - 0.440
     - 0.36
   * - LO generator: duty loop's integrator, detector and actuator (VDDLO)
     - 0.006
     - 0.006
     -
   * - LO generator, all; row lo_power (0.623, at most 0.65) counts all of VDDLO, with the replica's 0.007
     - 0.616
     - 0.612
     - 0.65
   * - total of the front end, rows power_full and power_sniff (at most 4 and 1.6)
     - 2.757
     - 1.327
     - 3.2
   * - channel filter (its own VDD pin in the trim bench, clean-clone CI run of commit e9f26f1, 2026-12-24); rows filter_power and filter_power_sniff (at most 0.4 mW and 5 uW)
     - 0.366
     - 0.000008
     - 0.40
   * - receiver, front end and filter
     - 3.123
     - 1.327
     -

The chain's noise figure is an estimate. ngspice has no periodic noise
analysis, so the model bench weights the quad's noise over the square LO's
states, from .noise runs with the gates held at 36 states of the LO
period: flicker through the square of each switch's phase-averaged gain to
the IF and white through the mean of its squared gain. The LNA's noise
figure is the .noise figure of the LNA with the quad's gates at their DC
midpoint. The chain's figure counts the port's noise in both sidebands.

Over supply and temperature
---------------------------

The table gives the model beside the transistors at the tt process, from
``make sweeps`` of 2026-12-23 on the front end before the channel filter
(commit 3bd5f6c, ``results/conditions.csv``).
The transistors' gain comes from the whole-circuit run of the model bench,
their S11 from the s11 bench and their noise figure from the noise bench,
all with the core extracted. At 1.98 V the core's third-order term from
the model's two-tone runs turns expansive (a 0.22 dB gain rise at
-26 dBm) and the model's IIP3 falls to -10.7 dBm; the model bench with its
two-tone windows from 0.5 us, as before that state, read -10.0 dBm there
(``signoff sim`` at tt and 1.98 V, 2026-12-23). The transistors were not
run two-tone at 1.98 V; their check is the two-tone bench of ``make iip3``
at the three corners.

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
     - 26.22, 26.04
     - -16.5, -15.8
     - 2.04, 2.07
     - 3.74
     - -2.0
   * - 1.8 V, 27 C
     - 26.25, 26.13
     - -16.4, -16.1
     - 2.60, 2.64
     - 4.67
     - -1.0
   * - 1.8 V, 85 C
     - 26.27, 26.18
     - -16.6, -16.4
     - 3.05, 3.10
     - 5.51
     - -1.8
   * - 1.62 V, 27 C
     - 25.95, 25.87
     -
     - 2.62, 2.66
     - 5.11
     - -3.6
   * - 1.98 V, 27 C
     - 26.37, 26.28
     -
     - 2.58, 2.62
     - 4.46
     - -10.7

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
balanced output. When the LO is already present as the supply ramps, the
detector never holds the loop, so the integrator starts from 0 V and the
I/Q balance settles well after the stack current. At the slow corner the
I/Q gain row still fails when start-up is complete. The settle time in the
table holds for an LO that arrives after the supply. The loop draws 39 uW
from VDDLO at tt (the generator alone with capacitive gate loads, with and
without the loop, 2026-12-23), most of it in the taps.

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
   * - quadrature error with a 1005 MHz input (lo_1005 bench)
     - 0.21
     - 0.25
     - 0.17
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
CI run named in the README, slow and fast from ``make mismatch-corners`` of
2026-12-23 on the same state (``results/mismatch_corners.csv``). Each
figure is read in the mismatch bench's window, which the tt row of the CI
run took over half an IF period from 0.5 us after the LO starts and the
slow and fast rows over a whole period from 0.5 us. The gain row
``iq_gain_mismatch`` (0.25 dB) stays open. Under mismatch the duty loop's
integral path leaves a tail of about 0.43 us at tt and slower at the slow
corner, so the window reads each seed before it has settled: seed 6 at tt
reads 0.332 dB in the half-period window, 0.320 dB over the whole period
and 0.276 dB from 2.5 us (a longer copy of the bench outside CI). Of the settled
figure, about 0.23 dB is the I/Q share of the quad's DC current, which
the buffer taps do not see.

.. list-table::
   :header-rows: 1

   * - corner
     - worst I/Q gain error (dB)
     - worst I/Q phase error (deg)
     - seeds over 0.25 dB
     - image rejection from the worst gain and phase together, front end alone (dB)
     - worst LO leakage at the port, 402 and 804 MHz (dBm)
     - source
   * - tt
     - 0.332 (sample 6)
     - 0.667 (sample 6)
     - 1 of 20
     - 34.0
     - -81.6, -79.0
     - clean-clone CI run
   * - slow
     - 0.736 (sample 6)
     - 0.700 (sample 5)
     - 10 of 20
     - 27.4
     - -81.8, -79.1
     - ``make mismatch-corners``
   * - fast
     - 0.172 (sample 6)
     - 0.462 (sample 6)
     - 0 of 20
     - 39.4
     - -80.8, -79.3
     - ``make mismatch-corners``

The stack current over the same 20 seeds at tt (the CI run's mismatch
bench, full mode) spreads from 0.747 to 0.965 mA, mean 0.878 mA and
sigma 0.048 mA (5.5 %), against 0.9 mA by design. The spread follows the
replica M1r, one finger against the LNA's 18 a side. A two-finger M1r
would take the variance to about half for about 0.04 mW more in full
and 0.02 mW in sniff (replica current 23 and 11 uA, of 0.27 mW of margin
on the sniff power row); it has not been tried.

Channel filter
--------------

The channel filter (``enstak_channel_filter``) takes the I and Q followers'
outputs and passes the 300 kHz channel at +1.5 MHz while it rejects the
image's sense at -1.5 MHz. It simulates a doubly terminated third-order
Butterworth LC ladder (g = 1, 2, 1) at a 150 kHz edge with three active-RC
integrators a channel, and shifts every pole by +1.5 MHz with resistors
between the I and Q integrators. Each integrator holds::

   C dv_k/dt = sum_j v_j / R_jk -/+ v_k' / R_x,   R_x = 1 / (w0 C),   w0 = 2 pi 1.5 MHz

where v_k' is the same integrator's output on the other channel, with the
sign that passes the tone whose Q leads I by 90 degrees. With equal
capacitors the ladder's resistors are R0 = 252.6 kohm for g = 1 and 2 R0
for g = 2, R_x = R0/10 = 25.3 kohm, and the input resistor 0.955 R0/2 makes
up the 0.4 dB that the OTAs' finite gain costs at the centre. A 0.155 pF
capacitor across each R_x leads by about the OTAs' own lag at 1.5 MHz.

Each OTA is a two-stage Miller amplifier (lvt PMOS input pair at 4 uA a
side, 12 uA a side in its output stage, 0.12 pF Miller capacitors) with its
own common-mode loop, which holds its outputs at the common mode of its
channel's IF pins, taken through 500 kohm resistors, so the input
resistors carry almost no DC. A constant-gm bias with a res_high_po
resistor sets every OTA's gm, so each OTA's unit-gain frequency goes as
1/(R Cc), the product that also sets the filter's time constants and the
lead. In sniff (MODE low) the bias is cut, the input switches open, so the
followers see only their off capacitance, and the outputs are held at VSS.

Every integrating capacitor is a 5-bit binary bank, C = C_nom (0.74 + 0.69
code/31) with C_nom = 4 pF, switched at the virtual ground, and TRIM[4:0]
set the code (TRIM4 is the MSB). The centre goes as 1/(RC), and the kit's
corners move RC from 0.73 to 1.33 of typical. The microcontroller sets the
code from a calibration; the trim bench finds it at each corner and seed
by searching the 32 codes with the filter's AC response and keeping the
code whose -3 dB edges centre nearest 1.5 MHz. These rows hold with the
code found at the operating temperature. A code found at 27 C and held
at -40 or 85 C fails the centre and 300 kHz rejection rows, so the
microcontroller must search the code again after the temperature has
moved.

The receiver's image rejection is taken from real tones and composed: the
front end's I and Q at 403.5 MHz and, in the same transient, at 400.5 MHz
(each read over half an IF period with the generator running and the
filter's input as the IF pins' load), then through the filter's 2 x 2
response from its AC run at the code found. The worst of the passband
sense of the outputs, the I output and the Q output is reported. The
composition leaves out the filter's own distortion and noise, the
follower's response to the filter's real input beyond its 1.5 MHz
impedance, and any time variation of the front end at the filter's input.
The whole receiver runs through the real filter in ``make receiver``.

.. list-table:: Channel filter at the three corners (trim bench of the clean-clone CI run of commit e9f26f1, 2026-12-24, schematic of the filter and the followers; the receiver's image rejection composed with the front end's transient, core extracted; noise from the model bench of that run)
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - code found (TRIM[4:0])
     - 13
     - 4
     - 26
   * - centre at that code (MHz), error (%)
     - 1.487, 0.85
     - 1.488, 0.82
     - 1.488, 0.79
   * - centre at code 16, untrimmed (MHz)
     - 1.398
     - 1.131
     - 1.784
   * - gain at 1.5 MHz, IF pins to outputs (dB), rows at -1 and 1
     - -0.18
     - 0.51
     - -0.27
   * - rejection at 300 kHz, worse side (dB), row at least 15
     - 16.1
     - 15.9
     - 16.4
   * - rejection at 600 kHz, worse side (dB), row at least 25
     - 34.9
     - 35.1
     - 35.1
   * - receiver image rejection, composed (dB), row at least 35
     - 60.9
     - 65.7
     - 56.4
   * - front end's image rejection alone, same tones (dB)
     - 61.8
     - 67.3
     - 57.2
   * - input resistance (kohm), capacitance (pF), each pin at 1.5 MHz
     - 98, 0.010
     - 106, 0.004
     - 88, 0.013
   * - DC current into each IF pin (uA)
     - 0.19
     - 0.02
     - 0.42
   * - supply power, full and sniff (mW, uW); rows at tt, 0.4 mW and 5 uW
     - 0.366, 0.008
     - 0.241, 0.0002
     - 0.528, 2.5
   * - worst phase margin, differential and common-mode loops (deg)
     - 55.7, 51.8
     - 59.6, 51.3
     - 52.5, 50.6
   * - input-referred noise at 1.5 MHz, differential (nV/rtHz), model
     - 637
     - 602
     - 652
   * - rise of the chain's DSB noise figure (dB), row at most 0.5, model
     - 29.1
     - 28.9
     - 29.1

At 20 seeds at tt each seed's own search finds code 13, and the receiver's
image rejection is at least 36.0 dB (sample 6, where the front end alone
gives 35.1 dB); the filter's own leak from the image's sense into the
passband's is 50.4 dB or more below the signal at every seed. Each search
sweeps the 32 codes' AC response from 0.6 to 3.2 MHz in one ngspice run.
The whole receiver through the real filter (``make receiver``) is in
``results/receiver.csv``: at tt with code 13 the transient reads 58.0 dB of
image rejection in the passband sense of the outputs (window 6.0 to 6.67
us, each tone raised over 3 us), against 60.9 dB composed; the front end's
own share in the same runs reads 59.8 dB against 61.8 dB composed, and the
receiver's conversion gain to the filter's outputs is 26.2 dB (2026-12-24,
core extracted, the filter from its netlist).

Typical curves
--------------

Each curve below is drawn by ``doc/plots.py`` from ``results/``, with the
model as a line and transistor runs as points, all from ``make sweeps`` of
2026-12-23 on the front end before the channel filter (commit 3bd5f6c)
with the core extracted, except the filter's curves, which name their own
runs. The conditions are tt,
full mode, I channel, unless a curve says otherwise.

.. figure:: band.png

   Conversion gain and S11 across the band, with the IF held at 1.5 MHz
   (``make sweeps``).

.. figure:: noise_temperature.png

   LNA noise figure (.noise estimate) and the chain's double-sideband
   estimate over temperature at 1.8 V (``make sweeps``). The dotted line
   marks the 4 dB of row nf_full and the dashed line the 8 dB of row
   nf_chain.

.. figure:: compression.png

   Gain compression against the available power of one tone
   (``make sweeps``). The dotted line marks the -26 dBm of the compression
   row. The model keeps the third-order term alone and reads 0.022 dB there
   against 0.039 dB on the transistors, and above -20 dBm the higher orders
   that it leaves out take over (2.3 dB on the transistors at -12 dBm).

.. figure:: mode_change.png

   IF amplitude of a -50 dBm tone, in windows of one IF period, through a
   2 us supply ramp from 0 V in full receive, sniff from 8.67 us and full
   receive again from 11.67 us (``make sweeps``, the chain bench at tt as it
   was then; it now returns to full receive at 10.67 us).

.. figure:: filter_response.png

   The channel filter's gain from the IF pins to its outputs at tt, slow
   and fast: in the passband's sense at the code found (blue) and at the
   middle code 16 (orange), and what passes of the image's sense
   (green, plotted at negative frequency). Schematic, the trim bench of
   ``make filter`` (2026-12-24, commit e9f26f1's netlists).

.. figure:: image_rejection_seeds.png

   Receiver image rejection over 20 mismatch seeds at tt, each seed with
   its own code search, composed from the front end's transient and the
   filter's AC response, beside the front end's own (``make filter``,
   2026-12-24, core extracted). The dotted line marks the 30 dB of row
   image_rejection_mismatch.

.. figure:: chain_noise_if.png

   The chain's DSB noise figure with the channel filter against the IF,
   model at tt: the front end's IF noise at its 1.5 MHz value, and the
   filter's own noise from its .noise sweep at the code found, referred
   through its passband gain (``make filter``, 2026-12-24). The shaded
   band is the channel.

.. figure:: core_layout.png

   The drawn core, 6062 um2 (``make layout-png``).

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
c_q the quad's conversion factor on one channel, Z_L the load resistor
against the IF capacitor and A_f = gm / (gm + gds + gds_sink + 1/R_filter +
jwC_next) the follower, with R_filter the channel filter's input at each
pin. Every factor comes from a block run. c_q is solved from the quad's
switching law under the generator's measured gate waveform: one quad
finger's current over gate and source (.dc), the four gates folded over one
LO period from a transient of the core, and the X node's capacitance and
conductance (.ac of the core with the gates held at each LO state). At each
instant of the period the RF current divides among the four devices of a
tail by their source conductances, and the X node's admittance takes its
share at the RF and at every LO harmonic. Hard switching under the 25 % LO
gives (2/pi) sin(pi/4); the measured edges cost 0.06 to 0.10 dB of that
and the X node (0.50 to 0.56 pF, 0.16 to 0.26 mS besides the quad) 0.33 to
0.39 dB. The Q channel takes the Q devices and gates. The core's own
transient conversion is printed beside the model as ``quad_transient`` and
does not enter it. The model leaves out the LNA's gm and gds as the X node
swings at four times the LO (G is taken with the LO quiet), the X
junctions' voltage dependence, the charge that the gate edges push through
the quad's gate capacitance, the quad's drain swing, and differences
between the two tails.

The channel filter enters as its 2 x 2 response at 1.5 MHz from an AC run
at the code that the model's own search finds, and its noise as the output
noise of a .noise run referred to its input by the passband gain. The
image rejection that the model prints is the model's I/Q error (the image's
Q against its I taken as the conjugate of the signal's) through that
response.

The noise factor is 1 + F_L + F_M1 + F_IF. The inductor's loss, the LNA's
channel noise S_id and the IF side give::

   F_L  = (T / T0) Re(Y_L) / Re(Y_source)
   F_M1 = S_id |Y_node|^2 / (G^2 4 k T0 Re(Y_source))
   F_IF = S_IF / (2 k T0 R0 CG^2)

where Y_node is every linear admittance at the pin, and F_IF counts the
port's noise in both sidebands.

Each stage y = c1 x + c3 x^3 keeps 1 + k X^2 of its gain, with k = (3/4)(c3/c1).
The core is run with two tones twice, at 404 and 405 MHz (IF 2 and 3 MHz,
products at 1 and 4 MHz, a 1 us window). With its pins held by voltage
sources, the IF holds k_t against a clean pin voltage. Driven with RF
current through its pads and inductors (admittance Y_a a pin), the IF holds
k_t - k_i Y_core / (Y_a + Y_core), where k_i is the third-order term of the
current that the pin draws, which the pin's own source admittance turns
into pin voltage. With the port's admittance added, Y_s = Y_a + Y_port, the
core's term is k_t - k_i Y_core / (Y_s + Y_core). The follower's term comes
from a DC sweep. Both terms are referred to the available port voltage and
added with their signs, and IIP3 lies where their sum reaches 1.

.. list-table:: Model figures at the three corners (model bench of the clean-clone CI run of commit e9f26f1, 2026-12-24; the transistors' IIP3 from ``make iip3`` of 2026-12-23 on the state before the channel filter)
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - conversion gain, model (dB)
     - 26.32
     - 26.68
     - 25.64
   * - conversion gain, whole circuit (dB)
     - 26.04
     - 26.47
     - 25.30
   * - model error (dB), row model_agreement, at most 1
     - 0.280
     - 0.210
     - 0.343
   * - Q channel, model (dB); I/Q gain and phase error, model (dB, deg)
     - 26.34; 0.020, 0.016
     - 26.71; 0.021, 0.006
     - 25.66; 0.020, 0.042
   * - S11, worst of the band, model (dB)
     - -16.4
     - -20.6
     - -13.8
   * - LNA noise figure, model (dB)
     - 2.60
     - 2.19
     - 2.84
   * - chain noise figure at the IF pins, DSB and SSB (dB)
     - 4.65, 7.66
     - 3.96, 6.97
     - 5.50, 8.51
   * - chain noise figure with the channel filter, DSB (dB)
     - 33.7
     - 32.9
     - 34.6
   * - image rejection, model's I/Q error through the filter (dB)
     - 58.3
     - 58.1
     - 57.8
   * - boost A
     - 0.851
     - 0.865
     - 0.834
   * - G from the operating point, from the AC run (mS)
     - 13.31, 13.03
     - 11.82, 11.62
     - 14.92, 14.54
   * - X node: capacitance (pF), conductance besides the quad (mS), loss (dB)
     - 0.535, 0.200, -0.36
     - 0.561, 0.155, -0.39
     - 0.504, 0.258, -0.33
   * - quad factor times pi: plateau law, measured edges, model, core transient (hard switching 1.414)
     - 1.413, 1.403, 1.346, 1.321
     - 1.415, 1.406, 1.345, 1.334
     - 1.409, 1.392, 1.341, 1.303
   * - LO swing a at the quad gates (V peak)
     - 0.179
     - 0.170
     - 0.176
   * - load resistor (ohm)
     - 2187
     - 2414
     - 1932
   * - IIP3 of the core as the board drives it, of the follower (dBm)
     - -1.5, 7.3
     - -5.5, 19.8
     - -1.8, 6.5
   * - IIP3 of the chain (dBm), row iip3_model, at least -12
     - -0.99
     - -5.46
     - -2.33
   * - IIP3 on the transistors (dBm)
     - -3.8
     - -7.0
     - -2.9

The gain agreement now checks every block, since no factor is taken from
the core's transient. The transistors' IIP3 is taken at -35 dBm a tone; from -40 to
-30 dBm it reads -3.7 to -3.8, -6.9 to -7.2 and -2.8 to -3.0 dBm at tt,
slow and fast, and their IM3 grows at 3.0 dB per dB (``results/iip3.csv``).
The model's IIP3 lies 2.8, 1.5 and 0.6 dB above the transistors'. The
model holds the source's admittance at the tones only, and the source's
impedance at twice the RF frequency also moves the product (design notes,
section Model).
