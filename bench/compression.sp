enstak gain compression at -26 dBm, full

* 403.5 MHz at -50 dBm (1 mV available), then at -26 dBm (15.85 mV available), lo running
* window 0.3 us to 0.6333 us, half a period of the 1.5 MHz IF, fitted with a dc level and slope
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

save v(ifip) v(ifin)
tran 60p 0.6334u 0 60p
wrdata compression_small.txt v(ifip) v(ifin)

alterparam va1=15.849m
reset
save v(ifip) v(ifin)
tran 60p 0.6334u 0 60p
wrdata compression_large.txt v(ifip) v(ifin)
.endc
