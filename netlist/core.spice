.subckt enstak_core VDD VSS RFP RFN GP GN QP QN YP YN

* lna pair
* gm near 5.5 mS at 0.45 mA, so gm(1+A) is about 10 mS for the 100 ohm input
* L = 0.25 um keeps the DIBL error against the replica, whose drain sits lower, near 4% per 0.1 V
xm1 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=45 l=0.25 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8
xm2 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=45 l=0.25 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8

* cross-coupling
* 1 pF against about 0.1 pF of gate and wire gives A near 0.85
* bottom plate on the source side, where its substrate capacitance joins the pad
xcc1 GP RFN sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcc2 GN RFP sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* switching quad
* 90 um at L = 0.15 um holds Vgs - Vth near -100 mV at 0.225 mA, so the quad stays in weak inversion
xm3 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
xm4 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
xm5 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
xm6 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9

* load resistors
* 1.1 kohm sets (4/pi)(R_L/100 ohm) near 23 dB and drops 0.5 V at 0.45 mA
* 2 um width keeps the head resistance small and the current density low
xrl1 VDD YP VSS sky130_fd_pr__res_high_po w=2 l=5.5
xrl2 VDD YN VSS sky130_fd_pr__res_high_po w=2 l=5.5

* estimated wire loads
cwrfp RFP VSS 30f
cwrfn RFN VSS 30f
cwxp XP VSS 25f
cwxn XN VSS 25f
cwgp GP VSS 5f
cwgn GN VSS 5f
cwqp QP VSS 20f
cwqn QN VSS 20f
cwyp YP VSS 15f
cwyn YN VSS 15f

.ends enstak_core
