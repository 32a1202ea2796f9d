Design notes
============

Failures met while the circuit was built and drawn, each with its cause and
fix. The runs named in the circuit notes are ngspice runs of the schematic.
The layout notes come from Magic, KLayout and Netgen runs of the drawn core.

Reference
---------

False start in the held-supply run
   The reference came up in under 1 ns in a run meant to start from zero
   current with VDD present. With ``uic`` and no initial condition on VDD,
   the first time step acted as a 0 to VDD step and kicked the mirror gate
   to 2.9 V. The startup bench now sets VDD, MODE and the reference's nodes
   with ``.ic``.

Simulation failure at the slow corner
   A 0.42/20 NMOS gave NaN at ss and -40 C ("timestep too small" at the first
   point). The start-up clamp uses L = 16 um instead.

Reference started with its start-up device tied off
   The 1:8 loop amplifies leakage about eight times near zero current, so
   the core came up by itself at the fast corner, from ramp charging current
   and, with VDD held, after about 450 us of leakage. Two long NMOS devices
   now hold the diode gate low while the start-up sense node is high, so
   only the start-up device can bring the core up. Their effect on the
   running current is 0.003%.

Start-up overshoot
   A 1/1 start-up device pushed IREP to about ten times its final value. At
   0.42/4 the overshoot is about 2.2 times and the start still completes
   within 1.8 us at every corner.

MODE edges disturb the mirror gate
   Switching mirror fingers moves the PMOS gate line by about 23 mV through
   their gate charge, so IREP and IXT dip by up to 28% going to sniff and
   overshoot by up to 44% coming back, for about 0.3 us. This is left as it
   is. The chain leaves at least 0.8 us after each MODE edge before a window.

Core
----

Stack current above the replica's copy at the slow corner
   The conversion bench at the slow corner read a stack current 6.5% (full)
   and 8.7% (sniff) above 36 times the replica current, against 1.5% and
   2.4% at the typical corner, and the error stayed near 4% with the LO off.
   The kit scales its corner threshold shift with a device's total width,
   so an 18-finger LNA device and the one-finger replica M1r shift by
   different amounts at ss and ff. The LNA and quad devices are now single
   fingers, one instance each, and the slow corner reads 1.3% and 2.1%.

Load resistors at a width the kit cannot draw
   R_L was res_high_po at w = 2 um. The kit's generator draws high-po only at
   0.35, 0.69, 1.41, 2.85 and 5.73 um. Each R_L is now two series segments
   of 2.85/3.54 um, 1.09 kohm in all like the old body, at 0.16 mA/um. The
   other resistors of the four cells were already at 0.35 or 1.41 um.

Noise figure thin at the hot end
   At ss, 85 C, 1.62 V with high passives the noise bench read 3.76 dB,
   about 97% of F - 1 from the LNA devices, mostly channel noise with a tenth
   from 1/f. Runs of the noise bench on that crossing with the LNA finger
   width, length and Cc varied gave 3.63 dB for Cc at 1.8 pF alone,
   3.66 dB for 3.5/0.35 um fingers and 3.20 dB for 4/0.25 um fingers with
   Cc at 1.8 pF. The wider fingers sit deeper in moderate inversion, so
   their channel noise is lower for each mS of gm. gm(1+A) rises to about
   14 mS, which moves full-mode S11 at tt from -22 to -16 dB and improves
   the sniff-mode match. The pair now has 4/0.25 um fingers and Cc is
   30 um square.

Longer LNA channels traded noise for tracking
   At L = 0.3, 0.35 and 0.4 um (same W/L) the cold, high-supply sniff
   tracking error fell to 3.8, 3.0 and 2.5%, but the hot noise figure rose
   to 3.23, 3.30 and 3.40 dB. L stays at 0.25 um and the tracking is mended
   in the LO bias instead.

Stack above the replica's copy when cold
   ff, -40 C, 1.98 V with low passives read a sniff-mode stack current 4.4%
   above 36 times the replica current once the LNA fingers were widened
   (3.4% before). The LO swing lifts the mean of the X nodes about 0.1 V
   above their level at the LO crossing, where the LO bias puts them at XR,
   and the LNA devices' drain-induced barrier lowering turns that into
   current. The effect is largest in weak inversion and cold. The LO bias
   replica M3r is now eight quad fingers at one eighth of a quad finger's
   current density, which takes nVT ln 8 off the LO bias, so the X nodes
   average near XR. The X target rose from two fifths to four ninths of
   Vgs(XMT) to keep the least X voltage near 0.30 V. The same crossing now
   reads 1.0% with the core extracted, and the worst sniff-mode error over
   every crossing is 1.6%.

Replica bias
------------

X target grew with temperature
   A difference of two gate-source voltages read 0.40, 0.53 and 0.67 V at
   the slow, typical and fast corners, because it is PTAT in weak inversion
   and grows faster in strong inversion. The target is now two fifths of the
   Vgs of one small NMOS biased near its zero-temperature-coefficient point,
   taken from a divider of equal resistors: 0.342, 0.357 and 0.377 V.

Replica X node low at the fast corner
   XR sat 40 to 50 mV under its target at ff and 85 C, because the
   low-threshold PMOS input pair fell into triode with its gates near
   0.35 V. The pair's body is now on VDD, which lifts its threshold, and the
   loads are low-threshold NMOS diodes.

Slow LO bias after a MODE change
   V_LOB is held only by the output conductance of the M1r copy, with 6 pF
   of LO coupling capacitance behind the bias resistors, so it took about
   10 us to follow a mode change and dipped 0.3 V. A unity-gain buffer now
   drives the bias resistors, and a diode precharges them while the copy is
   off.

Buffer margin read high with the OTA loop open
   Breaking the LO-bias buffer's loop while the OTA loop was also open gave
   the buffer about 5 degrees more margin than it has (116.9 against
   112.3 degrees in full mode at tt). The stability bench now opens one
   loop at a time and shorts the other break.

