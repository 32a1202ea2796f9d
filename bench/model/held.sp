enstak model, the core with its rf pins held by voltage sources, full mode

* ideal sources hold the rf pins at their dc level plus two 5 mV tones a side
* at 404 and 405 MHz, so the pins stay clean whatever current the core draws.
* window 0.3 us to 1.3 us, one period of 1 MHz
.include header.spice
.include cells.spice
.include model_nodeset.spice
.include model_bias.spice
.param vstart={vdd} tramp=1n
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.param tone=5m

.include netlist/enstak.spice
.include bench/parts/supply.spice
.include bench/parts/lo.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

vrfp1 rfp rfp2 dc {v_rfp} sin({v_rfp} {tone} 404e6)
vrfp2 rfp2 0 dc 0 sin(0 {tone} 405e6)
vrfn1 rfn rfn2 dc {v_rfn} sin({v_rfn} {-tone} 404e6)
vrfn2 rfn2 0 dc 0 sin(0 {-tone} 405e6)
xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.yip) v(xdut.yin)
tran 50p 1.3u 0 50p
wrdata held.txt v(xdut.yip) v(xdut.yin)
.endc
.end
