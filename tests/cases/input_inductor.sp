input inductor part, impedance at 403.5 MHz and resistance at dc
.include PARTS/input_inductors.spice
irfp 0 rfp dc 1m ac 1
irfn 0 rfn dc 1m ac 1
.control
op
print v(rfp) v(rfn) > inductor_dc.txt
ac lin 1 403.5meg 403.5meg
let z_re = real(v(rfp))
let z_im = imag(v(rfp))
print z_re z_im > inductor_ac.txt
.endc
.end