Slow OTA start at the slow corner
   VG needed about 23 us to start in sniff at the slow corner, slewing 7.6 pF
   with 0.77 uA. A kick device adds half of IOTA into VG while XR is high and
   sits below threshold once XR is near its target. Its first, short
   low-threshold switch leaked enough to raise the fast-corner offset, so it
   is 1 um long.

Jumper between IREP and XR
   The first cut took IREP on a pin of its own and joined it to XR with a
   short poly resistor inside the cell. The top level now wires the
   reference's IREP leg straight to XR, and the pin is gone.

Layout
------

Floating LNA sources
   The RFP and RFN metal2 tracks first stopped at the capacitor risers, so
   the sources of the four outer LNA fingers floated and LVS reported extra
   nets. The tracks now span the whole array.

Tap rings with crowded contacts
   The kit's guard ring drawn as rings that share edges gave contact and
   metal1 spacing faults at the corners and junctions. The script draws its
   own rings, with contacts stopping 0.4 um short of each end, so shared
   edges merge into one clean contact row.

Metal3 island under minimum area
   The metal3 of the via2 and via3 stack where GP and GN turn down to metal4
   was 0.14 um2, under the 0.24 um2 minimum. It is now 0.6 um square.

Planted layout fault too weak and seen by LVS
   A strap that shorts one load segment a side costs about 5.5 dB. With the
   wider LNA fingers that leaves about 16 dB at the fast corner, so the
   cg_full row would catch it at one corner or at none. LVS also sees it,
   because the merged series resistor is shorter. The planted layout fault
   is now an LO gate assignment swapped in the XP row of the quad, which
   cancels the conversion at every corner. LVS reports it too.

Benches and measurements
------------------------

Noise port not at 290 K
   A resistor given ``temp=16.85`` makes noise at 317 K in ngspice's
   ``.noise``, because its own temperature is offset by TNOM. The noise
   figure read low at every corner. The port now makes noise at the circuit
   temperature and the post script refers its power to 290 K, which a
   matched pad simulated at 85 C and at 16.85 C confirms in the tests.

Noise figure counted the quad
   The first noise run read 7.6 dB with ``quad_share = 0``. The netlist
   reader stopped at the deck's ``.end`` and never saw the cells written
   after it, so no device was found to leave out. The cells are now read
   ahead of the deck, and a test reads a deck and its cells file together.

Chain file refused
   ngspice writes a repeated time point at each breakpoint, such as a MODE
   edge, and the reader refused the file as not increasing. Repeated points
   are now merged, keeping the last, and only time that runs backwards is
   refused.

Planted start-up fault read as a crash
   With the start-up device tied off the post script stopped with an error,
   which signoff counts as a check that cannot run rather than a caught
   fault. A dead start now prints its record length after the ramp (25 us)
   as a lower bound on its settle time, which fails the 20 us row, and flags
   ``dead_start`` for the run.

Comparison in a control block
   ``<`` in an ngspice control line is a redirection, so a minimum written
   with it wrote files instead of a vector. The conversion bench uses ``lt``
   and ``ge``.

Model
-----

Third-order term from DC sweeps
   The model's first IIP3 came from DC sweeps: the LNA finger's current
   along its boost line (gate moving by -A times the source) and the quad's
   quasi-static split against its tail current. It read +4.5 dBm at tt
   against -3.8 dBm from the two-tone transistor run. A two-tone run of the
   schematic with the drain currents saved showed the IM3 at the IF 7.6 dB
   above the IM3 of the LNA's drain current, so most of the product arises
   after the LNA's channel, at the quad and its X nodes, where no DC sweep
   sees it. The LNA's own term also sits near its gm3 null at tt, where a
   DC fit is too sensitive to the bias, which moves when the LO runs.

Third-order term from an ideal current drive
   The second model took the quad's term from a two-tone run of the core
   driven by ideal RF current sources at its pins and the LNA's from a run
   with the pins held by voltage sources. The current-driven term came out
   at about -110 degrees to its fundamental, where the whole circuit's is
   near 170 degrees, so the model's compression at -26 dBm read half the
   transistors'. With ideal current sources and no inductors the pins have
   no low impedance at the 1.5 MHz beat of the two tones, from which a
   second-order product can mix back. With the input inductors in place the
   term moved to -160 degrees. The current-driven run now keeps the
   inductors and pads and measures the pins' own voltage, so the core is
   split by its drive (pins held, and driven through its board parts)
   rather than by device. The model
   reads -2.3 dBm at tt against -3.8 dBm on the transistors. Adding the pads
   to the current-driven run alone moved its term by 0.8 dB, so the source
   impedance at twice the RF, which the model does not hold, accounts for
   part of the remaining 1.5 dB.

IF noise before the quad in the phase runs
   With the quad gates held at one LO phase, the noise of the gate feed
   resistors and of the LNA at 1.5 MHz reaches the IF through the quad,
   and at tt the feed resistors alone gave more than the whole IF side. A
   switching quad moves that noise to the LO harmonics instead. The phase
   runs count only the quad devices, the load resistors and the IF buffer,
   found by the same net rule as the LNA's noise figure, and the LNA's
   share comes from its own channel noise at the RF.


Quadrature receiver
-------------------

The notes below were met while the receiver grew an on-die LO generator, a
Q quad on the same LNA tails and a second IF buffer. The runs named are
ngspice runs through ``signoff sim`` with the core extracted unless a note
says schematic.

