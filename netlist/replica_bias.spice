.subckt enstak_replica_bias VDD VDDLO VSS ILOB IOTA IXT XR XFB LO_BIAS LO_BIAS_FB GP GN

* x target
* x_target is five ninths of the vgs of XMT, taken from a ratio of like
* resistors. near its zero-tc current that vgs barely moves with temperature,
* so the target does not climb with the ptat current as an i*r drop would.
XMT IXT IXT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRT1 IXT divider1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kohm units, 4 above x_target
XRT2 divider1 divider2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT3 divider2 divider3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT4 divider3 x_target VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRT5 x_target divider4 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 5 below
XRT6 divider4 divider5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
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
* M3r is one quad finger on a copy of XR. its gate sets the level that a quad gate reaches
* while its quarter-period pulse is high, for the lna drains to sit at XR.
XM1B x_copy vg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of M1r
XM3R ILOB ILOB x_copy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* swing replica
* the gates pulse 2a high for a quarter period about a mean of LO_BIAS, so LO_BIAS sits
* 1.5a below the pulse's top. a is (VDDLO/2) Cc/(Cc + Cg), and the drop across XRA comes
* from a current that follows VDDLO - Vgs, so it tracks a from 1.62 to 1.98 V; the MIM
* ratio's corner is not tracked. the same drop takes up the nVT ln 2 of M3r running at half
* an on-device's density and the DIBL of its diode drain against a quad drain near 1.3 V.
XRB VDDLO swing_gate VSS sky130_fd_pr__res_high_po w=0.35 l=270 $ about 250 kohm, 5 uA
XNS1 swing_gate swing_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 swing_gate swing_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3 swing_gate swing_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS4 swing_gate swing_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS5 swing_gate swing_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS lo_target swing_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:5, 1 uA
XRA ILOB lo_target VSS sky130_fd_pr__res_high_po w=0.35 l=260 $ about 240 kohm, set on the tt stack tracking
* XRA's current returns to ILOB from a mirror of the same sink, because M1b's drain
* moves about 0.1 V for 4% of current, and it must carry the replica current exactly
XNS_RETURN swing_return swing_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1 swing_return swing_return VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2 ILOB swing_return VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lo bias buffer
* the follower drives the gate feeds of the lo generator, so that the resistor
* current of the swing replica never loads them
XBT buffer_tail vg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1/6 of the replica current
XBN1 buffer_mirror lo_target buffer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 LO_BIAS LO_BIAS_FB buffer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate joined to LO_BIAS in the top level
XBP1 buffer_mirror buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 LO_BIAS buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB LO_BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the buffer's output against the feeds' lo ripple

.ends enstak_replica_bias
