enstak untrimmed if offset, lo feedthrough, I/Q error and lo leakage, one mismatch sample

* full: lo running, 403.5 MHz at -50 dBm; window 0.5 us to 0.8333 us, half a period of the if
* and 134 of the lo, fitted with a dc level and slope beside the if tone
* sniff: rf off; window 0.15 us to 0.2495 us, 40 periods of 402 MHz
.param vdd=1.8 vstart={vdd} tramp=1n
.param va1=1m f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include ../netlist/enstak.spice
.include parts/supply.spice
.include parts/rf_port.spice
.include parts/balun.spice
.include parts/input_inductors.spice
.include parts/pads.spice
.include parts/lo.spice
.include parts/divider_state.spice
.include parts/mode.spice
.include parts/if_load.spice

xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(port) i(vsense) lin1#branch lin2#branch
tran 50p 0.8334u 0 50p
wrdata mismatch_full.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(port) i(vsense)
let istack = lin1#branch+lin2#branch
meas tran stack avg istack from=0.5u to=0.8333u
let stack_full_ma = stack*1e3
print stack_full_ma

alterparam va1=0
alterparam mode0=0
alterparam mode1=0
alterparam mode2=0
reset
save v(port) i(vsense)
tran 50p 0.2496u 0 50p
wrdata mismatch_sniff.txt v(port) i(vsense)
.endc
