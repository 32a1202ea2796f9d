Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was
written, and a second reading of the plan added one case on start-up. The
first circuit was then reviewed from its netlists and from runs outside CI
(rows V1 to V5), and the model's first runs against the transistors added
rows M1 and M2. The drawn core, the benches and model, and the plan of the
quadrature receiver were reviewed next (rows L1 to L4, B2 to B5 and P1 to
P4), and building the receiver added rows Q1 to Q4. A review of that
receiver and of the duty-correction plan added rows H1, H2 and D1 to D4.
Building the channel filter and the whole receiver's model closed rows B1,
B4 and P5 of the plan's review and added rows F1 to F3. Row D5 is the
duty loop's start with the LO present as the supply ramps.
Each finding below has
its failing case, its severity, the fix and the test or run that now covers
it. No limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Noise bench, full, typical corner, LO gates at their midpoint. Each
       quad pair injects 2qI at its X node with the weight of the signal, so F
       rises by about 3.5 and the bench reads near 7 dB against a 4 dB row.
     - critical
     - The noise figure counts every generator except the four quad
       devices, the load resistors and the followers, which the post script
       finds by their nets. The quad's own share is printed as
       ``quad_share``.
     - ``tests/test_noise.py`` (known table, reordered table, missing port
       entry, missing device total, unbalanced table) and the ``noise``
       bench at each corner. With both quads and the four loads left out by
       their nets, the quadrature receiver reads 2.64 dB at tt with
       ``quad_share`` at 3.21.
   * - R2
     - Noise bench at the fast corner (85 C). A 50 ohm port at 358 K scales
       F - 1 by 290/358, so a true 4.3 dB reads 3.75 dB and passes.
     - major
     - The port's noise is referred to 290 K at every corner. ngspice runs a
       resistor's own ``temp=`` offset by TNOM in ``.noise`` (a resistor
       given 16.85 C makes noise at 317 K), so the port stays at the circuit
       temperature and the post script scales its power by 290/T.
     - ``tests/test_pad_noise.py``: a matched 6 dB pad simulated at 85 C
       reads 1 + (L - 1) 358.15/290, the same pad at 16.85 C reads L, and
       the port left unreferred is caught.
   * - R3
     - Every bench, full. A series resistor for the input inductor's Q
       carries 0.45 mA, lifts the LNA sources by 20 mV and leaves the stack
       about 20% under the replica's copy.
     - major
     - The input inductor is L with a parallel resistor for Q = 10 at
       403.5 MHz and 1 ohm of series DC resistance.
     - The ``conversion`` bench prints ``stack_full_ma`` beside
       ``replica_full_ma`` (2N times the replica current) at each corner.
   * - R4
     - Startup bench with a dead start-up device. Every current stays at
       leakage, which is also its end value, so "within 2% of final" holds
       from t = 0.
     - major
     - ``settle_us`` is taken only when the stack current's end value lies
       between half and twice its design value (0.9 mA full, 0.4 mA sniff).
       Otherwise the run reports its record length after the ramp, 25 us,
       as a lower bound on its settle time, which fails the 20 us row.
     - ``tests/test_measure.py`` (dead start) and the planted fault
       ``tests/faults/startup_gate_tied.patch``, which must fail the
       ``startup`` row.
   * - R5
     - Fast corner at 1.62 V and 85 C, full, -26 dBm. An X target made as I
       times R grows with the load drop and the LO-driven rise of the X node,
       and the quad leaves saturation at the LO peaks.
     - major
     - The reference runs in weak inversion, the X target is built from
       gate-source voltages, and the LO drive is 0.2 V peak a side.
     - The conversion bench prints the least quad Vds over its window
       (``quad_vds_full_v``) and the least X voltage. Run by hand at ff,
       85 C and 1.62 V: 0.569 V and 0.348 V, with 0.047 dB of compression
       at -26 dBm. The passive corners against the transistor corners have
       not been run.
   * - R6
     - CI time. The chain from a 20 us ramp is about 590,000 steps a corner
       and would push CI past 30 minutes.
     - major
     - The chain ramps in 2 us and opens its first window after the
       startup bench's worst settle plus 1 us. Planted faults aim at short
       benches. The chain has its own time limit.
     - Per-bench run times from the first whole signoff run, in the README.
   * - R7
     - Slow corner, full. With the follower's body at VSS its threshold is
       near 0.74 V and its gain near -2.8 dB.
     - minor
     - The followers sit in isolated p-wells with the body tied to the
       source.
     - The ``conversion`` bench prints ``follower_full_db`` and
       ``sink_vds_full_v`` at each corner.
   * - S1
     - Start-up with VDD already at its final value, or ramped slowly
       (20 ms). A starter that only kicks the mirror while VDD rises, or a
       reference that starts by itself on a fast ramp, can rest at zero
       current. The 20 us and 2 us ramps alone cannot show it.
     - major
     - The start-up circuit is static: it injects current whenever the
       reference's mirror is off, at any supply slope.
     - The ``startup`` bench adds a held-supply run in each mode with the
       reference initialised to its zero-current state, held to the same
       end-value check and the same settle row, and printed on its own as
       the project's row ``startup_held``. A cell-level run of the
       reference outside the benches also started it from a 20 ms ramp at
       the slow, typical and fast corners.
   * - V1
     - Layout of the core. The load resistors are res_high_po at w = 2 um,
       and the kit's generator draws high-po only at 0.35, 0.69, 1.41, 2.85
       and 5.73 um, so the schematic cannot be drawn.
     - major
     - Each R_L is two series segments of 2.85/3.54 um, 1.09 kohm in all as
       before, interleaved with dummies in the layout. The other resistors
       of the four cells were already at drawable widths.
     - LVS of the drawn core in ``signoff run signoff/core.toml``, and
       every row of ``signoff/enstak.toml`` on the extracted core.
   * - V2
     - The LO-bias buffer (XBN1, XBN2, XBP1, XBP2) is a unity-gain amplifier
       that drives the 21 kohm feeds, the LO coupling capacitors and the LO
       source, and its stability was not shown.
     - major
     - The buffer's loop is opened at its own pair of ports (LO_BIAS,
       LO_BIAS_FB) in each mode with its real load, one loop at a time.
       ``pm_deg`` is the worst of the four margins, each printed by name.
     - The ``stability`` bench at every corner and crossing (buffer margin
       above 95 degrees everywhere, so the OTA loop sets the row), and
       ``tests/test_stability.py``.
   * - V3
     - Noise figure at the hot end, schematic: ss, 85 C, 1.62 V with high
       passives read 3.76 dB against 4 dB, before extraction adds any
       capacitance. The LNA devices gave about 97% of F - 1.
     - major
     - LNA fingers of 4/0.25 um instead of 2.5/0.25 um, deeper in moderate
       inversion, and Cc of 1.8 pF instead of 1 pF. Full-mode S11 at tt
       moves from -22 to -16 dB, and sniff-mode S11 improves.
     - The project's row ``nf_full_range`` (noise bench at -40 C and 85 C at
       each corner) and the crossing runs in the README, whose worst case
       is 3.25 dB with the core extracted.
   * - V4
     - Stack tracking cold at high supply: ff, -40 C, 1.98 V with low
       passives read 3.4% in sniff mode against the project's 3% row.
     - minor
     - The LO swing lifts the mean X voltage about 0.1 V above XR, which the
       LNA's drain-induced barrier lowering turns into current. The LO-bias
       replica M3r is now eight quad fingers, so the X nodes average near
       XR, and the X target rose to keep the least X voltage near 0.30 V.
       The row's bound is unchanged.
     - The project's rows ``stack_tracking_full_range`` and
       ``stack_tracking_sniff_range`` (conversion bench at -40 C and 85 C at
       each corner) and the crossing runs in the README.
   * - V5
     - Extraction renumbers the core's devices and adds parasitic
       capacitors, while the noise figure finds the quad devices, the loads
       and the followers by their nets in the netlist.
     - major
     - The rule is by net and cell, and the load segments are found by
       their VDD node, so it does not depend on names. Magic keeps the
       port names and writes the inner X nets in lower case, which the
       reader folds.
     - ``tests/test_extracted_noise.py``: a small front end run in ngspice
       at tt with a schematic core and with the same core written as Magic
       extracts it (renumbered devices, unnamed series nodes, wiring
       capacitance) finds the same devices and reads 8.024 and 8.030 dB.
       The noise bench at tt reads 2.579 dB on the schematic and 2.593 dB
       with the core extracted.
   * - M1
     - Whole chain at the 1.5 MHz IF, tt, full mode. The model's
       double-sideband noise figure is 13.0 dB (an estimate from .noise at
       eight LO phases, model bench of 2026-12-23, split by device from its
       phase runs). Of F - 1 = 19, the LNA side gives 0.8, the quad devices
       6.7 (mostly flicker noise), the two followers 9.1 (mostly flicker
       noise), their sinks 1.9 and the load resistors 0.4.
     - major
     - The first release left it, because no row of the specification bounds
       the chain's noise. The quadrature receiver has the row ``nf_chain``
       (8 dB): the followers are low-threshold 100/0.5 um devices (50 um2 of
       gate), the sinks 4 um long, and the LO is the 25 % LO of row Q1.
     - ``model.nf_dsb_db`` of the model bench at every corner (row
       ``nf_chain``): 4.67, 3.95 and 5.58 dB at tt, slow and fast
       (clean-clone CI run named in the README).
   * - M2
     - Quad conversion factor at tt. The quasi-static switching law of a
       measured quad finger gives 0.96 of 2/pi at the model's LO swing,
       while the core converts at 0.87 of 2/pi (0.9 dB less), so a model
       built on the switching law alone would read 0.9 dB high.
     - minor
     - The quasi-static law holds no capacitance at the X nodes, while each
       carries about 0.17 pF (82 fF of device capacitance at the tt
       operating point and 88 fF of extracted wiring) and the quad's source
       impedance swings at twice the LO frequency. The
       model takes the factor from a transient of the core driven with RF
       current and prints the quasi-static factor beside it
       (``quad_static``).
     - ``model.cg_error_db`` (the row ``model_agreement``) at tt, slow and
       fast, ``model.quad_factor`` and ``model.quad_static`` beside it, and
       ``tests/test_model.py`` for the switching law itself (2/pi when
       hard-switched, tanh in weak inversion).
   * - L1
     - Drawn core, LO to IF. YP sat on the drain track next to QP in both
       quad rows, so QP coupled 2.1 fF more into YP than QN did, about
       -87 dBV of 402 MHz at the IF on every die.
     - major
     - The second quad row mirrors the first about the block's centre with
       the positive and negative phases swapped, and the I and Q tracks
       swap places between the rows, so each phase couples alike into the P
       and N drains of its channel. The net term C(P,YP) - C(N,YP) -
       C(P,YN) + C(N,YN) of the flat extraction reads +0.011 fF for the I
       pair and -0.067 fF for the Q pair.
     - The extraction of the drawn core, and the LO feedthrough of the
       mismatch run on the extracted core, reported by its worst seed (row
       ``lo_feedthrough_worst``): -70.3 dBV.
   * - L2
     - Drawn core, gates. Each finger had one gate contact, about 36 ohm in
       series with each LNA gate (+0.3 dB of noise figure) and 136 ohm with
       each quad device's gate, which a capacitance-only extraction cannot
       show.
     - major
     - Every LNA and quad finger has gate contacts at both ends, GP and GN
       are fed at the middle of the LNA row through via arrays, and each LO
       phase is strapped along its row. By hand, from the kit's sheet and
       contact resistances, the LNA gate path is 11 ohm a device (153 ohm to
       the worst single finger) and each LO phase 48 ohm a device (364 ohm to
       the worst finger, mostly its contact and poly).
     - The layout notes in the README, and the noise bench on the extracted
       core at every corner.
   * - L3
     - Drawn core, loads. One load's series link was 13 um of metal2
       through two via arrays and the other 1.5 um of metal1, 0.21 % of R_L
       and about 0.5 mV of systematic IF offset.
     - minor
     - Every load's link is the same one-pitch metal1 bridge at its bottom
       heads. With two segments a load, equal links and one centroid for
       every load cannot both hold, so the rows are D I1 Q1 Q2 I2 D with each
       channel's pair mirrored about the centre: the I and the Q loads share
       one centroid, and the P and N loads of a channel do not.
     - LVS of the drawn core, and the IF offset of the mismatch run
       (``if_offset``, 20 seeds).
   * - L4
     - Drawn core. VSS entered at one point, and QP and QN entered from
       opposite edges, which forced the LO pair apart outside the core.
     - minor
     - VSS runs as a wide metal1 bar on both side edges, tied to every tap
       ring, and the four phases enter on the left edge as one group of
       equal metal4 lines between VSS shields.
     - DRC and LVS in ``signoff run signoff/core.toml`` and the layout
       picture.
   * - B2
     - Chain noise in the model. Averaging the squared gain of held-phase
       .noise runs over-counts a switch's flicker, which reaches the IF
       through the square of the phase-averaged gain.
     - major
     - Each LO state (four plateaus and eight instants through each
       handover, weighted by their share of the measured gate waveform)
       has a .noise run and probe-current runs for the signed gain from each
       quad device to the I output. Flicker goes through the square of the
       time-averaged gain and white noise through the time average of the
       squared gain. ``nf_dsb_db`` and ``nf_ssb_db`` are printed.
     - ``tests/test_model_noise.py`` (a switch at +g and -g over two equal
       states puts no flicker at the IF; a device on in one state of four;
       a tail shared at the handovers; garbled inputs) and the row
       ``nf_chain`` at every corner: 4.67, 3.95 and 5.58 dB at tt, slow and
       fast (clean-clone CI run named in the README).
   * - B3
     - Datasheet traceability. The chain noise figure at slow and fast named
       no run, the S11 claim covered crossings that were not run (sniff S11
       is worst cold with high passives), R1's figures were stale, and the
       LO feedthrough was given as mean and 3 sigma of a dBV figure.
     - minor
     - Every figure of the datasheet names its run. On the quadrature
       receiver the s11 bench ran at the eight cold crossings with high
       passives and the eight hot ones with low passives (2026-12-23, core
       extracted): sniff S11 is worst at -10.51 dB (ss, -40 C, 1.62 V,
       high) and full S11 at -13.66 dB (ff, 85 C, 1.98 V, low). The LO
       feedthrough is reported by its worst seed.
     - Reading the datasheet against the signoff run of the README and the
       crossing runs it names.
   * - B5
     - The LO leaks to the RF port, and so to the antenna, and was never
       reported.
     - major
     - The mismatch run saves the port's voltage and current and prints
       the power that leaves the port at 402 and 804 MHz in each mode.
     - Rows ``lo_leak_402`` and ``lo_leak_804`` over 20 seeds: worst
       -81.5 and -79.0 dBm against -57 dBm at tt (clean-clone CI run),
       -81.8 and -79.1 dBm at the slow corner and -80.8 and -79.3 dBm at
       the fast corner (``make mismatch-corners``).
   * - P1
     - Sniff power at tt with the generator. Costed only by its external
       load, the plan left out the buffers' own capacitance, the divider and
       a squarer at its trip point, and sniff would reach about 1.70 mW
       against 1.6 mW.
     - major
     - The generator is itemised, the Q followers' sink leg is off in
       sniff, and the sniff stack runs at 3/9 of full.
     - Rows ``power_sniff`` (1.33 mW at tt) and ``lo_power``
       (0.623 mW at tt), and the datasheet's power by block.
   * - P2
     - Image rejection. Rejection is about 4/(e^2 + p^2), so the plan's
       0.3 dB and 2 degrees give 32.2 dB, and the I and Q devices of a tail
       share its X node in weak inversion.
     - critical
     - Front-end budget 1 degree and 0.15 dB at every corner, 1.5 degrees
       and 0.25 dB at every seed. The I and Q devices of each tail are
       interleaved common-centroid. With the 25 % LO of row Q1 the I/Q gain
       balance follows the squared 804 MHz duty instead of the devices'
       thresholds.
     - Rows ``iq_phase_error`` and ``iq_gain_error`` at every corner, and
       ``iq_phase_mismatch`` and ``iq_gain_mismatch`` over 20 seeds.
   * - P3
     - CI time. About 100 more devices and 60 ps edges push CI toward
       45 minutes.
     - major
     - Every bench is costed before the first whole run. The chain holds
       the LO and RF off through its ramp and settling at a 2 ns step
       limit. The generator's fault aims at the short ``lo`` bench.
     - The bench-cost table of the README, from the clean-clone CI run.
   * - P4
     - Noise bench with every gate at LO_BIAS, cold at 1.98 V with high
       passives. The X target read about 0.35 V there, so the LNA's drain
       would fall near 0.15 V.
     - major
     - The X target is five ninths of Vgs(XMT). LO_BIAS sits 1.5a under the
       top of the 25 % pulse, and the swing replica tracks a with VDDLO.
     - Rows ``x_target`` and ``x_midpoint`` at every corner, and the noise
       bench at the 32 crossings: XR at least 0.438 V and the X node with
       every gate at LO_BIAS at least 0.268 V.
   * - Q1
     - Chain noise with a 50 % square LO, tt, model bench. One I and one Q
       device of each tail conduct together, so each one's flicker noise
       steers tail current into the other channel for its whole half
       period. The chain read 12.1 dB against the 8 dB row.
     - critical
     - A 25 % LO: each phase is the AND of a master and a slave output, so
       one device of a tail conducts at a time and its noise reaches the IF
       only during the handovers. The gain per channel rises by 3 dB.
     - Row ``nf_chain`` at every corner, and the conversion gain rows.
   * - Q2
     - I/Q gain balance over 20 seeds at tt. Every pulse is a half period of
       the squared 804 MHz, whose duty spread from 46.2 to 54.3 % with the
       first squarer, up to 1.24 dB of I/Q gain error against 0.25 dB.
     - major
     - The squarer lost its stage-1 keeper, whose hysteresis moved each edge by its own amount, and its input inverters are 2/0.3 and 4/0.3 um. Three attempts are recorded in the design notes, and the duty-correction loop (row H1) is the fourth. With the squarer alone the worst seed read 0.70 dB; with the loop it reads 0.32 dB, and the row stays open.
     - Row ``iq_gain_mismatch`` and the ``lo`` bench's duty over the
       samples.
   * - Q3
     - Gate swing in the receiver. The first generator assumed 0.17 pF a
       phase and gave a = 0.114 V on the extracted core, whose LO wiring
       adds 72 to 74 fF a phase.
     - major
     - 74 fF coupling capacitors, with the generator's power cut to fit the
       larger load.
     - ``lo.swing_804_v`` at every corner.
   * - Q4
     - Drawn core, LO to LO. LIN couples to LQP and LIP to LQN about 13.5 fF
       against 7.5 fF for the other two pairs, which bends the gate pulses of
       the two channels differently (1.8 to 2.1 degrees at the LO
       fundamental, 0.27 degrees between pulse centres).
     - minor
     - None in the circuit. The quad switches at its gates' crossings, so
       the lo bench measures the quadrature between pulse centres, and the
       IF's own I/Q phase error reads 0.03 degrees at tt. Trim
       capacitors that evened the coupling out were dropped, because they
       would follow every change of the LO routing. The next redraw of the
       quad's LO tracks can equalise the I-to-Q neighbours.
     - Rows ``lo_quadrature`` and ``iq_phase_error``.
   * - H1
     - I/Q gain error over 20 seeds, extracted core: 0.70 dB at tt (5 seeds
       over 0.25 dB) and 1.10 dB at the slow corner (15 over). The squared
       804 MHz duty sets the balance, 0.273 dB per 1 % of duty.
     - critical
     - A duty-correction loop in the generator: RC taps on the four phase
       buffers, an integrator on the I taps against the Q taps, and an
       actuator that moves the two squarer sides' gate biases apart. The
       worst seed now reads 0.32 dB at tt (1 of 20 over, clean-clone CI
       run), 0.74 dB at the slow corner (10 of 20 over) and 0.17 dB at the
       fast corner (``make mismatch-corners``, 2026-12-23). Under mismatch
       the loop's integral path leaves a tail of about 0.43 us at tt, so
       the window reads seed 6 at 0.32 dB where it settles to 0.28 dB; of
       that, about 0.23 dB follows the I/Q share of the quad's DC current,
       which the taps cannot see. A faster integral path rang at the hot
       crossings with high supply. The row stays open, with its five
       attempts in the design notes, and the tail as a pending item.
     - Row ``iq_gain_mismatch`` at tt in CI; ``make mismatch-corners``
       writes the slow and fast corners to ``results/mismatch_corners.csv``.
   * - H2
     - Gate pulses at sf, -40 C, 1.62 V and fs, 85 C, 1.62 V sat 4.2 to 4.3
       points off 25 %, and 11 of the 32 crossings missed the 2-point row.
     - major
     - Cross-coupled pairs hold the latches, so a latch output's rise
       follows the other's fall at every corner, and the NANDs and final
       inverters give the on and off edges like shares of NMOS and PMOS
       delay. The worst crossing reads 1.03 points with the loop in place
       (ss, -40 C, 1.98 V, high passives).
     - Row ``lo_gate_duty`` at every corner, and the lo bench at the 32
       crossings (README, crossing table of the generator).
   * - D1
     - LO absent: the actuator's range covers the squarer's static
       decision, so a running integrator flips it, clocks the divider and
       limit-cycles, kicking the quad gates by 2a.
     - critical
     - An LO-present detector (a switched-capacitor pump on the clocks
       against a pull-up) shorts the taps and holds vc at the integrator's
       balanced output while the LO is absent. Its first pull-up lost to
       the switches' leakage at ff, 85 C; it is now about 0.15 uA.
     - Rows ``lo_absent_transitions`` (lo bench) and ``startup_divider``
       (startup bench, LO off) at every corner.
   * - D2
     - A 1 MHz crossover at 45 degrees leaves 21 % of the starting error at
       0.5 us, and an .ac loop break cannot show the margin of a loop whose
       forward gain exists only with the LO running.
     - major
     - The loop starts from the integrator's own balanced output when the
       LO arrives after the supply (row D5), and the actuator's reference
       is that node, which adds a proportional path.
       Its margin is shown by a charge step on the integrator with the LO
       running, after the bench's window. Without mismatch it settles in
       22 to 35 ns at the corners and at most 0.205 us at the crossings;
       under mismatch the integral path's tail of about 0.43 us is still
       open (design notes, pending item ``loop_settle_mismatch``).
     - Rows ``lo_loop_settle``, ``lo_loop_overshoot`` and ``lo_width_error``
       at every corner, and the lo bench at the 32 crossings.
   * - D3
     - A range of +/-3 % of duty is short of the 4 % that the worst
       slow-corner seed needs, and equal steering of a side's n and p
       diodes cancels.
     - major
     - Each side's n and p gates are sunk together through their feeds,
       against fixed halves. With 70 kohm feeds the actuator held at its
       ends gives 43.9 to 56.0 % at ss, -40 C, 1.62 V (generator alone,
       2026-12-23).
     - The range run in the design notes, and ``make mismatch-corners``.
   * - D4
     - CI time: 157 CPU-minutes on 8 cores before the loop, which makes
       every whole-circuit step dearer.
     - minor
     - KLU in both configurations, a full-mode deck for the core's row, a
       short stack-tracking bench for the range rows, the s11 leak over
       40 LO periods, a shorter sniff run in the mismatch bench, and step
       limits of 50 ps for the whole-circuit transients (40 ps before),
       30 ps for the lo bench and 4 ns for the startup bench, each checked
       against the finer step at tt. With the loop in place and the old
       limits the clean-clone run took 169.5 CPU-minutes, and 136.1 with
       the new limits. The whole-circuit transients are held by the
       truncation error, not by their limits, so the next cuts were in
       simulated time: the 1005 MHz run as its own bench, so that the
       planted faults rerun less, and coherent windows that open earlier
       where a run at tt showed the figures settled (design notes). Three
       clean-clone runs of that state took 122.1, 134.6 (with other
       simulations beside it) and 114.6 CPU-minutes, 17 min 48 s to
       20 min 52 s on 8 cores.
     - User plus system time of the clean-clone CI run, in the README's
       cost table.
   * - D5
     - LO present while VDD and VDDLO ramp: the detector never holds the
       loop, the integrator starts from 0 V, and at slow the I/Q gain row
       fails after start-up.
     - major
     - None yet; stated in the datasheet.
     - No bench.

   * - B1
     - Model agreement: the model took the quad's conversion from a
       transistor transient of the core and applied the same load and
       follower, so a fault in gm, the boost, the quad, the LO swing or R_L
       moved both sides alike, and model_agreement could not fail.
     - major
     - The model's gain is built from block runs only: the LNA's
       conductance, the X node's admittance with the quad gates held at
       each LO state, one quad finger's I-V, the gate waveform folded over
       one LO period, the load and the follower with the filter's input.
       The core's transient is printed beside it (``quad_transient``).
       model_agreement reads 0.28, 0.21 and 0.34 dB at tt, slow and fast
       (clean-clone CI run of commit e9f26f1), against 0.13, 0.16 and
       0.11 dB with the transient-built factor.
     - model_agreement at every corner, and ``tests/test_model.py``, whose
       known-answer tests move the figure through each term (gm, the
       boost, R_L, the follower's gm, the filter's input, the gate swing
       and the X node's capacitance and conductance).
   * - B4
     - Receiver: the image at 400.5 MHz converts at the full gain and the
       IF is open to 24 MHz.
     - major
     - The complex channel filter after the I and Q followers: a
       third-order Butterworth leapfrog shifted to +1.5 MHz, trimmed.
     - The trim bench's image_rejection (every corner) and
       image_rejection_mismatch (20 seeds, each with its own search), the
       adjacent-channel rows acr_300 and acr_600, passband_gain_low and
       passband_gain_high, and the planted fault
       ``filter_shift_sign.patch``, which must fail passband_gain_low.
   * - P5
     - Filter trim at the passive corners: RC of 0.7 to 1.3 needs C from
       0.77 to 1.43 of nominal, which a 0.7 to 1.3 bank cannot reach, and a
       4-bit step leaves the centre 2.6 % off.
     - critical
     - A 5-bit binary bank on every integrating capacitor over 0.74 to 1.43
       of nominal. The kit moves RC from 0.729 to 1.326 over the crossings,
       and the trim search puts the centre within 1.39 % at every one of
       them with codes 1 to 30.
     - trim_range (the code found is never at either end of the bank, at
       every corner and seed), centre_error at every corner, and the
       filter's part of the trim bench at the 32 crossings (design notes).
   * - F1
     - Filter noise: the front end's IF noise is about 22 nV/rtHz, so the
       filter's 0.5 dB row allows 7.6 nV/rtHz; a 20 kohm input resistor
       alone gives 26 nV/rtHz and each OTA's noise reaches the input with a
       gain of about 8. The built filter reads 637 nV/rtHz at tt, 29 dB on
       the chain.
     - critical
     - None within this architecture at 0.4 mW: three designs read 772,
       637 and 549 nV/rtHz. The receiver needs IF gain ahead of the filter,
       a change to the architecture that needs its own review. The row
       stays open.
     - filter_noise (model) at every corner, in signoff/pending with its
       figures.
   * - F2
     - Filter bias under the kit's finger binning: the OTA tails and
       output sources copied an 8 um bias finger with 4 um fingers. Under
       signoff the filter drew 0.512 mW against 0.4 and its outputs sat
       160 mV below their common-mode reference.
     - major
     - Every mirrored device keeps the finger width of the device it
       copies; 0.366 mW at tt.
     - filter_power at tt and the trim bench's gain rows at every corner.
   * - F3
     - CI time: with the filter in place every whole-circuit bench would
       simulate 466 more devices than the front end's 354, and the trim
       search adds a front-end transient at 3 corners and 20 seeds.
     - major
     - The locked benches load the IF pins with the filter's input as its
       equivalent (196 kohm across each pair in full mode, open in sniff),
       which the trim bench checks against the real input. The trim bench
       reads the signal and the image over half an IF period each, the
       mismatch bench and the model's whole-circuit run read half an IF
       period with a fitted drift, the model's two-tone runs a 1 us window,
       and the chain's sniff window opens 1 us earlier.
     - User plus system time of the clean-clone CI run, in the README's
       cost table.
