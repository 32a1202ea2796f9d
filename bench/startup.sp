enstak start-up from a supply ramp and from a held supply, each mode

* lo and rf off, 4 ns step limit, no operating point; the divider's master latch is recorded
* ramp runs: 0 to vdd in 20 us, end value from the last 5% of 45 us
* held runs: vdd present from t = 0 with the reference at its zero-current state, 25 us
* a dead start reports its record after the ramp as its settle time, 25 us either way
.param vdd=1.8 held=0 vstart={held*vdd} tramp=20u
.param va1=0 f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=100u tfull=200u
.param vhigh={held*vdd}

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

* held runs: supply, mode and the reference at its zero-current state from t = 0
* the ramp runs start every node at 0 V, the same state with no supply
.ic v(vdd)={vhigh} v(mode)={vhigh*mode0} v(xdut.xref.full)={vhigh*mode0} v(xdut.xref.sniff)={vhigh*(1-mode0)}
.ic v(xdut.xref.pgate)={vhigh} v(xdut.xref.start_load)={vhigh} v(xdut.xref.startup)=0
.ic v(xdut.xref.ngate)=0 v(xdut.xref.wide_source)=0 v(xdut.xref.clamp)=0 v(xdut.xref.sink_gate)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save lin1#branch lin2#branch v(xdut.xlo.master_p) v(vddlo)
tran 4n 45u 0 4n uic
let stack = lin1#branch+lin2#branch
wrdata startup_full_ramp.txt stack
wrdata startup_full_ramp_lo.txt v(xdut.xlo.master_p) v(vddlo)

alterparam mode0=0
alterparam mode1=0
alterparam mode2=0
reset
save lin1#branch lin2#branch v(xdut.xlo.master_p) v(vddlo)
tran 4n 45u 0 4n uic
let stack = lin1#branch+lin2#branch
wrdata startup_sniff_ramp.txt stack
wrdata startup_sniff_ramp_lo.txt v(xdut.xlo.master_p) v(vddlo)

alterparam held=1
reset
save lin1#branch lin2#branch v(xdut.xlo.master_p) v(vddlo)
tran 4n 25u 0 4n uic
let stack = lin1#branch+lin2#branch
wrdata startup_sniff_held.txt stack
wrdata startup_sniff_held_lo.txt v(xdut.xlo.master_p) v(vddlo)

alterparam mode0=1
alterparam mode1=1
alterparam mode2=1
reset
save lin1#branch lin2#branch v(xdut.xlo.master_p) v(vddlo)
tran 4n 25u 0 4n uic
let stack = lin1#branch+lin2#branch
wrdata startup_full_held.txt stack
wrdata startup_full_held_lo.txt v(xdut.xlo.master_p) v(vddlo)
.endc
