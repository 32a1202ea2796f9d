enstak trim, front end's I and Q at the signal and at the image, one transient

* lo running from t = 0; 403.5 MHz at -50 dBm until tswitch, then 400.5 MHz at -50 dBm
* signal window from tstart, image window from tswitch + tsettle, each tread long
* the signal is cancelled by its own negative from tswitch and the image starts there, both in the
* phase of one time origin; the step that this leaves at the rf settles within tsettle
.include header.spice
.include cells.spice
.include trim_timing.spice
.param vstart={vdd} tramp=1n
.param vlo=0.3 flo=804e6 tlo=0
.param va=1m fsignal=403.5e6 fimage=400.5e6
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include netlist/enstak.spice
.include bench/parts/supply.spice
.include bench/parts/balun.spice
.include bench/parts/input_inductors.spice
.include bench/parts/pads.spice
.include bench/parts/lo.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice
.include bench/parts/divider_state.spice

* rf port
vsignal port_e1 0 dc 0 sin(0 {2*va} {fsignal} 0)
vcancel port_e2 port_e1 dc 0 sin(0 {-2*va} {fsignal} {tswitch} {0} {360*fsignal*tswitch})
vimage port_e3 port_e2 dc 0 sin(0 {2*va} {fimage} {tswitch} {0} {360*fimage*tswitch})
rport port_e3 port 50
vsense port balun_p dc 0

xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 50p $&tstop 0 50p
wrdata trim_front.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
