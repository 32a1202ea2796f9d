enstak lo at the quad gates, 804 MHz arriving after the receiver

* rf off, full; the lo is absent until 0.1 us, when the 804 MHz input arrives
* lo-absent power, held level and divider transitions from 0.03 to 0.1 us
* 804 MHz: figures in 40 lo periods from 0.55 us, then a 15 fC charge step on the duty integrator at 0.66 us
* the 1005 MHz input runs in the lo_1005 bench
.param vdd=1.8 vstart={vdd} tramp=1n
.param va1=0 f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0.1u
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.param qkick=15f tkick=0.66u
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

* duty step: a charge onto the integrator's capacitor
ikick 0 xdut.xlo.vc dc 0 pulse(0 {qkick/10n} {tkick} 1n 1n 10n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b) v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp) i(vsuplo)
save v(xdut.xlo.vc) v(xdut.xlo.ota_d) v(xdut.xlo.master_p) v(vddlo)
tran 30p 0.75u 0 30p
wrdata lo_804.txt v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.xlo.clock) v(xdut.xlo.clock_b)
wrdata lo_804_buffers.txt v(xdut.xlo.buffer_ip) v(xdut.xlo.buffer_qp)
wrdata lo_804_loop.txt v(xdut.xlo.vc) v(xdut.xlo.ota_d) v(xdut.xlo.master_p) v(vddlo)
meas tran absent avg i(vsuplo) from=0.03u to=0.1u
meas tran running avg i(vsuplo) from=0.55u to=0.6495u
let absent_power_mw = absent*vdd*1e3
let running_power_mw = running*vdd*1e3
print absent_power_mw running_power_mw > lo_power.txt
.endc
