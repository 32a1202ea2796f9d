.subckt enstak_if_buffer VDD VSS ISF YP YN IFP IFN

* if load capacitors
* 3 pF against 2.2 kohm puts the IF pole near 24 MHz, well under the 402 MHz LO and its harmonics
xclp YP VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcln YN VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* source followers
* each sits in its own isolated p-well with the body on the source, so no body effect costs gain
* lvt at 100/0.5 um: 50 um2 of gate puts the flicker corner of the 50 uA follower under the IF,
* and W/L = 200 holds it in weak inversion for a gain close to one
xmfp VDD YP IFP IFP sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmfn VDD YN IFN IFN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.38

* follower sinks
* ISF diode and 1:10 sinks, unit 2 um by 4 um: the long channel lowers the sinks' gm and so their noise
xmbias ISF ISF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp IFP ISF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmsn IFN ISF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

.ends enstak_if_buffer
