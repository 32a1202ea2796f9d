* enstak_core as Magic extracts it: devices renumbered, inner nets in lower case,
* series nodes unnamed, resistors by their fixed-width names, a dummy resistor on
* VSS, and wiring capacitance
.subckt enstak_core VDD VSS RFP RFN GP GN LIP LIN LQP LQN YIP YIN YQP YQN
X0 YIN LIN xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X1 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X2 YIN LIP xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X3 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X4 xn GN RFN VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X5 YIP LIN xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X6 xn GN RFN VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X7 YIP LIP xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X8 VDD net_n3_6_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X9 VDD net_n7_95_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X10 YIN net_n3_6_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X11 YIP net_n7_95_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X12 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X13 YQN LQN xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X14 YQP LQN xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X15 YQP LQP xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X16 YQN LQP xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X17 VDD net_n5_2_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X18 YQP net_n5_2_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X19 VDD net_n9_1_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X20 YQN net_n9_1_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
Cw0 GN GP 7.0e-16
Cw1 GP xp 4.0e-16
Cw2 GN xn 4.0e-16
Cw3 LIN LIP 6.9e-16
Cw4 LIP YIP 3.9e-16
Cw5 LIN YIN 3.9e-16
Cw6 xp VSS 1.2e-15
Cw7 xn VSS 1.2e-15
Cw8 YIP VSS 1.5e-15
Cw9 YIN VSS 1.5e-15
Cw10 RFP VSS 2.0e-15
Cw11 RFN VSS 2.0e-15
.ends
