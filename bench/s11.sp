enstak input match at 402, 403.5 and 405 MHz, full and sniff

* three tones at -50 dBm each with the lo running; a run without rf to 0.4 us gives the lo's own
* leakage at 402 MHz over 40 lo periods from 0.3 us
* window 0.3 us to 0.9667 us, coherent for every tone
.param vdd=1.8 vstart={vdd} tramp=1n
.param va1=1m f1=402e6 va2=1m f2=403.5e6 va3=1m f3=405e6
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

save v(port) i(vsense)
tran 60p 0.9667u 0 60p
wrdata s11_full.txt v(port) i(vsense)

alterparam va1=0
alterparam va2=0
alterparam va3=0
reset
save v(port) i(vsense)
tran 60p 0.4u 0 60p
wrdata s11_full_lo.txt v(port) i(vsense)

alterparam mode0=0
alterparam mode1=0
alterparam mode2=0
reset
save v(port) i(vsense)
tran 60p 0.4u 0 60p
wrdata s11_sniff_lo.txt v(port) i(vsense)

alterparam va1=1m
alterparam va2=1m
alterparam va3=1m
reset
save v(port) i(vsense)
tran 60p 0.9667u 0 60p
wrdata s11_sniff.txt v(port) i(vsense)
.endc