Chain noise of a shared-tail square LO
   With a 50 % square LO, one I and one Q device of each tail conduct
   together and share its current. The model bench read a double-sideband
   chain noise figure of 12.1 dB at tt (10.8 and 13.2 dB at slow and fast)
   against the 8 dB row, with F - 1 of 10.7 from the quad's flicker noise.
   The two on-devices form a balanced pair, so the gate-referred noise of
   one steers tail current into the other channel for the whole of its
   half period, and its mean gain to the IF is about half its on-state
   gain. The LO is now a 25 % LO: each phase is the AND of one master and
   one slave output, so exactly one device of a tail conducts, the LNA's
   output impedance holds its current, and its noise reaches the IF only
   during the handovers. The chain reads 4.2 dB at tt in the plateau states
   in. The switching gain of a channel rises from (4/pi)/2 to
   (4/pi) sin(pi/4), and conversion gain from 21.8 to 26.1 dB at tt.

Gate swing low in the receiver
   The first generator was sized for 0.17 pF a phase and gave a = 0.186 V
   on its own bench, but 0.114 V in the receiver. The drawn core adds 72 to
   74 fF of LO wiring a phase, the top level 30 fF between the cells, and
   the on-device's gate charge more than the estimate, about 0.31 pF in all.
   The coupling capacitors are now 74 fF (5.95 um square), which gives
   0.18 V at tt.

Generator over its power budget
   At 0.31 pF a phase the gate load alone costs 4 x 2a x Cg x VDDLO x f,
   about 0.32 mW at a = 0.18 V, and the first generator drew 0.72 mW at tt.
   The latches went from 0.6/1.6 um to 0.42/0.7 um, the clock drivers and
   predrivers were cut down, the final inverters went from 3/10 to 2.3/7.2
   um (edges about 130 ps at tt and 185 ps at slow), the second squarer
   stage was lengthened to 0.3 um, and the predrivers' cross-coupled pairs,
   which cost up to 48 uW in fight, were removed.

Quadrature error from the drawn LO wiring
   On the extracted core the gates read 1.8 to 2.1 degrees of I/Q error at
   the LO fundamental while the buffer outputs were in quadrature within
   0.02 degrees. The drawn LO tracks couple LIN to LQP and LIP to LQN by
   about 13.5 fF against 7.5 fF for LIP to LQP and LIN to LQN, which bends
   the gate pulses differently. The quad switches at its gate's crossings,
   not at the fundamental's phase, so the lo bench now takes the
   quadrature from the centres of the gate pulses (0.27 degrees at tt), and
   the IF's own I/Q phase error reads 0.05 degrees. Two trim capacitors
   that evened the coupling out were tried and dropped, because they would
   have to follow any change to the core's LO routing.

Pulse width against the NAND sizes
   The 25 % pulses came out 24.1 % wide at tt and 21.3 % at slow with
   1.0/0.8 um NANDs, which leaves gaps where no device of a tail conducts
   and the X node jumps. The on edge runs through the NAND's series NMOS
   and the off edge through one PMOS. At 1.4/0.75 um the pulses are 26.4 %
   and 25.7 % wide, a slight overlap at both corners.

Pulse width at the skewed corners
   At the 32 crossings of process, temperature, supply and passives, 11
   read the gate pulses 2.1 to 4.9 points off 25 %: short at sf with -40 C
   and 1.62 V, long at ss and fs with 85 C. A pulse starts on a latch
   output's rise and ends on the other latch's fall. Each output rose on
   its own PMOS stack against the clocked hold stage, and at sf, -40 C and
   1.62 V that rise trailed the complementary output's fall by 250 ps
   (35 ps at fs and 85 C). A cross-coupled pair now holds each latch in
   place of the clocked hold stages, so the rising output follows the
   falling one through the pair at every corner. The NANDs went from
   1.4/0.75 to 0.6/0.58 um and the final inverters from 2.3/7.2 to
   3.0/5.6 um, which gives the on and off edges like shares of NMOS and
   PMOS delay. The worst crossing now reads 1.11 points (ss, -40 C,
   1.98 V), tt 0.10, and the generator draws 0.58 mW at tt against
   0.61 mW.

Squarer duty under mismatch
   Each quarter-period pulse is a half period of the squared 804 MHz, so
   its duty sets the I/Q balance. The corners read 50.0 %, but 20 mismatch
   samples at tt spread it from 46.2 to 54.3 %, which gave up to 1.24 dB of
   I/Q gain error at the IF against the 0.25 dB row (with the 50 % LO the
   same spread showed as up to 10 degrees of phase error).

Replica drain pulled down by the swing replica
   The first swing replica drew XRA's 1 uA out of the ILOB node, so M1b
   carried 4 % less than M1r and its drain sat 0.11 V under XR, and the X
   nodes followed it down (0.39 V against 0.49 V, stack 3.9 % low). The
   same current now returns to ILOB from a PMOS mirror of the sink.

LO power sign
   The generator's power read -0.66 mW: the sense source's current is
   positive when VDDLO draws from the supply, opposite to the main supply
   source's. The conversion bench takes it with the sign of the sense.

Gate DC still settling in the lo window
   The lo bench first opened its window 150 ns after the LO's arrival,
   while the gates' DC level still relaxed with the feed's 100 ns time
   constant from the buffers' idle levels, and LIP and LIN differed by
   35 mV in mean. The window now opens 450 ns after the arrival, and the
   lock count is taken at the buffer outputs, ahead of the coupling, so
   that it counts the divider and not the feed's settling.

Leakage read through a reversed port current
   With the sense current's sign reversed, the wave that leaves the port
   and the one that enters it swap, and the leakage reads near zero, which
   would pass its row. The port drives nothing at the LO lines, so the
   post script fails when the incident wave is the larger one.

Chain bench cost
   The chain ran at a 40 ps step limit through its ramp and settling, about
   330,000 steps. The LO and RF now arrive at 7 us, and the step is limited
   to 2 ns, so the ramp runs coarse and the local truncation error sets the
   step once the LO runs (84,877 points at tt, 340 s alone). Its gain reads
   21.85 dB against 21.77 dB from the conversion bench at 40 ps.

