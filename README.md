# Enstak

Enstak is the quadrature receive front end (402 to 405 MHz, MICS band) of an
implant microcontroller, on SKY130 at 1.8 V. A capacitor cross-coupled
common-gate LNA in moderate inversion carries one bias current, which flows
on through an I quad and a Q quad held below threshold and into four
2.2 kohm IF loads. An on-die LO generator squares an 804 MHz LO, divides it by
two in two static latches and gives four 25 % phases, so exactly one quad
device of each LNA tail conducts at a time. A duty-correction loop in the
generator compares the mean of the I phases with the mean of the Q phases
and moves the squarer's two input biases apart until they match.
Low-flicker source followers (low-threshold 100/0.5 um) drive IFIP/IFIN and
IFQP/IFQN. A complex channel filter follows them in the receiver
(`enstak_receiver`), a third-order Butterworth band-pass shifted to
+1.5 MHz that passes the 300 kHz channel, rejects the image's sense and is
trimmed by a 5-bit code (TRIM[4:0]). MODE selects full receive (1) or sniff
(0), where the stack runs at 3/9 of its full current, only the I channel is
biased and the filter is off.

```
 port -> balun 1:4 -> RFP/RFN -> [LNA M1 M2, Cc] -XP/XN-+-> [I quad M3..M6] -> [R_L I] -> [followers I] -> IFIP/IFIN
                                  ^ GP/GN               +-> [Q quad M7..M10] -> [R_L Q] -> [followers Q] -> IFQP/IFQN
                                  |                          ^ LIP LIN LQP LQN
   [replica bias: M1r, M3r, OTA, X target, swing replica] -LO_BIAS-> [LO generator: squarer, divide-by-two, 25 % buffers] <- LO2P/LO2N, VDDLO
                                                                      [duty loop: taps, integrator, LO detector, actuator]
   MODE -> [reference: beta multiplier, start-up, mode legs] -> follower sinks ISF, ISFQ
   IFIP/IFIN, IFQP/IFQN -> [channel filter: complex leapfrog at +1.5 MHz, six OTAs, TRIM[4:0]] -> OUTIP/OUTIN, OUTQP/OUTQN
```

## Quadrature receiver figures

These figures come from one `.ci/run` in a clean clone of commit 6bfaa53
on 2026-12-24 (`signoff run signoff/enstak.toml`, 21 min 8 s on 8 cores),
and the clean-clone runs of commits 5e6fe29 and 4232f5b read the same
figures, with the core drawn and extracted (capacitance only) and the
other cells from their netlists. The rows marked model come from that
run's model bench, the filter rows from its trim bench; every other figure
is the extracted core's. `signoff/enstak.toml` ends SIGNOFF OPEN with only
`iq_gain_mismatch` and `filter_noise` failing, both in `signoff/pending`,
and its five planted faults caught, and `signoff/core.toml` ends SIGNOFF
PASS. Only `SIGNOFF PASS` is signed off.

| row | limit | tt / slow / fast |
|---|---|---|
| cg_full (I) | at least 16 dB | 26.03 / 26.47 / 25.30 |
| cg_q_full | at least 16 dB | 26.07 / 26.50 / 25.35 |
| cg_sniff | at least 9 dB | 22.11 / 21.95 / 21.89 |
| s11_full | at most -9 dB | -16.07 / -19.68 / -13.65 |
| s11_sniff | at most -7 dB | -12.60 / -10.51 / -15.18 |
| nf_full (.noise estimate) | at most 4 dB | 2.64 / 2.22 / 2.89 |
| compression_full | at most 1 dB | 0.034 / 0.149 / 0.103 |
| power_full, power_sniff, at tt | at most 4 and 1.6 mW | 2.76, 1.33 (front end; the filter below) |
| lo_power (VDDLO), at tt | at most 0.65 mW | 0.623 |
| function_corners (chain) | at least 16 dB | 26.14 / 26.50 / 24.91 |
| startup | at most 20 us | 2.61 / 5.39 / 1.59 |
| stability (worst loop, now with the filter's OTAs) | at least 45 deg | 51.8 / 51.3 / 50.6 |
| model_agreement (model against the extracted core) | at most 1 dB | 0.28 / 0.21 / 0.34 |
| iip3_model (model, stretch) | at least -12 dBm | -0.99 / -5.46 / -2.33 |
| stack_tracking_full, stack_tracking_sniff | at most 3 % | 1.26 / 0.77 / 2.01, 0.31 / 0.51 / 0.49 |
| the same at -40 and 85 C, worse | at most 3 % | 1.69 / 1.68 / 2.05 (85 C), 0.73 / 0.55 / 0.51 |
| nf_full_range, worse of -40 and 85 C | at most 4 dB | 3.10 / 3.29 / 2.89 (85 C) |
| x_target, x_operation, x_midpoint | at least 0.4, 0.4, 0.2 V | 0.487 / 0.479 / 0.503, 0.474 / 0.478 / 0.467, 0.332 / 0.331 / 0.335 |
| iq_gain_error, iq_phase_error | at most 0.15 dB, 1 deg | 0.043 / 0.032 / 0.051, 0.15 / 0.04 / 0.49 |
| lo_duty | at most 0.5 % | 0.000 / 0.024 / 0.000 |
| lo_gate_duty | at most 2 % | 0.15 / 0.68 / 0.49 |
| lo_loop_settle | at most 0.25 us | 0.027 / 0.035 / 0.022 |
| lo_loop_overshoot | at most 10 % | 0.0 / 0.0 / 0.0 |
| lo_width_error | at most 0.1 % | 0.017 / 0.066 / 0.002 |
| lo_quadrature, lo_quadrature_1005 | at most 1 and 3 deg | 0.20 / 0.34 / 0.15, 0.21 / 0.25 / 0.17 |
| lo_lock | at most 20 periods | 0.84 / 0.94 / 0.79 |
| lo_absent_power (over running) | at most 1 | 0.20 / 0.14 / 0.18 |
| lo_absent_transitions, startup_divider | none | 0 at every corner |
| nf_chain (model, DSB, at the IF pins) | at most 8 dB | 4.65 / 3.96 / 5.50 |
| mismatch_gain, 20 seeds at tt | at least 16 dB | 25.58 least |
| iq_gain_mismatch, 20 seeds at tt | at most 0.25 dB | 0.332 worst (sample 6), 1 of 20 over |
| iq_phase_mismatch, 20 seeds at tt | at most 1.5 deg | 0.67 worst (sample 6) |
| lo_leak_402, lo_leak_804, 20 seeds, worse mode | at most -57 dBm | -81.3, -79.1 worst |
| lo_feedthrough_worst (stretch), 20 seeds | at most -40 dBV | -70.1 worst |
| image_rejection (receiver, composed) | at least 35 dB | 59.0 / 54.8 / 59.3 |
| image_rejection_mismatch, 20 seeds at tt | at least 30 dB | 35.8 worst (sample 6) |
| trim_range (codes to the nearer end), code found | at least 1 | 13 / 4 / 5, codes 13 / 4 / 26 |
| trim_range_mismatch, 20 seeds | at least 1 | 13, code 13 at every seed |
| centre_error | at most 1.5 % | 0.85 / 0.82 / 0.79 |
| passband_gain_low, passband_gain_high | -1 to 1 dB | -0.18 / 0.51 / -0.27 |
| acr_300, acr_600 | at least 15 and 25 dB | 16.1 / 15.9 / 16.4, 34.9 / 35.1 / 35.1 |
| filter_input_resistance, filter_input_capacitance | at least 20 kohm, at most 1 pF | 98 / 106 / 88, 0.010 / 0.004 / 0.013 |
| filter_power, filter_power_sniff, at tt | at most 0.4 mW, 5 uW | 0.366, 0.008 |
| filter_noise (model) | at most 0.5 dB | 29.1 / 28.9 / 29.1, open |

The full table of every row, with the corner of its
worst figure, is `build/signoff/enstak/spec/table.md` after a run.

The duty-correction loop holds the I and Q pulse widths at the phase
buffers. It starts from the integrator's balanced output when the LO
arrives after the supply, and while the LO is absent a detector shorts its
taps and holds it, so the divider never moves (rows
`lo_absent_transitions` and `startup_divider`). When the LO is already
present as the supply ramps, the detector never holds the loop, so the
integrator starts from 0 V and the I/Q balance settles well after the
stack current. At the slow corner the I/Q gain row still fails when
start-up is complete. The settle time in the table holds for an LO that
arrives after the supply. Its margin shows in a 15 fC charge step on its
integrator with the LO running, after the lo bench's window. The I/Q gain
error under mismatch fell from 0.70 dB (5 of 20 seeds over 0.25 dB) to
0.33 dB at its worst seed (1 of 20 over), and `iq_gain_mismatch` stays
open. Two things are left (design notes). Without mismatch the loop
settles in 22 to 35 ns, but a seed's error leaves a tail of about 0.43 us
in its integral path, so the mismatch bench's window, from 0.5 us after
the LO's arrival, reads seed 6 at 0.33 dB (0.32 dB over the whole IF
period that the bench read before) where it settles to 0.28 dB; and of
that, about 0.23 dB is the quad's I/Q share of the tail current, which the
buffer taps do not see.

