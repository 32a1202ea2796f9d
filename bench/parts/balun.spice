* balun, 1:4 in impedance, floating secondary
lbal1 balun_p 0 0.5u
lbal2 rfp rfn 2u
kbal lbal1 lbal2 0.999
