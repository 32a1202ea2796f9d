enstak model, the core driven with rf current, full mode

* ideal current sources carry each side's stack current and two 60 uA tones
* at 403 and 404.5 MHz into the rf pins, so the input network and the lna's
* transconductance stay out of the measured transfer and intermodulation.
* window 0.5 us to 2.5 us, one period of 0.5 MHz
.include header.spice
.include cells.spice
.include model_bias.spice
.param vstart={vdd} tramp=1n
.param vlo=0.2 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.param tone=60u

.include netlist/enstak.spice
.include bench/parts/supply.spice
.include bench/parts/lo.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

irfp1 rfp 0 dc {stack_p} sin({stack_p} {tone} 403e6)
irfp2 rfp 0 dc 0 sin(0 {tone} 404.5e6)
irfn1 rfn 0 dc {stack_n} sin({stack_n} {-tone} 403e6)
irfn2 rfn 0 dc 0 sin(0 {-tone} 404.5e6)
xdut vdd 0 rfp rfn lop lon mode ifp ifn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.yp) v(xdut.yn) v(xdut.qp) v(xdut.qn)
tran 40p 2.5u 0 40p
wrdata quad.txt v(xdut.yp) v(xdut.yn) v(xdut.qp) v(xdut.qn)
.endc
.end