The channel filter follows the followers in the receiver. Its trim bench
finds the code at each corner and seed and composes the front end's I and
Q at the signal and the image with the filter's response (datasheet,
section Channel filter). The receiver rejects the image by 54 dB or more
at the corners and 35.8 dB at the worst seed, where the front end's own
I/Q error sets it. `make receiver` runs the whole receiver through the real
filter at tt and writes `results/receiver.csv` beside the composed figure.
The filter's own noise, 637 nV/rtHz at its input, raises the chain's noise
figure by 29 dB, against the 0.5 dB of row `filter_noise`: a
resistor-input complex filter at 0.4 mW behind 26 dB of front-end gain
cannot reach it, and the row stays open with its analysis and three
attempts (design notes; design review, F1).

`make mismatch-corners` writes the slow and fast corners' 20 seeds to
`results/mismatch_corners.csv`. Its run of 2026-12-23 on the state before
the channel filter (commit 3bd5f6c, a whole IF period's window) reads
a worst I/Q gain error of 0.74 dB at the slow corner (seed 6, 10 of 20
over 0.25 dB) and 0.17 dB at the fast corner (seed 6, none over), worst
phase errors of 0.70 and 0.46 degrees, and LO leakage at the port of
-81.8 and -79.1 dBm (402 and 804 MHz) at the slow corner and -80.8 and
-79.3 dBm at the fast corner. At the slow corner the loop's integral path
is slowest, so the window reads the seeds less settled than at tt; the
same run with the earlier 0.94 pF integrator read 0.56 dB there.

## Results of the single-channel front end

Each figure below comes from one whole run, `signoff run signoff/enstak.toml`
of 2026-12-23, with the core drawn and extracted (capacitance only) and the
reference, the replica bias and the IF buffer simulated from their SPICE
netlists with estimated wire loads between the cells. The figure in
parentheses comes from the schematic of every cell, run on the same day as
`signoff sim signoff/enstak.toml BENCH --schematic --corner tt,slow,fast`.
The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and
capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| cg_full | conversion.cg_full_db | at least 16 dB | 22.43 (22.52) | 23.21 (23.33) | 21.34 (21.42) |
| cg_sniff | conversion.cg_sniff_db | at least 9 dB | 20.09 (20.34) | 20.17 (20.53) | 19.54 (19.70) |
| s11_full | s11.full_max_db | at most -9 dB | -16.03 (-15.84) | -19.62 (-19.29) | -13.54 (-13.41) |
| s11_sniff | s11.sniff_max_db | at most -7 dB | -17.97 (-18.08) | -14.33 (-14.41) | -24.05 (-24.13) |
| s11_full_stretch | s11.full_max_db | at most -12 dB (stretch) | -16.03 (-15.84) | -19.62 (-19.29) | -13.54 (-13.41) |
| nf_full | noise.nf_full_db, .noise estimate | at most 4 dB | 2.59 (2.58) | 2.18 (2.17) | 2.84 (2.83) |
| compression_full | compression.full_db | at most 1 dB | 0.050 (0.047) | 0.069 (0.056) | 0.041 (0.040) |
| iip3_model | model.iip3_dbm | at least -12 dBm (stretch) | -2.28 | -3.07 | -1.88 |
| power_full | conversion.power_full_mw | at most 4 mW at tt | 1.95 (1.95) | | |
| power_sniff | conversion.power_sniff_mw | at most 1.6 mW at tt | 0.90 (0.90) | | |
| function_typical | chain.cg_full_db | at least 16 dB at tt | 22.43 (22.52) | | |
| function_corners | chain.cg_full_db | at least 16 dB | 22.43 (22.52) | 23.21 (23.33) | 21.34 (21.42) |
| startup | startup.settle_us | at most 20 us | 2.81 (2.77) | 5.98 (5.92) | 2.14 (2.11) |
| stability | stability.pm_deg | at least 45 deg | 71.4 (71.3) | 67.8 (67.7) | 74.3 (74.0) |
| model_agreement | model.cg_error_db | at most 1 dB | 0.036 | 0.002 | 0.067 |
| if_offset | mismatch.if_offset_mv, 20 seeds at tt | reported, mean ± 3 sigma | -22.2 to 16.9 (-23.6 to 23.4) | | |
| lo_feedthrough | mismatch.lo_feedthrough_dbv, 20 seeds at tt | reported, mean ± 3 sigma | -101.7 to -65.6 (-110.1 to -56.0) | | |
| startup_held | startup.settle_held_us | at most 20 us | 2.81 (2.77) | 5.98 (5.92) | 2.14 (2.11) |
| stack_tracking_full | conversion.stack_error_full_pct | at most 3 % | 1.22 (1.19) | 1.04 (1.02) | 1.34 (1.31) |
| stack_tracking_sniff | conversion.stack_error_sniff_pct | at most 3 % | 0.06 (0.05) | 0.03 (0.06) | 0.07 (0.06) |
| stack_tracking_full_range | the same at -40 and 85 C, worse | at most 3 % | 1.65 at 85 C | 2.04 at 85 C | 1.34 at 85 C |
| stack_tracking_sniff_range | the same at -40 and 85 C, worse | at most 3 % | 0.55 at -40 C | 0.97 at 85 C | 1.00 at -40 C |
| nf_full_range | noise.nf_full_db at -40 and 85 C, worse | at most 4 dB | 3.05 at 85 C | 3.25 at 85 C | 2.84 at 85 C |
| mismatch_gain | mismatch.cg_full_db, 20 seeds at tt, least | at least 16 dB | 22.19 (22.25) | | |

The model rows come from the model bench of the same run with the core
extracted, and were not run on the schematic. The rows from startup_held
down are the project's own, in `signoff/enstak.toml`. The range rows run their bench at -40 and 85 C at
each corner's process, supply and passives, and were run on the extracted
core only. The settle time of the startup row is counted from the end of
the 20 us supply ramp, and in the held runs from t = 0. Both ramp runs had
settled by the end of the ramp at every corner, so the held-supply runs set
the figure. Open items, with their reasons, are listed in `signoff/pending`,
which CI prints.

The drawn core alone is judged by `signoff run signoff/core.toml`, whose one
row holds full-mode conversion gain on the extracted core with the other
cells from their netlists. Its conversion bench runs `bench/conversion_full.sp`,
the full-mode transient of `bench/conversion.sp` alone, because the row reads
nothing from the sniff run. Its run of 2026-12-23 reads 22.43, 23.21 and
21.34 dB at tt, slow and fast (at least 16 dB), and its planted layout fault
reads -39.5 to -45.8 dB.

The datasheet, `doc/datasheet.rst`, gives every figure with its source
(model, schematic or extracted layout) and the run that made it, with the
model's equations and the typical curves.

## Model

`enstak/model.py` is a behavioural model of match, conversion gain, noise
cascade, third-order term and channel filter, written in the order the
signal meets them. Its parameters come from block simulations at the same
corner, which the command bench `model` (`python3 -m enstak.blocks`, decks
in `bench/model/`) runs through signoff's header and cell netlists. The
conversion gain is built from block figures only: the LNA's conductance
and boost, the X node's admittance with the quad gates held at each LO
state, one quad finger's I-V over gate and source, the generator's gate
waveform folded over one LO period from a two-tone transient of the core,
the load and the follower with the filter's input. The core's own
transient factor is printed beside it (`quad_transient`) and does not
enter it. The bench also runs the core with its pins held for the
third-order term, .noise of the IF side with the gates held at 36 states
of the LO period (flicker weighted through the square of each switch's
phase-averaged gain, white noise through the mean of its squared gain),
the filter's code search, its response at the code found and its .noise.
It then runs the whole circuit at -50 dBm and prints the model's conversion
gain, the transistors' and their difference (`cg_error_db`, row
`model_agreement`), the Q channel (`cg_q_model_db`), the chain noise
figure at the IF pins (`nf_dsb_db`, row `nf_chain`) and with the filter
(`nf_dsb_filter_db`, and `filter_noise_db`, row `filter_noise`), the
image rejection that the model's I/Q error gives through the filter
(`image_rejection_db`) and the model's IIP3 (`iip3_dbm`, stretch row
`iip3_model`).

