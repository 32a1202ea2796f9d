* supply through 1 ohm, ramped from vstart over tramp; the lo generator's own 1 ohm from the same source
vsup vsup 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
rsup vsup vdd 1
vsuplo vsup vddlo_sense dc 0
rsuplo vddlo_sense vddlo 1
