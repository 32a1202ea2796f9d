* mode from 1 kohm with 1 ns edges; full, then sniff from tsniff, then full again from tfull
vmode mode_e 0 dc {vdd*mode0} pwl(0 {vdd*mode0} {tsniff} {vdd*mode0} {tsniff+1n} {vdd*mode1} {tfull} {vdd*mode1} {tfull+1n} {vdd*mode2})
rmode mode_e mode 1k
