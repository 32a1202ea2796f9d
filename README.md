# Enstak

Enstak is the MICS-band (402 to 405 MHz) receive front end of an implant
microcontroller, on SKY130 at 1.8 V. A capacitor cross-coupled common-gate LNA
in moderate inversion carries one bias current, which then flows through a
double-balanced switching quad held below threshold and into the IF load
resistors. The quad needs little headroom and a small LO swing, so the stack
fits in 1.62 V, and the LNA and mixer share 0.9 mA in full receive. It converts
403.5 MHz to a 1.5 MHz IF with a 402 MHz LO. MODE selects full receive (1) or a
sniff mode (0) that runs every bias current at 4/9 of its full value.

```
 port 50 ohm -> balun 1:4 -> RFP/RFN --+--> [LNA M1 M2, Cc1 Cc2] -- XP/XN --> [quad M3..M6] --> [R_L] -- YP/YN --> [C_L, followers] --> IFP/IFN
 (testbench)  (testbench)  L_in, Q=10   |          ^ GP/GN                        ^ QP/QN                                                     2 pF each
                           to VSS       |          |                              |
                                        |   [replica bias: M1r, M3r, OTA, X target, feeds] <-- LOP/LON (AC-coupled)
                                        |          ^ IREP ILOB IOTA IXT
 MODE ------------------------------------> [reference: weak-inversion beta multiplier, start-up, mode legs] --> ISF
```

## Results

Every figure below comes from one whole run, `signoff run signoff/enstak.toml`
of 2026-12-22, on the schematic: all four cells are simulated from their SPICE
netlists with estimated wire loads, and nothing is drawn or extracted yet. The
rows that the specification holds on the extracted core are met here on the
schematic only. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and
capacitors low).

| row | figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| cg_full | conversion.cg_full_db | at least 16 dB | 21.78 | 22.64 | 20.63 | schematic |
| cg_sniff | conversion.cg_sniff_db | at least 9 dB | 19.79 | 20.06 | 19.14 | schematic |
| s11_full | s11.full_max_db | at most -9 dB | -21.99 | -28.08 | -17.83 | schematic |
| s11_sniff | s11.sniff_max_db | at most -7 dB | -14.76 | -12.26 | -18.32 | schematic |
| s11_full_stretch | s11.full_max_db | at most -12 dB (stretch) | -21.99 | -28.08 | -17.83 | schematic |
| nf_full | noise.nf_full_db | at most 4 dB | 3.07 | 2.62 | 3.34 | schematic, .noise estimate |
| compression_full | compression.full_db | at most 1 dB | 0.041 | 0.050 | 0.036 | schematic |
| iip3_model | model.iip3_dbm | at least -12 dBm (stretch) | not built | | | model |
| power_full | conversion.power_full_mw | at most 4 mW | 1.99 | | | schematic |
| power_sniff | conversion.power_sniff_mw | at most 1.6 mW | 0.92 | | | schematic |
| function_typical | chain.cg_full_db | at least 16 dB | 21.78 | | | schematic |
| function_corners | chain.cg_full_db | at least 16 dB | 21.78 | 22.64 | 20.63 | schematic |
| startup | startup.settle_us | at most 20 us | 2.37 | 4.80 | 1.74 | schematic |
| stability | stability.pm_deg | at least 45 deg | 66.3 | 65.1 | 69.5 | schematic |
| model_agreement | model.cg_error_db | at most 1 dB | not built | | | model |
| if_offset | mismatch.if_offset_mv | reported, 3 sigma | -13.0 to 16.0 (mean ± 3 sigma, 20 seeds) | | | schematic |
| lo_feedthrough | mismatch.lo_feedthrough_dbv | reported, 3 sigma | -110.7 to -51.6 (mean ± 3 sigma, 20 seeds) | | | schematic |
| startup_held | startup.settle_held_us | at most 20 us | 2.37 | 4.80 | 1.74 | schematic |
| stack_tracking_full | conversion.stack_error_full_pct | at most 3 % | 1.46 | 1.29 | 1.74 | schematic |
| stack_tracking_sniff | conversion.stack_error_sniff_pct | at most 3 % | 2.37 | 2.05 | 2.47 | schematic |