| make target | what it runs | results |
|---|---|---|
| `make iip3` | the model bench at tt, slow and fast, and the two-tone bench `bench/iip3.sp` on the transistors at the same corners at -40, -35 and -30 dBm a tone | `results/iip3.csv` |
| `make sweeps` | the model bench over supply and temperature at tt, with the noise, s11, single-tone and chain benches beside it on the transistors | `results/band.csv`, `conditions.csv`, `compression.csv`, `mode_change.csv` |
| `make filter` | the trim bench at tt, slow and fast and at 20 seeds at tt, and the model bench at tt | `results/trim.csv`, `filter_response.csv`, `image_rejection_seeds.csv`, `chain_noise_if.csv` |
| `make receiver` | the trim bench at tt for its code, then `bench/receiver.sp` (the front end through the channel filter, 6.67 us) with the signal and with the image | `results/receiver.csv` |

Both targets run through `signoff sim` with the core extracted, the two-tone
bench from `bench/long.toml`, a configuration that CI never runs, and write
the command and date at the top of each CSV file. `python doc/plots.py` then
redraws the datasheet's curves from `results/`. The last `make iip3` and
`make sweeps` ran on the state before the channel filter (commit 3bd5f6c)
on 2026-12-23. `make iip3` gave a model IIP3
of -0.97, -5.27 and -2.38 dBm at tt, slow and fast, and -3.8, -7.0 and
-2.9 dBm on the transistors at -35 dBm a tone.

## Layout

![enstak_core](doc/core_layout.png)

`layout/core.tcl` draws enstak_core in Magic from the kit's device
generators, and `make layout` writes `build/layout/enstak_core.gds`. From
the bottom: the RF inputs enter through the two cross-coupling capacitors,
whose bottom plates carry RFP and RFN and whose top plates run straight up
to the middle of the LNA row, where GP and GN feed both gate tracks through
via arrays. The LNA row holds 36 single fingers in ABBA order with a dummy
at each end. The I and Q quads have one row for each tail (XP below, XN
above), mirrored about the block centre with the LO phases swapped, so
every LO phase sees the P and N drains of its channel alike; in each row
the I and Q devices of a tail are interleaved about one centroid. The four
LO phases come in from the left edge as one group of equal lines, each
with VSS on one side and its partner on the other, up risers outside the
quad's ring. The loads sit at the top in the order D I1 Q1 Q2 I2 D, two
segments a load with the same one-pitch metal1 link at every bottom head,
and VDD and the IF outputs on the top heads. Every LNA and quad finger has
gate contacts at both ends, each array has its own p+ tap ring, and VSS
comes in on both sides. Every port, and the inner nets XP and XN, is
labelled on metal in the top cell.

Extraction is capacitance only, so the series resistance is estimated by
hand from the kit's sheet and contact resistances (design review, row L2):
the LNA gate path is about 11 ohm a device (153 ohm to the worst single
finger) and each LO phase about 48 ohm a device (364 ohm to the worst
finger, mostly its contact and poly).

