enstak whole receiver from a supply ramp, full, sniff and full again

* 2 us supply ramp; rf at -50 dBm and the lo arrive at 7.5 us, once the bias has settled
* the first window opens at least 1 us after the startup bench's worst settle (6.0 us, slow, sniff, held)
* windows of 333.33 ns, half an if period each: full from 8.0 us, sniff from 10.0 us, full from 11.5 us
* mode falls at 8.6667 us and rises at 10.6667 us; at tt the sniff if settles within 0.1 % about
* 0.6 us after the fall and the full if 0.1 us after the rise, so each window keeps 0.8 us or more
* the step is limited to 2 ns only: while the lo and rf are absent the ramp needs no finer one, and
* once they arrive the local truncation error sets the step
.param vdd=1.8 vstart=0 tramp=2u
.param va1=1m f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=7.5u
.param mode0=1 mode1=0 mode2=1 tsniff=8.6667u tfull=10.6667u

.include ../netlist/enstak.spice
.include parts/supply.spice
.include parts/rf_port.spice
.include parts/balun.spice
.include parts/input_inductors.spice
.include parts/pads.spice
.include parts/lo.spice
.include parts/mode.spice
.include parts/if_load.spice

xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin)
tran 2n 11.8334u 0 2n uic
wrdata chain.txt v(ifip) v(ifin)
.endc
