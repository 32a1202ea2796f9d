enstak lo at the quad gates, 804 MHz and 1005 MHz input, arriving after the receiver

* rf off, full; the lo is absent until 0.2 us, when the 804 MHz (then a 1005 MHz) input arrives
* lo-absent power from 0.05 to 0.2 us; figures in 40 lo periods from 0.65 us, after the gates' dc has settled
.param vdd=1.8 vstart={vdd} tramp=1n
.param va1=0 f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0.2u
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.csparam vdd={vdd}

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
save v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b) v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp) i(vsuplo)
tran 20p 0.7496u 0 20p
wrdata lo_804.txt v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b)
wrdata lo_804_buffers.txt v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp)
meas tran absent avg i(vsuplo) from=0.05u to=0.2u
meas tran running avg i(vsuplo) from=0.65u to=0.7495u
let absent_power_mw = absent*vdd*1e3
let running_power_mw = running*vdd*1e3
print absent_power_mw running_power_mw > lo_power.txt

alterparam flo=1005e6
reset
save v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b) v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp)
tran 20p 0.7297u 0 20p
wrdata lo_1005.txt v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b)
wrdata lo_1005_buffers.txt v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp)
.endc