Squarer attempts for the duty under mismatch
   Row ``iq_gain_mismatch`` (0.25 dB at every one of 20 seeds) stays open
   after three attempts, each run as the mismatch or lo bench with 20 seeds
   at tt. First, split-gate AC-coupled input inverters with a keeper and a
   cross-coupled second stage: duty 46.2 to 54.3 %, 1.24 dB. Second, the
   keeper and the second-stage pair removed: duty sigma 0.51 %, 0.38 dB, but
   the divider failed in 5 of 20 seeds because both clocks could rest high.
   Third, no keeper and the second-stage pair kept, input inverters at
   2/0.3 and 4/0.3 um: the divider works in every seed and the generator
   draws 0.61 mW at tt, with 0.70 dB at the worst seed (5 of 20 over). A
   differential pair ahead of the inverters could not edge fast enough
   within 0.1 mW. The spread left is set by the input inverters against
   their bias diodes.

Duty-correction loop
--------------------

The notes below were met while the duty-correction loop went into the LO
generator. The runs named are ngspice runs of the generator alone with
capacitive gate loads, or ``signoff sim`` runs of the lo, startup and
mismatch benches with the core extracted, as each note says.

Loop sign
   The first closed loop drove the duty away from balance: a higher vc
   lengthens the clock's high time, which widens the I pulses and raises
   the I taps, and the integrator's non-inverting input sat on the I
   taps. The integrator's inputs were swapped (generator alone, tt). The
   planted fault ``duty_taps_swapped.patch`` is the same slip made on the
   taps.

Common level of the actuator
   With the actuator's tail currents only sunk from the four squarer gates,
   every gate sat about 96 mV low at tt and the squarer stopped dividing
   (generator alone). A fixed half tail is now sourced into each gate from
   the same bias, so only the difference between the two sides moves. A
   1 uA common-mode test current left the I/Q balance as it was, so the
   residual of the fixed halves costs range only.

Tap power
   The four taps dissipate the buffers' square wave in their resistors,
   about 0.61 V^2/R each. At 93 kohm the taps took 14.1 uA from VDDLO, at
   186 kohm 14.7 uA and at 370 kohm 22.5 uA, because a longer res_high_po
   body switches more capacitance with the buffer (generator alone, tt).
   They stay at 93 kohm.

Range at the slow corner
   With the squarer's 37 kohm feeds, the actuator held at either end moved
   the 804 MHz duty from 46.8 to 53.1 % at ss, -40 C, 1.62 V against the
   +/-5 % needed. The feeds are now 70 kohm, which gives 43.9 to 56.0 %
   (generator alone), and the coupling capacitors went from 9 and 12 um to
   7 and 9 um squares, so the gate node's pole stays near 10 MHz.

Integrator offset
   A low-threshold input pair (6/4 um) read 3.8 mV of offset (1 sigma, 24
   samples at tt), over the 1.5 mV budget. A standard-threshold pair has
   about a third of the mismatch for its area but needs about 1 V of gate
   drive: at 12/4 um with its body on its source it starved its tail at
   the slow corner, and its well capacitance on the tail node took about
   1 us to recover after a step of the taps. The pair is now 48/1 um with
   its body on VDDLO, which leaves 0.22 V across the tail at ss, -40 C,
   1.62 V, and reads 1.07 mV (30 samples).

Held level from a replica
   The first hold tied vc to a replica of the integrator's load. Its
   current mirror ran at another drain voltage, and vc started 21 to 23 mV
   away from the integrator's own balance, about 1 % of duty, which the
   slow corner then took over 0.3 us to remove. vc is now held at the
   integrator's diode node, and the actuator's reference is that node too,
   so a held loop starts at zero actuation. The diode node moves with the
   error, which adds a proportional path and a zero near 4 MHz in place of
   a resistor in series with the integrating capacitor.

Loop gain at the slow corner
   A 2 % step of the 804 MHz duty moves the taps' difference by 35 mV at
   tt but by 15 mV at the slow corner, where the divider's pulse widths
   follow only 46 % of the duty change. With the integrator's lower
   transconductance, the loop's gain at the slow corner is about a
   quarter of that at tt, and the integral part of a step response there
   takes about 1 us. The duty step in the lo bench therefore comes after
   the bench's window, and its overshoot is taken against the window's
   level.

Metastable operating point
   The lo bench's operating point left all four latch outputs at mid
   supply, so all four buffers started at one rail, the taps followed,
   and the integrator's diode node, loaded by the 0.94 pF capacitor through
   the hold switch, needed about 1 us to recover. The duty then swung to
   43.6 % after the LO's arrival at tt. Every transient bench that starts
   from an operating point now includes ``bench/parts/divider_state.spice``,
   which starts the latches resolved, as after a power-up.

LO-present detector at the fast corner
   At ff, 85 C the lo bench counted one divider transition with the LO
   absent. The detector's pull-up, a 0.42/8 um device of a few nA, lost
   against the off switch's leakage, so the loop ran with the LO absent and
   flipped the squarer's static state at 131 ns. The pull-up is now 4/1 um
   (about 0.15 uA) and the switches 0.5 um long.

Loop ringing at the hot crossings with high supply
   With a 0.94 pF integrating capacitor the lo bench met its rows at tt,
   slow and fast, but at ss and sf with 85 C and 1.98 V the duty step rang
   near 7 MHz: 36 to 47 % of overshoot and 0.30 us to settle at ss, 85 C,
   1.98 V with high passives. The bias currents and the taps' gain are
   highest there. A 1.8 pF capacitor left 17.6 % at that crossing, and
   the 2.9 pF one (38 um square) leaves 4.7 % and 0.21 us, with the slow
   corner still settled in 34 ns by the proportional path.