The core is 6062 um2 (signoff's enstak_core.area_um2, reported only) and
carries 826 fF of extracted wiring capacitance (enstak_core.wiring_fF),
both from the clean-clone CI run named above. `signoff/core.toml` passes its
DRC (Magic's full rules), LVS (Netgen against `netlist/core.spice`) and
extraction checks in that run. `make layout-png` redraws the picture with
KLayout's Python module.

## Sign-off

The project needs the `signoff` command (`signoff help`), which judges every
row at every corner and runs the planted faults. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. While any row or part stands in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make sim` | the layout, then the conversion bench at the typical corner with the core extracted |
| `make test` | the Python tests, then `signoff run` whole on `signoff/enstak.toml` and on `signoff/core.toml` |
| `make bench B=NAME CORNER=tt` | one bench at one corner |
| `make layout` | the core's GDS under `build/layout/` |
| `make iip3`, `make sweeps` | the long runs of the model and the transistors, outside CI, written to `results/` |
| `make filter`, `make receiver` | the trim bench at three corners and 20 seeds and the model at tt; the whole receiver through the filter at tt, outside CI |

Both `sim` and `test` draw the layout first and fill a virtual environment
in `.venv` from PyPI with the versions that `pyproject.toml` pins (numpy,
scipy, scikit-rf, matplotlib and pytest).
ngspice, Magic, Netgen, KLayout and signoff must be on the PATH, with the
sky130A kit under `$PDK_ROOT`. `.ci/run` draws the layout, runs `make test`
and prints `signoff/pending`.

The planted faults are patches in `tests/faults/` that signoff applies to a
copy of the project. `startup_gate_tied.patch` ties off the reference's
start-up device and must fail the startup row.
`cross_coupling_tenth_area.patch` draws the cross-coupling capacitors at a
tenth of their area in the netlist and the layout alike, so the boost A
falls and the LNA's noise figure rises. It must fail the nf_full row, and
reads 4.45, 3.66 and 5.08 dB at tt, slow and fast against 4 dB. The model
bench on the same patched copy at tt reads a boost of 0.22 (0.86 in the
design) and an LNA noise figure of 4.19 dB (2.56 dB).
`quad_lo_rows_swapped.patch` swaps the LO gates of the quad's XP row in the
layout script and must fail the core's cg_full row.
`lo_q_nand_polarity.patch` feeds the LQP NAND the slave latch's positive
output, so LQP lands on LIP's quarter period. It is aimed at
lo_quadrature_1005, in the shortest bench that shows it, and reads 45.7,
46.3 and 45.4 degrees at tt, slow and fast against 3 degrees (`signoff sim`
of the patched copy, 2026-12-23); the lo bench's lo_quadrature reads
45.6, 46.2 and 45.4 degrees with it. `duty_taps_swapped.patch` lands the
duty loop's I taps on its Q sense node and the reverse, a sign slip that
runs the loop to one end of its range, and must fail lo_width_error (0.39
and 0.91 % at tt and fast against 0.1 %; at the slow corner the loop
pinned at its range end happens to leave 0.003 %).
`filter_shift_sign.patch` lands the first I-to-Q shift resistors of the
channel filter on the wrong virtual grounds, so the first integrator pair's
poles leave +1.5 MHz for the real axis, and must fail passband_gain_low
(-20.3, -19.5 and -20.4 dB at tt, slow and fast, the filter's part of the
trim bench on the patched netlist, 2026-12-24).

## Cells

| cell | netlist | contents |
|---|---|---|
| enstak_reference | `netlist/reference.spice` | beta multiplier in weak inversion (K = 8, 5 uA a branch at tt), static start-up with a clamp, MODE inverter and switched mirror legs, follower sinks for I (ISF) and Q (ISFQ, off in sniff) |
| enstak_replica_bias | `netlist/replica_bias.spice` | replica M1r on XR, OTA setting the LNA gate bias, X target (5/9 of a Vgs), gate feeds, LO bias leg M3r (one quad finger) with the swing replica that sets LO_BIAS for the square LO |
| enstak_lo_generator | `netlist/lo_generator.spice` | on VDDLO: AC-coupled squarer of LO2P/LO2N, divide-by-two of two static latches, four NAND phase buffers for 25 % pulses, coupling capacitors and LO_BIAS feeds onto the quad gates, and the duty-correction loop (RC taps, integrator, LO-present detector, actuator on the squarer's input biases) |
| enstak_core | `netlist/core.spice` | LNA pair (18 fingers of 4/0.25 um a side), cross-coupling capacitors (1.8 pF), I quad and Q quad (9 single fingers of 10/0.15 um a device) on the same X nodes, four 2.2 kohm loads of two res_high_po segments each; drawn in `layout/core.tcl` |
| enstak_if_buffer | `netlist/if_buffer.spice` | load capacitors, lvt source followers of 100/0.5 um in isolated p-wells with their bodies on their sources, mode-scaled sinks; instanced for I and for Q |
| enstak_channel_filter | `netlist/channel_filter.spice` | complex band-pass at +1.5 MHz: a third-order Butterworth leapfrog of six fully differential two-stage OTAs with their common-mode loops, I-to-Q shift resistors with lead capacitors, a 5-bit capacitor bank on every integrator (TRIM[4:0]), a constant-gm bias, input switches and output clamps for sniff |
| enstak | `netlist/enstak.spice` | the front end, with the estimated wire loads between the cells |
| enstak_receiver | `netlist/receiver.spice` | the receiver: the front end and the channel filter |

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDLO | supply | the LO generator's own supply, from the same rail through its own pin |
| RFP, RFN | input | common-gate sources, each with an off-chip inductor to VSS that carries the stack current |
| LO2P, LO2N | input | 804 MHz LO, twice the 402 MHz that the quads switch at, AC-coupled on chip |
| MODE | input | CMOS level, 1 for full receive, 0 for sniff |
| IFIP, IFIN | output | I channel, source-follower outputs, each loaded by a 2 pF next stage |
| IFQP, IFQN | output | Q channel, the same; its followers' sinks are off in sniff |
| TRIM4 to TRIM0 | input | CMOS levels, the channel filter's capacitor code, TRIM4 the MSB (enstak_receiver) |
| OUTIP, OUTIN, OUTQP, OUTQN | output | the channel filter's I and Q outputs, each loaded by 2 pF (enstak_receiver); held at VSS in sniff |

## Testbenches

The decks in `bench/` are plain ngspice decks, and `bench/parts/` holds the
parts they share: the 50 ohm port, a 1:4 balun (coupled inductors, k = 0.999),
the input inductors (L with a parallel resistor for Q = 10 at 403.5 MHz and
1 ohm of series resistance), 0.5 pF pads, the LO (804 MHz, 0.3 V peak a
side from 50 ohm), MODE through 1 kohm with 1 ns edges, 2 pF on each IF
output with the channel filter's input as its equivalent (196 kohm across
each pair in full mode, which the trim bench checks against the real
filter; design notes), VDD and VDDLO each through its own 1 ohm, and the divider's latches
started resolved (`divider_state.spice`) in every transient that starts
from an operating point. Each deck writes its waveforms, and `python -m enstak.post
BENCH` prints the figures. The `enstak` package holds that measurement code
and is tested in `tests/` on inputs made by `tests/cases/make_cases.py`.
The model, trim and stability benches are command benches
(`enstak.blocks`, `enstak.trim`, `enstak.loops`) that run their own decks
in `bench/model/`, `bench/trim/` and `bench/stability/` through signoff's
header and cell netlists; the stability bench writes the filter's loop
breaks into a copy of the simulated filter netlist at run time, so no
hand-kept copy of the filter exists.
Both configurations run ngspice with the KLU solver (`[spice] options`),
which moved no figure at tt further than a 5 to 10 % change of the time step
does, in about a tenth less CPU time than the default sparse solver. The decks
that run .noise (`noise.sp`, `model/devices.sp` and `model/quad_noise.sp`)
set the sparse solver again, because KLU has no noise analysis.

| bench | what it runs | step limit | seconds a run | runs in CI | minutes |
|---|---|---|---|---|---|
| conversion | 0.73 us transients, full then sniff, -50 dBm, half an IF period from 0.4 us | 60 ps | 103 | 3 | 5.2 |
| conversion (core) | `conversion_full.sp`, the full-mode transient alone, for `signoff/core.toml` | 60 ps | 52 | 3 + 3 fault | 4.7 |
| tracking | 0.5 us transients, full then sniff, at -40 and 85 C, average from 0.4 us | 80 ps | 59 | 6 | 5.9 |
| s11 | 0.97 us with three tones and 0.4 us with the LO alone, each mode, window from 0.3 us | 60 ps | 186 | 3 | 9.3 |
| noise | .noise at 402, 403.5 and 405 MHz, also at -40 and 85 C |  | 4 | 9 + 3 fault | 1.0 |
| compression | 0.63 us at -50 and -26 dBm, half an IF period from 0.3 us | 60 ps | 93 | 3 | 4.6 |
| startup | 45 us ramp and 25 us held runs, each mode, LO off | 4 ns | 59 | 3 + 3 fault | 8.0 |
| stability | command bench: .ac loop breaks of the replica's two loops in each mode, and of each filter OTA's two loops at codes 0, 16 and 31 |  | 20 | 3 | 1.0 |
| chain | 11.8 us from a 2 us supply ramp, LO and RF from 7.5 us, full, sniff, full, half an IF period each | 2 ns | 315 | 3 | 15.7 |
| mismatch | 0.83 us full (half an IF period from 0.5 us) and 0.25 us sniff (from 0.15 us), per seed, 20 seeds at tt | 50 ps | 75 | 20 | 25.0 |
| lo | 0.75 us at 804 MHz from an absent LO, with the duty step | 30 ps | 71 | 3 + 3 fault | 9.6 |
| lo_1005 | 0.38 us at 1005 MHz, window from 0.3 us | 30 ps | 42 | 3 + 3 fault | 5.5 |
| trim | command bench: the filter's .ac at 32 codes, its measurement at the code found, and a 1.02 us front-end transient with the signal and then the image, half an IF period each; 3 corners and 20 seeds | 50 ps | 82 | 23 + 3 fault | 38.9 |
| model | command bench: block runs, two 1.3 us core two-tone runs (windows from 0.3 us), .noise at 36 LO states, 0.83 us whole circuit, the filter's search, response and .noise | 50 ps | 357 | 3 | 17.8 |

The seconds are read from the run folders of the clean-clone `.ci/run` of
commit 4232f5b on 2026-12-24 (from the start of each run's command to the
last file it wrote), with one thread per ngspice run on 8 cores and no
other simulation of this project beside it. The seconds a run are the mean
of the bench's own runs; the minutes sum those runs and the planted
faults' reruns, read from the faults' own folders. That run took 23 min 20
s and 144.6 CPU-minutes (user 143 min 0 s, system 1 min 36 s) against the
budget of 130: the spec check of `signoff/enstak.toml` took 974 s and its
five planted faults 269 s, and `signoff/core.toml` 58 s and its layout
fault 52 s. The filter's trim bench took 31.4 of the summed minutes and
its fault 7.5. Clean-clone runs of the same circuits and benches took
132.0 CPU-minutes (commit 6bfaa53, 21 min 8 s) and 121.9 (commit 5e6fe29,
20 min 9 s, its benches' summed minutes 130.0 against 152.3 in the run
above), and runs of commit e9f26f1 took 128.3 (two `make receiver`
transients beside it), 134.7 and 137.6, so the budget is not held in every
run and stays in `signoff/pending`. The state before the channel filter
took 114.6 to 122.1 CPU-minutes on an idle machine. Four cuts of simulated
time make room for the trim bench without a row, corner, seed or settled
window lost (design notes, section Channel filter, trim and the receiver's
model): the model's two-tone runs at 404 and 405 MHz over a 1 us window,
half-period windows with a fitted drift in the mismatch bench and the
model's whole-circuit run, and the chain's sniff window 1 us earlier.

## Crossings of the single-channel front end

The crossings of the specification's ranges were run outside CI on
2026-12-23 on the single-channel front end, with the core extracted, as
`signoff sim CONFIG BENCH --corner CROSSINGS -j N`, where CONFIG is a
scratch configuration outside the repository that lists the four cells (the
core with its layout), the project's benches and the 32 crossings below:
every process corner at -40 and 85 C, at 1.62 and 1.98 V, with the
resistors and capacitors at their own low and high corners. The benches
were noise, stability, startup, conversion and compression at every
crossing, and s11 at the eight hot crossings with low passives, where the
stack current and gm are highest. Every crossing meets every row that its
bench prints. The worst figures are 20.93 dB of full-mode gain (ff, 85 C,
1.62 V, low), 3.25 dB of noise figure (ss, 85 C, 1.62 V, high), 61.7 degrees
of phase margin (ss, -40 C, 1.98 V, low), 6.19 us of settle time (fs,
-40 C, 1.62 V, high) and -13.5 dB of full-mode S11 (ff, 85 C, 1.98 V, low).
The least X voltage falls to 0.276 V when cold with high passives, where
the LNA's saturation voltage is lowest.

| process | temp (C) | VDD (V) | R and C | cg_full, cg_sniff (dB) | stack error full, sniff (%) | least quad Vds, X (V) | compression (dB) | NF (dB) | PM (deg) | settle (us) | S11 full, sniff (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.62 | low | 21.51, 19.13 | 1.57, 0.58 | 0.787, 0.311 | 0.047 | 1.96 | 66.4 | 4.32 |  |
| ss | -40 | 1.62 | high | 23.21, 20.17 | 1.04, 0.03 | 0.799, 0.302 | 0.069 | 2.18 | 67.8 | 5.98 |  |
| ss | -40 | 1.98 | low | 21.73, 19.43 | 0.79, 0.30 | 1.105, 0.329 | 0.041 | 1.92 | 61.7 | 2.34 |  |
| ss | -40 | 1.98 | high | 23.46, 20.52 | 0.26, 0.86 | 1.119, 0.318 | 0.060 | 2.13 | 63.5 | 3.64 |  |
| ss | 85 | 1.62 | low | 21.29, 19.32 | 2.53, 1.42 | 0.604, 0.328 | 0.045 | 2.96 | 70.3 | 3.21 | -14.7, -21.2 |
| ss | 85 | 1.62 | high | 23.11, 20.49 | 2.04, 0.97 | 0.623, 0.309 | 0.056 | 3.25 | 72.7 | 3.90 |  |
| ss | 85 | 1.98 | low | 21.52, 19.54 | 1.77, 0.68 | 0.917, 0.349 | 0.031 | 2.91 | 67.3 | 2.16 | -14.0, -23.0 |
| ss | 85 | 1.98 | high | 23.35, 20.74 | 1.30, 0.23 | 0.940, 0.328 | 0.042 | 3.20 | 69.9 | 3.25 |  |
| ff | -40 | 1.62 | low | 21.65, 19.24 | 1.07, 0.05 | 0.800, 0.290 | 0.049 | 1.92 | 70.5 | 2.79 |  |
| ff | -40 | 1.62 | high | 23.34, 20.28 | 0.55, 0.65 | 0.814, 0.280 | 0.069 | 2.14 | 71.8 | 4.04 |  |
| ff | -40 | 1.98 | low | 21.90, 19.54 | 0.17, 1.00 | 1.117, 0.306 | 0.038 | 1.87 | 66.8 | 2.38 |  |
| ff | -40 | 1.98 | high | 23.62, 20.63 | 0.36, 1.61 | 1.133, 0.294 | 0.055 | 2.08 | 68.3 | 3.73 |  |
| ff | 85 | 1.62 | low | 20.93, 19.24 | 2.39, 0.84 | 0.635, 0.300 | 0.055 | 2.89 | 76.5 | 2.39 | -14.2, -21.9 |
| ff | 85 | 1.62 | high | 22.81, 20.47 | 1.79, 0.34 | 0.651, 0.283 | 0.075 | 3.18 | 78.9 | 3.32 |  |
| ff | 85 | 1.98 | low | 21.34, 19.54 | 1.34, 0.07 | 0.941, 0.323 | 0.041 | 2.84 | 74.3 | 2.14 | -13.5, -24.1 |
| ff | 85 | 1.98 | high | 23.23, 20.79 | 0.77, 0.37 | 0.961, 0.303 | 0.054 | 3.13 | 76.9 | 3.19 |  |
| sf | -40 | 1.62 | low | 21.49, 19.20 | 1.40, 0.24 | 0.811, 0.286 | 0.047 | 1.95 | 71.3 | 3.33 |  |
| sf | -40 | 1.62 | high | 23.21, 20.29 | 0.87, 0.34 | 0.823, 0.276 | 0.065 | 2.17 | 73.2 | 4.82 |  |
| sf | -40 | 1.98 | low | 21.73, 19.51 | 0.51, 0.70 | 1.127, 0.304 | 0.040 | 1.90 | 67.2 | 2.64 |  |
| sf | -40 | 1.98 | high | 23.48, 20.65 | 0.03, 1.29 | 1.141, 0.292 | 0.055 | 2.11 | 69.5 | 4.10 |  |
| sf | 85 | 1.62 | low | 21.11, 19.34 | 2.35, 0.97 | 0.630, 0.304 | 0.045 | 2.92 | 74.9 | 2.75 | -14.5, -21.6 |
| sf | 85 | 1.62 | high | 22.97, 20.58 | 1.81, 0.47 | 0.647, 0.286 | 0.059 | 3.22 | 77.5 | 3.75 |  |
| sf | 85 | 1.98 | low | 21.40, 19.59 | 1.47, 0.16 | 0.941, 0.325 | 0.036 | 2.87 | 72.3 | 2.30 | -13.8, -23.5 |
| sf | 85 | 1.98 | high | 23.28, 20.85 | 0.93, 0.33 | 0.961, 0.304 | 0.047 | 3.16 | 75.1 | 3.39 |  |
| fs | -40 | 1.62 | low | 21.49, 19.09 | 1.54, 0.33 | 0.787, 0.312 | 0.053 | 1.93 | 67.2 | 4.38 |  |
| fs | -40 | 1.62 | high | 23.17, 20.11 | 0.98, 0.31 | 0.798, 0.304 | 0.079 | 2.15 | 68.1 | 6.19 |  |
| fs | -40 | 1.98 | low | 21.73, 19.41 | 0.63, 0.65 | 1.102, 0.331 | 0.045 | 1.89 | 63.1 | 2.02 |  |
| fs | -40 | 1.98 | high | 23.45, 20.47 | 0.06, 1.31 | 1.115, 0.321 | 0.066 | 2.10 | 64.2 | 3.08 |  |
| fs | 85 | 1.62 | low | 21.06, 19.25 | 2.50, 1.09 | 0.609, 0.326 | 0.052 | 2.92 | 73.2 | 3.00 | -14.4, -21.7 |
| fs | 85 | 1.62 | high | 22.91, 20.42 | 1.94, 0.57 | 0.626, 0.309 | 0.068 | 3.21 | 75.1 | 3.78 |  |
| fs | 85 | 1.98 | low | 21.37, 19.51 | 1.58, 0.29 | 0.919, 0.349 | 0.038 | 2.87 | 69.9 | 1.94 | -13.8, -23.6 |
| fs | 85 | 1.98 | high | 23.23, 20.71 | 1.04, 0.21 | 0.939, 0.329 | 0.051 | 3.16 | 72.0 | 2.98 |  |

Two cases stood out in the crossings of the first circuit (V3 and V4 of the
design review): the thin noise-figure margin at the hot end and the stack
tracking, which missed the project's 3% row when cold. Both are kept as the
project's rows `nf_full_range`, `stack_tracking_full_range` and
`stack_tracking_sniff_range`, which run at -40 and 85 C at every corner.

## Crossings of the quadrature receiver

The noise, stability, startup and conversion benches ran at the 32
crossings below on 2026-12-23 with the state before the channel filter
(commit 3bd5f6c) and the core extracted, as
`signoff sim CONFIG noise stability startup conversion --corner CROSSINGS
-j 4`, where CONFIG is a scratch configuration outside the repository with
the project's cells and benches and the crossings as corners. That run's
PATH lacked the project's virtual environment, so its post scripts failed
to import and were run again by hand on its run folders
(`SIGNOFF_DIR=... python -m enstak.post BENCH` from `.venv`); the deck
figures come from the same runs' logs. The X target, the X mean, the quad
Vds, the noise figure, the phase margin, the settle time and the gains meet
their rows at every crossing: the least full-mode gain is 24.26 dB (ff,
85 C, 1.62 V, low), the greatest I/Q errors 0.036 dB and 0.35 degrees, the
least X target 0.438 V (sf, -40 C, 1.98 V, high), the least X in the noise
bench's state 0.268 V (ff, -40 C, 1.98 V, high), the noise figure at most
3.29 dB and the phase margin at least 54.3 degrees. The s11 bench ran
the same way at the sixteen crossings where the match is at its ends,
every process cold with high passives and hot with low passives, each at
both supplies: the worst full-mode S11 is -13.66 dB (ff, 85 C, 1.98 V,
low) and the worst sniff-mode S11 -10.51 dB (ss, -40 C, 1.62 V, high),
against -9 and -7 dB. Three figures miss, and stand in `signoff/pending`:

- full-mode stack tracking reads 3.21 % at ss, 85 C, 1.62 V with low
  passives, and sniff-mode stack tracking 3.39 % at ff, -40 C, 1.98 V with
  high passives, against 3 % (the single-channel front end read at most
  2.53 and 1.61 % at its crossings);
- the startup bench counts one transition of the divider's master latch
  at fs, -40 C, 1.98 V with high passives, in the full-mode held-supply
  run, between 1.0 and 1.5 us: the LO-present detector starts at 0 V,
  which reads as an LO present, the loop runs on the static taps until
  the detector's pull-up declares the LO absent 1.1 to 1.3 us later, and
  the hold's step on the actuator flips the squarer's static decision
  once (design notes).

| process | temp (C) | VDD (V) | R and C | cg_full I, Q, sniff (dB) | I/Q gain, phase error (dB, deg) | stack error full, sniff (%) | X target, X mean full (V) | least quad Vds, X (V) | NF (dB) | PM (deg) | settle (us) | power full, sniff, LO (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.62 | low | 24.76, 24.79, 20.97 | 0.028, 0.080 | 2.57, 1.58 | 0.499, 0.448 | 0.743, 0.399 | 2.00 | 60.6 | 3.90 | 2.26, 1.04, 0.448 |
| ss | -40 | 1.62 | high | 26.56, 26.59, 21.95 | 0.026, 0.025 | 0.77, 0.51 | 0.479, 0.478 | 0.706, 0.422 | 2.22 | 63.2 | 5.39 | 1.86, 0.95, 0.499 |
| ss | -40 | 1.98 | low | 25.13, 25.16, 21.35 | 0.024, 0.012 | 1.62, 0.46 | 0.497, 0.475 | 1.057, 0.427 | 1.96 | 55.5 | 2.70 | 3.06, 1.48, 0.708 |
| ss | -40 | 1.98 | high | 26.86, 26.88, 22.37 | 0.023, 0.029 | 0.58, 2.14 | 0.476, 0.515 | 1.014, 0.465 | 2.18 | 58.3 | 3.90 | 2.55, 1.36, 0.780 |
| ss | 85 | 1.62 | low | 24.37, 24.41, 21.27 | 0.035, 0.292 | 3.21, 1.88 | 0.554, 0.467 | 0.542, 0.417 | 2.99 | 59.6 | 3.06 | 2.99, 1.31, 0.474 |
| ss | 85 | 1.62 | high | 26.75, 26.77, 22.46 | 0.026, 0.096 | 1.68, 0.24 | 0.519, 0.485 | 0.511, 0.426 | 3.29 | 61.9 | 3.91 | 2.42, 1.15, 0.525 |
| ss | 85 | 1.98 | low | 25.26, 25.29, 21.74 | 0.030, 0.070 | 2.32, 1.03 | 0.553, 0.499 | 0.843, 0.443 | 2.95 | 55.9 | 2.17 | 3.97, 1.81, 0.753 |
| ss | 85 | 1.98 | high | 27.18, 27.20, 22.82 | 0.022, 0.025 | 0.59, 0.92 | 0.516, 0.523 | 0.812, 0.460 | 3.25 | 58.5 | 2.88 | 3.25, 1.63, 0.824 |
| ff | -40 | 1.62 | low | 24.99, 25.01, 21.22 | 0.022, 0.064 | 1.95, 0.65 | 0.462, 0.434 | 0.759, 0.381 | 1.96 | 63.3 | 2.67 | 2.25, 1.05, 0.457 |
| ff | -40 | 1.62 | high | 26.74, 26.76, 22.20 | 0.018, 0.013 | 0.19, 1.83 | 0.442, 0.466 | 0.723, 0.409 | 2.18 | 66.0 | 3.80 | 1.86, 0.95, 0.508 |
| ff | -40 | 1.98 | low | 25.36, 25.34, 21.58 | 0.015, 0.026 | 1.12, 0.37 | 0.460, 0.454 | 1.076, 0.398 | 1.92 | 58.5 | 1.87 | 3.05, 1.49, 0.721 |
| ff | -40 | 1.98 | high | 27.02, 27.06, 22.60 | 0.036, 0.059 | 1.49, 3.39 | 0.439, 0.497 | 1.027, 0.435 | 2.14 | 61.3 | 2.81 | 2.54, 1.37, 0.786 |
| ff | 85 | 1.62 | low | 24.26, 24.30, 21.51 | 0.033, 0.351 | 2.92, 1.20 | 0.505, 0.439 | 0.573, 0.390 | 2.93 | 64.8 | 2.20 | 2.98, 1.32, 0.489 |
| ff | 85 | 1.62 | high | 26.71, 26.73, 22.58 | 0.022, 0.087 | 1.21, 0.65 | 0.472, 0.457 | 0.547, 0.398 | 3.23 | 67.5 | 2.90 | 2.42, 1.16, 0.540 |
| ff | 85 | 1.98 | low | 25.37, 25.39, 21.91 | 0.029, 0.131 | 2.00, 0.49 | 0.503, 0.467 | 0.872, 0.404 | 2.89 | 62.1 | 1.59 | 3.96, 1.84, 0.779 |
| ff | 85 | 1.98 | high | 27.19, 27.21, 22.99 | 0.021, 0.078 | 0.05, 1.70 | 0.468, 0.494 | 0.840, 0.428 | 3.19 | 65.2 | 2.20 | 3.26, 1.65, 0.852 |
| sf | -40 | 1.62 | low | 24.80, 24.83, 21.12 | 0.029, 0.101 | 2.41, 1.34 | 0.462, 0.420 | 0.771, 0.367 | 1.99 | 65.8 | 3.10 | 2.23, 1.03, 0.443 |
| sf | -40 | 1.62 | high | 26.63, 26.66, 22.15 | 0.024, 0.033 | 0.54, 0.87 | 0.441, 0.447 | 0.734, 0.383 | 2.21 | 68.2 | 4.37 | 1.84, 0.94, 0.493 |
| sf | -40 | 1.98 | low | 25.22, 25.24, 21.50 | 0.018, 0.028 | 1.52, 0.22 | 0.459, 0.442 | 1.087, 0.384 | 1.95 | 60.5 | 2.23 | 3.02, 1.47, 0.696 |
| sf | -40 | 1.98 | high | 26.95, 26.97, 22.58 | 0.014, 0.011 | 0.86, 2.56 | 0.438, 0.481 | 1.041, 0.415 | 2.17 | 63.2 | 3.36 | 2.52, 1.35, 0.768 |
| sf | 85 | 1.62 | low | 24.35, 24.39, 21.46 | 0.034, 0.326 | 3.00, 1.52 | 0.510, 0.438 | 0.572, 0.384 | 2.96 | 63.4 | 2.48 | 2.97, 1.30, 0.472 |
| sf | 85 | 1.62 | high | 26.79, 26.81, 22.67 | 0.025, 0.102 | 1.44, 0.21 | 0.475, 0.453 | 0.545, 0.390 | 3.26 | 66.3 | 3.24 | 2.41, 1.15, 0.522 |
| sf | 85 | 1.98 | low | 25.33, 25.35, 21.91 | 0.023, 0.091 | 2.23, 0.73 | 0.508, 0.462 | 0.879, 0.396 | 2.93 | 59.9 | 1.88 | 3.94, 1.80, 0.749 |
| sf | 85 | 1.98 | high | 27.24, 27.26, 23.03 | 0.021, 0.023 | 0.35, 1.38 | 0.473, 0.486 | 0.844, 0.412 | 3.22 | 63.0 | 2.60 | 3.23, 1.62, 0.821 |
| fs | -40 | 1.62 | low | 24.80, 24.83, 20.96 | 0.023, 0.067 | 2.32, 0.96 | 0.499, 0.458 | 0.735, 0.413 | 1.97 | 59.1 | 3.68 | 2.27, 1.06, 0.461 |
| fs | -40 | 1.62 | high | 26.55, 26.57, 21.85 | 0.020, 0.011 | 0.31, 1.38 | 0.479, 0.491 | 0.699, 0.441 | 2.19 | 61.1 | 5.14 | 1.87, 0.96, 0.513 |
| fs | -40 | 1.98 | low | 25.17, 25.19, 21.34 | 0.019, 0.011 | 1.33, 0.19 | 0.497, 0.485 | 1.049, 0.440 | 1.93 | 54.3 | 2.63 | 3.08, 1.51, 0.729 |
| fs | -40 | 1.98 | high | 26.85, 26.88, 22.31 | 0.023, 0.001 | 1.07, 3.04 | 0.476, 0.527 | 1.002, 0.476 | 2.15 | 56.5 | 3.81 | 2.57, 1.38, 0.798 |
| fs | 85 | 1.62 | low | 24.29, 24.33, 21.29 | 0.034, 0.306 | 3.08, 1.42 | 0.547, 0.469 | 0.544, 0.423 | 2.96 | 61.3 | 2.73 | 3.00, 1.32, 0.488 |
| fs | 85 | 1.62 | high | 26.66, 26.69, 22.38 | 0.023, 0.081 | 1.43, 0.37 | 0.512, 0.489 | 0.514, 0.435 | 3.25 | 63.3 | 3.53 | 2.44, 1.17, 0.540 |
| fs | 85 | 1.98 | low | 25.26, 25.28, 21.74 | 0.025, 0.093 | 2.11, 0.55 | 0.545, 0.501 | 0.844, 0.447 | 2.92 | 57.8 | 1.98 | 3.99, 1.84, 0.774 |
| fs | 85 | 1.98 | high | 27.12, 27.11, 22.80 | 0.006, 0.008 | 0.23, 1.55 | 0.510, 0.528 | 0.808, 0.470 | 3.22 | 60.1 | 2.65 | 3.28, 1.65, 0.848 |

## Crossings of the LO generator

The lo bench ran at the 32 crossings below on 2026-12-23 with the state before
the channel filter (commit 3bd5f6c) of
the generator and the core extracted, as `signoff sim CONFIG lo --corner
CROSSINGS -j 4`, where CONFIG is a scratch configuration outside the
repository with the project's cells and benches and the crossings as
corners: every process corner at -40 and 85 C, at 1.62 and 1.98 V, with
the resistors and capacitors at their own low and high corners. Every
crossing meets every lo row. Before the latches were rebuilt, 11 crossings
read the gate pulses 2.1 to 4.9 points off 25 %, and with a 0.94 pF
integrator the duty step rang at ss and sf with 85 C and 1.98 V (design
notes). The crossing runs had the lo bench's LO arriving at 0.2 us, its window at
0.65 us and its charge step at 0.76 us; the bench now runs each 0.1 us
earlier, which changes none of its figures' meaning, and the figures below
come from the post script of that state run on those run folders. The model bench ran at
the crossing with the widest gate pulses, ss, -40 C, 1.98 V with high
passives (same day, 50 ps whole-circuit step): chain noise figure 3.61 dB
double sideband and 6.62 dB single sideband, model against transistors
0.26 dB (27.12 against 26.86 dB), IIP3 -2.97 dBm.

| process | temp (C) | VDD (V) | R and C | gate duty error (%) | I/Q width error (%) | settle (us) | overshoot (%) | quadrature (deg) | swing a (V) | generator power (mW) | transitions, LO absent |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | 85 | 1.62 | high | 0.31 | 0.036 | 0.035 | 0.0 | 0.21 | 0.174 | 0.539 | 0 |
| ff | 85 | 1.62 | low | 0.67 | 0.025 | 0.026 | 0.0 | 0.19 | 0.139 | 0.487 | 0 |
| ff | 85 | 1.98 | high | 0.28 | 0.007 | 0.030 | 0.0 | 0.14 | 0.223 | 0.844 | 0 |
| ff | 85 | 1.98 | low | 0.50 | 0.003 | 0.021 | 0.0 | 0.15 | 0.176 | 0.772 | 0 |
| ff | -40 | 1.62 | high | 0.11 | 0.014 | 0.036 | 0.0 | 0.19 | 0.179 | 0.507 | 0 |
| ff | -40 | 1.62 | low | 0.32 | 0.015 | 0.025 | 0.0 | 0.20 | 0.142 | 0.456 | 0 |
| ff | -40 | 1.98 | high | 0.04 | 0.015 | 0.030 | 0.0 | 0.14 | 0.228 | 0.789 | 0 |
| ff | -40 | 1.98 | low | 0.15 | 0.011 | 0.020 | 0.0 | 0.15 | 0.180 | 0.715 | 0 |
| fs | 85 | 1.62 | high | 0.24 | 0.039 | 0.118 | 0.0 | 0.21 | 0.170 | 0.539 | 0 |
| fs | 85 | 1.62 | low | 0.59 | 0.022 | 0.027 | 0.0 | 0.22 | 0.136 | 0.488 | 0 |
| fs | 85 | 1.98 | high | 0.01 | 0.005 | 0.104 | 0.0 | 0.17 | 0.220 | 0.845 | 0 |
| fs | 85 | 1.98 | low | 0.28 | 0.006 | 0.065 | 0.0 | 0.18 | 0.174 | 0.770 | 0 |
| fs | -40 | 1.62 | high | 0.07 | 0.015 | 0.035 | 0.0 | 0.21 | 0.175 | 0.513 | 0 |
| fs | -40 | 1.62 | low | 0.29 | 0.028 | 0.026 | 0.0 | 0.22 | 0.139 | 0.461 | 0 |
| fs | -40 | 1.98 | high | 0.26 | 0.013 | 0.030 | 0.0 | 0.17 | 0.227 | 0.797 | 0 |
| fs | -40 | 1.98 | low | 0.15 | 0.014 | 0.021 | 0.0 | 0.17 | 0.178 | 0.722 | 0 |
| sf | 85 | 1.62 | high | 0.20 | 0.058 | 0.088 | 0.0 | 0.24 | 0.166 | 0.521 | 0 |
| sf | 85 | 1.62 | low | 0.57 | 0.043 | 0.026 | 0.0 | 0.25 | 0.134 | 0.471 | 0 |
| sf | 85 | 1.98 | high | 0.16 | 0.016 | 0.079 | 0.0 | 0.18 | 0.218 | 0.815 | 0 |
| sf | 85 | 1.98 | low | 0.48 | 0.018 | 0.149 | 0.0 | 0.19 | 0.173 | 0.744 | 0 |
| sf | -40 | 1.62 | high | 0.50 | 0.058 | 0.031 | 0.0 | 0.30 | 0.165 | 0.493 | 0 |
| sf | -40 | 1.62 | low | 0.23 | 0.053 | 0.023 | 0.0 | 0.31 | 0.134 | 0.442 | 0 |
| sf | -40 | 1.98 | high | 0.42 | 0.011 | 0.098 | 0.0 | 0.20 | 0.223 | 0.768 | 0 |
| sf | -40 | 1.98 | low | 0.26 | 0.011 | 0.073 | 0.0 | 0.21 | 0.177 | 0.695 | 0 |
| ss | 85 | 1.62 | high | 0.01 | 0.069 | 0.094 | 0.0 | 0.31 | 0.161 | 0.524 | 0 |
| ss | 85 | 1.62 | low | 0.49 | 0.035 | 0.026 | 0.0 | 0.27 | 0.131 | 0.474 | 0 |
| ss | 85 | 1.98 | high | 0.40 | 0.034 | 0.205 | 1.3 | 0.26 | 0.214 | 0.822 | 0 |
| ss | 85 | 1.98 | low | 0.10 | 0.030 | 0.103 | 0.0 | 0.24 | 0.170 | 0.749 | 0 |
| ss | -40 | 1.62 | high | 0.71 | 0.071 | 0.033 | 0.0 | 0.35 | 0.163 | 0.498 | 0 |
| ss | -40 | 1.62 | low | 0.42 | 0.061 | 0.027 | 0.0 | 0.33 | 0.132 | 0.448 | 0 |
| ss | -40 | 1.98 | high | 1.03 | 0.019 | 0.078 | 0.0 | 0.26 | 0.222 | 0.779 | 0 |
| ss | -40 | 1.98 | low | 0.84 | 0.008 | 0.077 | 0.0 | 0.25 | 0.175 | 0.706 | 0 |

## Crossings of the channel filter

The channel filter's part of the trim bench (the 32-code search and the
measurement at the code found, driven through the I and Q followers) ran
at the 32 crossings on 2026-12-24 through `signoff sim` of a scratch
configuration outside the repository that lists the followers and the
filter, on the netlist of commit e9f26f1. Every crossing meets the
filter's rows: the centre within 1.39 % of 1.5 MHz, the gain within -0.76
and +0.55 dB, and at least 15.2 and 34.2 dB of rejection at 300 and 600
kHz. These rows hold with the code found at the operating temperature. A
code found at 27 C and held at -40 or 85 C fails the centre and 300 kHz
rejection rows, so the microcontroller must search the code again after
the temperature has moved. The code runs from 1 to 30, so the bank has no
code to spare at the crossings (design notes, section Trim range at the
crossings). Power is budgeted at tt only.

| crossing (process, temperature, supply, passives) | code | centre error (%) | gain (dB) | rejection at 300 kHz (dB) | at 600 kHz (dB) | power (mW) |
|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V, high | 1 | 0.31 | -0.15 | 16.5 | 35.2 | 0.305 |
| ff, 85 C, 1.62 V, low | 25 | 0.46 | -0.20 | 17.7 | 35.6 | 0.413 |
| ff, 85 C, 1.98 V, high | 1 | 0.10 | -0.51 | 16.8 | 35.0 | 0.391 |
| ff, 85 C, 1.98 V, low | 26 | 0.79 | -0.27 | 16.4 | 35.1 | 0.528 |
| ff, -40 C, 1.62 V, high | 3 | 0.34 | -0.16 | 17.2 | 35.4 | 0.251 |
| ff, -40 C, 1.62 V, low | 29 | 0.34 | 0.02 | 17.7 | 35.8 | 0.336 |
| ff, -40 C, 1.98 V, high | 3 | 0.56 | -0.66 | 17.3 | 35.0 | 0.329 |
| ff, -40 C, 1.98 V, low | 29 | 0.56 | -0.24 | 17.4 | 35.4 | 0.438 |
| fs, 85 C, 1.62 V, high | 1 | 0.09 | -0.39 | 16.2 | 34.8 | 0.317 |
| fs, 85 C, 1.62 V, low | 25 | 0.52 | -0.58 | 17.2 | 35.1 | 0.431 |
| fs, 85 C, 1.98 V, high | 1 | 0.86 | -0.76 | 16.6 | 34.4 | 0.407 |
| fs, 85 C, 1.98 V, low | 26 | 0.08 | -0.59 | 16.8 | 34.9 | 0.551 |
| fs, -40 C, 1.62 V, high | 3 | 0.98 | -0.35 | 16.8 | 34.8 | 0.258 |
| fs, -40 C, 1.62 V, low | 30 | 0.64 | -0.11 | 16.4 | 35.1 | 0.346 |
| fs, -40 C, 1.98 V, high | 4 | 1.28 | -0.62 | 15.2 | 34.2 | 0.337 |
| fs, -40 C, 1.98 V, low | 30 | 0.28 | -0.37 | 16.8 | 35.1 | 0.451 |
| sf, 85 C, 1.62 V, high | 1 | 0.66 | 0.32 | 17.4 | 35.7 | 0.285 |
| sf, 85 C, 1.62 V, low | 26 | 0.25 | 0.14 | 17.0 | 35.5 | 0.386 |
| sf, 85 C, 1.98 V, high | 1 | 0.78 | -0.08 | 17.3 | 35.2 | 0.366 |
| sf, 85 C, 1.98 V, low | 26 | 0.11 | -0.08 | 17.0 | 35.4 | 0.495 |
| sf, -40 C, 1.62 V, high | 3 | 1.04 | 0.55 | 17.6 | 35.7 | 0.235 |
| sf, -40 C, 1.62 V, low | 30 | 0.53 | 0.48 | 16.9 | 35.7 | 0.314 |
| sf, -40 C, 1.98 V, high | 3 | 1.18 | -0.04 | 16.8 | 34.9 | 0.309 |
| sf, -40 C, 1.98 V, low | 30 | 0.38 | 0.12 | 16.9 | 35.5 | 0.411 |
| ss, 85 C, 1.62 V, high | 1 | 1.39 | 0.11 | 16.5 | 34.7 | 0.293 |
| ss, 85 C, 1.62 V, low | 26 | 0.44 | -0.12 | 17.3 | 35.2 | 0.398 |
| ss, 85 C, 1.98 V, high | 2 | 1.30 | -0.10 | 15.2 | 34.4 | 0.377 |
| ss, 85 C, 1.98 V, low | 26 | 0.63 | -0.37 | 16.9 | 34.8 | 0.510 |
| ss, -40 C, 1.62 V, high | 4 | 0.82 | 0.51 | 15.9 | 35.1 | 0.241 |
| ss, -40 C, 1.62 V, low | 30 | 0.21 | 0.23 | 17.3 | 35.5 | 0.323 |
| ss, -40 C, 1.98 V, high | 4 | 0.67 | -0.08 | 15.9 | 34.7 | 0.317 |
| ss, -40 C, 1.98 V, low | 30 | 0.36 | -0.11 | 17.3 | 35.3 | 0.422 |

## Documents

- `doc/datasheet.rst`: the datasheet, with every figure's source and run
- `doc/design_review.rst`: the faults found in the plan, in the first circuit and by the model, and what covers each
- `doc/notes.rst`: design failures met on the way, with cause and fix
