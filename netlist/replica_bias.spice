.subckt enstak_replica_bias VDD VSS ILOB IOTA IXT XR XFB LO_BIAS LO_BIAS_FB LOP LON GP GN QP QN

* x target
* x_target is four ninths of the vgs of XMT, taken from a ratio of like
* resistors. near its zero-tc current that vgs barely moves with temperature,
* so the target does not climb with the ptat current as an i*r drop would.
XMT IXT IXT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRT1 IXT divider1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kohm units, 5 above x_target
XRT2 divider1 divider2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT3 divider2 divider3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT4 divider3 divider4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT5 divider4 x_target VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT6 x_target divider5 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 4 below
XRT7 divider5 divider6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT8 divider6 divider7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT9 divider7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
XCT x_target VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ota bias
XPB1 IOTA IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 IOTA IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT tail IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of IOTA

* ota
XPI1 n1 XFB tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on VDD keeps the pair saturated at ff, 85 C
XPI2 n2 x_target tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vgs leaves the pair its drain headroom
XN2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 vg n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirrors at 1:2 set the loop bandwidth
XN4 mirror n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 vg mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
XCD1 vg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 5.5 pF in all, the dominant pole
XCD2 vg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 vg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up kick
* while M1r is off, IREP pulls XR to the rail and XKN switches half of IOTA
* into vg, because the ota alone slews vg for several microseconds in sniff at
* the slow corner. near the x target XKN is well below threshold.
XKN kick XR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP kick IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKS kick_source IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK vg kick kick_source VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica stack
* the reference's IREP leg feeds XR directly
XM1R XR vg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of M1, 1/18
XCX XR VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, ten times the XFB gate, so a break at XFB stays faithful

* gate feed
XRGP vg GP VSS sky130_fd_pr__res_high_po w=0.35 l=20.5 $ 21 kohm, large against the 390 ohm of the 1 pF cross-coupling
XRGN vg GN VSS sky130_fd_pr__res_high_po w=0.35 l=20.5

* lo bias leg
XM1B x_copy vg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of M1r
* the lo swing lifts the mean of the x nodes about 0.1 V above their level at the lo
* crossing. eight fingers at one eighth of a quad finger's current density take nVT ln 8
* of that back, so the lna drains average near XR and the stack tracks M1r when cold.
XM3R_1 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3R_2 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3R_3 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3R_4 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3R_5 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3R_6 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3R_7 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3R_8 ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lo bias buffer
* ILOB is held only by the output conductance of M1b, and the coupling
* capacitors on it would take about 10 us to follow a mode change. the follower
* drives them instead, and XBY precharges them while M1b is still off.
XBT buffer_tail vg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1/6 of the replica current
XBN1 buffer_mirror ILOB buffer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 LO_BIAS LO_BIAS_FB buffer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate joined to LO_BIAS in the top level
XBP1 buffer_mirror buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 LO_BIAS buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBY ILOB ILOB LO_BIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lo coupling
XCLP1 QP LOP sky130_fd_pr__cap_mim_m3_1 w=30 l=25 $ 3 pF a side with its pair, bottom plate on the lo pin
XCLP2 QP LOP sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCLN1 QN LON sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCLN2 QN LON sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XRQP LO_BIAS QP VSS sky130_fd_pr__res_high_po w=0.35 l=20.5 $ 21 kohm, corner near 2.6 MHz
XRQN LO_BIAS QN VSS sky130_fd_pr__res_high_po w=0.35 l=20.5

.ends enstak_replica_bias
