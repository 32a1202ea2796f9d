enstak model, operating point, full mode

* lo and rf quiet, so the quad gates rest at lo_bias through their feeds
.include header.spice
.include cells.spice
.include model_nodeset.spice
.param vstart={vdd} tramp=1n
.param va1=0 f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0 flo=804e6 tlo=0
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
op
let stack_p = lin1#branch
let stack_n = lin2#branch
print v(vdd) v(rfp) v(rfn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xdut.yip) v(xdut.yin) v(xdut.yqp) v(xdut.yqn) v(ifip) v(ifin) v(xdut.isf) v(xdut.isfq) v(xdut.lo_bias) stack_p stack_n > bias.txt
print @m.xdut.xbufi.xmfp.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xbufi.xmfp.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xbufi.xmfp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbufi.xmsp.msky130_fd_pr__nfet_01v8[gds] > follower.txt
.endc
.end