I/Q gain under mismatch with the loop
   The duty loop is the fourth attempt on row ``iq_gain_mismatch``. With
   it the worst of 20 seeds at tt read 0.28 dB (seed 6, 1 of 20 over
   0.25 dB, against 0.70 dB and 5 over before), and ``make
   mismatch-corners`` read 0.56 dB at the slow corner (10 of 20 over,
   against 1.10 dB and 15) and 0.16 dB at the fast corner, all with the
   0.94 pF integrator. A run of seed 6 at the slow corner that saved the
   gates and loads shows the gates' pulse widths, taken midway between
   their plateaus, equal within 0.01 % between I and Q, while the Q loads
   carry 5.7 % more DC current than the I loads and the IF gain differs by
   0.56 dB. The quad hands the tail current over where a falling gate
   crosses the next rising one, so the share of each phase follows the
   buffers' edge timings and the gates' plateaus, which the taps' mean
   levels do not measure; by the highest gate the Q phases hold 50.8 % of
   the period. The integrator also leaves 6 mV between its inputs in that
   seed, 0.36 % of buffer width. The row stays open. The next step is to
   sense what the quad does, the I and Q loads' mean levels, in place of
   the buffers' taps. With the final 2.9 pF integrator, whose integral
   path is slower, the clean-clone CI run reads 0.32 dB at seed 6 (still 1
   of 20 over, the next seed 0.23 dB).

The loop's slow tail under mismatch
   The lo bench settles within 0.1 % of duty in 22 to 35 ns at every
   corner, but it runs without mismatch, where the held level lies next to
   the final one. A 3.17 us copy of the mismatch bench that saved the loop's
   nodes (outside the repository, seeds 1 to 7 at tt, core extracted, run
   on 2026-12-23) shows a tail: the proportional path through the
   integrator's diode node takes up most of a seed's error at once, and the
   integral path removes the rest with a time constant of about 0.43 us, so
   in seed 6 the taps' difference comes within 0.1 % of duty of its final
   value (1.75 mV, from the 35 mV that a 2 % step gives at tt) only about
   1.05 us after the LO arrives. The mismatch bench's window
   (0.5 to 1.17 us) therefore reads the I/Q gain error of seed 6 as
   0.320 dB where it settles to 0.276 dB (windows from 2.5 us); seed 4
   reads -0.226 dB against -0.201 dB. The tail leaves the row open either
   way, since the settled seed 6 is still over 0.25 dB. The loop's
   settling under mismatch stands as a pending item.

Fifth attempt on the I/Q gain row: a faster integral path
   Halving the integrating capacitor to 1.45 pF (27 um square) halved the
   tail's time constant to about 0.2 us and brought seed 6 to 0.283 dB in
   the mismatch bench's window (same copy of the bench, seeds 1 to 6), with
   the same settled value. At the 32 crossings the lo bench's duty step
   then overshot by 19.4 % at ss, 85 C, 1.98 V with low passives and by
   15.4 % at sf with the same conditions, against the 10 % row, as the
   1.8 pF capacitor did before. The capacitor stays at 2.9 pF. Two
   further readings from those runs: in the settled state the integrator
   leaves 0.1 to 3.0 mV between its inputs (seeds 1 to 7), where the taps
   move by about 17.5 mV for 1 % of duty, so the offset accounts for up to
   0.05 dB; and 3 um by 4 um integrator loads in place of 3 um by 8 um,
   tried with the halved capacitor, raised seed 6's offset to 4.0 mV.
   With the taps balanced exactly, seed 6 would still read about 0.23 dB: most of its error is the quad's I/Q
   share of the tail current, which the taps do not see.

LO present as the supply ramps
   Every bench brings the LO in after the supply is up: the lo bench with
   the supply held, the chain bench with the LO at 7.5 us, the startup
   bench with the LO off. When the LO already runs as VDD and VDDLO ramp
   from 0 V, the LO-present detector never sees it absent, so the hold
   never engages, and the 2.9 pF integrator starts from 0 V and slews to
   its balance on its small tail current. Runs of the whole receiver and
   of the generator alone outside the repository on 2026-12-24, not
   repeated here, put the I/Q balance well after the stack current: at
   slow the I/Q gain row still failed once the stack current had settled,
   at tt it was met by then. The circuit is unchanged; the README and the
   datasheet say that the loop's settle time holds for an LO that arrives
   after the supply and that the start-up row counts the stack current
   only. Holding the integrator from a power-on signal as well as from the
   detector has not been tried.

