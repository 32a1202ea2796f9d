enstak lna noise figure estimate, full

* .noise at 402, 403.5 and 405 MHz, output across the lna drains
* the lo sources sit at 0 V, so the quad gates rest at LO_BIAS through their feeds
.param vdd=1.8 vstart={vdd} tramp=1n
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include ../netlist/enstak.spice
.include parts/supply.spice
.include parts/rf_port_noise.spice
.include parts/balun.spice
.include parts/input_inductors.spice
.include parts/pads.spice
.include parts/lo.spice
.include parts/mode.spice
.include parts/if_load.spice

xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

* ngspice's klu solver, which the configurations choose, has no .noise, so this deck takes the sparse one
.option sparse

* the divider's latches are bistable, so the operating point needs a start on each
.nodeset v(xdut.xlo.stage1_p)=0 v(xdut.xlo.master_p)=0 v(xdut.xlo.slave_p)=0

.control
set num_threads=1
op
print v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xr) v(xdut.lo_bias) > noise_op.txt
noise v(xdut.xcore.xp, xdut.xcore.xn) vrf1 lin 1 402e6 402e6 1
print all > noise_402.txt
noise v(xdut.xcore.xp, xdut.xcore.xn) vrf1 lin 1 403.5e6 403.5e6 1
print all > noise_403.txt
noise v(xdut.xcore.xp, xdut.xcore.xn) vrf1 lin 1 405e6 405e6 1
print all > noise_405.txt
.endc
