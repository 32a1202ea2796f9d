enstak replica-bias loop gain, each mode

* the ota loop is opened between xr and xfb, the lo bias buffer between lo_bias and lo_bias_fb:
* 1 GH closes each at dc, 1 F injects at the amplifier's input
* loop gain = -v(xr)/v(xfb) and -v(lo_bias)/v(lo_bias_fb); the cells are wired as in the top level otherwise
.include header.spice
.include cells.spice
.param vstart={vdd} tramp=1n
.param va1=0 f1=403.5e6 va2=0 f2=402e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include bench/parts/supply.spice
.include bench/parts/rf_port.spice
.include bench/parts/balun.spice
.include bench/parts/input_inductors.spice
.include bench/parts/pads.spice
.include bench/parts/lo.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

xref vdd 0 mode xr ilob iota isf isfq ixt enstak_reference
xrep vdd vddlo 0 ilob iota ixt xr xfb lo_bias lo_bias_fb gp gn enstak_replica_bias
xlo vddlo 0 lo2p lo2n lo_bias lip lin lqp lqn enstak_lo_generator
xcore vdd 0 rfp rfn gp gn lip lin lqp lqn yip yin yqp yqn enstak_core
xbufi vdd 0 isf yip yin ifip ifin enstak_if_buffer
xbufq vdd 0 isfq yqp yqn ifqp ifqn enstak_if_buffer

* estimated wire loads, as in the top level
cwilob ilob 0 10f
cwiota iota 0 10f
cwisf isf 0 20f
cwisfq isfq 0 20f
cwixt ixt 0 10f
cwxr xr 0 15f
cwgp gp 0 15f
cwgn gn 0 15f
cwlob lo_bias 0 20f
cwlip lip 0 30f
cwlin lin 0 30f
cwlqp lqp 0 30f
cwlqn lqn 0 30f
cwyip yip 0 20f
cwyin yin 0 20f
cwyqp yqp 0 20f
cwyqn yqn 0 20f

* the divider's latches are bistable, so the operating point needs a start on each
.nodeset v(xlo.stage1_p)=0 v(xlo.master_p)=0 v(xlo.slave_p)=0

* loop breaks
lbreak xr xfb 1g
cbreak xfb inject 1
vinject inject 0 dc 0 ac 1
lbuffer lo_bias lo_bias_fb 1g
cbuffer lo_bias_fb inject_buffer 1
vinject_buffer inject_buffer 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(ifip) v(ifin) v(ifqp) v(ifqn) > stability_op.txt

* open one loop at a time and short the other's break (1 pH, 1e-21 F). with the ota
* loop left open the buffer reads about 5 degrees more margin than it has.
save v(xr) v(xfb) v(lo_bias) v(lo_bias_fb)
alter lbuffer=1e-12
alter cbuffer=1e-21
ac dec 20 1e3 1e10
let loop_re = real(-v(xr)/v(xfb))
let loop_im = imag(-v(xr)/v(xfb))
wrdata stability_ota_full.txt loop_re loop_im

alter lbreak=1e-12
alter cbreak=1e-21
alter lbuffer=1g
alter cbuffer=1
ac dec 20 1e3 1e10
let loop_re = real(-v(lo_bias)/v(lo_bias_fb))
let loop_im = imag(-v(lo_bias)/v(lo_bias_fb))
wrdata stability_lobuf_full.txt loop_re loop_im

alterparam mode0=0
alterparam mode1=0
alterparam mode2=0
reset
save v(xr) v(xfb) v(lo_bias) v(lo_bias_fb)
alter lbuffer=1e-12
alter cbuffer=1e-21
ac dec 20 1e3 1e10
let loop_re = real(-v(xr)/v(xfb))
let loop_im = imag(-v(xr)/v(xfb))
wrdata stability_ota_sniff.txt loop_re loop_im

alter lbreak=1e-12
alter cbreak=1e-21
alter lbuffer=1g
alter cbuffer=1
ac dec 20 1e3 1e10
let loop_re = real(-v(lo_bias)/v(lo_bias_fb))
let loop_im = imag(-v(lo_bias)/v(lo_bias_fb))
wrdata stability_lobuf_sniff.txt loop_re loop_im
.endc
.end
