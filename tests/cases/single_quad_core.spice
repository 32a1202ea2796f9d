* the single-quad enstak_core as Magic extracts it: devices renumbered, inner nets in lower case,
* series nodes unnamed, resistors by their fixed-width names, a dummy resistor on
* VSS, and wiring capacitance
.subckt enstak_core VDD VSS RFP RFN GP GN QP QN YP YN
X0 YN QN xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X1 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X2 YN QP xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X3 xp GP RFP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X4 xn GN RFN VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X5 YP QN xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X6 xn GN RFN VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X7 YP QP xp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X8 VDD net_n3_6_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X9 VDD net_n7_95_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X10 YN net_n3_6_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X11 YP net_n7_95_59_35 VSS sky130_fd_pr__res_high_po_2p85 l=3.54
X12 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=3.54
Cw0 GN GP 7.0e-16
Cw1 GP xp 4.0e-16
Cw2 GN xn 4.0e-16
Cw3 QN QP 6.9e-16
Cw4 QP YP 3.9e-16
Cw5 QN YN 3.9e-16
Cw6 xp VSS 1.2e-15
Cw7 xn VSS 1.2e-15
Cw8 YP VSS 1.5e-15
Cw9 YN VSS 1.5e-15
Cw10 RFP VSS 2.0e-15
Cw11 RFN VSS 2.0e-15
.ends
