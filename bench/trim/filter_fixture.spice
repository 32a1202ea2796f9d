* the channel filter at the code param, driven through the if followers; the trim decks include it
.include bench/trim/code.spice
.include filter_nodeset.spice

* supplies and mode
vdd vdd 0 dc {vdd}
vddf vddf 0 dc {vdd}
vmode mode 0 dc {vdd*mode}

* followers at their design bias
isfi vdd isfi dc 5u
isfq vdd isfq dc 5u
vyip yip 0 dc {vdd-0.5} ac 0.5
vyin yin 0 dc {vdd-0.5} ac 0.5 180
vyqp yqp 0 dc {vdd-0.5} ac 0.5 {qphase}
vyqn yqn 0 dc {vdd-0.5} ac 0.5 {qphase+180}
xbufi vdd 0 isfi yip yin ifip ifin enstak_if_buffer
xbufq vdd 0 isfq yqp yqn ifqp ifqn enstak_if_buffer

* next stage and filter
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p
vmip ifip inip dc 0
vmin ifin inin dc 0
vmqp ifqp inqp dc 0
vmqn ifqn inqn dc 0
xdut vddf 0 mode trim4 trim3 trim2 trim1 trim0 inip inin inqp inqn outip outin outqp outqn enstak_channel_filter
coutip outip 0 2p
coutin outin 0 2p
coutqp outqp 0 2p
coutqn outqn 0 2p
