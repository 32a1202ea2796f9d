enstak lo at the quad gates with a 1005 MHz input, the divider's margin

* rf off, full; the lo runs from t = 0
* figures in 40 lo periods from 0.3 us, after the gates' dc has settled (70 ns feeds)
* a bench of its own, so that the planted faults aimed at the 804 MHz rows rerun only the lo bench
.param vdd=1.8 vstart={vdd} tramp=1n
.param va1=0 f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=1005e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.csparam vdd={vdd}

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
save v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b) v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp)
tran 30p 0.3797u 0 30p
wrdata lo_1005.txt v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b)
wrdata lo_1005_buffers.txt v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp)
.endc