The last three rows are the project's own, in `signoff/enstak.toml`. The
settle time of the startup row is counted from the end of the 20 us supply
ramp, and in the held runs from t = 0. Both ramp runs had settled by the end
of the ramp at every corner, so the held-supply runs set the figure. Open
items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command (`signoff help`), which judges every
row at every corner and runs the planted faults. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. While any row or part stands in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make sim` | the conversion bench at the typical corner, with its results table |
| `make test` | the Python tests, then `signoff run signoff/enstak.toml` whole |
| `make bench B=NAME CORNER=tt` | one bench at one corner |

Both make targets first fill a virtual environment in `.venv` from PyPI
(numpy, scipy, scikit-rf, matplotlib and pytest). ngspice and signoff must
be on the PATH. `.ci/run` runs `make test` and prints `signoff/pending`.

## Cells

| cell | netlist | contents |
|---|---|---|
| enstak_reference | `netlist/reference.spice` | beta multiplier in weak inversion (K = 8, 5 uA a branch at tt), static start-up with a clamp, MODE inverter and switched mirror legs |
| enstak_replica_bias | `netlist/replica_bias.spice` | replica M1r on XR, OTA setting the LNA gate bias VG, X target, gate feed resistors, LO bias leg M3r with its buffer, LO coupling capacitors and bias resistors |
| enstak_core | `netlist/core.spice` | LNA pair M1 M2 (18 fingers of 2.5/0.25 each), cross-coupling capacitors, quad M3 to M6 (9 fingers of 10/0.15 each), load resistors (1.1 kohm) |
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

| bench | what it runs | run time, slowest corner | run time, three corners |
|---|---|---|---|
| conversion | 1.17 us transient in each mode, -50 dBm | 59 s | 169 s |
| s11 | four 1.17 us transients: three tones and LO alone, each mode | 114 s | 334 s |
| noise | .noise at 402, 403.5 and 405 MHz | 1 s | 3 s |
| compression | 1.17 us transients at -50 and -26 dBm | 59 s | 169 s |
| startup | 45 us ramp runs and 25 us held runs, each mode, 2 ns steps | 47 s | 124 s |
| stability | .ac loop break at XR, each mode | 1 s | 2 s |
| chain | 13.2 us from a 2 us supply ramp, full, sniff, full | 284 s | 842 s |
| mismatch | 1.17 us transient, 20 seeds, tt only | 29 s a seed | 501 s |

These times are read from the run logs of `.ci/run` in a clean clone on
2026-12-22, with one thread per ngspice run on 8 cores. Its figures equal
those in the table of results. The spec check took 347 s, the planted fault
38 s, and the whole of `.ci/run`, with the virtual environment, 6 minutes
40 seconds.

## Runs outside CI

The crossings of the specification's ranges are run by hand with
`signoff sim`, on the schematic. The slow corner is already slow, cold and at
1.62 V. The fast and hot crossing at low supply was run as
`signoff sim signoff/enstak.toml BENCH --corner fast --at vdd=1.62` on
2026-12-22, before the bench parts were split into separate files:

| bench | figure | fast, 85 C, 1.62 V |
|---|---|---|
| conversion | cg_full_db, cg_sniff_db | 20.19, 18.87 dB |
| conversion | power_full_mw, power_sniff_mw | 2.34, 1.08 mW |
| conversion | quad_vds_full_v (least quad Vds over the window, -50 dBm) | 0.569 V |
| conversion | x_min_full_v, sink_vds_full_v | 0.348 V, 0.450 V |
| conversion | stack_error_full_pct, stack_error_sniff_pct | 0.74, 1.77 % |
| compression | full_db | 0.047 dB |
| s11 | full_max_db, sniff_max_db | -18.83, -17.31 dB |
| noise | nf_full_db, quad_share | 3.39 dB, 4.66 |
| startup | settle_us | 2.11 us |

The passive corners against the transistor corners (for example ss
transistors with low resistors) have not been run, because a corner's
resistor and capacitor corner is fixed in the locked configuration. They
stay on the pending list.

## Documents

- `doc/design_review.rst`: the faults found in the plan and what covers each
- `doc/notes.rst`: design failures met on the way, with cause and fix
