enstak untrimmed if offset, lo feedthrough and conversion gain, one mismatch sample

* lo running, 403.5 MHz at -50 dBm, full; window 0.5 us to 1.1667 us
* the window holds whole periods of the if, so the tone leaves the dc offset and the 402 MHz line alone
.param vdd=1.8 vstart={vdd} tramp=1n
.param va1=1m f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.2 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include ../netlist/enstak.spice
.include parts/supply.spice
.include parts/rf_port.spice
.include parts/balun.spice
.include parts/input_inductors.spice
.include parts/pads.spice
.include parts/lo.spice
.include parts/mode.spice
.include parts/if_load.spice

xdut vdd 0 rfp rfn lop lon mode ifp ifn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 40p 1.1667u 0 40p
wrdata mismatch.txt v(ifp) v(ifn)
.endc
