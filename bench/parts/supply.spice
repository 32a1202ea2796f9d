* supply through 1 ohm, ramped from vstart over tramp
vsup vsup 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
rsup vsup vdd 1
