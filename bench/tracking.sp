enstak stack tracking, full then sniff

* the conversion bench's stimulus, lo running and -50 dBm at 403.5 MHz
* the stack and replica currents averaged over 40 lo periods from 0.4 us
.param vdd=1.8 vstart={vdd} tramp=1n
.param va1=1m f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.csparam vdd={vdd}

.include ../netlist/enstak.spice
.include ../netlist/reference.spice
.include ../netlist/replica_bias.spice
.include ../netlist/lo_generator.spice
.include ../netlist/core.spice
.include ../netlist/if_buffer.spice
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
save lin1#branch lin2#branch @m.xdut.xrep.xm1r.msky130_fd_pr__nfet_01v8[id]
tran 80p 0.5u 0 80p
let istack = lin1#branch+lin2#branch
meas tran stack_full avg istack from=0.4u to=0.4995u
meas tran replica_full avg @m.xdut.xrep.xm1r.msky130_fd_pr__nfet_01v8[id] from=0.4u to=0.4995u
let stack_error_full_pct = 100*abs(stack_full/(36*replica_full) - 1)
print stack_error_full_pct

alterparam mode0=0
alterparam mode1=0
alterparam mode2=0
reset
save lin1#branch lin2#branch @m.xdut.xrep.xm1r.msky130_fd_pr__nfet_01v8[id]
tran 80p 0.5u 0 80p
let istack = lin1#branch+lin2#branch
meas tran stack_sniff avg istack from=0.4u to=0.4995u
meas tran replica_sniff avg @m.xdut.xrep.xm1r.msky130_fd_pr__nfet_01v8[id] from=0.4u to=0.4995u
let stack_error_sniff_pct = 100*abs(stack_sniff/(36*replica_sniff) - 1)
print stack_error_sniff_pct
.endc
