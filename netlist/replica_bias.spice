.subckt enstak_replica_bias VDD VSS IREP ILOB IOTA IXT XR XFB LOP LON GP GN QP QN

* x target
* xt is two fifths of the vgs of XMT. A small device near its zero-tc current
* keeps that vgs nearly flat over temperature, and the ratio of like resistors
* cancels their corner, so the target tracks the lna headroom instead of the
* ptat current.
XMT IXT IXT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRT1 IXT xt1 VSS sky130_fd_pr__res_high_po w=0.35 l=91 $ 86 kohm units, 3 above xt
XRT2 xt1 xt2 VSS sky130_fd_pr__res_high_po w=0.35 l=91
XRT3 xt2 xt VSS sky130_fd_pr__res_high_po w=0.35 l=91
XRT4 xt xt3 VSS sky130_fd_pr__res_high_po w=0.35 l=91 $ 2 below
XRT5 xt3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=91
XCT xt VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ota bias
XPB1 IOTA IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 IOTA IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT tail IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of IOTA

* ota
* The input pair has its body on VDD. The body effect lifts its threshold, so
* the pair stays saturated at ff, 85 C with its gates near 0.35 V.
XPI1 n1 XFB tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate, so a break at XFB loads little
XPI2 n2 xt tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vgs keeps the pair's drains below its gates plus vth
XN2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 vg n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirrors at 1:2 set the loop bandwidth
XN4 mirror n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 vg mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
XCD1 vg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 5.5 pF in all, dominant pole and rf filter
XCD2 vg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 vg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up kick
* While M1r is off, IREP pulls XR to the rail and XKN turns on a source of
* half IOTA into vg. The ota alone slews vg too slowly in sniff at the slow
* corner. XKN stays below threshold once XR is near the target.
XKN kick XR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP kick IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKS kick_source IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK vg kick kick_source VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica stack
* IREP and XR are one net. The wide poly jumper joins the two pins because a
* netlist cannot short them without an element; it carries only IREP.
XRJ IREP XR VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XM1R XR vg VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of M1, 1/18
XCX XR VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF sets the second pole, well above the gate at XFB

* gate feed
XRGP vg GP VSS sky130_fd_pr__res_high_po w=0.35 l=20.5 $ 20 kohm, large against the 390 ohm of the 1 pF cross-coupling
XRGN vg GN VSS sky130_fd_pr__res_high_po w=0.35 l=20.5

* lo bias leg
XM1B xlo vg VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of M1r
XM3R ILOB ILOB xlo VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of a quad device, 1/9

* lo bias buffer
* ILOB is held only by the output conductance of M1b, so the coupling
* capacitors would take several microseconds to follow a mode change. The
* follower drives them instead, and XBY precharges them while M1b is still off.
XBT buffer_tail vg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1/6 of the replica current
XBN1 buffer_mirror ILOB buffer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 lob lob buffer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 buffer_mirror buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 lob buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBY ILOB ILOB lob VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lo coupling
* The bottom plates face the 50 ohm lo source, so their substrate parasitic
* does not load the quad gates.
XCLP1 QP LOP sky130_fd_pr__cap_mim_m3_1 w=30 l=25 $ 3 pF a side with its pair, 0.3 dB into 0.12 pF
XCLP2 QP LOP sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCLN1 QN LON sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCLN2 QN LON sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XRQP lob QP VSS sky130_fd_pr__res_high_po w=0.35 l=20.5 $ 20 kohm, corner near 2.6 MHz
XRQN lob QN VSS sky130_fd_pr__res_high_po w=0.35 l=20.5

.ends enstak_replica_bias
