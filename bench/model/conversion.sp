enstak model, whole-circuit conversion gain, full mode

* the transistor figure that the model is held to, as in the conversion bench
* 1 mV available at 403.5 MHz (-50 dBm), window 0.5 us to 0.8333 us, half a period of the if
.include header.spice
.include cells.spice
.include model_nodeset.spice
.param vstart={vdd} tramp=1n
.param va1=1m f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include netlist/enstak.spice
.include bench/parts/supply.spice
.include bench/parts/rf_port.spice
.include bench/parts/balun.spice
.include bench/parts/input_inductors.spice
.include bench/parts/pads.spice
.include bench/parts/lo.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(port) i(vsense)
tran 50p 0.8334u 0 50p
wrdata conversion.txt v(ifip) v(ifin) v(port) i(vsense)
.endc
.end
