enstak model, the core with its pads and input inductors driven with rf current, full mode

* two 60 uA tones a side at 404 and 405 MHz from ideal current sources,
* with no port behind them. the inductors carry the stack current.
* window 0.3 us to 1.3 us, one period of 1 MHz
.include header.spice
.include cells.spice
.include model_nodeset.spice
.param vstart={vdd} tramp=1n
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.param tone=60u

.include netlist/enstak.spice
.include bench/parts/supply.spice
.include bench/parts/input_inductors.spice
.include bench/parts/pads.spice
.include bench/parts/lo.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

irfp1 0 rfp dc 0 sin(0 {tone} 404e6)
irfp2 0 rfp dc 0 sin(0 {tone} 405e6)
irfn1 0 rfn dc 0 sin(0 {-tone} 404e6)
irfn2 0 rfn dc 0 sin(0 {-tone} 405e6)
xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.yip) v(xdut.yin) v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(rfp) v(rfn)
tran 50p 1.3u 0 50p
wrdata front.txt v(xdut.yip) v(xdut.yin) v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(rfp) v(rfn)
.endc
.end
