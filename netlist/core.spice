.subckt enstak_core VDD VSS RFP RFN GP GN QP QN YP YN

* lna pair
* gm near 5.5 mS at 0.45 mA, so gm(1+A) is about 10 mS for the 100 ohm input
* L = 0.25 um holds the DIBL error against the replica, whose drain sits lower, near 4% per 0.1 V
* 18 unit fingers of 2.5 um, each its own instance: the kit's corner threshold shift scales
* with a device's total width, so only single fingers track the one-finger replica M1r.
* junction areas are those of the shared 18-finger layout, split evenly
xm1_1 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_2 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_3 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_4 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_5 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_6 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_7 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_8 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_9 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_10 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_11 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_12 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_13 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_14 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_15 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_16 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_17 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm1_18 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_1 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_2 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_3 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_4 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_5 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_6 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_7 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_8 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_9 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_10 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_11 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_12 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_13 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_14 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_15 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_16 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_17 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1
xm2_18 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=1 ad=0.3625 as=0.4028 pd=2.79 ps=3.1

* cross-coupling
* 1 pF against about 0.1 pF of gate and wire gives A near 0.85
* bottom plate on the source side, where its substrate capacitance joins the pad
xcc1 GP RFN sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcc2 GN RFP sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* switching quad
* 90 um at L = 0.15 um holds Vgs - Vth near -100 mV at 0.225 mA, so the quad stays in weak inversion
* 9 unit fingers of 10 um each, single instances to track the one-finger replica M3r
xm3_1 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_2 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_3 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_4 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_5 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_6 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_7 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_8 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm3_9 YP QP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_1 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_2 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_3 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_4 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_5 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_6 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_7 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_8 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm4_9 YN QN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_1 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_2 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_3 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_4 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_5 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_6 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_7 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_8 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm5_9 YP QN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_1 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_2 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_3 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_4 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_5 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_6 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_7 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_8 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43
xm6_9 YN QP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1.611 as=1.611 pd=11.43 ps=11.43

* load resistors
* 1.1 kohm sets (4/pi)(R_L/100 ohm) near 23 dB and drops 0.5 V at 0.45 mA
* two series segments a side, interleaved in the layout; 2.85 um is a drawn width
* of the kit's high-po generator and holds 0.16 mA/um, with 115 ohm of head per segment
xrl1a VDD rl1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl1b rl1 YP VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl2a VDD rl2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl2b rl2 YN VSS sky130_fd_pr__res_high_po w=2.85 l=3.54

.ends enstak_core