CI over its CPU budget with the loop
   The first clean-clone run with the loop took 169.5 CPU-minutes (27 min
   52 s on 8 cores) against 130. Each whole-circuit transient with the LO
   running took exactly its length over the 40 ps step limit in steps, so
   the limit, not the circuit, set its cost. At tt, 50 ps moved the
   conversion gain by 0.003 dB and the I/Q errors by at most 0.003 dB, and
   60 ps moved the conversion's I/Q gain error by 0.01 dB but the mismatch
   seeds' by up to 0.04 dB. With the whole-circuit transients at 50 ps, the
   lo bench at 30 ps (20 ps before, with a larger charge step to keep its
   overshoot clear of the duty's step noise), the tracking bench at 80 ps
   and the startup bench at 4 ns, the run took 134.4 CPU-minutes. The
   conversion, s11 and compression benches now run at 60 ps, the mismatch
   bench and all three of the model's whole-circuit runs stay at 50 ps,
   and the chain's LO and RF arrive at 7.5 us, 0.5 us before its first
   window. The model's two-tone runs at 60 ps took 7 % less time at tt and
   moved its IIP3 from -0.99 to -2.42 dBm and its chain noise figure by
   0.016 dB (``signoff sim`` of the model bench at tt, 2026-12-23), so they
   stay at 50 ps.

CI cost with the lo bench split and shorter lead-ins
   The clean-clone run of the loop's landing took 136.1 CPU-minutes. Its
   whole-circuit transients are held by the local truncation error, not
   by their step limits: at tt, s11 and compression at 80 ps in place of
   60 ps took 140 and 98 s against 147 and 100 s, and the model's two-tone
   runs at 60 ps 7 % less than at 50 ps, so only the simulated time could
   be cut. The lo bench's 1005 MHz run became the bench ``lo_1005``, so
   that the planted faults rerun only what their rows need, and the LQP
   NAND fault now aims at ``lo_quadrature_1005`` in that shorter bench
   (45.4 to 46.3 degrees at the three corners). The coherent windows kept
   their lengths and open earlier where a run at tt showed the figure
   settled (``signoff sim`` at tt, 2026-12-23, one run read at several
   window starts): the conversion bench at 0.4 us (its I/Q gain error moved
   0.004 dB and its gain 0.001 dB against 0.5 us; at 0.3 us the I/Q gain
   error moved 0.011 dB), the reflection and compression at 0.3 us (0.006
   and 0.0006 dB), the tracking average at 0.4 us (0.003 and 0.01 points of
   stack error in full and sniff), the 1005 MHz window at 0.3 us (0.05
   degrees of quadrature, within the 30 ps step's scatter of 0.16 to 0.25
   degrees between windows) and the model's two-tone windows at 0.3 us
   (model gain 0.0003 dB, chain noise figure 0.0001 dB, IIP3 0.03 dB).
   The mismatch bench keeps 0.5 us for the duty loop's tail, and the
   startup bench its 4 ns limit: at 8 ns it took 27 s in place of 46 s but
   moved the fast corner's sniff settle from 1.59 to 1.68 us. Three
   clean-clone runs of this state took 122.1, 134.6 and 114.6 CPU-minutes
   (18 min 55 s, 20 min 52 s and 17 min 48 s on 8 cores) with identical
   figures; the second had other simulations running beside it.

Crossings of the quadrature receiver
   The noise, stability, startup and conversion benches at the 32 crossings
   (README) met every row but three figures. Stack tracking reads 3.21 % in
   full mode at ss, 85 C, 1.62 V with low passives and 3.39 % in sniff at
   ff, -40 C, 1.98 V with high passives, against 3 %; the single-channel
   front end read at most 2.53 and 1.61 % at its crossings, and the cause
   at these two has not been traced yet. The startup bench counts one
   divider transition at fs, -40 C, 1.98 V with high passives, in the
   full-mode run with VDD held, where the generator's nodes start at 0 V. A
   3 us copy of that run that saved the generator's nodes (outside the
   repository, the same crossing and ff, -40 C, 1.98 V, high) shows the
   cause: the LO-present detector's node starts at 0 V, which reads as an
   LO present, so the loop runs on the static taps (I taps at 0 V, Q taps
   near 1 V) until the 0.15 uA pull-up has charged it, 1.1 to 1.3 us later.
   When the hold then engages, the actuator steps (its two sides from 0.63
   and 0.46 V to 0.60 V each at fs) and the squarer's gates move by up to
   20 mV, which can flip the squarer's static decision once. In that copy,
   at a 2 ns step, the divider held through the same step, so the flip is
   marginal. The same delay would follow an LO that stops while the
   receiver runs. Not mended yet: the detector would have to start in its
   LO-absent state and see an LO stop faster, or the hold engage without a
   step; it stands in the pending list.

Channel filter, trim and the receiver's model
---------------------------------------------

The notes below were met while the channel filter, its trim bench and the
model of the whole receiver went in. Runs are ``signoff sim`` runs of the
bench named, core extracted, other cells from their netlists, on
2026-12-24, unless a note says otherwise.

Model gain from block figures
   The model took the quad's conversion from a transient of the core and
   then applied the same load and follower, so a fault in gm, the boost,
   the quad, the LO swing or R_L moved the model and the transistors alike
   (design review, B1). The gain is now built from block runs only: the
   LNA's conductance and the pin voltage as before, the X node's
   admittance with the quad gates held at each LO state's levels
   (``xnode.sp``, .ac), one quad finger's current over gate and source
   (``quad_finger.sp``, .dc), and the gate waveform of the front-end
   transient folded over one LO period. The RF current divides among the
   four quad devices by their source conductances at each instant, with the
   X node's 0.50 to 0.56 pF and 0.16 to 0.26 mS acting at the RF and at
   every LO harmonic. The X node's capacitance is three times the 0.17 pF
   of the review's row M2, because the .ac takes in the extracted wiring
   from X to the IF nodes, the quad's junctions and overlaps and the LNA's
   drain. The model now reads 0.28, 0.21 and 0.34 dB above the whole
   circuit at tt, slow and fast (0.13, 0.16 and 0.11 dB with the
   transient-built factor; the clean-clone CI run of commit e9f26f1, with
   the filter's input in both); the quasi-static law alone read 0.7 to 0.77 dB
   high, the finite edges take 0.06 to 0.10 dB of that and the X node 0.33
   to 0.39 dB. The core's transient factor is printed beside it as
   ``quad_transient``. The X node's run must hold the IF loads at their
   running level: with the loads free, the one device held on pulled its
   load to 0.83 V and the X node read 30 mV low.

Shorter two-tone records in the model
   The model's two-tone runs moved from 403 and 404.5 MHz (IF tones and
   products on a 0.5 MHz grid, a 2 us window) to 404 and 405 MHz (2, 3, 1
   and 4 MHz, all above the LO), so a 1 us window holds whole periods of
   each and the runs stop at 1.3 us in place of 2.3 us. At tt the model's
   gain moved by 0.001 dB, its chain noise figure by less than 0.001 dB and
   its IIP3 from -0.95 to -0.99 dBm; the model bench took 297 s in place of
   412 s with other runs beside it. The transistors' two-tone bench
   (``make iip3``) keeps its tones.

