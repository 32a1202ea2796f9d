Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was
written, and a second reading of the plan added one case on start-up. Each
finding below has its failing case, its severity, the fix and the test or run
that now covers it. No limit of the specification was changed.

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
       bench at each corner. At tt it reads 3.07 dB with ``quad_share`` at
       3.69, against the plan's 2.5 dB and 3.5.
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
