# Enstak

Enstak is the quadrature receive front end (402 to 405 MHz, MICS band) of an
implant microcontroller, on SKY130 at 1.8 V. A capacitor cross-coupled
common-gate LNA in moderate inversion carries one bias current, which flows
on through an I quad and a Q quad held below threshold and into four
2.2 kohm IF loads. An on-die LO generator squares an 804 MHz LO, divides it by
two in two static latches and gives four 25 % phases, so exactly one quad
device of each LNA tail conducts at a time. Low-flicker source followers
(low-threshold 100/0.5 um) drive IFIP/IFIN and IFQP/IFQN. MODE selects full
receive (1) or sniff (0), where the stack runs at 3/9 of its full current and
only the I channel is biased.

```
 port -> balun 1:4 -> RFP/RFN -> [LNA M1 M2, Cc] -XP/XN-+-> [I quad M3..M6] -> [R_L I] -> [followers I] -> IFIP/IFIN
                                  ^ GP/GN               +-> [Q quad M7..M10] -> [R_L Q] -> [followers Q] -> IFQP/IFQN
                                  |                          ^ LIP LIN LQP LQN
   [replica bias: M1r, M3r, OTA, X target, swing replica] -LO_BIAS-> [LO generator: squarer, divide-by-two, 25 % buffers] <- LO2P/LO2N, VDDLO
   MODE -> [reference: beta multiplier, start-up, mode legs] -> follower sinks ISF, ISFQ
```

## Quadrature receiver figures

These figures come from `signoff sim signoff/enstak.toml BENCH` runs of
2026-12-23 with the core drawn and extracted (capacitance only) and the other
cells from their netlists, at tt, slow and fast, and from the model bench
for the chain noise. `.ci/run` on a clean clone of this state (2026-12-23,
about 30 minutes on 8 cores) gave the same rows: `signoff/enstak.toml` ends
SIGNOFF OPEN with only `iq_gain_mismatch` failing, its three planted faults
caught, and `signoff/core.toml` SIGNOFF PASS. The table of results further
down belongs to the single-channel front end.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| cg_full (I) | at least 16 dB | 26.58 | 26.8 | 25.41 |
| cg_q_full | at least 16 dB | 26.61 | | 25.44 |
| cg_sniff | at least 9 dB | | 21.88 | |
| iq_gain_error | at most 0.15 dB | 0.031 | | |
| iq_phase_error | at most 1 deg | | | 0.097 |
| power_full, power_sniff | 4 and 1.6 mW at tt | 2.75, 1.32 | | |
| lo_power | at most 0.65 mW at tt | 0.61 | 0.50 | 0.75 |
| lo_quadrature (gates) | at most 1 deg | 0.26 | 0.28 | 0.26 |
| lo_quadrature_1005 | at most 3 deg | 0.33 | 0.43 | 0.32 |
| lo_lock | at most 20 periods | 0.83 | 0.95 | 0.77 |
| swing a at the gates (V) | reported | 0.181 | 0.174 | 0.177 |
| nf_chain (model, DSB) | at most 8 dB | 4.57 | 3.88 | 5.37 |
| iq_phase_mismatch, 20 seeds | at most 1.5 deg | 0.78 worst | | |
| iq_gain_mismatch, 20 seeds | at most 0.25 dB | 0.70 worst, open | | |
| lo_leak_402, lo_leak_804, 20 seeds | at most -57 dBm | -80.2, -79.3 worst | | |
| lo_feedthrough_worst, 20 seeds | reported | -70.3 dBV | | |

Blank cells were not extracted from the runs into this table. Sniff S11 at
the eight cold crossings with high passives reads -10.2 dB at worst
(sf, -40 C, 1.98 V), and the noise bench at the 32 crossings gives XR of at
least 0.438 V and an X node with every gate at LO_BIAS of at least 0.268 V.
The squarer's duty under mismatch leaves `iq_gain_mismatch` open after three
attempts (design notes). Only `SIGNOFF PASS` is signed off.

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
cells from their netlists. Its run of 2026-12-23 reads 22.43, 23.21 and
21.34 dB at tt, slow and fast (at least 16 dB), and its planted layout fault
reads -39.5 to -45.8 dB.

The datasheet, `doc/datasheet.rst`, gives every figure with its source
(model, schematic or extracted layout) and the run that made it, with the
model's equations and the typical curves.

## Model

`enstak/model.py` is a behavioural model of match, conversion gain, noise
cascade and third-order term, written in the order the signal meets them.
Its parameters come from block simulations at the same corner, which the
command bench `model` (`python3 -m enstak.blocks`, decks in `bench/model/`)
runs through signoff's header and cell netlists. The bench finds the LNA,
quad, follower and load devices in the simulated cells by their nets, runs
their operating point and noise, an AC run of the core's input admittance,
two-tone transients of the core driven with RF current and with RF voltage,
and .noise of the IF side at eight LO phases. It then runs the whole circuit
at -50 dBm and prints the model's conversion gain, the transistors' and
their difference (`cg_error_db`, row `model_agreement`), and the model's
IIP3 (`iip3_dbm`, stretch row `iip3_model`).

| make target | what it runs | results |
|---|---|---|
| `make iip3` | the model bench at tt, slow and fast, and the two-tone bench `bench/iip3.sp` on the transistors at the same corners at -40, -35 and -30 dBm a tone | `results/iip3.csv` |
| `make sweeps` | the model bench over supply and temperature at tt, with the noise, s11, single-tone and chain benches beside it on the transistors | `results/band.csv`, `conditions.csv`, `compression.csv`, `mode_change.csv` |

