enstak conversion gain at 403.5 MHz, I and Q in full

* 1 mV available at 403.5 MHz (-50 dBm), lo running, 2 pF on each output
* window 0.4 us to 0.7333 us, half a period of the 1.5 MHz IF, fitted with a dc level and slope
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
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.yip) v(xdut.yin) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xr) v(xdut.xlo.clock) v(xdut.xlo.clock_b) i(vsup) i(vsuplo) lin1#branch lin2#branch @m.xdut.xrep.xm1r.msky130_fd_pr__nfet_01v8[id]

tran 60p 0.7334u 0 60p
wrdata conversion_full.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.yip) v(xdut.yin) v(xdut.xcore.xp) v(xdut.xcore.xn)
wrdata conversion_clock.txt v(xdut.xlo.clock) v(xdut.xlo.clock_b)
meas tran supply_full avg i(vsup) from=0.4u to=0.7333u
meas tran lo_supply_full avg i(vsuplo) from=0.4u to=0.7333u
let istack = lin1#branch+lin2#branch
meas tran stack_full avg istack from=0.4u to=0.7333u
meas tran replica_full avg @m.xdut.xrep.xm1r.msky130_fd_pr__nfet_01v8[id] from=0.4u to=0.7333u
meas tran sink_full min v(ifip) from=0.4u to=0.7333u
meas tran x_target_v avg v(xdut.xr) from=0.4u to=0.7333u
let power_full_mw = -supply_full*vdd*1e3
let lo_power_mw = lo_supply_full*vdd*1e3
let stack_full_ma = stack_full*1e3
let replica_full_ma = 36*replica_full*1e3
let sink_vds_full_v = sink_full
let stack_error_full_pct = 100*abs(stack_full_ma/replica_full_ma - 1)
print power_full_mw lo_power_mw stack_full_ma replica_full_ma stack_error_full_pct sink_vds_full_v
.endc
