enstak model, operating point and core input admittance, full mode

* lo and rf quiet, so the quad gates rest at their dc midpoint
.include header.spice
.include cells.spice
.param vstart={vdd} tramp=1n
.param va1=0 f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0 tlo=0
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

xdut vdd 0 rfp rfn lop lon mode ifp ifn enstak

.control
set num_threads=1
op
let stack_p = lin1#branch
let stack_n = lin2#branch
print v(vdd) v(rfp) v(rfn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.qp) v(xdut.qn) v(xdut.yp) v(xdut.yn) v(ifp) v(ifn) v(xdut.isf) v(xdut.lo_bias) stack_p stack_n > bias.txt
print @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[gds] > follower.txt
.endc
.end
