* lo, 0.2 V peak a side from 50 ohm, antiphase
vlop lop_e 0 dc 0 sin(0 {vlo} 402e6 {tlo})
rlop lop_e lop 50
vlon lon_e 0 dc 0 sin(0 {-vlo} 402e6 {tlo})
rlon lon_e lon 50