Half-period windows with a fitted drift
   The mismatch bench and the model's whole-circuit run now read half an IF
   period (0.5 to 0.8333 us, 134 LO periods) and fit a DC level and a slope
   beside the IF tone, in place of a whole period's DFT. A whole period's
   DFT takes part of a drifting offset into the tone, which the fit
   removes. At tt without mismatch the two readings of the I/Q balance
   agree within 0.005 dB and 0.02 degrees. At seeds 1 to 7 (the bench's
   old 1.1667 us record, read both ways) the gain error moved by at most
   0.013 dB (seed 6: 0.320 to 0.331 dB) and the phase error by up to 0.24
   degrees (seed 6: 0.435 to 0.670 degrees), both against the rows. The RF
   tone at 403.5 MHz holds 134.5 periods of that window, so the LO
   leakage at 402 MHz is fitted with the tone beside it; a plain DFT let
   the tone into the 402 MHz line and read an incident wave larger than
   the reflected one. The whole-circuit run of the model moved by 0.002 dB.
   Each seed's run fell from about 91 s to about 70 s.

Chain windows
   The chain bench's sniff window and its return to full moved 1 us
   earlier (sniff from 10.0 us, full again from 11.5 us, MODE rising at
   10.6667 us). At tt the sniff IF settles within 0.1 % about 0.6 us after
   MODE falls and the full IF 0.1 us after it rises (``make sweeps``,
   ``results/mode_change.csv``), so both windows keep 0.8 us or more. The
   row's figure read 26.09 dB at tt against 26.11 dB in the longer run.

Filter peaking at the slow corner
   The first filter biased its OTAs from a resistor-set mirror and put a
   0.28 pF lead capacitor across each cross-coupling resistor Rx to cancel
   the OTAs' lag at 1.5 MHz. At tt it met its rows, but at ss, -40 C,
   1.62 V the OTAs lagged more than the lead corrected and the passband
   peaked by 8 dB (62 kHz wide, 7.8 dB of rejection at 300 kHz), while at
   fast it was over-corrected (-1.2 dB). A lead that suited each corner
   ran from 0.2 to over 0.3 pF (filter alone, ngspice). The bias is now a
   constant-gm cell in the input pairs' own device type with a res_high_po
   resistor, so each OTA's unit-gain frequency goes as 1/(R Cc), the same
   poly-by-MIM product as the filter's time constants and the lead, and one
   0.155 pF lead holds at every corner and crossing.

Filter start-up devices and supply
   The start-up's kick loads at l = 20 um fail the kit's model check at
   ss, -40 C, so the slow corner would not run at all; they are 8 um long.
   With a 2 um NMOS mirror in the bias cell the filter's gain moved by
   about 1 dB between 1.62 and 1.98 V, because the mirror's output sits
   near VDD - 0.5 V and its diode near 0.8 V; the mirror is 8 um long.

Filter common-mode loop
   The OTAs' common-mode loops first crossed with less than 45 degrees.
   The sense pair now has a split tail with 150 kohm between its halves,
   which degenerates it to about a third of its gm. With every output at
   VDD the virtual grounds followed, the input pairs cut off and the
   common-mode loops lost control, a second DC state at power-up. 0.1 uA
   into each first-stage node from the bias turns the drive devices on
   from that state.

Mirror ratios and the kit's finger binning
   The filter was first sized in runs of the cell alone with ngspice's
   default compatibility mode, where its power read 0.356 mW at tt. Under
   signoff, which runs ngspice in its HSPICE-compatible mode, the same
   netlist read 0.512 mW, its outputs sat 160 mV under their common-mode
   reference and the in-band gain was -2.3 dB, and a power-up transient
   ended in the same state (trim bench at tt, and runs of its decks with
   and without ``ngbehavior=hsa``). The kit's models are binned by finger
   width in that mode: the OTA tails and output sources had 4 um fingers
   and copied an 8 um bias device, and ran about 45 % more current than
   their ratio. Every mirrored device now keeps the finger width of the
   device it copies (8 um for the PMOS sources, 0.42 um for the loads
   against their common-mode diode), which gives 0.366 mW, outputs within
   28 mV of the reference and -0.18 dB at tt. Every later figure of the
   filter comes from runs through signoff.

