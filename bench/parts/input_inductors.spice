.param lin=222n

* input inductors, parallel loss for Q = 10 at 403.5 MHz and 1 ohm in series for dc
lin1 rfp lin1_dc {lin}
rin1dc lin1_dc 0 1
rin1q rfp 0 {10*2*3.14159265*403.5e6*lin}
lin2 rfn lin2_dc {lin}
rin2dc lin2_dc 0 1
rin2q rfn 0 {10*2*3.14159265*403.5e6*lin}
