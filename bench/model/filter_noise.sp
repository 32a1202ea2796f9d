enstak model, channel filter noise at the code found

* ideal sources hold the if pins at the followers' level, so the output noise is the filter's own
.include header.spice
.include cells.spice
.include trim_filter.spice
.include model_filter.spice
.include bench/trim/code.spice
.include filter_nodeset.spice

* ngspice's klu solver, which the configurations choose, has no .noise, so this deck takes the sparse one
.option sparse

vdd vdd 0 dc {vdd}
vmode mode 0 dc {vdd*mode}
vifip ifip 0 dc {v_if} ac 1
vifin ifin 0 dc {v_if}
vifqp ifqp 0 dc {v_if}
vifqn ifqn 0 dc {v_if}
xdut vdd 0 mode trim4 trim3 trim2 trim1 trim0 ifip ifin ifqp ifqn outip outin outqp outqn enstak_channel_filter
coutip outip 0 2p
coutin outin 0 2p
coutqp outqp 0 2p
coutqn outqn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outip,outin) vifip lin 25 1.2e6 1.8e6
setplot noise1
wrdata filter_noise.txt onoise_spectrum
.endc
.end
