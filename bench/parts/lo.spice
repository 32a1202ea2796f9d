* lo at twice the frequency, 0.3 V peak a side from 50 ohm, antiphase, arriving at tlo
vlo2p lo2p_e 0 dc 0 sin(0 {vlo} {flo} {tlo})
rlo2p lo2p_e lo2p 50
vlo2n lo2n_e 0 dc 0 sin(0 {-vlo} {flo} {tlo})
rlo2n lo2n_e lo2n 50