Trim range at the crossings
   The kit's resistor and capacitor corners move RC from 0.729 to 1.326 of
   typical over the crossings (filter alone), and the OTAs' lag adds to
   it. The centring code runs from 1 (85 C with high passives) to 30
   (-40 C with low passives) over the 32 crossings, so the bank has no
   code to spare there, while the three corners take 13, 4 and 26. At each
   crossing the centre error is at most 1.39 %, the gain -0.76 to +0.55 dB
   and the rejection at least 15.2 and 34.2 dB at 300 and 600 kHz (the
   trim bench's filter part at each crossing, outside the repository). The
   bank's law is part of the specification, so a wider spread needs a
   larger nominal step of the bank, which then costs centring accuracy.

Trim code held over temperature
   The filter's centre goes as 1/(RC), the res_high_po resistors move with
   temperature, and nothing on the chip tracks them, so a code found once
   does not hold. The trim bench searches the code at the condition that
   it then measures, so it cannot show this. Runs outside the repository
   on 2026-12-24, not repeated here, held the code found at 27 C and read
   the filter at 85 C and at -40 C (ff with low passives, tt, and ss with
   high passives): the centre and 300 kHz rejection rows failed, and with
   the code searched again at the new temperature both held. The circuit
   is unchanged; the README and the datasheet say that the microcontroller
   must search the code again after the temperature has moved.

Filter noise
   The chain's own noise at the IF pins is about 22 nV/rtHz differential
   (26 dB of conversion gain and 4.6 dB DSB noise figure), so a 0.5 dB
   penalty allows 7.6 nV/rtHz from the filter. A 20 kohm input resistor,
   the least the followers may see, gives 26 nV/rtHz differential by
   itself, and every OTA's input noise reaches the filter's input through
   its virtual ground's noise gain, about 8 with Rx at a tenth of the
   integrating resistor, which a 1.5 MHz centre on a 300 kHz channel
   forces. Three designs were simulated at tt (model bench, or its filter
   noise deck through signoff): the first cut read 772 nV/rtHz (chain
   penalty 30.7 dB); the second, with strong-inversion first-stage loads,
   larger input pairs and the bias above, 637 nV/rtHz (29.0 dB); and the
   second with its resistors halved and its capacitors doubled (0.07 mm2 of
   MIM) 549 nV/rtHz, whose OTAs would need about 0.6 mW to carry the
   larger currents. The OTAs' first stages dominate. Meeting 0.5 dB would
   need input pairs of about 2 mS each and resistors near 1 kohm, several
   milliwatts, so the row stays open: the receiver needs IF gain ahead of
   the filter, which the architecture does not have (design review, F1).

Loop gain with an inner common-mode loop
   Opened at its sense, a filter OTA's common-mode loop also cuts the
   first stage's own common-mode path through the input pair's tail,
   which is positive. Where that path gains more than one, T starts near
   -180 degrees and the open loop has a pole in the right half plane; the
   closed loop is stable when T's phase rises from -180 degrees and passes
   below -1. The stability bench reads the sign at the sweep's lowest
   frequency and takes the margin above -180 degrees for such a loop. With
   the first stage's ratios wrong (above) every corner read that way; with
   them right only the slow corner does.

Front end's image response in one run
   One window cannot hold both tones: the signal at 403.5 MHz and the
   image at 400.5 MHz both land at 1.5 MHz on I and on Q, and the two
   channels' phasors give only two complex numbers for four unknowns. The
   trim bench therefore cancels the signal and starts the image at 0.6333
   us, 50 ns before the second window, and reads each tone over half an IF
   period with a fitted DC level and slope. At tt the half period read the
   I/Q balance of a whole period within 0.005 dB and 0.02 degrees.

Filter in the locked benches
   The filter holds 466 devices (each integrator's bank counted), more
   than the front end's 354, so every whole-circuit bench would take about
   twice as long with it in place.
   The locked benches load each IF pair with the filter's input as its
   equivalent: 196 kohm across the pair in full mode (twice the 98 kohm
   that the trim bench reads from each pin at tt) and nothing in sniff,
   where the filter's input switches are open, beside the 2 pF next stage.
   The trim bench reads the real filter's input (98, 106 and 88 kohm and
   at most 0.02 pF a pin at tt, slow and fast). With the equivalent in
   place the I channel's gain fell by 0.08 dB at tt (model bench). The
   whole receiver runs through the real filter in ``make receiver``.

Receiver transient switched on at once
   The first ``make receiver`` switched each tone on at t = 0. At tt with
   code 13 it read 49.1 dB of image rejection at the filter's outputs in
   the window from 6.0 us, against 60.9 dB composed, while the front end
   alone read 59.8 dB in the same run and the filter held the image's own
   sense 77 dB down. A tone that starts at once spreads over the filter's
   passband, and the passband's slowest poles decay with about 2.1 us (a
   150 kHz Butterworth edge), so 6 us later about 6 % of that ringing is
   left at +1.5 MHz, -49 dB against the signal. The bench now raises the
   tone over a 3 us raised cosine, whose spectrum 3 MHz from the tone is
   far below the image rejection read, and reads 58.0 dB against 60.9 dB
   composed (the front end's own share 59.8 against 61.8 dB, read over a
   whole IF period at 6 us in place of half periods from 0.4 us).

CI cost with the channel filter
   Three clean-clone runs of commit e9f26f1 and a758c33 (identical
   figures) took 128.3 CPU-minutes (two ``make receiver`` transients
   beside it), 134.7 and 137.6 CPU-minutes with the machine otherwise
   idle, against 130; the same benches' summed run times differed by 3 %
   between the two idle runs, and the state before the filter read 114.6
   to 134.6 over four runs. The trim bench's search stepped its code with
   ``alterparam`` and ``reset``, a new parse and operating point at every
   code (11 s at tt, 33 s at slow); it now steps the trim sources with
   ``alter`` (5 and 27 s) and finds the same codes and centres at the three
   corners. Its front-end window opens at 0.3 us, which took its runs from
   about 91 to 71 s. The conversion, compression and chain benches read
   half an IF period with a DC level and slope fitted beside the tone, as
   the mismatch bench does, and stop a third of a period sooner, and the
   mismatch bench's sniff window opens at 0.15 us. At tt (``signoff sim``,
   2026-12-24) cg_full moved from 26.034 to 26.027 dB, cg_sniff from 22.110
   to 22.113 dB, the I/Q gain and phase errors from 0.034 dB and 0.039
   degrees to 0.043 dB and 0.150 degrees (the half period from 0.4 us reads
   the duty loop less settled), compression from 0.039 to 0.034 dB and the
   chain's last window from 25.99 to 26.14 dB; power, stack tracking and
   the LO power did not move. At the other corners the half period reads
   the -26 dBm compression at 0.149 and 0.103 dB (slow and fast, against
   0.041 and 0.046 over a whole period), where the large tone's second
   harmonic, which half a period does not reject, enters the fit, the fast
   corner's I/Q phase error at 0.49 degrees (0.045) and its chain window
   at 24.91 dB (25.27), all inside their rows. The clean-clone CI run of
   commit 6bfaa53 then took 132.0 CPU-minutes and 21 min 8 s, still 2
   over the budget, which stands in the pending list.
