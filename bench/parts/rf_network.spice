.param lin=222n

* balun, 1:4 in impedance, floating secondary
lbal1 balun_p 0 0.5u
lbal2 rfp rfn 2u
kbal lbal1 lbal2 0.999

* input inductors, parallel loss for Q = 10 at 403.5 MHz and 1 ohm in series for dc
lin1 rfp lin1_dc {lin}
rin1dc lin1_dc 0 1
rin1q rfp 0 {10*2*3.14159265*403.5e6*lin}
lin2 rfn lin2_dc {lin}
rin2dc lin2_dc 0 1
rin2q rfn 0 {10*2*3.14159265*403.5e6*lin}

* pads
cpadp rfp 0 0.5p
cpadn rfn 0 0.5p
