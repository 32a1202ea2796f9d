.subckt enstak_if_buffer VDD VSS ISF YP YN IFP IFN

* if load capacitors
* 6 pF against 1.1 kohm puts the IF pole near 24 MHz, well under the 402 MHz LO and its harmonics
xclp YP VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcln YN VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* source followers
* each sits in its own isolated p-well with the body on the source, so no body effect costs gain
* 20 um holds the 50 uA follower near weak inversion, for a gain close to one
xmfp VDD YP IFP IFP sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmfn VDD YN IFN IFN sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* follower sinks
* ISF diode and 1:10 sinks, unit 2 um by 1 um for matching and output resistance
xmbias ISF ISF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp IFP ISF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmsn IFN ISF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

.ends enstak_if_buffer