Both targets run through `signoff sim` with the core extracted, the two-tone
bench from `bench/long.toml`, a configuration that CI never runs, and write
the command and date at the top of each CSV file. `python doc/plots.py` then
redraws the datasheet's curves from `results/`. The last `make iip3`
(2026-12-23) gave a model IIP3 of -2.3, -3.1 and -1.9 dBm at tt, slow and
fast, and -3.8, -5.3 and -2.8 dBm on the transistors.

## Layout

![enstak_core](doc/core_layout.png)

`layout/core.tcl` draws enstak_core in Magic from the kit's device
generators, and `make layout` writes `build/layout/enstak_core.gds`. The RF
inputs enter at the bottom edge through the two cross-coupling capacitors,
whose bottom plates carry RFP and RFN and whose top plates take GP and GN
on metal4 down the sides. Above them is the LNA row, 36 single fingers in
ABBA order with a dummy at each end. The quad has one row for each tail
(XP below, XN above), each ABBA with end dummies, and the LO lines QP and QN
run as matched metal2 tracks and enter from the left and right edges. The
load resistors sit at the top in the order D A B B A D, with the IF outputs
YP and YN and the VDD bus on the top edge. Each array has its own p+ tap
ring on VSS. Every port, and the inner nets XP and XN, is labelled on metal
in the top cell.

The core is 5241 um2 (signoff's enstak_core.area_um2, reported only) and carries
485 fF of extracted wiring capacitance (enstak_core.wiring_fF). It has
zero errors in the kit's KLayout deck and in Magic's full rules, and Netgen
matches it to `netlist/core.spice`. `make layout-png` redraws the picture
with KLayout's Python module.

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

## Cells

| cell | netlist | contents |
|---|---|---|
| enstak_reference | `netlist/reference.spice` | beta multiplier in weak inversion (K = 8, 5 uA a branch at tt), static start-up with a clamp, MODE inverter and switched mirror legs |
| enstak_replica_bias | `netlist/replica_bias.spice` | replica M1r on XR, OTA setting the LNA gate bias VG, X target (4/9 of a Vgs), gate feed resistors, LO bias leg M3r (eight quad fingers) with its unity-gain buffer, LO coupling capacitors and bias resistors |
| enstak_core | `netlist/core.spice` | LNA pair M1 M2 (18 fingers of 4/0.25 each), cross-coupling capacitors (1.8 pF), quad M3 to M6 (9 fingers of 10/0.15 each), load resistors (two 2.85/3.54 segments, 1.1 kohm a side); drawn in `layout/core.tcl` |
| enstak_if_buffer | `netlist/if_buffer.spice` | load capacitors (6 pF a side), source followers in isolated p-wells with their bodies on their sources, mode-scaled sinks |
| enstak | `netlist/enstak.spice` | top level, with the estimated wire loads between the cells |

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | common-gate sources, each with an off-chip inductor to VSS that carries the stack current |
| LOP, LON | input | 402 MHz LO, AC-coupled on chip |
| MODE | input | CMOS level, 1 for full receive, 0 for sniff |
| IFP, IFN | output | source-follower outputs, each loaded by a 2 pF next stage |

## Testbenches

The decks in `bench/` are plain ngspice decks, and `bench/parts/` holds the
parts they share: the 50 ohm port, a 1:4 balun (coupled inductors, k = 0.999),
the input inductors (L with a parallel resistor for Q = 10 at 403.5 MHz and
1 ohm of series resistance), 0.5 pF pads, the LO (0.2 V peak a side from
50 ohm), MODE through 1 kohm with 1 ns edges, 2 pF on each IF output and VDD
through 1 ohm. Each deck writes its waveforms, and `python -m enstak.post
BENCH` prints the figures. The `enstak` package holds that measurement code
and is tested in `tests/` on inputs made by `tests/cases/make_cases.py`.

| bench | what it runs | run time, slowest run | runs in CI |
|---|---|---|---|
| conversion | 1.17 us transient in each mode, -50 dBm | 146 s | 9 (three corners, each also at -40 and 85 C) |
| s11 | four 1.17 us transients: three tones and LO alone, each mode | 206 s | 3 |
| noise | .noise at 402, 403.5 and 405 MHz | 4 s | 9 (three corners, each also at -40 and 85 C) |
| compression | 1.17 us transients at -50 and -26 dBm | 118 s | 3 |
| startup | 45 us ramp runs and 25 us held runs, each mode, 2 ns steps | 110 s | 3 |
| stability | .ac loop breaks of the OTA and the LO-bias buffer, each mode | 4 s | 3 |
| chain | 13.2 us from a 2 us supply ramp, full, sniff, full | 658 s | 3 |
| mismatch | 1.17 us transient with the -50 dBm tone, 20 seeds, tt only | 107 s | 20 |
| model | command bench: operating point, AC, one finger of each device, two 2.5 us two-tone transients of the core, .noise at eight LO phases, then a 1.17 us whole-circuit transient | 312 s | 3 |

These times are read from the run folders of `.ci/run` in a clean clone on
2026-12-23 (from the start of each deck's command to the end of its log),
with one thread per ngspice run on 8 cores and the core extracted. Eight
runs share the cores, so each run takes longer than alone. The spec check of
`signoff/enstak.toml` took 851 s and its two planted faults 74 s, the spec
check of `signoff/core.toml` 80 s and its layout fault 89 s, DRC 6 s and
LVS 2 s. The whole of `.ci/run`, with the virtual environment, took
19 minutes 0 seconds, and both configurations ended `SIGNOFF PASS`. Its
figures equal those in the table of results.

## Crossings

The crossings of the specification's ranges were run outside CI on
2026-12-23, with the core extracted, as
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

## Documents

- `doc/datasheet.rst`: the datasheet, with every figure's source and run
- `doc/design_review.rst`: the faults found in the plan, in the first circuit and by the model, and what covers each
- `doc/notes.rst`: design failures met on the way, with cause and fix
