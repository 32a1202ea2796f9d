enstak model, input admittance of the core, full mode

* the rf pins are driven differentially from ideal sources at their dc level,
* so the pads and inductors stay outside the measured admittance
.include header.spice
.include cells.spice
.include model_bias.spice
.include model_nodeset.spice
.param vstart={vdd} tramp=1n
.param vlo=0 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include netlist/enstak.spice
.include bench/parts/supply.spice
.include bench/parts/lo.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

vrfp rfp 0 dc {v_rfp} ac 0.5
vrfn rfn 0 dc {v_rfn} ac 0.5 180
xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 7 402e6 405e6
wrdata core_ac.txt i(vrfp) i(vrfn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.xp) v(xdut.xcore.xn)
.endc
.end
